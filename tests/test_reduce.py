import pytest

from layout.reduce import ReduceError, merge

FINGER = "{name} {d} G {s} VSS sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=10u l={l} pre_layout=0"


def finger(name, d="D", s="S", l="0.5u"):
    return FINGER.format(name=name, d=d, s=s, l=l)


def test_three_fingers_become_one():
    lines = [".subckt cell D G S VSS", finger("X1"), finger("X2"), finger("X3"), ".ends cell"]
    merged = merge(lines)
    assert merged[0] == ".subckt cell D G S VSS"
    assert merged[-1] == ".ends cell"
    assert len(merged) == 3
    words = dict(word.split("=") for word in merged[1].split()[6:])
    assert merged[1].split()[:6] == ["X1", "D", "G", "S", "VSS", "sg13_hv_nmos"]
    assert float(words["w"]) == pytest.approx(30e-6)
    assert float(words["ad"]) == pytest.approx(3e-12)
    assert float(words["as"]) == pytest.approx(6e-12)
    assert float(words["ps"]) == pytest.approx(18e-6)
    assert words["ng"] == "3"
    assert words["l"] == "0.5u"
    assert words["pre_layout"] == "0"


def test_drain_and_source_in_either_order():
    merged = merge([finger("X1", "D", "S"), finger("X2", "S", "D")])
    assert len(merged) == 1
    assert "ng=2" in merged[0]


def test_other_length_or_nets_stay_apart():
    lines = [finger("X1"), finger("X2", l="0.6u"), finger("X3", d="E"), finger("X4")]
    merged = merge(lines)
    assert [line.split()[0] for line in merged] == ["X1", "X2", "X3"]
    assert "ng=2" in merged[0]


def test_capacitors_and_resistors_are_kept_in_place():
    lines = ["C1 D VSS 1.5e-15", "X9 A B VSS rppd l=30u w=0.5u b=0", finger("X1"), "C2 D G 2e-16",
             finger("X2")]
    merged = merge(lines)
    assert merged[:2] == lines[:2]
    assert merged[2].startswith("X1 D G S VSS sg13_hv_nmos") and "ng=2" in merged[2]
    assert merged[3:] == ["C2 D G 2e-16"]


@pytest.mark.parametrize("line, reason", [
    ("X1 D G S VSS sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=ten l=0.5u", "unreadable value"),
    ("X1 D G S VSS sg13_hv_nmos ad=1p pd=5u as=2p ps=6u l=0.5u", "has no w"),
    ("X1 D G S VSS sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=1u l=0.5u stray", "unreadable parameter"),
])
def test_garbled_device_fails(line, reason):
    with pytest.raises(ReduceError, match=reason):
        merge([line, finger("X2")])
