# ------------------------------------------------------------------------------
#  test_noise.py    tests of the resolution estimate
# ------------------------------------------------------------------------------
# The noise_* records in tests/cases are written by hand in the two-column
# layout of ngspice wrdata.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from piazza_therm import noise  # noqa: E402

POWER     = 1e-10            # one-sided, 1/Hz
PERIOD_S  = 30e-6
CHARGE_A  = 1.6e-6
DISCHARGE_A = 1.0e-6
C_T       = 10e-12


def white(power=POWER, low=1e-3, high=1e9, points=200):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    return frequency, np.full(points, np.sqrt(power))


def estimate(spectrum, input_noise_v=0.0, **options):
    return noise.resolution(spectrum, CHARGE_A, DISCHARGE_A, C_T, 2.6, 0.8, input_noise_v,
                            period_s=PERIOD_S, **options)


# ------------------------------------------------------------------------------
#  White spectrum
# ------------------------------------------------------------------------------

def test_white_floor_over_eight_periods():
    # S/(2 tau) with tau = 240 us
    expected = np.sqrt(POWER/(2*240e-6))/0.00125*1e3
    result = estimate(white())
    assert result.current_mk == pytest.approx(expected, rel=1e-9)
    assert result.resolution_mk == pytest.approx(expected, rel=1e-9)
    assert result.chopping_hz == pytest.approx(1/60e-6)


def test_white_boxcar_integral_matches_floor():
    expected = np.sqrt(POWER/(2*240e-6))/0.00125*1e3
    result = estimate(white())
    assert result.current_bound_mk == pytest.approx(expected, rel=2e-3)
    assert result.bound_mk == pytest.approx(expected, rel=2e-3)


def test_white_file_same_as_arrays():
    from_file = estimate(CASES / "noise_white.txt")
    from_arrays = estimate(white())
    assert from_file.current_mk == pytest.approx(from_arrays.current_mk, rel=1e-9)
    assert from_file.current_bound_mk == pytest.approx(from_arrays.current_bound_mk, rel=1e-6)


def test_line_of_vector_names_skipped():
    assert estimate(CASES / "noise_names.txt").current_mk == pytest.approx(
        estimate(CASES / "noise_white.txt").current_mk, rel=1e-12)


def test_periods_scale_the_window():
    eight = estimate(white())
    two = estimate(white(), periods=2)
    assert two.current_mk == pytest.approx(2*eight.current_mk, rel=1e-9)


def test_one_over_f_raises_only_the_bound():
    frequency, density = white()
    flicker = density*np.sqrt(np.maximum(1.0, 1e3/frequency))
    white_result = estimate((frequency, density))
    flicker_result = estimate((frequency, flicker))
    assert flicker_result.current_mk == pytest.approx(white_result.current_mk, rel=1e-9)
    assert flicker_result.current_bound_mk > 2*white_result.current_bound_mk


def test_gated_floor_white_currents():
    # each current over its own phase only: D T and (1 - D) T of each period
    duty = DISCHARGE_A/(CHARGE_A + DISCHARGE_A)
    tau = 240e-6
    expected = duty*(1 - duty)*np.sqrt(POWER/(2*tau*duty) + POWER/(2*tau*(1 - duty)))/0.00125*1e3
    result = estimate(white(), charge_spectrum=white(), discharge_spectrum=white())
    assert result.current_gated_mk == pytest.approx(expected, rel=1e-9)


def test_gated_floor_needs_both_spectra():
    with pytest.raises(noise.NoiseError):
        estimate(white(), charge_spectrum=white())


# ------------------------------------------------------------------------------
#  Trigger
# ------------------------------------------------------------------------------

def test_trigger_charge_balance():
    # only the first and last lower crossings of a reading count
    input_noise_v = 100e-6
    tau = 240e-6
    expected = np.sqrt(2)*input_noise_v*C_T/(tau*(CHARGE_A + DISCHARGE_A))/0.00125*1e3
    result = estimate(white(1e-30), input_noise_v=input_noise_v)
    assert result.trigger_mk == pytest.approx(expected, rel=1e-9)
    assert result.jitter_rise_s == pytest.approx(1e-9, rel=1e-9)
    assert result.jitter_fall_s == pytest.approx(0.625e-9, rel=1e-9)


def test_trigger_bound_every_edge():
    result = estimate(white(1e-30), input_noise_v=100e-6)
    expected = np.sqrt(8*(1e-9**2 + 0.625e-9**2))/240e-6/0.00125*1e3
    assert result.trigger_bound_mk == pytest.approx(expected, rel=1e-9)


def test_period_from_thresholds_and_delays():
    period = noise.period_from(CHARGE_A, DISCHARGE_A, C_T, 2.6, 0.8, 50e-9, 40e-9)
    swing = 1.8 + (CHARGE_A*50e-9 + DISCHARGE_A*40e-9)/C_T
    assert period == pytest.approx(C_T*swing*(1/CHARGE_A + 1/DISCHARGE_A), rel=1e-12)


# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_empty.txt", "noise_garbled.txt",
                                  "noise_three_columns.txt", "noise_negative.txt", "noise_nan.txt"])
def test_bad_file_raises(name):
    with pytest.raises(noise.NoiseError):
        estimate(CASES / name)


@pytest.mark.parametrize("bad", [-1e-6, 0.0, np.nan, np.inf])
def test_bad_density_raises(bad):
    frequency, density = white()
    density[50] = bad
    with pytest.raises(noise.NoiseError):
        estimate((frequency, density))


def test_decreasing_frequency_raises():
    frequency, density = white()
    with pytest.raises(noise.NoiseError):
        estimate((frequency[::-1], density))


def test_chopping_frequency_outside_spectrum_raises():
    with pytest.raises(noise.NoiseError):
        estimate(white(low=1e5))


def test_bad_current_raises():
    with pytest.raises(noise.NoiseError):
        noise.resolution(white(), 0.0, DISCHARGE_A, C_T, 2.6, 0.8, 0.0, period_s=PERIOD_S)
