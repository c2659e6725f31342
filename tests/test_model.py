import math

import numpy as np
import pytest

from melca.model import (CODES, Parameters, best_fit_deviation_pct_fs, max_error_pct_fs)

VREF = 1.2
CINT = 200e-15
LSB = 0.65e-3


def ideal(**changes) -> Parameters:
    """A channel with an ideal OTA, no lag, memory, pedestal or follower error."""
    values = dict(
        temp_c=27.0, vref_v=VREF, cint_f=CINT, cdet_f=1e-12,
        ota_out_v=[1.0, 3.0], ota_det_v=[VREF, VREF],
        dark_level_v=VREF, lag_s=0.0, memory=0.0, pedestal_v=0.0, pedestal_slope=0.0,
        follower_in_v=[1.0, 3.0], follower_offset_v=[0.0, 0.0],
        trim_v=[LSB * (code - 32) for code in range(CODES)])
    values.update(changes)
    return Parameters(**values)


def finite_gain(gain):
    """A linear OTA: DET falls by OUT / gain."""
    return dict(ota_out_v=[1.0, 3.0], ota_det_v=[VREF - 1.0 / gain, VREF - 3.0 / gain])


# GAIN

def test_full_scale_of_an_ideal_channel():
    # 50 nA for 5 us on 200 fF is 1.25 V
    out, hold = ideal().frame(50e-9, 5e-6)
    assert out - VREF == pytest.approx(1.25, abs=1e-6)
    assert hold == pytest.approx(out)


def test_finite_gain_by_hand():
    # A = 1000, (Cint + Cdet) / Cint = 6: the swing falls by 1 / (1 + 6 / 1000)
    params = ideal(**finite_gain(1000))
    out, _ = params.frame(50e-9, 5e-6)
    assert out - VREF == pytest.approx(1.25 / (1 + 6 / 1000), rel=1e-6)


def test_lag_takes_current_times_lag_over_cint():
    # 50 nA x 40 ns / 200 fF = 10 mV
    out, _ = ideal(lag_s=40e-9).frame(50e-9, 5e-6)
    assert out - VREF == pytest.approx(1.25 - 0.010, abs=1e-6)


def test_memory_pulls_toward_the_last_hold():
    params = ideal(memory=1e-3)
    high, _ = params.frame(0.0, 5e-6, previous_hold_v=VREF + 1.0)
    low, _ = params.frame(0.0, 5e-6, previous_hold_v=VREF - 1.0)
    assert high - VREF == pytest.approx(1e-3, abs=1e-9)
    assert low - VREF == pytest.approx(-1e-3, abs=1e-9)


def test_pedestal_follows_the_level():
    params = ideal(pedestal_v=-0.2e-3, pedestal_slope=-0.4e-3)
    dark, _ = params.frame(0.0, 5e-6)
    bright, _ = params.frame(50e-9, 5e-6)
    assert dark - VREF == pytest.approx(-0.2e-3, abs=1e-9)
    assert bright - VREF - 1.25 == pytest.approx(-0.2e-3 - 0.4e-3 * 1.25, abs=1e-8)


def test_follower_offset_is_read_at_the_hold_level():
    params = ideal(follower_in_v=[1.0, 3.0], follower_offset_v=[0.1e-3, 0.3e-3])
    out, hold = params.frame(50e-9, 5e-6)
    assert out - hold == pytest.approx(0.1e-3 + 0.2e-3 * (hold - 1.0) / 2.0, abs=1e-9)


def test_outside_the_ota_range_fails():
    with pytest.raises(ValueError, match="outside"):
        ideal().frame(200e-9, 5e-6)


# TRIM AND OFFSET

def test_trim_step_and_mid_scale_offset():
    params = ideal(dark_level_v=VREF + 2e-3)
    assert params.lsb_v == pytest.approx(LSB)
    assert np.max(np.abs(params.dnl_v)) < 1e-12
    # code 32 sits half a step above mid-scale
    assert params.offset_v == pytest.approx(2e-3 - LSB / 2)
    low, _ = params.frame(0.0, 5e-6, code=0)
    high, _ = params.frame(0.0, 5e-6, code=63)
    assert high - low == pytest.approx(63 * LSB)


def test_dnl_of_one_code():
    trim = [LSB * (code - 32) for code in range(CODES)]
    trim[40] += 0.2e-3
    dnl = ideal(trim_v=trim).dnl_v
    assert dnl[32] == 0
    assert dnl[40] - dnl[39] == pytest.approx(0.2e-3, rel=0.05)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        ideal().frame(0.0, 5e-6, code=64)


def test_noise_of_dark_frames():
    # 700 e- on 200 fF is 0.561 mV rms a frame
    params = ideal(noise_e=700)
    assert params.noise_v == pytest.approx(700 * 1.602176634e-19 / CINT)
    frames = params.dark(32, 5e-6, 20000, np.random.default_rng(3))
    assert np.std(frames) == pytest.approx(params.noise_v, rel=0.03)
    assert np.mean(frames) - VREF == pytest.approx(0.0, abs=3 * params.noise_v / math.sqrt(20000))


# FIGURES

def test_max_error_in_both_orders():
    model = [1.30, 1.80, 2.45]
    transistor = [1.30, 1.81, 2.44]
    # 10 mV of 1.25 V
    assert max_error_pct_fs(model, transistor) == pytest.approx(0.8)
    assert max_error_pct_fs(transistor, model) == pytest.approx(0.8)
    assert max_error_pct_fs([1.30, 1.805, 2.45], [1.30, 1.80, 2.46]) == pytest.approx(0.8)


@pytest.mark.parametrize("model, transistor", [
    ([1.3, 1.8], [1.3]),
    ([], []),
    ([1.3, float("nan")], [1.3, 1.8]),
])
def test_max_error_of_bad_frames_fails(model, transistor):
    with pytest.raises(ValueError):
        max_error_pct_fs(model, transistor)


def test_best_fit_deviation():
    currents = np.array([1e-9, 10e-9, 25e-9, 50e-9])
    outs = VREF + currents * 25e6
    assert best_fit_deviation_pct_fs(currents, outs) == pytest.approx(0.0, abs=1e-9)
    outs[1] += 4e-3
    assert 0.1 < best_fit_deviation_pct_fs(currents, outs) < 0.32


def test_save_and_load(tmp_path):
    params = ideal(lag_s=40e-9, noise_e=650.0)
    path = tmp_path / "params.json"
    params.save(path, "written by a test")
    loaded = Parameters.load(path)
    assert loaded == params
