import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "model"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
SIZE = (5.0, 3.2)


def table(name: str, corner: str) -> tuple:
    path = RECORDS / f"{name}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet plots: no {path}, run make model-sweep first")
    with path.open() as stream:
        stream.readline()
        columns = stream.readline().lstrip("# ").strip().split(",")
    return columns, np.loadtxt(path, delimiter=",", ndmin=2)


def finish(figure, axes, name: str, source: str) -> None:
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


SOURCE = "model fitted to block runs of the extracted core (make model-sweep)"


def trim_transfer() -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns, data = table("trim", corner)
        axes.plot(data[:, 0], data[:, columns.index("out_27c_mv")], label=f"{corner}, 27 C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("OUT - OUT at code 32 (mV)")
    finish(figure, axes, "trim_transfer.png", SOURCE)


def offset_temperature() -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns, data = table("offset", corner)
        axes.plot(data[:, 0], data[:, columns.index("trimmed_mv")], "o-", label=corner)
    axes.axhspan(-1.5, 1.5, color="0.9", zorder=0, label="limit at 0 and 85 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed dark offset (mV)")
    finish(figure, axes, "offset_temperature.png", SOURCE + ", code set at 27 C")


def linearity_residual() -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns, data = table("linearity", corner)
        axes.plot(data[:, 0], data[:, columns.index("residual_mv")], label=corner)
    axes.set_xlabel("detector current (nA)")
    axes.set_ylabel("deviation from best-fit line (mV)")
    finish(figure, axes, "linearity_residual.png", SOURCE + ", 100 currents, 5 us")


def noise_terms() -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.25
    for offset, corner in enumerate(CORNERS):
        columns, data = table("noise", corner)
        row = data[list(data[:, 0]).index(85)]
        names = columns[1:]
        positions = np.arange(len(names)) + (offset - 1) * width
        axes.bar(positions, row[1:], width, label=f"{corner}, 85 C")
    axes.set_xticks(np.arange(len(names)))
    axes.set_xticklabels([name.removesuffix("_e").replace("_", " ") for name in names],
                         fontsize=7)
    axes.set_ylabel("input-referred (e- rms)")
    finish(figure, axes, "noise_terms.png", ".noise of each switched state, extracted core "
                                            "(make model-sweep)")


def main() -> int:
    trim_transfer()
    offset_temperature()
    linearity_residual()
    noise_terms()
    return 0


if __name__ == "__main__":
    sys.exit(main())
