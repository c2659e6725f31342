import math

import pytest

from melca.trim import (FRAMES, STANDARD_ERROR_V, NoiseFreeReading, TrimError, interpolate_code,
                        mean_offset, trim)

VREF = 1.20
LSB = 0.64e-3


def synthetic_channel(offset_v, lsb_v=LSB, dnl=None):
    """Dark output of a column whose offset at mid-scale (code 31.5) is offset_v."""
    dnl = dnl or {}

    def output(code):
        return VREF + offset_v + lsb_v * (code - 31.5) + dnl.get(code, 0.0)

    return output


def best_code(output):
    return min(range(64), key=lambda code: abs(output(code) - VREF))


def reader(output, calls=None):
    def read(code):
        if calls is not None:
            calls.append(code)
        return [output(code)] * FRAMES

    return read


# KNOWN OFFSET

@pytest.mark.parametrize("offset_mv", [7.3, -12.1, 0.2, 18.5])
def test_lands_on_known_code(offset_mv):
    output = synthetic_channel(offset_mv * 1e-3)
    result = trim(reader(output), VREF)
    assert result.code == best_code(output)
    assert abs(result.offset_v) <= LSB / 2 + 1e-12


def test_known_code_by_hand():
    # 7.3 mV / 0.64 mV = 11.4 codes below mid-scale 31.5, so code 20
    result = trim(reader(synthetic_channel(7.3e-3)), VREF)
    assert result.code == 20
    assert result.offset_v == pytest.approx(7.3e-3 + LSB * (20 - 31.5))


def test_step_where_the_check_misses():
    # DNL at codes 19 and 20 leaves 0.54 mV at the interpolated code 20 and 0.25 mV at 19
    output = synthetic_channel(7.3e-3, dnl={19: 0.45e-3, 20: 0.6e-3})
    calls = []
    result = trim(reader(output, calls), VREF)
    assert result.stepped
    assert result.code == best_code(output) == 19
    assert calls == [16, 48, 20, 19]


def test_no_step_when_verified():
    calls = []
    trim(reader(synthetic_channel(-3.0e-3), calls=calls), VREF)
    assert len(calls) == 3


# READING ORDER

def test_both_orders_same_code():
    first, second = (16, -4.1e-3), (48, 16.9e-3)
    assert interpolate_code(first, second) == interpolate_code(second, first) == 22


def test_trim_codes_swapped():
    output = synthetic_channel(9.7e-3)
    forward = trim(reader(output), VREF, first_code=16, second_code=48)
    backward = trim(reader(output), VREF, first_code=48, second_code=16)
    assert forward.code == backward.code


# BAD READINGS

def test_missing_reading_fails():
    def read(code):
        return None if code == 48 else [VREF] * FRAMES

    with pytest.raises(TrimError, match="no dark reading at code 48"):
        trim(read, VREF)


def test_empty_reading_fails():
    with pytest.raises(TrimError, match="no dark reading at code 16"):
        trim(lambda code: [], VREF)


@pytest.mark.parametrize("garbled", ["1.2O1", math.nan, None, "inf"])
def test_garbled_reading_fails(garbled):
    with pytest.raises(TrimError, match="garbled dark reading at code 16"):
        mean_offset(16, [VREF] * FRAMES + [garbled], VREF)


def test_garbled_reading_stops_trim():
    with pytest.raises(TrimError, match="garbled"):
        trim(lambda code: ["1.2013 V"] * FRAMES, VREF)


def test_falling_dac_fails():
    output = synthetic_channel(2e-3, lsb_v=-LSB)
    with pytest.raises(TrimError, match="does not rise"):
        trim(reader(output), VREF)


def test_non_list_reading_fails():
    with pytest.raises(TrimError, match="not a list of frames"):
        trim(lambda code: VREF + 1e-3, VREF)


def test_too_few_frames_fail():
    with pytest.raises(TrimError, match=f"127 dark frames at code 16, {FRAMES} needed"):
        trim(lambda code: [VREF] * (FRAMES - 1), VREF)


def test_frame_count_has_no_override():
    with pytest.raises(TypeError):
        trim(lambda code: [VREF], VREF, frames=1)


def test_noisy_reading_fails():
    # frames alternate 1.2 mV either side, a standard error of 0.106 mV over 128 frames
    frames = [VREF + (1.2e-3 if index % 2 else -1.2e-3) for index in range(FRAMES)]
    assert 1.2e-3 / math.sqrt(FRAMES) > STANDARD_ERROR_V
    with pytest.raises(TrimError, match="at code 16 too noisy"):
        mean_offset(16, frames, VREF)


def test_noise_free_reading_is_one_level():
    assert mean_offset(16, NoiseFreeReading(VREF + 0.42e-3), VREF) == pytest.approx(0.42e-3)
    output = synthetic_channel(-6.2e-3)
    result = trim(lambda code: NoiseFreeReading(output(code)), VREF)
    assert result.code == best_code(output)


@pytest.mark.parametrize("garbled", [math.nan, "1.2O1", None])
def test_garbled_noise_free_reading_fails(garbled):
    with pytest.raises(TrimError, match="garbled dark reading at code 16"):
        mean_offset(16, NoiseFreeReading(garbled), VREF)


def test_frame_mean_is_the_reading():
    # frames alternate 1 mV either side of a 0.3 mV offset
    frames = [VREF + 0.3e-3 + (1e-3 if index % 2 else -1e-3) for index in range(FRAMES)]
    assert mean_offset(16, frames, VREF) == pytest.approx(0.3e-3)


# COLUMNS THAT CANNOT BE TRIMMED

@pytest.mark.parametrize("offset_mv, code", [(30.0, 0), (-30.0, 63)])
def test_offset_beyond_span_fails(offset_mv, code):
    with pytest.raises(TrimError, match=f"out of trim range: .* at code {code}"):
        trim(reader(synthetic_channel(offset_mv * 1e-3)), VREF)


@pytest.mark.parametrize("rail_v", [0.02, 2.95])
def test_reading_stuck_at_a_rail_fails(rail_v):
    with pytest.raises(TrimError, match="saturated dark reading at code 16"):
        trim(reader(lambda code: rail_v), VREF)


def test_flat_reading_fails():
    with pytest.raises(TrimError, match="does not rise"):
        trim(reader(lambda code: VREF + 5e-3), VREF)


def test_miss_after_one_step_fails():
    # DNL leaves 0.9 mV at the interpolated code 20 and 0.7 mV at 19
    output = synthetic_channel(7.3e-3, dnl={19: 1.4e-3, 20: 0.96e-3})
    with pytest.raises(TrimError, match="left at code 19 after one step"):
        trim(reader(output), VREF)
