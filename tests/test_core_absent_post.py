# ------------------------------------------------------------------------------
#  test_core_absent_post.py    tests of the vdd_core absence figures
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

STOP_S     = 330e-6
STEP_S     = 50e-9
EDGE_S     = 20e-9
RAMP_S     = (80e-6, 130e-6)
CORE_V     = 1.2
FIRST_S    = 150e-6
PERIOD_S   = 30e-6
DUTY       = 0.375


def core_voltage(time):
    return np.interp(time, [0, 50e-6, 52e-6, RAMP_S[0], RAMP_S[1]],
                     [0, 0, 0.75, 0.75, CORE_V])


def dcm_edges(first):
    rises = np.arange(first, STOP_S, PERIOD_S)
    return rises, rises + DUTY * PERIOD_S


def write_records(folder, current, hold, first=FIRST_S):
    # The grid holds both corners of every 20 ns edge, so the crossings fall
    # exactly on the intended times.
    rises, falls = dcm_edges(first)
    corners = np.concatenate([rises - EDGE_S / 2, rises + EDGE_S / 2,
                              falls - EDGE_S / 2, falls + EDGE_S / 2])
    time = np.unique(np.concatenate([np.arange(0, STOP_S, STEP_S), corners]))
    time = time[time < STOP_S]
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level = np.maximum(level, np.interp(time, [rise - EDGE_S / 2, rise + EDGE_S / 2,
                                                   fall - EDGE_S / 2, fall + EDGE_S / 2],
                                            [0, CORE_V, CORE_V, 0], left=0, right=0))

    core = core_voltage(time)
    columns = [time, -current(time), time, core, time, hold(time, core)]
    np.savetxt(folder / "supply.txt", np.column_stack(columns), fmt="%.10e")
    np.savetxt(folder / "dcm.txt", np.column_stack([time, level]), fmt="%.10e")


def run(folder, temp="27"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_absent_post.py"),
                           str(folder), "--temp", temp],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def steady(level):
    return lambda time: np.full_like(time, level)


def released_at(level):
    return lambda time, core: np.where((core < level) | (time < RAMP_S[0]), 3.3, 0.0)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def test_held_sensor(tmp_path):
    write_records(tmp_path, steady(65e-6), released_at(0.96))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["idd_core_absent_ua"] == pytest.approx(65.0, abs=0.01)
    assert result["release_v"] == pytest.approx(0.96, abs=0.002)
    assert result["reading_c"] == pytest.approx(27.0, abs=0.01)


def test_runaway_while_absent(tmp_path):
    def current(time):
        return np.where((time > 30e-6) & (time < 70e-6), 4.7e-3, 70e-6)
    write_records(tmp_path, current, released_at(0.96))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["idd_core_absent_ua"] == pytest.approx(4700, rel=1e-3)


def test_single_edge_is_averaged(tmp_path):
    # 200 pC in 0.2 us adds 200 uA to the 1 us average, not 1 mA
    def current(time):
        return np.where((time > 59.99e-6) & (time < 60.19e-6), 1.06e-3, 60e-6)
    write_records(tmp_path, current, released_at(0.96))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["idd_core_absent_ua"] == pytest.approx(260, abs=2)


def test_detector_cut_off(tmp_path):
    # hold never rises: the current is still judged, and no release is printed
    write_records(tmp_path, steady(4.7e-3), lambda time, core: np.zeros_like(time))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["idd_core_absent_ua"] == pytest.approx(4700, rel=1e-3)
    assert "release_v" not in result


# ------------------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------------------

def test_detector_never_releases(tmp_path):
    write_records(tmp_path, steady(65e-6), lambda time, core: np.full_like(time, 3.3))
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "never lets the shifters go" in done.stderr


def test_no_periods_after_ramp(tmp_path):
    write_records(tmp_path, steady(65e-6), released_at(0.96), first=260e-6)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no reading after the ramp" in done.stderr
