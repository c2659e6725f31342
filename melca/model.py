import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ELECTRON = 1.602176634e-19
CODES = 64
MID_CODE = 31.5
RESET_CODE = 32
FULL_SCALE_V = 1.25


@dataclass
class Parameters:
    """One channel at one corner and temperature, every figure from a block simulation.

    One frame reads
        OUT = VREF + Vos + LSB (code - 31.5) + DNL(code) + Q / Cint (1 - e(OUT)) + p(OUT) + n
    and frame() below spells the terms out one by one.
    """
    temp_c: float
    vref_v: float                   # CTIA reference (V)
    cint_f: float                   # DET to CTIA_OUT at RST low (F)
    cdet_f: float                   # every other capacitance on DET: detector, pair, wiring (F)
    ota_out_v: list                 # CTIA_OUT levels of the OTA's DC transfer (V), rising
    ota_det_v: list                 # DET level that holds each of them (V)
    dark_level_v: float             # CTIA_OUT at the end of a dark frame (V)
    lag_s: float                    # ramp lag of the loop, Ch attached in the sample (s)
    memory: float                   # share of the previous hold left at the end of a sample
    pedestal_v: float               # HOLD - CTIA_OUT when SMP opens at VREF (V)
    pedestal_slope: float           # its change per volt of CTIA_OUT (V/V)
    follower_in_v: list             # HOLD levels of the buffer's DC transfer (V), rising
    follower_offset_v: list         # OUT - HOLD at each, code 32 (V)
    trim_v: list                    # OUT at each of the 64 codes less OUT at code 32, HOLD at VREF (V)
    noise_e: float = 0.0            # input-referred noise of one frame (e- rms), 0 for noiseless runs
    source: str = ""                # the runs the figures come from

    # DERIVED
    @property
    def lsb_v(self) -> float:
        """Slope of the best straight line through the 64 codes."""
        codes = np.arange(CODES)
        return float(np.polyfit(codes, self.trim_v, 1)[0])

    @property
    def dnl_v(self) -> np.ndarray:
        """Each code's distance from that line, the line taken through code 32."""
        codes = np.arange(CODES)
        slope, intercept = np.polyfit(codes, self.trim_v, 1)
        residual = np.asarray(self.trim_v) - (slope * codes + intercept)
        return residual - residual[RESET_CODE]

    @property
    def offset_v(self) -> float:
        """Vos: dark OUT - VREF at mid-scale (code 31.5), no charge integrated."""
        return (self.dark_level_v - self.vref_v + self.pedestal(self.dark_level_v)
                + self.follower(self.dark_level_v + self.pedestal(self.dark_level_v))
                - 0.5 * self.lsb_v)

    @property
    def noise_v(self) -> float:
        return self.noise_e * ELECTRON / self.cint_f

    # BLOCKS
    def det_shift(self, out_v: float) -> float:
        """DET's move from its dark level when the OTA holds CTIA_OUT at out_v."""
        det = np.interp([out_v, self.dark_level_v], self.ota_out_v, self.ota_det_v)
        return float(det[0] - det[1])

    def integrate(self, charge_c: float) -> float:
        """CTIA_OUT after charge_c has left DET, finite gain of the OTA included.

        DET is not a perfect virtual ground: it falls by e(OUT) of the swing, and the
        charge that moves it there is missing from Cint,
            Cint (OUT - OUT0) = Q + (Cint + Cdet) (DET - DET0).
        """
        def balance(out_v):
            return (self.cint_f * (out_v - self.dark_level_v) - charge_c
                    - (self.cint_f + self.cdet_f) * self.det_shift(out_v))

        ideal = self.dark_level_v + charge_c / self.cint_f
        low, high = self.ota_out_v[0], self.ota_out_v[-1]
        if not low <= ideal <= high:
            raise ValueError(f"{ideal:.3f} V lies outside the OTA's transfer "
                             f"({low:.3f} to {high:.3f} V)")
        return brentq(balance, low, high, xtol=1e-9)

    def pedestal(self, ctia_v: float) -> float:
        return self.pedestal_v + self.pedestal_slope * (ctia_v - self.vref_v)

    def follower(self, hold_v: float) -> float:
        return float(np.interp(hold_v, self.follower_in_v, self.follower_offset_v))

    def trim(self, code: int) -> float:
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} out of range")
        return float(self.trim_v[code])

    # ONE FRAME
    def frame(self, current_a: float, window_s: float, code: int = RESET_CODE,
              previous_hold_v: float = None, noise: float = 0.0) -> tuple:
        """(OUT, HOLD) of one frame: current_a integrated over window_s, RST fall to SMP fall.

        noise is a unit Gaussian draw, scaled by the frame's noise.
        """
        ctia = self.integrate(current_a * window_s)
        ctia -= current_a * self.lag_s / self.cint_f
        if previous_hold_v is not None:
            ctia += self.memory * (previous_hold_v - ctia)
        ctia += noise * self.noise_v
        hold = ctia + self.pedestal(ctia)
        out = hold + self.follower(hold) + self.trim(code)
        return out, hold

    def frames(self, currents_a, windows_s, code: int = RESET_CODE,
               previous_hold_v: float = None) -> np.ndarray:
        """OUT of frames read one after another, each sharing charge with the last hold."""
        outs = []
        for current, window in zip(currents_a, windows_s, strict=True):
            out, previous_hold_v = self.frame(current, window, code, previous_hold_v)
            outs.append(out)
        return np.array(outs)

    def dark(self, code: int, window_s: float, count: int, rng: np.random.Generator,
             column_offset_v: float = 0.0) -> np.ndarray:
        """count dark frames at one code, each with its own noise draw."""
        out, _ = self.frame(0.0, window_s, code)
        return out + column_offset_v + rng.standard_normal(count) * self.noise_v

    # FILES
    def save(self, path: Path, note: str = "") -> None:
        data = asdict(self)
        if note:
            data = {"generated_by": note, **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path: Path) -> "Parameters":
        data = json.loads(Path(path).read_text())
        data.pop("generated_by", None)
        return cls(**data)


def max_error_pct_fs(model_v, transistor_v) -> float:
    """Largest |model - transistors| over the frames, in % of the 1.25 V full scale."""
    model = np.asarray(model_v, dtype=float)
    transistor = np.asarray(transistor_v, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ValueError("model and transistor frames do not pair up")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a frame is not finite")
    return float(100 * np.max(np.abs(model - transistor)) / FULL_SCALE_V)


def best_fit_deviation_pct_fs(currents_a, outs_v) -> float:
    """Largest deviation from the best-fit line, in % of the 1.25 V full scale."""
    slope, intercept = np.polyfit(currents_a, outs_v, 1)
    residual = np.asarray(outs_v) - (slope * np.asarray(currents_a) + intercept)
    return float(100 * np.max(np.abs(residual)) / FULL_SCALE_V)
