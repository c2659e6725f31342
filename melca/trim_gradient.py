import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from melca import ngspice

BENCH = "trim gradient bench"
RECORD = ngspice.ROOT / "build/gds/trim_dac.units.json"
SCHEMATIC = Path("spice/trim_dac.spice")
COPY = "trim_dac_gradient"
CODES = 64
GRADIENT_V = 2e-3       # threshold shift from end to end of the array
GRADIENTS = {"x_up": ("x", 1), "x_down": ("x", -1), "y_up": ("y", 1), "y_down": ("y", -1)}
UNIT = re.compile(r"^(xu\d+_\d+|xd\d+)$", re.IGNORECASE)

# The reference run then lifts the MSB's units by 1 mV at code 63. OUT falls by about 50 uV
# when the shift reaches their current, and a run that sees less than 30 uV fails.
CHECK_SHIFT_V = 1e-3
CHECK_MIN_FALL_V = 30e-6

# Newton alone never converges on this circuit, as the clamps' bodies sit on ngate, and each
# operating point comes from gmin stepping. A few points at slow fail every stepping with one
# setting and converge with another, so a run that fails is taken again with the next.
STEPPING = ("noopiter gminfactor=3", "gminfactor=10", "noopiter gminfactor=2")


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def steps(outputs) -> np.ndarray:
    """The 63 code steps of a transfer given as the outputs of codes 0 to 63."""
    values = np.array([float(value) for value in outputs])
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"a transfer needs {CODES} finite outputs")
    return np.diff(values)


def mean_step(outputs) -> float:
    mean = float(np.mean(steps(outputs)))
    if mean == 0:
        raise ValueError("a transfer with no mean step")
    return mean


def step_change(reference, shifted) -> float:
    """Largest change of any code step from reference to shifted, in mean steps of reference."""
    change = steps(shifted) - steps(reference)
    return float(np.max(np.abs(change))) / abs(mean_step(reference))


# PLACEMENT

def placement(path: Path) -> tuple:
    """Gate centres of the drawn array: the units by instance name, and the dummies."""
    if not path.is_file():
        raise BenchError(f"no placement record {path}; draw the trim DAC first")
    try:
        units = json.loads(path.read_text())["units"]
        entries = [(unit["name"], unit["role"], float(unit["x"]), float(unit["y"])) for unit in units]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"garbled placement record {path}: {error}") from None
    positions, dummies = {}, []
    for name, role, x, y in entries:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise BenchError(f"placement record {path}: {name} has no position")
        if name == "dummy":
            dummies.append((x, y))
        elif name in positions:
            raise BenchError(f"placement record {path}: {name} twice")
        else:
            positions[name] = (x, y)
    return positions, dummies


def netlist_units(text: str) -> list:
    return [line.split()[0].lower() for line in text.splitlines()
            if line.split() and UNIT.match(line.split()[0])]


def shifts(positions: dict, dummies: list, axis: int, sign: int) -> dict:
    """Threshold shift of every unit for a linear gradient across the whole array."""
    coordinates = [position[axis] for position in list(positions.values()) + dummies]
    low, high = min(coordinates), max(coordinates)
    middle = (low + high) / 2
    return {name: sign * GRADIENT_V * (position[axis] - middle) / (high - low)
            for name, position in positions.items()}


# DECKS

def bench_copy(folder: Path) -> tuple:
    """The schematic's DAC renamed, so it sits beside the listed cell; and its unit names."""
    text = ngspice.subcircuit(SCHEMATIC, "trim_dac")
    lines = text.splitlines()
    lines[0] = re.sub(r"^\.subckt\s+trim_dac\b", f".subckt {COPY}", lines[0], flags=re.IGNORECASE)
    lines[-1] = f".ends {COPY}"
    path = folder / f"{COPY}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, netlist_units(text)


def deck(header: str, netlist: str, copy: Path, name: str, shift: dict, check: list,
         options: str) -> str:
    """One operating point a code, each from scratch, as benches/trim.cir takes them."""
    lines = [f"alter @n.xdac.{unit}.nsg13_hv_nmos[delvto] = {value:.6e}"
             for unit, value in sorted(shift.items())]
    for code in range(CODES):
        lines += [f"alter vb{bit} dc = {'$logic' if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", f"let out_{code:02d} = v(out)", f"print out_{code:02d}"]
    if check:
        lines += [f"alter @n.xdac.{unit}.nsg13_hv_nmos[delvto] = {CHECK_SHIFT_V:.6e}"
                  for unit in check]
        lines += ["op", "let check_out_v = v(out)", "print check_out_v"]
    control = "\n".join(lines)
    bits = "\n".join(f"vb{bit} sb{bit} 0 0\nrb{bit} sb{bit} b{bit} 1k" for bit in range(6))
    return f"""MELCA trim DAC and buffer at DC, threshold gradient {name}
.include {header}
.include {netlist}
.include {copy}
.include benches/buffer_bias.inc

* CODE
{bits}
xdac lda ldb b0 b1 b2 b3 b4 b5 iref vdda vddl 0 {COPY}

* FOLLOWER
vin in 0 1.2
rin in inp 1k
chold inp 0 2p
xbuf inp out out lda ldb vbn vcn vdda 0 col_buffer
cbus out 0 2p

.option {options}

.control
set num_threads=1
save out vddl
op
let supply = v(vddl)
set logic = $&supply
{control}
.endc
.end
"""


def simulate(write, folder: Path, name: str, expect: tuple) -> dict:
    """Run the deck that write(options) gives, with the next stepping where a point fails.

    ngspice goes on after an operating point that failed every stepping and prints a wrong
    OUT, so the log is searched for that failure. A converged point does not depend on the
    stepping, so runs with different stepping compare.
    """
    for options in STEPPING:
        figures = ngspice.run(write(options), folder, name, expect=expect)
        if "source stepping failed" not in (folder / f"{name}.log").read_text():
            return figures
        print(f"{name}: a point failed with {options}, run again", file=sys.stderr)
    raise ngspice.SimulationError(f"{name}: an operating point did not converge with any stepping")


def transfer(figures: dict) -> np.ndarray:
    """OUT over the 64 codes of one run; a step far from the mean is a false operating point."""
    outputs = np.array([figures[f"out_{code:02d}"] for code in range(CODES)])
    relative = steps(outputs) / mean_step(outputs)
    if np.any(relative < 0.5) or np.any(relative > 1.5):
        worst = int(np.argmax(np.abs(relative - 1)))
        raise ngspice.SimulationError(
            f"code step {worst} to {worst + 1} is {relative[worst]:.2f} mean steps")
    return outputs


def main() -> int:
    header = ngspice.environment("SIGNOFF_HEADER", BENCH)
    netlist = ngspice.environment("SIGNOFF_NETLIST", BENCH)
    folder = Path(ngspice.environment("SIGNOFF_DIR", BENCH))

    try:
        positions, dummies = placement(RECORD)
        copy, units = bench_copy(folder)
        missing = sorted(set(units) - set(positions))
        extra = sorted(set(positions) - set(units))
        if missing or extra:
            raise BenchError(f"placement record and netlist differ: missing {missing}, extra {extra}")

        # RUN WITHOUT A GRADIENT
        zero = {unit: 0.0 for unit in units}
        msb = [unit for unit in units if unit.startswith("xu5_")]
        outputs = tuple(f"out_{code:02d}" for code in range(CODES))
        figures = simulate(lambda options: deck(header, netlist, copy, "none", zero, msb, options),
                           folder, "none", outputs + ("check_out_v",))
        reference = transfer(figures)
        fall = reference[-1] - figures["check_out_v"]
        if fall < CHECK_MIN_FALL_V:
            raise BenchError(f"a 1 mV shift of the MSB's units moved OUT by {-fall * 1e6:.2f} uV")

        # GRADIENT RUNS
        changes = {}
        for name, (axis, sign) in GRADIENTS.items():
            shift = shifts(positions, dummies, 0 if axis == "x" else 1, sign)
            figures = simulate(lambda options: deck(header, netlist, copy, name, shift, [], options),
                               folder, name, outputs)
            changes[name] = step_change(reference, transfer(figures))
    except (BenchError, ngspice.SimulationError, ValueError) as error:
        print(f"trim gradient bench failed: {error}", file=sys.stderr)
        return 1

    print(f"mean_step_mv = {mean_step(reference) * 1e3:.5f}")
    print(f"msb_check_uv = {-fall * 1e6:.3f}")
    for name, change in changes.items():
        print(f"step_change_{name} = {change:.5f}")
    print(f"step_change_max = {max(changes.values()):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
