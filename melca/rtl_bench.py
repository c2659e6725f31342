import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/frame_timer.sv", "rtl/trim_reg.sv", "rtl/melca_logic.sv"]
BENCHES = {                                 # top module -> the figure it prints
    "melca_logic_tb": "failures",
    "melca_logic_reset_tb": "unknown_outputs",
}
TIMEOUT_S = 120
COUNT = re.compile(r"\d+")


class BenchError(RuntimeError):
    pass


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command: list, folder: Path, log_name: str, timeout_s: float) -> str:
    """Run one tool in folder, keep its output in a log and return its standard output."""
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                   timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {timeout_s:g} s") from None
    except OSError as error:
        raise BenchError(f"{Path(command[0]).name} did not start: {error}") from None
    (folder / log_name).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        tail = "\n".join((completed.stdout + completed.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{Path(command[0]).name} exited with {completed.returncode}:\n{tail}")
    return completed.stdout


def build(top: str, sources: list, folder: Path, timeout_s: float = TIMEOUT_S) -> Path:
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)]
    run(command + [str(source) for source in sources], folder, f"{top}.build.log", timeout_s)
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image.name}")
    return image


def simulate(image: Path, folder: Path, timeout_s: float = TIMEOUT_S) -> str:
    # -N makes a $stop exit with 1, so a bench that stops early fails.
    return run([tool("vvp"), "-N", str(image)], folder, f"{image.stem}.log", timeout_s)


def figure(output: str, name: str) -> int:
    """The count that a bench printed once as 'name = N'."""
    values = []
    for line in output.splitlines():
        words = line.strip().split("=", 1)
        if len(words) == 2 and words[0].strip() == name:
            values.append(words[1].strip())
    if not values:
        raise BenchError(f"no '{name} = N' line in the bench output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines in the bench output")
    if not COUNT.fullmatch(values[0]):
        raise BenchError(f"garbled figure '{name} = {values[0]}'")
    return int(values[0])


def run_benches(folder: Path, root: Path = ROOT, timeout_s: float = TIMEOUT_S) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, name in BENCHES.items():
        sources = [root / path for path in RTL] + [root / "rtl" / f"{top}.sv"]
        image = build(top, sources, folder, timeout_s)
        output = simulate(image, folder, timeout_s)
        figures[name] = figure(output, name)
        for line in output.splitlines():
            if line.startswith(("mismatch:", "unknown:")):
                print(line, file=sys.stderr)
    return figures


def main() -> int:
    # Outside signoff the build goes to a temporary folder that is removed afterwards.
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = run_benches(Path(folder).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="melca_rtl_") as scratch:
                figures = run_benches(Path(scratch))
    except BenchError as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
