# ------------------------------------------------------------------------------
#  test_function_post.py    tests of the DEM coverage of the function testbench
# ------------------------------------------------------------------------------
# The records in tests/cases/function_* are written by make_cases.py: twelve
# periods from the release of reset, with the decoded state lines of both
# copies stepping as the sequencer steps them.

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import function_post  # noqa: E402


def counts(name, discard=2):
    lines = function_post.evaluate(CASES / name, 27.0, discard=discard)
    figures = dict(line.split(" = ") for line in lines)
    return (int(figures["dem_states_r"]), int(figures["dem_states_f_charge"]),
            int(figures["dem_states_f_discharge"]))


def test_periods_3_to_10_run_every_state():
    assert counts("function_released") == (8, 8, 8)


@pytest.mark.parametrize("discard, expected", [(0, (7, 6, 7)), (1, (8, 7, 8))])
def test_earlier_windows_repeat_a_state(discard, expected):
    # Periods 1 to 8 run the rising copy's state 0 twice and charge three times
    # with the falling copy's state 0; periods 2 to 9 still charge twice with
    # it
    assert counts("function_released", discard=discard) == expected


def test_stuck_counter_counted():
    assert counts("function_stuck") == (7, 7, 7)


def test_cli_prints_counts_and_readout():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "function_post.py"),
                           str(CASES / "function_released"), "--temp", "27"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["error_c"]) == pytest.approx(0.0, abs=1e-3)
    assert figures["dem_states_r"] == "8"


def test_cli_missing_states_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "function_post.py"),
                           str(CASES / "startup_live"), "--temp", "27"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
