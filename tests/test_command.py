import pytest

from bench.command import FAILED

FAILED_LOGS = [
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-06, timestep = 1.25e-19: trouble with node \"vout\"",
    "run simulation(s) aborted",
    "Warning: source stepping failed",
    "doAnalyses: iteration limit reached",
    "Warning: matrix is singular",
]

CLEAN_LOGS = [
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Total analysis time (seconds) = 12.3",
]


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_a_failed_analysis_is_caught(log):
    assert FAILED.search("Circuit: x\n" + log + "\n")


@pytest.mark.parametrize("log", CLEAN_LOGS)
def test_a_healthy_log_passes(log):
    assert not FAILED.search(log)
