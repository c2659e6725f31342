import sys
from pathlib import Path

import numpy as np

from melca import ngspice
from melca.model import Parameters, max_error_pct_fs
from melca.noise_bench import DETECTOR_F, channel_cells, coupling, plain_capacitance

BENCH = "model bench"
BRIGHT_A = 50e-9
FRAME_S = 5.6e-6
FIRST_S = 0.45e-6
PROBE_HZ = 100e3

# Five currents over the range, 1 nA right after 50 nA, read one after another.
CURRENTS_A = (5e-9, 25e-9, 50e-9, 1e-9, 10e-9)


class Blocks:
    """Block simulations of one corner through the header and netlist that signoff gives."""

    def __init__(self, folder: Path, header: str, netlist: str, temp_c: float = None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.temp_c = temp_c
        self.suffix = "" if temp_c is None else f"_{temp_c:g}c"

    def deck(self, title: str, body: str, control: str) -> str:
        temp = "" if self.temp_c is None else f".temp {self.temp_c}\n"
        return f"""MELCA model, {title}
.include {self.header}
{temp}.include {self.netlist}
{ngspice.channel_parents()}.include sg13g2_stdcell.spice
{body}
.control
{control}
.endc
.end
"""

    def run(self, name: str, title: str, body: str, control: str, expect=()) -> dict:
        return ngspice.run(self.deck(title, body, control), self.folder, name + self.suffix,
                           expect=expect)

    def table(self, name: str, columns: int) -> np.ndarray:
        path = self.folder / f"{name}{self.suffix}.txt"
        if not path.is_file():
            raise ngspice.SimulationError(f"no table {path}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise ngspice.SimulationError(f"garbled table {path}")
        return data

    # OTA DC TRANSFER AND INPUT CAPACITANCE
    def ota(self) -> tuple:
        control = f"""dc vshift -0.15 1.55 0.01
wrdata ota{self.suffix}.txt v(out) v(det)
alter vshift dc=0.6
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let cin_f = imag(1/v(det))/(2*pi*{PROBE_HZ:g})
print cin_f"""
        figures = self.run("ota", "OTA DC transfer", ".include benches/model_ota.inc",
                           control, expect=("cin_f",))
        data = self.table("ota", 4)
        out, det = data[:, 1], data[:, 3]
        if np.any(np.diff(out) <= 0):
            raise ngspice.SimulationError("OTA output does not rise over the sweep")
        return out, det, figures["cin_f"]

    # INTEGRATION CAPACITOR AND DET TO GROUND
    def network(self) -> tuple:
        omega = 2 * np.pi * PROBE_HZ
        control = f"""ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let cint_f = -imag(i(vsense)/(v(out) - v(det)))/{omega:.9g}
print cint_f
alterparam drive_out=0
alterparam drive_det=1
reset
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let det_total_f = imag(i(vsense)/v(det))/{omega:.9g}
print det_total_f"""
        figures = self.run("network", "Cint and DET", ".include benches/model_network.inc",
                           control, expect=("cint_f", "det_total_f"))
        cint = figures["cint_f"]
        return cint, figures["det_total_f"] - cint

    # THREE FRAMES OF THE CTIA AND S&H
    def frames(self) -> dict:
        lines = ["run", "let mid = v(vddl)[0]/2"]
        names = []
        for index in range(3):
            start = index * FRAME_S
            lines += [f"meas tran rst_fall{index} when v(rst)=$&mid fall=1 td={start + 0.3e-6:.4g}",
                      f"meas tran smp_fall{index} when v(smp)=$&mid fall=1 td={start + 5.3e-6:.4g}",
                      f"meas tran ctia{index} find v(ctia_out) at=$&smp_fall{index}",
                      f"let t_hold = smp_fall{index} + 0.3u",
                      f"meas tran hold{index} find v(hold) at=$&t_hold",
                      f"let window{index} = smp_fall{index} - rst_fall{index}"]
            names += [f"ctia{index}", f"hold{index}", f"window{index}"]
        lines += ["meas tran vref_v find v(vref) at=1u"]
        names += ["vref_v"]
        lines += [f"print {name}" for name in names]
        return self.run("frames", "dark, bright and dark frames of the CTIA",
                        ".include benches/model_frames.inc", "\n".join(lines), expect=names)

    # BUFFER AND TRIM DAC AT DC
    def follower(self) -> tuple:
        control = f"""dc vin 1.1 2.75 0.05
wrdata follower{self.suffix}.txt v(out) v(inp)
dc vcode 0 63 1
wrdata trim{self.suffix}.txt v(out) v(b5)"""
        self.run("follower", "buffer and trim DAC at DC", ".include benches/model_follower.inc",
                 control)
        data = self.table("follower", 4)
        hold, out = data[:, 3], data[:, 1]
        codes = self.table("trim", 4)
        if codes.shape[0] != 64 or not np.allclose(codes[:, 0], np.arange(64)):
            raise ngspice.SimulationError("trim sweep does not hold the 64 codes")
        trim = codes[:, 1]
        return hold, out - hold, trim - trim[32]

    # FIT
    def fit(self, temp_c: float, noise_e: float = 0.0) -> Parameters:
        ota_out, ota_det, cin = self.ota()
        cint, det_network = self.network()
        frames = self.frames()
        follower_in, follower_offset, trim = self.follower()

        # Wiring on DET between the blocks: the whole channel's less that inside the two CTIA
        # halves, which their own block runs already hold. The wires of DET and CTIA_OUT
        # between the blocks also couple, which adds to Cint.
        cells = channel_cells(self.netlist)
        det_wire = (plain_capacitance(cells, "melca_channel", "DET")
                    - plain_capacitance(cells, "ctia_ota", "DET")
                    - plain_capacitance(cells, "ctia_network", "DET"))
        feedback_wire = (coupling(cells, "melca_channel", "DET", "CTIA_OUT")
                         - coupling(cells, "ctia_network", "DET", "OUT"))
        cint += feedback_wire
        det_wire -= feedback_wire

        params = Parameters(
            temp_c=temp_c, vref_v=frames["vref_v"], cint_f=cint,
            cdet_f=DETECTOR_F + cin + det_network + det_wire,
            ota_out_v=ota_out.tolist(), ota_det_v=ota_det.tolist(),
            dark_level_v=frames["ctia0"], lag_s=0.0, memory=0.0,
            pedestal_v=0.0, pedestal_slope=0.0,
            follower_in_v=follower_in.tolist(), follower_offset_v=follower_offset.tolist(),
            trim_v=trim.tolist(), noise_e=noise_e)

        # S&H pedestal at the dark and the bright level
        dark, bright = frames["ctia0"], frames["ctia1"]
        dark_step = frames["hold0"] - dark
        bright_step = frames["hold1"] - bright
        params.pedestal_slope = (bright_step - dark_step) / (bright - dark)
        params.pedestal_v = dark_step - params.pedestal_slope * (dark - params.vref_v)

        # The dark frame after the bright one keeps a share of the bright hold.
        params.memory = (frames["ctia2"] - dark) / (frames["hold1"] - frames["ctia2"])

        # Ramp lag: what the finite gain and the memory leave of the bright frame's shortfall
        before_memory = ((bright - params.memory * frames["hold0"]) / (1 - params.memory))
        ideal = params.integrate(BRIGHT_A * frames["window1"])
        params.lag_s = (ideal - before_memory) * cint / BRIGHT_A
        return params


def current_source(currents_a) -> str:
    points = ["0 0"]
    level = 0.0
    for index, current in enumerate(currents_a, start=1):
        step = FIRST_S + index * FRAME_S + 0.2e-6
        points += [f"{step:.4g} {level:.4g}", f"{step + 10e-9:.4g} {current:.4g}"]
        level = current
    return "IDET det dcom PWL(" + " ".join(points) + ")"


def channel_run(blocks: Blocks, currents_a) -> tuple:
    """Whole channel with its logic: OUT of each frame and its own integration window."""
    frames = len(currents_a) + 1
    body = f"""{ngspice.bench_text("benches/logic_drive.inc")}
.include spice/melca_channel.spice
.include benches/model_channel.inc
{current_source(currents_a)}
.tran 10n {FIRST_S + frames * FRAME_S + 1.2e-6:.4g} uic"""
    lines = ["run", "let mid = v(vddl)[0]/2", "print mid"]
    names = []
    for index in range(1, frames):
        start = FIRST_S + index * FRAME_S
        lines += [f"meas tran rst_fall{index} when v(rst)=$&mid fall=1 td={start + 0.3e-6:.4g}",
                  f"meas tran smp_fall{index} when v(smp)=$&mid fall=1 td={start + 5.3e-6:.4g}",
                  f"let t_read = smp_fall{index} + 1u",
                  f"meas tran out{index} find v(out) at=$&t_read",
                  f"let window{index} = smp_fall{index} - rst_fall{index}"]
        names += [f"out{index}", f"window{index}"]
    lines += [f"print {name}" for name in names]
    figures = blocks.run("channel", "channel at five currents", body, "\n".join(lines),
                         expect=names)
    windows = np.array([figures[f"window{index}"] for index in range(1, frames)])
    outs = np.array([figures[f"out{index}"] for index in range(1, frames)])
    return windows, outs


def main() -> int:
    header = ngspice.environment("SIGNOFF_HEADER", BENCH)
    netlist = ngspice.environment("SIGNOFF_NETLIST", BENCH)
    folder = Path(ngspice.environment("SIGNOFF_DIR", BENCH))
    temp_c = float(ngspice.environment("SIGNOFF_TEMP", BENCH))
    blocks = Blocks(folder, header, netlist)

    try:
        params = blocks.fit(temp_c)
        windows, transistor = channel_run(blocks, CURRENTS_A)

        # The model starts from its own dark hold, as the channel's dark start-up frame.
        _, dark_hold = params.frame(0.0, FRAME_S - 0.6e-6)
        model = params.frames(CURRENTS_A, windows, previous_hold_v=dark_hold)
        error = max_error_pct_fs(model, transistor)
    except (ngspice.SimulationError, ValueError) as error_text:
        print(f"model bench failed: {error_text}", file=sys.stderr)
        return 1

    print(f"cint_ff = {params.cint_f * 1e15:.3f}")
    print(f"cdet_pf = {params.cdet_f * 1e12:.4f}")
    print(f"lag_ns = {params.lag_s * 1e9:.3f}")
    print(f"memory_ppm = {params.memory * 1e6:.2f}")
    print(f"pedestal_mv = {params.pedestal_v * 1e3:.4f}")
    print(f"offset_mv = {params.offset_v * 1e3:.4f}")
    print(f"lsb_mv = {params.lsb_v * 1e3:.4f}")
    for current, window, model_v, transistor_v in zip(CURRENTS_A, windows, model, transistor):
        label = f"{current * 1e9:g}na"
        print(f"window_{label}_us = {window * 1e6:.5f}")
        print(f"transistor_{label}_v = {transistor_v:.6f}")
        print(f"model_{label}_v = {model_v:.6f}")
    print(f"max_error_pct_fs = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
