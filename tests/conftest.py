import pytest

# Lines that a test prints at the end of the run whether it passes or not
SUMMARY = []


@pytest.fixture
def summary():
    return SUMMARY


def pytest_terminal_summary(terminalreporter):
    if SUMMARY:
        terminalreporter.section("trim procedure on the model")
        for line in SUMMARY:
            terminalreporter.write_line(line)
