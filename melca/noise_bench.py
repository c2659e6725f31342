import sys
from pathlib import Path

import numpy as np

from melca import ngspice
from melca.noise import (ELECTRON, ktc_electrons, rms_from_density, rss, shunt_electrons)

BENCH = "noise bench"
INTEGRATION_S = 5e-6
SHUNT_OHM = 1e9
DETECTOR_F = 1e-12
SWEEP = "dec 20 1 10G"


def subcircuits(netlist: str) -> dict:
    """Subcircuits of a netlist as name -> (ports, instance lines), continuations joined."""
    cells = {}
    current = None
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None and current[1]:
            current[1][-1] += " " + line[1:]
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = ([word.upper() for word in words[2:] if "=" not in word], [])
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(line)
    return cells


def devices(cells: dict, cell: str, path: str = "", nodes: dict = None):
    """Every kit device below cell as (instance path, model, nodes named as at the top)."""
    if cell not in cells:
        raise ngspice.SimulationError(f"no subcircuit {cell} in the netlist")
    ports, lines = cells[cell]
    nodes = nodes or {port: port for port in ports}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        name, model = words[0].lower(), words[-1].lower()
        local = [nodes.get(word.upper(), f"{path}{word}".upper()) for word in words[1:-1]]
        if model in cells:
            inner_ports = cells[model][0]
            yield from devices(cells, model, f"{path}{name}.", dict(zip(inner_ports, local)))
        else:
            yield f"{path}{name}", model, local


def channel_cells(netlist_path: str) -> dict:
    """The subcircuits that a channel deck simulates: the netlist's come first, as in ngspice."""
    cells = subcircuits((ngspice.ROOT / "spice/melca_channel.spice").read_text())
    cells.update(subcircuits(ngspice.channel_parents()))
    cells.update(subcircuits(Path(netlist_path).read_text()))
    return cells


def capacitor(cells: dict, cell: str, plus: str, minus: str) -> str:
    for path, model, nodes in devices(cells, cell):
        if model == "cap_cmim" and nodes[:2] == [plus, minus]:
            return path
    raise ngspice.SimulationError(f"no cap_cmim from {plus} to {minus} in {cell}")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text: str) -> float:
    number = text.lower()
    number = number[:-1] if number.endswith("ff") else number      # Magic writes fF
    for suffix in sorted(SCALE, key=len, reverse=True):
        if number.endswith(suffix):
            return float(number[:-len(suffix)]) * SCALE[suffix]
    return float(number)


def plain_capacitance(cells: dict, cell: str, node: str) -> float:
    """Sum of the plain C elements (wire estimates or extracted) that touch node."""
    total = 0.0
    for path, value, nodes in devices(cells, cell):
        if path.split(".")[-1].startswith("c") and len(nodes) == 2 and node in nodes:
            total += spice_value(value)
    return total


def coupling(cells: dict, cell: str, first: str, second: str) -> float:
    """Sum of the plain C elements (wire estimates or extracted) from one node to another."""
    total = 0.0
    for path, value, nodes in devices(cells, cell):
        if path.split(".")[-1].startswith("c") and len(nodes) == 2 and set(nodes) == {first, second}:
            total += spice_value(value)
    return total


def junctions_on(cells: dict, cell: str, node: str) -> list:
    """MOS junctions on node as (path, model, 'cjd' or 'cjs')."""
    found = []
    for path, model, nodes in devices(cells, cell):
        if model.startswith("sg13_") and len(nodes) == 4:
            found += [(path, model, "cjd")] if nodes[0] == node else []
            found += [(path, model, "cjs")] if nodes[2] == node else []
    return found


def gates_on(cells: dict, cell: str, node: str) -> list:
    found = [(path, model) for path, model, nodes in devices(cells, cell)
             if model.startswith("sg13_") and len(nodes) == 4 and nodes[1] == node]
    if not found:
        raise ngspice.SimulationError(f"no gate on {node} in {cell}")
    return found


def deck(header, netlist, rig, phases, analysis, probes, temp_c=None):
    temp = "" if temp_c is None else f".temp {temp_c}\n"
    return f"""MELCA noise, {phases}
.include {header}
* .noise runs only on Sparse, and the header asks for KLU
.option sparse
{temp}.include {netlist}
{ngspice.channel_parents()}.include spice/melca_channel.spice
.param {phases}
.include {rig}
{analysis}
.control
op
{probes}
.endc
.end
"""


def spectrum(folder: Path, name: str) -> tuple:
    path = folder / name
    if not path.is_file():
        raise ngspice.SimulationError(f"no noise spectrum {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ngspice.SimulationError(f"garbled noise spectrum {path}")
    return data[:, 0], data[:, 1]


def noise_run(folder, header, netlist, name, phases, output, analysis="", temp_c=None):
    probe = f"""noise v({output}) VREFS {SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum"""
    text = deck(header, netlist, "benches/noise_rig.inc", phases, analysis, probe, temp_c)
    figures = ngspice.run(text, folder, name)
    return figures, spectrum(folder, f"{name}.txt")


def noise_terms(folder: Path, header: str, netlist_path: str, temp_c: float,
                set_temp: bool = False) -> tuple:
    """Every noise term of one integration in electrons, and the capacitances used.

    With set_temp the decks run at temp_c, else at the temperature of the header.
    """
    deck_temp = temp_c if set_temp else None
    suffix = f"_{temp_c:g}c" if set_temp else ""
    cells = channel_cells(netlist_path)
    cint = capacitor(cells, "melca_channel", "DET", "CTIA_OUT")
    hold = capacitor(cells, "melca_channel", "HOLD", "VSS")
    pair = gates_on(cells, "melca_channel", "DET")
    junctions = junctions_on(cells, "melca_channel", "DET")
    wire_f = plain_capacitance(cells, "melca_channel", "DET")

    # CAPACITANCES AT THIS CORNER
    probes = [f"let cint_f = @c.xdut.{cint}.c1[capacitance]",
              f"let hold_f = @c.xdut.{hold}.c1[capacitance]",
              "let gate_f = 0", "let junction_f = 0"]
    probes += [f"let gate_f = gate_f + @n.xdut.{device}.n{model}[cgg]"
               for device, model in pair]
    probes += [f"let junction_f = junction_f + @n.xdut.{device}.n{model}[{side}]"
               for device, model, side in junctions]
    probes += [f'echo "{name} = $&{name}"'
               for name in ("cint_f", "hold_f", "gate_f", "junction_f")]
    text = deck(header, netlist_path, "benches/noise_rig.inc", "rst_on=1 smp_on=0", "",
                "\n".join(probes), deck_temp)
    figures = ngspice.run(text, folder, "capacitance" + suffix,
                          expect=("cint_f", "hold_f", "gate_f", "junction_f"))
    cint_f, hold_f = figures["cint_f"], figures["hold_f"]
    det_f = DETECTOR_F + figures["gate_f"] + figures["junction_f"] + wire_f

    # ngspice has no periodic noise analysis, so each switched state is analysed on its own.

    # CHARGE FROZEN ON DET AT RESET RELEASE
    # One .noise of the charge that the integrator later reads, so the OTA and the reset
    # switch keep their correlation through the reset load. The probe sources are bench
    # arithmetic, not part of the channel.
    charge = f"""EQDET qdet 0 det 0 {(det_f + cint_f) / cint_f}
EQOUT qcharge qdet xdut.ctia_out 0 -1"""
    _, (freq, density) = noise_run(folder, header, netlist_path, "reset" + suffix,
                                   "rst_on=1 smp_on=0", "qcharge", charge, deck_temp)
    reset = cint_f * rms_from_density(freq, density) / ELECTRON

    # OTA NOISE AT THE SAMPLE
    # The noise below 1/(2 pi t_int) is removed by the reset of the next frame.
    _, (freq, density) = noise_run(folder, header, netlist_path, "sample" + suffix,
                                   "rst_on=0 smp_on=1", "xdut.hold", "", deck_temp)
    low_hz = 1 / (2 * np.pi * INTEGRATION_S)
    sample_ota = cint_f * rms_from_density(freq, density, low_hz=low_hz) / ELECTRON

    # BUFFER, WITH THE S&H OPEN
    _, (freq, density) = noise_run(folder, header, netlist_path, "buffer" + suffix,
                                   "rst_on=1 smp_on=0", "out", "", deck_temp)
    buffer = cint_f * rms_from_density(freq, density, low_hz=low_hz) / ELECTRON

    terms = {
        "reset_e": reset,
        "sample_ota_e": sample_ota,
        "buffer_e": buffer,
        "sampling_ktc_e": ktc_electrons(hold_f, temp_c, referred_by_f=cint_f),
        "shunt_e": shunt_electrons(SHUNT_OHM, INTEGRATION_S, temp_c),
    }
    capacitances = {"cint_f": cint_f, "hold_f": hold_f, "det_f": det_f, "det_wire_f": wire_f}
    return terms, capacitances


def main() -> int:
    header = ngspice.environment("SIGNOFF_HEADER", BENCH)
    netlist_path = ngspice.environment("SIGNOFF_NETLIST", BENCH)
    folder = Path(ngspice.environment("SIGNOFF_DIR", BENCH))
    temp_c = float(ngspice.environment("SIGNOFF_TEMP", BENCH))

    try:
        terms, capacitances = noise_terms(folder, header, netlist_path, temp_c)
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in terms.items():
        print(f"{name} = {value:.1f}")
    print(f"cint_ff = {capacitances['cint_f'] * 1e15:.2f}")
    print(f"hold_pf = {capacitances['hold_f'] * 1e12:.3f}")
    print(f"det_pf = {capacitances['det_f'] * 1e12:.3f}")
    print(f"det_wire_ff = {capacitances['det_wire_f'] * 1e15:.2f}")
    print(f"input_electrons = {rss(terms.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
