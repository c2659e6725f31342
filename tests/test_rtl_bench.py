import pytest

from melca import rtl_bench
from melca.rtl_bench import BenchError, build, figure, run_benches, simulate

SIMULATION_OUTPUT = """mismatch: INT_CYCLES=8 clock 19: SMP high for 9 clocks
failures = 12
melca_logic_tb.sv:358: $finish called at 640875000 (1ps)
"""


# FIGURES

def test_known_output_gives_known_figure():
    assert figure(SIMULATION_OUTPUT, "failures") == 12


def test_zero_is_a_figure():
    assert figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_two_figures_not_confused():
    output = "unknown_outputs = 3\nfailures = 7\n"
    assert figure(output, "failures") == 7
    assert figure(output, "unknown_outputs") == 3


def test_name_inside_another_name_is_not_the_figure():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        figure("unknown_failures = 4\nfailures_seen = 2\n", "failures")


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        figure("mismatch: chain at 100 ns: TRIM 00 after LOAD\n", "failures")


def test_empty_output_fails():
    with pytest.raises(BenchError, match="no 'unknown_outputs = N' line"):
        figure("", "unknown_outputs")


@pytest.mark.parametrize("value", ["x", "", "-1", "2.5", "1 2", "0x1", "nan", "3 (of 9)"])
def test_garbled_line_fails(value):
    with pytest.raises(BenchError, match="garbled figure"):
        figure(f"failures = {value}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'failures' lines"):
        figure("failures = 0\nfailures = 5\n", "failures")


# TOOLS

def test_missing_tool_fails_without_figures(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rtl_bench.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not installed" in captured.err


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog exited"):
        build("broken", [source], tmp_path)


def test_fatal_simulation_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text('module fatal;\n  initial begin\n    $display("failures = 0");\n'
                      '    $fatal(1, "stopped");\n  end\nendmodule\n')
    with pytest.raises(BenchError, match="vvp exited with 1"):
        simulate(build("fatal", [source], tmp_path), tmp_path)


def test_hung_simulation_times_out(tmp_path):
    source = tmp_path / "hang.sv"
    source.write_text("module hang;\n  logic clk = 0;\n  always #5 clk = ~clk;\nendmodule\n")
    with pytest.raises(BenchError, match="vvp timed out after 1 s"):
        simulate(build("hang", [source], tmp_path), tmp_path, timeout_s=1)


# LOGIC

def test_benches_on_the_rtl(tmp_path):
    assert run_benches(tmp_path) == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "melca_logic_tb.log").is_file()
