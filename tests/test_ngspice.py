import pytest

from melca import ngspice

DECK = '.model logic d_cosim simulation="ivlng" sim_args=["{path}"] delay=0.3n\n'


def test_logic_file_is_linked_in_lower_case(tmp_path):
    source = tmp_path / "Project With Capitals" / "melca_logic.vvp"
    source.parent.mkdir()
    source.write_text("logic")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = ngspice.link_cosim_files(DECK.format(path=source), folder)
    assert 'sim_args=["./cosim_0.vvp"]' in deck
    assert deck == deck.lower()
    assert (folder / "cosim_0.vvp").read_text() == "logic"


def test_two_logic_files_get_two_links(tmp_path):
    for name in ("A.vvp", "B.vvp"):
        (tmp_path / name).write_text(name)
    deck = ngspice.link_cosim_files(DECK.format(path=tmp_path / "A.vvp") +
                                    DECK.format(path=tmp_path / "B.vvp"), tmp_path)
    assert (tmp_path / "cosim_0.vvp").read_text() == "A.vvp"
    assert (tmp_path / "cosim_1.vvp").read_text() == "B.vvp"
    assert "./cosim_1.vvp" in deck


def test_missing_logic_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no co-simulation file"):
        ngspice.link_cosim_files(DECK.format(path=tmp_path / "Missing.vvp"), tmp_path)


def test_deck_without_cosimulation_is_unchanged(tmp_path):
    deck = "* title\nr1 a 0 1k\n.end\n"
    assert ngspice.link_cosim_files(deck, tmp_path) == deck
