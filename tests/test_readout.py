# ------------------------------------------------------------------------------
#  test_readout.py    tests of the dcm_out readout
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from piazza_therm import readout  # noqa: E402


def read(name, **options):
    return readout.read_file(CASES / name, **options)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "piazza_therm.readout", *args],
                          cwd=ROOT, capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
#  Known duty
# ------------------------------------------------------------------------------

def test_known_duty_recovered():
    result = read("known_duty.txt")
    assert result.d_avg == pytest.approx(0.4, abs=1e-6)
    assert result.reading_c == pytest.approx(47.0, abs=1e-3)
    assert result.spread_c == pytest.approx(0.0, abs=1e-3)
    assert np.allclose(result.t_high, 12e-6, atol=1e-12)
    assert np.allclose(result.t_low, 18e-6, atol=1e-12)
    assert result.period_us == pytest.approx(30.0, abs=1e-6)
    assert result.cycle_us == pytest.approx(240.0, abs=1e-6)
    assert result.threshold == pytest.approx(0.6, abs=1e-9)


def test_inverted_polarity_reads_complement():
    result = read("inverted.txt")
    assert result.d_avg == pytest.approx(0.6, abs=1e-6)


def test_current_over_measured_periods_and_sign():
    # 2.0 uA while high and 3.0 uA while low at duty 0.4, with 50 uA more
    # before the eight measured periods only
    result = read("known_duty.txt", current=True)
    assert result.idd_ua == pytest.approx(2.6, abs=1e-4)


def test_vector_name_line_accepted():
    result = read("header.txt", current=True)
    assert result.d_avg == pytest.approx(0.4, abs=1e-6)
    assert result.idd_ua == pytest.approx(2.6, abs=1e-4)


def test_ngspice_wrdata_record():
    result = read("ngspice_pulse.txt", current=True)
    assert result.d_avg == pytest.approx(0.375, abs=1e-6)
    assert result.reading_c == pytest.approx(27.0, abs=1e-3)
    assert result.period_us == pytest.approx(20.0, abs=1e-6)
    assert result.idd_ua == pytest.approx(2.5, abs=1e-4)


# ------------------------------------------------------------------------------
#  Unequal periods, both orders
# ------------------------------------------------------------------------------

DUTIES = np.linspace(0.30, 0.48, 10)
PERIODS = np.linspace(26e-6, 34e-6, 10)


@pytest.mark.parametrize("name, duties", [("ramp_up.txt", DUTIES),
                                          ("ramp_down.txt", DUTIES[::-1])])
def test_unequal_periods(name, duties):
    result = read(name)
    expected = duties[2:10]
    assert np.allclose(result.duty, expected, atol=1e-7)
    assert np.allclose(result.t_high, expected * PERIODS[2:10], atol=1e-11)
    assert result.d_avg == pytest.approx(np.mean(expected), abs=1e-7)
    assert result.spread_c == pytest.approx(0.14 / 0.00125, abs=1e-4)
    assert result.spread_c > 0
    assert result.cycle_us == pytest.approx(np.sum(PERIODS[2:10]) * 1e6, abs=1e-6)
    assert np.allclose(result.readings, 27 + (expected - 0.375) / 0.00125,
                       atol=1e-4)


# ------------------------------------------------------------------------------
#  Period count and settling
# ------------------------------------------------------------------------------

# The first valid average covers whole periods 3 to 10 after reset, so a
# record needs ten whole periods.

@pytest.mark.parametrize("name, whole", [("seven_periods.txt", 7),
                                         ("eight_periods.txt", 8),
                                         ("nine_periods.txt", 9)])
def test_fewer_than_ten_periods_refused(name, whole):
    with pytest.raises(readout.ReadoutError, match=f"{whole} whole periods"):
        read(name)


def test_ten_periods_accepted():
    result = read("ten_periods.txt")
    assert result.d_avg == pytest.approx(0.4, abs=1e-6)


def test_eight_periods_without_discard_accepted():
    result = read("eight_periods.txt", discard=0)
    assert result.d_avg == pytest.approx(0.4, abs=1e-6)


TWELVE_DUTIES = np.linspace(0.30, 0.52, 12)
TWELVE_PERIODS = np.linspace(26e-6, 37e-6, 12)


@pytest.mark.parametrize("discard", [2, 0, 4])
def test_window_follows_discarded_periods(discard):
    # Periods 3 to 10 by default: neither the first eight nor the last eight
    result = read("twelve_periods.txt", discard=discard)
    window = slice(discard, discard + 8)
    assert np.allclose(result.duty, TWELVE_DUTIES[window], atol=1e-7)
    assert result.cycle_us == pytest.approx(
        np.sum(TWELVE_PERIODS[window]) * 1e6, abs=1e-6)


def test_skip_leaves_ten_periods():
    result = read("known_duty.txt", current=True, skip_us=25)
    assert result.d_avg == pytest.approx(0.4, abs=1e-6)
    assert result.idd_ua == pytest.approx(2.6, abs=1e-4)


def test_skip_leaves_nine_periods():
    with pytest.raises(readout.ReadoutError, match="9 whole periods"):
        read("known_duty.txt", skip_us=35)


# ------------------------------------------------------------------------------
#  Garbled records
# ------------------------------------------------------------------------------

def test_garble_base_accepted():
    assert read("garble_base.txt").d_avg == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("name, current, message", [
    ("nonmonotonic.txt",   False, "time goes back"),
    ("missing_column.txt", False, "columns"),
    ("truncated.txt",      False, "columns"),
    ("non_number.txt",     False, "not a number"),
    ("nan_value.txt",      False, "NaN"),
    ("flat.txt",           False, "low or a high level"),
    ("scale_mismatch.txt", True,  "differs from the time column"),
    ("garble_base.txt",    True,  "no current column"),
])
def test_garbled_refused(name, current, message):
    with pytest.raises(readout.ReadoutError, match=message):
        read(name, current=current)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_cli_figures():
    done = run_cli(str(CASES / "known_duty.txt"), "--temp", "45", "--current",
                   "--periods")
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["reading_c"] == pytest.approx(47.0, abs=1e-3)
    assert figures["error_c"] == pytest.approx(2.0, abs=1e-3)
    assert figures["d_avg"] == pytest.approx(0.4, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(2.6, abs=1e-3)
    assert figures["cycle_us"] == pytest.approx(240.0, abs=1e-3)
    assert all(f"reading_c_{index}" in figures for index in range(1, 9))
    assert "reading_c_9" not in figures


def test_cli_no_error_without_temp():
    done = run_cli(str(CASES / "known_duty.txt"))
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert "error_c" not in figures
    assert "idd_ua" not in figures


@pytest.mark.parametrize("name", ["seven_periods.txt", "nine_periods.txt",
                                  "non_number.txt", "missing.txt"])
def test_cli_failure_prints_no_figure(name):
    done = run_cli(str(CASES / name), "--temp", "27")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "readout:" in done.stderr


# ------------------------------------------------------------------------------
#  Repeated time stamps
# ------------------------------------------------------------------------------

def test_repeated_time_stamp_read():
    # ngspice's ten-digit output can repeat a time stamp at an event breakpoint
    lines = (CASES / "known_duty.txt").read_text().splitlines()
    lines.insert(200, lines[199])
    record = readout.parse_record("\n".join(lines))
    assert readout.measure(record).d_avg == pytest.approx(read("known_duty.txt").d_avg, abs=1e-6)
