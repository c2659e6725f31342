import json
from pathlib import Path

import pytest

from melca.trim_gradient import (BenchError, mean_step, netlist_units, placement, shifts,
                                 step_change, steps)

LSB = 0.64e-3


def ideal(start=1.18):
    return [start + LSB * code for code in range(64)]


# STEPS AND MEAN STEP

def test_steps_of_an_even_transfer():
    assert steps(ideal()) == pytest.approx([LSB] * 63)
    assert mean_step(ideal()) == pytest.approx(LSB)


def test_mean_step_is_end_to_end_over_63():
    outputs = ideal()
    outputs[63] += 6.3e-3
    assert mean_step(outputs) == pytest.approx(LSB + 0.1e-3)


# LARGEST STEP CHANGE

def test_known_change_at_the_msb():
    # the 31-to-32 step grows by 0.1 mV, 0.15625 of a 0.64 mV step
    shifted = ideal()
    for code in range(32, 64):
        shifted[code] += 0.1e-3
    assert step_change(ideal(), shifted) == pytest.approx(0.15625)


def test_a_smaller_step_counts_as_much_as_a_larger_one():
    shifted = ideal()
    for code in range(32, 64):
        shifted[code] -= 0.1e-3
    assert step_change(ideal(), shifted) == pytest.approx(0.15625)


def test_largest_of_unequal_changes_in_both_orders():
    rising = ideal()
    rising[10] += 0.02e-3       # steps 9-10 and 10-11 change by 0.02 mV
    rising[40] -= 0.05e-3       # steps 39-40 and 40-41 change by 0.05 mV
    falling = ideal()
    falling[10] -= 0.05e-3
    falling[40] += 0.02e-3
    assert step_change(ideal(), rising) == pytest.approx(0.05e-3 / LSB)
    assert step_change(ideal(), falling) == pytest.approx(0.05e-3 / LSB)


def test_a_falling_transfer_is_measured_in_its_own_step():
    reference = ideal()[::-1]
    shifted = list(reference)
    shifted[20] += 0.032e-3
    assert step_change(reference, shifted) == pytest.approx(0.05)


def test_no_gradient_no_change():
    assert step_change(ideal(), ideal()) == 0


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("outputs", [ideal()[:63], ideal() + [1.3], [], ideal()[:32] + [float("nan")] + ideal()[33:]])
def test_a_transfer_without_64_finite_outputs_fails(outputs):
    with pytest.raises(ValueError):
        step_change(ideal(), outputs)
    with pytest.raises(ValueError):
        step_change(outputs, ideal())


def test_a_garbled_output_fails():
    outputs = [str(value) for value in ideal()]
    outputs[5] = "1.18x"
    with pytest.raises(ValueError):
        steps(outputs)


def test_a_flat_transfer_has_no_mean_step():
    with pytest.raises(ValueError):
        step_change([1.2] * 64, ideal())


# PLACEMENT RECORD

def record(tmp_path, units):
    path = tmp_path / "trim_dac.units.json"
    path.write_text(json.dumps({"cell": "trim_dac", "units": units}))
    return path


def test_gradient_runs_end_to_end_of_the_array(tmp_path):
    path = record(tmp_path, [
        {"name": "dummy", "role": "dummy", "x": 0.0, "y": 0.0},
        {"name": "xu0_0", "role": "bit 0", "x": 10.0, "y": 5.0},
        {"name": "xd0", "role": "reference", "x": 15.0, "y": 10.0},
        {"name": "dummy", "role": "dummy", "x": 20.0, "y": 10.0},
    ])
    positions, dummies = placement(path)
    assert shifts(positions, dummies, 0, 1) == pytest.approx({"xu0_0": 0.0, "xd0": 0.5e-3})
    assert shifts(positions, dummies, 1, -1) == pytest.approx({"xu0_0": 0.0, "xd0": -1e-3})


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        placement(tmp_path / "trim_dac.units.json")


@pytest.mark.parametrize("text", ["{", '{"units": [{"name": "xu0_0", "x": 1.0}]}',
                                  '{"units": [{"name": "xu0_0", "role": "bit 0", "x": "left", "y": 1}]}'])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "trim_dac.units.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        placement(path)


def test_a_unit_placed_twice_fails(tmp_path):
    unit = {"name": "xu0_0", "role": "bit 0", "x": 1.0, "y": 1.0}
    with pytest.raises(BenchError):
        placement(record(tmp_path, [unit, unit]))


def test_units_of_the_netlist():
    text = """.subckt trim_dac LDA LDB
xd0 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u
xca0 LDA IREF nda0 VSS sg13_hv_nmos w=1u l=0.6u
xu5_31 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u
.ends trim_dac"""
    assert netlist_units(text) == ["xd0", "xu5_31"]


def test_every_unit_of_the_schematic_has_a_shift():
    from melca import ngspice
    units = netlist_units(ngspice.subcircuit(Path("spice/trim_dac.spice"), "trim_dac"))
    assert len(units) == len(set(units)) == 79
    assert len([unit for unit in units if unit.startswith("xd")]) == 16
