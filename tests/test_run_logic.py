import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_logic", ROOT / "tb/run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

MODEL_OUTPUT = """FAIL at 5032.0 ns: held strobe: one decision
checks = 598
failures = 1
tb/durvek_tb.sv:452: $finish called at 7272000 (1ps)
"""


def test_model_counts():
    assert run_logic.model_counts(MODEL_OUTPUT) == (1, 598)


def test_reset_count():
    assert run_logic.reset_count("UNKNOWN during reset at 52000: no_winner = x\nunknown_outputs = 1\n") == 1


@pytest.mark.parametrize("text", [
    "checks = 598\n",
    "checks = 598\nfailures = \n",
    "checks = 598\nfailures = x\n",
    "checks = 598\nfailures = -1\n",
    "checks = 598\nfailures = 2 of 3\n",
    "checks = 598\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "failures = 0\n",
])
def test_model_counts_rejects(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.model_counts(text)


@pytest.mark.parametrize("text", ["", "unknown_outputs = z\n", "unknown_outputs = 0\nunknown_outputs = 1\n"])
def test_reset_count_rejects(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.reset_count(text)
