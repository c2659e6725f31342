import sys
from pathlib import Path

import numpy as np

from melca import ngspice
from melca.model import CODES, RESET_CODE, Parameters, best_fit_deviation_pct_fs
from melca.model_bench import Blocks
from melca.noise import rss
from melca.noise_bench import noise_terms

BENCH = "model sweep"
TEMPS_C = (0, 27, 85)
TRIM_TEMP_C = 27
WINDOW_S = 5e-6
LINEARITY_CURRENTS_A = np.linspace(1e-9, 50e-9, 100)
OUTPUT = ngspice.ROOT / "build" / "model"


def linearity(params: Parameters) -> np.ndarray:
    """OUT at each current, each frame read after a frame of the same current."""
    outs = []
    for current in LINEARITY_CURRENTS_A:
        _, hold = params.frame(current, WINDOW_S)
        out, _ = params.frame(current, WINDOW_S, previous_hold_v=hold)
        outs.append(out)
    return np.array(outs)


def best_code(params: Parameters) -> int:
    dark = [params.frame(0.0, WINDOW_S, code)[0] - params.vref_v for code in range(CODES)]
    return int(np.argmin(np.abs(dark)))


def main() -> int:
    header = ngspice.environment("SIGNOFF_HEADER", BENCH)
    netlist = ngspice.environment("SIGNOFF_NETLIST", BENCH)
    folder = Path(ngspice.environment("SIGNOFF_DIR", BENCH))
    corner = ngspice.environment("SIGNOFF_CORNER", BENCH)
    OUTPUT.mkdir(parents=True, exist_ok=True)

    fits, noise = {}, {}
    try:
        for temp_c in TEMPS_C:
            terms, _ = noise_terms(folder, header, netlist, temp_c, set_temp=True)
            blocks = Blocks(folder, header, netlist, temp_c=temp_c)
            fits[temp_c] = blocks.fit(temp_c, noise_e=rss(terms.values()))
            fits[temp_c].source = (f"melca.model_sweep at {corner}, {temp_c} C, on the "
                                   f"netlist signoff gave (extracted core)")
            noise[temp_c] = terms
        outs = linearity(fits[TRIM_TEMP_C])
    except (ngspice.SimulationError, ValueError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        return 1

    note = f"written by make model-sweep (python3 -m melca.model_sweep) at corner {corner}"
    for temp_c, params in fits.items():
        params.save(OUTPUT / f"params_{corner}_{temp_c}c.json", note)

    # LINEARITY
    slope, intercept = np.polyfit(LINEARITY_CURRENTS_A, outs, 1)
    residual = outs - (slope * LINEARITY_CURRENTS_A + intercept)
    np.savetxt(OUTPUT / f"linearity_{corner}.csv",
               np.column_stack([LINEARITY_CURRENTS_A * 1e9, outs, residual * 1e3]),
               delimiter=",", fmt="%.9g", header=f"{note}\ncurrent_na,out_v,residual_mv")
    print(f"linearity_pct_fs = {best_fit_deviation_pct_fs(LINEARITY_CURRENTS_A, outs):.4f}")
    print(f"gain_mv_per_na = {slope * 1e-6:.5f}")

    # OFFSET AGAINST TEMPERATURE, CODE SET AT 27 C
    code = best_code(fits[TRIM_TEMP_C])
    rows = []
    for temp_c, params in fits.items():
        trimmed = params.frame(0.0, WINDOW_S, code)[0] - params.vref_v
        untrimmed = params.frame(0.0, WINDOW_S, RESET_CODE)[0] - params.vref_v
        rows.append((temp_c, untrimmed * 1e3, trimmed * 1e3, params.lsb_v * 1e3,
                     params.noise_e))
        print(f"trimmed_{temp_c}c_mv = {trimmed * 1e3:.4f}")
        print(f"lsb_{temp_c}c_mv = {params.lsb_v * 1e3:.4f}")
        print(f"noise_{temp_c}c_e = {params.noise_e:.1f}")
    np.savetxt(OUTPUT / f"offset_{corner}.csv", np.array(rows), delimiter=",", fmt="%.9g",
               header=f"{note}, code {code} set at {TRIM_TEMP_C} C\n"
                      "temp_c,untrimmed_mv,trimmed_mv,lsb_mv,noise_e")
    print(f"trim_code = {code}")

    # NOISE TERMS
    names = list(noise[TRIM_TEMP_C])
    np.savetxt(OUTPUT / f"noise_{corner}.csv",
               np.array([[temp_c] + [noise[temp_c][name] for name in names]
                         + [rss(noise[temp_c].values())] for temp_c in TEMPS_C]),
               delimiter=",", fmt="%.6g",
               header=f"{note}, electrons rms\ntemp_c," + ",".join(names) + ",total_e")

    # TRIM TRANSFER
    transfer = np.column_stack([np.arange(CODES)] +
                               [np.asarray(fits[temp_c].trim_v) * 1e3 for temp_c in TEMPS_C])
    np.savetxt(OUTPUT / f"trim_{corner}.csv", transfer, delimiter=",", fmt="%.9g",
               header=f"{note}\ncode," + ",".join(f"out_{t}c_mv" for t in TEMPS_C))
    return 0


if __name__ == "__main__":
    sys.exit(main())
