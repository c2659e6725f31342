import math
from pathlib import Path

import numpy as np
import pytest

from melca.model import CODES, RESET_CODE, Parameters
from melca.trim import FRAMES, LIMIT_V, TrimError, trim

CASES = Path(__file__).parent / "cases"
SEED = 1221
COLUMNS = 1000
WINDOW_S = 5e-6

# Column spread of the dark offset before trim, the sigma of the offset bench's 10 samples
# at each corner on the extracted column (signoff run of the channel configuration).
UNTRIMMED_SIGMA_V = {"tt": 2.94e-3, "slow": 2.78e-3, "fast": 3.11e-3}

# One unit sink of the trim DAC, sigma of its current
UNIT_SIGMA = 0.0045


def parameters(corner: str) -> Parameters:
    return Parameters.load(CASES / f"model_params_{corner}_27c.json")


def bits(code: int) -> np.ndarray:
    return np.array([(code >> bit) & 1 for bit in range(6)])


class Column:
    """One model column: the corner's channel, its own offset, DAC unit errors and noise."""

    def __init__(self, params: Parameters, rng: np.random.Generator, corner: str):
        self.params = params
        self.rng = rng
        self.offset_v = rng.normal(0.0, UNTRIMMED_SIGMA_V[corner])
        weights = 2.0 ** np.arange(6)
        self.bit_error_v = params.lsb_v * weights * rng.normal(0.0, UNIT_SIGMA / np.sqrt(weights))
        self.frames_read = []

    def dark_v(self, code: int) -> float:
        """Noise-free dark OUT at one code."""
        out, _ = self.params.frame(0.0, WINDOW_S, code)
        dac = self.bit_error_v @ (bits(code) - bits(RESET_CODE))
        return out + self.offset_v + dac

    def read(self, code: int) -> list:
        frames = self.dark_v(code) + self.rng.standard_normal(FRAMES) * self.params.noise_v
        self.frames_read.append(len(frames))
        return list(frames)


# KNOWN ANSWER

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_noise_free_column_lands_on_its_best_code(corner):
    params = parameters(corner)
    params.noise_e = 0.0
    column = Column(params, np.random.default_rng(SEED), corner)
    column.offset_v = 7.3e-3
    result = trim(column.read, params.vref_v)
    best = min(range(CODES), key=lambda code: abs(column.dark_v(code) - params.vref_v))
    assert result.code == best
    assert abs(result.offset_v) <= LIMIT_V


# TOO FEW OR TOO NOISY FRAMES

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_single_frames_are_refused(corner):
    params = parameters(corner)
    rng = np.random.default_rng(SEED)
    for index in range(100):
        column = Column(params, rng, corner)
        with pytest.raises(TrimError, match=f"1 dark frames at code 16, {FRAMES} needed"):
            trim(lambda code: column.read(code)[:1], params.vref_v)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_noise_over_the_bound_is_refused(corner):
    # Three times the model's read noise puts the standard error of 128 frames over 0.1 mV.
    params = parameters(corner)
    column = Column(params, np.random.default_rng(SEED), corner)
    params.noise_e *= 3
    with pytest.raises(TrimError, match="too noisy"):
        trim(column.read, params.vref_v)


# POPULATION

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_thousand_model_columns(corner, summary):
    params = parameters(corner)
    assert params.noise_e > 0, "the parameter file carries no noise"
    rng = np.random.default_rng(SEED)
    landed, failed, silent = 0, [], []

    for index in range(COLUMNS):
        column = Column(params, rng, corner)
        try:
            result = trim(column.read, params.vref_v)
        except TrimError as error:
            failed.append(f"column {index}: {error}")
            continue
        finally:
            assert all(count == FRAMES for count in column.frames_read)
            assert len(column.frames_read) <= 4
        left = column.dark_v(result.code) - params.vref_v
        if abs(left) <= LIMIT_V:
            landed += 1
        else:
            silent.append(f"column {index}: code {result.code}, {left * 1e3:.3f} mV left, "
                          f"read as {result.offset_v * 1e3:.3f} mV")

    # Misses are listed, not failed: the share is the figure.
    summary.append(f"{corner}: {landed} of {COLUMNS} columns ({100 * landed / COLUMNS:.1f} %) "
                   f"within {LIMIT_V * 1e3:.1f} mV, {FRAMES} frames a reading, "
                   f"{params.noise_e:.0f} e- a frame ({params.noise_v * 1e3:.3f} mV)")
    for line in failed:
        summary.append(f"  {corner} failed by the procedure, {line}")
    for line in silent:
        summary.append(f"  {corner} passed with a wrong code, {line}")
    assert landed + len(failed) + len(silent) == COLUMNS
