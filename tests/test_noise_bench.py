import pytest

from melca import ngspice
from melca.noise_bench import (capacitor, coupling, gates_on, junctions_on, plain_capacitance,
                               spice_value, subcircuits)

NETLIST = """
.subckt half DET OUT VSS
XC1 DET OUT cap_cmim w=11.49u l=11.49u
XSW OUT RST DET VSS sg13_hv_nmos w=4u l=0.6u
C1 DET VSS 12.5f
C2 OUT VSS 3f
C3 DET OUT 0.4f
.ends half
.subckt top DET OUT VSS
XH DET OUT VSS half
XP N1 DET TAIL TAIL sg13_hv_pmos w=100u
+ l=0.5u ng=10
CW DET VSS 0.02p
CX OUT DET 0.7f
.ends top
"""


# VALUES

@pytest.mark.parametrize("text, value", [("12.5f", 12.5e-15), ("0.02p", 20e-15), ("3fF", 3e-15),
                                         ("1.5e-15", 1.5e-15), ("2meg", 2e6), ("4M", 4e-3)])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-9, abs=0)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        spice_value("12.5x")


# NETLIST WALK

def test_wire_capacitance_on_det_summed_through_the_hierarchy():
    cells = subcircuits(NETLIST)
    # 12.5 + 0.4 fF in the half and 20 + 0.7 fF at the top; the 3 fF on OUT is not DET's
    assert plain_capacitance(cells, "top", "DET") == pytest.approx(33.6e-15, rel=1e-9, abs=0)
    assert plain_capacitance(cells, "top", "OUT") == pytest.approx(4.1e-15, rel=1e-9, abs=0)


def test_coupling_between_two_nodes_either_way():
    cells = subcircuits(NETLIST)
    # 0.4 fF inside the half and 0.7 fF at the top, written the other way round
    assert coupling(cells, "top", "DET", "OUT") == pytest.approx(1.1e-15, rel=1e-9, abs=0)
    assert coupling(cells, "top", "OUT", "DET") == pytest.approx(1.1e-15, rel=1e-9, abs=0)
    assert coupling(cells, "half", "DET", "OUT") == pytest.approx(0.4e-15, rel=1e-9, abs=0)
    assert coupling(cells, "top", "DET", "VSS") == pytest.approx(32.5e-15, rel=1e-9, abs=0)


def test_devices_on_det():
    cells = subcircuits(NETLIST)
    assert gates_on(cells, "top", "DET") == [("xp", "sg13_hv_pmos")]
    assert junctions_on(cells, "top", "DET") == [("xh.xsw", "sg13_hv_nmos", "cjs")]
    assert capacitor(cells, "top", "DET", "OUT") == "xh.xc1"


def test_reversed_capacitor_is_not_cint():
    cells = subcircuits(NETLIST)
    with pytest.raises(ngspice.SimulationError, match="no cap_cmim from OUT to DET"):
        capacitor(cells, "top", "OUT", "DET")


def test_missing_cell_fails():
    with pytest.raises(ngspice.SimulationError, match="no subcircuit ctia"):
        plain_capacitance(subcircuits(NETLIST), "ctia", "DET")


# PARENT CELL

def test_parent_of_the_ctia_halves():
    text = ngspice.subcircuit("spice/ctia.spice", "ctia")
    assert text.lower().startswith(".subckt ctia ") and text.rstrip().lower().endswith(".ends ctia")
    assert "ctia_ota" in text and "ctia_network" in text


def test_missing_parent_fails():
    with pytest.raises(ngspice.SimulationError, match="no subcircuit melca_spare"):
        ngspice.subcircuit("spice/ctia.spice", "melca_spare")
