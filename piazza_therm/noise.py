# ------------------------------------------------------------------------------
#  noise.py    resolution estimate from .noise spectra
# ------------------------------------------------------------------------------
"""Estimated rms noise of one averaged reading, from .noise of the held sensor.

This is an estimate. ngspice has no periodic noise analysis, so the noise of
the clocked sensor is built from a .noise run of the sensor held in one phase
and from the input noise of the Schmitt trigger.

Current noise. The duty error of one period is
dD = D(1 - D)(di_dis/I_dis - di_ch/I_ch). An averaged reading is a boxcar
over the eight periods (tau = 8 T), so white noise of one-sided density S
gives a variance of S/(2 tau). The op-amps are chopped and the sources and
core rotate every period, so the density of dD at the chopping frequency
1/(2 T) is taken as the white floor. That is an assumption: the held .noise is
unchopped and also holds the 1/f noise that chopping moves out of band. The
same spectrum weighted with the boxcar, |sin(pi f tau)/(pi f tau)|^2, and
integrated from its lowest frequency up is returned as a pessimistic bound.

C_T sees the charge current only during t_H and the discharge current only
during t_L, so in a reading each is averaged over 8 D T and 8 (1 - D) T
rather than over 8 T. With the spectra of di_ch/I_ch and di_dis/I_dis alone,
the floor is also worked out this way (gated), with no correlation between the
two because their windows do not overlap. The larger of the two floors enters
the total.

Trigger noise. An input noise v_n of the trigger moves the voltage at which
C_T turns, and the ramp I/C_T turns it into edge jitter sigma_t = v_n C_T/I.
The noise at the upper threshold lengthens t_H and t_L of one period in the
ratio of the currents and leaves its duty unchanged. The noise at the lower
threshold moves the end of one period and the start of the next, which cancel
in the average except at the first and last edge of the reading. Both are
estimated from the period's charge balance. The pessimistic bound instead
takes every edge's jitter as an independent shift of two adjacent periods'
edges, with no charge balance.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from piazza_therm.readout import DUTY_PER_KELVIN

PERIODS             = 8
DENSE_POINTS        = 200_000
# Above this many boxcar lobes the weight is replaced by its mean.
EXACT_LOBES         = 200


class NoiseError(ValueError):
    pass


@dataclass
class Resolution:
    """Estimated rms noise of one averaged reading and its parts, in mK."""
    resolution_mk:        float   # floor current noise and trigger, root sum square
    bound_mk:             float   # boxcar-integrated current noise and edge jitter bound
    current_mk:           float   # dD floor at the chopping frequency
    current_gated_mk:     float | None   # floor with each current over its own phase
    current_bound_mk:     float   # dD weighted with the boxcar over the whole spectrum
    trigger_mk:           float   # charge-balanced trigger noise
    trigger_bound_mk:     float   # every edge independent
    floor_density:        float   # dD density at the chopping frequency, 1/sqrt(Hz)
    chopping_hz:          float
    period_s:             float
    jitter_rise_s:        float   # edge jitter at the lower threshold
    jitter_fall_s:        float   # edge jitter at the upper threshold

    def lines(self):
        """The figures as 'name = value' lines, each labelled as an estimate."""
        figures = (
            ("resolution_mk",     f"{self.resolution_mk:.3f}"),
            ("resolution_bound_mk", f"{self.bound_mk:.3f}"),
            ("current_noise_mk",  f"{self.current_mk:.3f}"),
            ("current_gated_mk",  "n/a" if self.current_gated_mk is None else f"{self.current_gated_mk:.3f}"),
            ("current_bound_mk",  f"{self.current_bound_mk:.3f}"),
            ("trigger_noise_mk",  f"{self.trigger_mk:.3f}"),
            ("trigger_bound_mk",  f"{self.trigger_bound_mk:.3f}"),
            ("duty_floor_per_rthz", f"{self.floor_density:.4e}"),
            ("chopping_hz",       f"{self.chopping_hz:.1f}"),
            ("period_us",         f"{self.period_s*1e6:.3f}"),
        )
        return [f"{name} = {value}   (estimate from .noise)" for name, value in figures]


# ------------------------------------------------------------------------------
#  Spectrum input
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata noise record (estimate input).

    A first line of vector names, as written under 'set wr_vecnames', is
    skipped. Every other line must hold exactly two numbers.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read the spectrum {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise NoiseError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != 2:
            raise NoiseError(f"{path}, line {number}: {len(values)} columns, expected 2")
        rows.append(values)
    if not rows:
        raise NoiseError(f"{path} holds no spectrum")
    data = np.array(rows)
    return check_spectrum(data[:, 0], data[:, 1], str(path))


def check_spectrum(frequency, density, name="spectrum"):
    """The spectrum as float arrays, refused unless it is positive, finite and increasing."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError(f"{name}: frequency and density differ in shape")
    if len(frequency) < 2:
        raise NoiseError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name}: frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise NoiseError(f"{name}: a density is zero or negative")
    return frequency, density


def _spectrum(spectrum):
    if isinstance(spectrum, (str, Path)):
        return read_spectrum(spectrum)
    try:
        frequency, density = spectrum
    except (TypeError, ValueError):
        raise NoiseError("a spectrum is a file or a (frequency, density) pair") from None
    return check_spectrum(frequency, density)


def density_at(frequency, density, at_hz):
    """Density at one frequency, interpolated on log scales (estimate input)."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise NoiseError(f"{at_hz:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


# ------------------------------------------------------------------------------
#  Estimate
# ------------------------------------------------------------------------------

def boxcar_variance(frequency, density, window_s):
    """Variance of the mean over window_s of noise with this one-sided density (estimate).

    The density is interpolated on log scales and weighted with
    |sin(pi f tau)/(pi f tau)|^2, exactly up to EXACT_LOBES lobes and by its
    mean 1/(2 (pi f tau)^2) above them. Nothing below the lowest frequency
    is counted.
    """
    low, high = np.log(frequency[0]), np.log(frequency[-1])
    dense = np.exp(np.linspace(low, high, DENSE_POINTS))
    power = np.exp(2*np.interp(np.log(dense), np.log(frequency), np.log(density)))
    x = np.pi*dense*window_s
    weight = np.where(dense*window_s < EXACT_LOBES, np.sinc(dense*window_s)**2, 0.5/x**2)
    integrand = power*weight
    return float(np.sum(0.5*(integrand[1:] + integrand[:-1])*np.diff(dense)))


def period_from(charge_a, discharge_a, capacitance_f, threshold_high_v, threshold_low_v,
                delay_high_s=0.0, delay_low_s=0.0):
    """Period from the currents, thresholds and delays (estimate input).

    C_T runs on past each threshold for the trigger's delay, so the swing is
    the window plus I_ch delay_high/C_T and I_dis delay_low/C_T.
    """
    window = threshold_high_v - threshold_low_v
    if window <= 0:
        raise NoiseError("the upper threshold is not above the lower one")
    swing = window + (charge_a*delay_high_s + discharge_a*delay_low_s)/capacitance_f
    return capacitance_f*swing*(1/charge_a + 1/discharge_a)


def resolution(spectrum, charge_a, discharge_a, capacitance_f, threshold_high_v, threshold_low_v,
               input_noise_v, period_s=None, delay_high_s=0.0, delay_low_s=0.0, periods=PERIODS,
               charge_spectrum=None, discharge_spectrum=None):
    """Estimated rms noise of one reading over `periods` periods, in mK, with its parts.

    spectrum is the dD density (file or frequency and density arrays) of the
    held sensor, and charge_spectrum and discharge_spectrum, when given, are
    those of di_ch/I_ch and di_dis/I_dis alone. input_noise_v is the rms
    input noise of the trigger at its thresholds. Without period_s the period
    follows from the currents, thresholds and delays.
    """
    for name, value in (("charge_a", charge_a), ("discharge_a", discharge_a),
                        ("capacitance_f", capacitance_f), ("periods", periods)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be positive and finite, not {value!r}")
    if not (np.isfinite(input_noise_v) and input_noise_v >= 0):
        raise NoiseError(f"input_noise_v must be finite and not negative, not {input_noise_v!r}")
    if period_s is None:
        period_s = period_from(charge_a, discharge_a, capacitance_f, threshold_high_v, threshold_low_v,
                               delay_high_s, delay_low_s)
    if not (np.isfinite(period_s) and period_s > 0):
        raise NoiseError(f"period_s must be positive and finite, not {period_s!r}")

    duty = discharge_a/(charge_a + discharge_a)
    window_s = periods*period_s
    chopping_hz = 1/(2*period_s)

    # current noise
    frequency, density = _spectrum(spectrum)
    floor = density_at(frequency, density, chopping_hz)
    current = np.sqrt(floor**2/(2*window_s))
    current_bound = np.sqrt(boxcar_variance(frequency, density, window_s))
    current_gated = None
    if (charge_spectrum is None) != (discharge_spectrum is None):
        raise NoiseError("the gated floor needs both the charge and the discharge spectrum")
    if charge_spectrum is not None:
        charge_floor = density_at(*_spectrum(charge_spectrum), chopping_hz)
        discharge_floor = density_at(*_spectrum(discharge_spectrum), chopping_hz)
        current_gated = duty*(1 - duty)*np.sqrt(charge_floor**2/(2*window_s*duty)
                                                + discharge_floor**2/(2*window_s*(1 - duty)))

    # trigger noise
    jitter_rise = input_noise_v*capacitance_f/discharge_a
    jitter_fall = input_noise_v*capacitance_f/charge_a
    trigger = np.sqrt(2)*input_noise_v*capacitance_f/(window_s*(charge_a + discharge_a))
    trigger_bound = np.sqrt(periods*(jitter_rise**2 + jitter_fall**2))/window_s

    def kelvin(duty_error):
        return float(duty_error/DUTY_PER_KELVIN*1e3)

    current_mk = kelvin(current)
    gated_mk = None if current_gated is None else kelvin(current_gated)
    floor_mk = current_mk if gated_mk is None else max(current_mk, gated_mk)
    return Resolution(
        resolution_mk=float(np.hypot(floor_mk, kelvin(trigger))),
        bound_mk=float(np.hypot(kelvin(current_bound), kelvin(trigger_bound))),
        current_mk=current_mk,
        current_gated_mk=gated_mk,
        current_bound_mk=kelvin(current_bound),
        trigger_mk=kelvin(trigger),
        trigger_bound_mk=kelvin(trigger_bound),
        floor_density=floor,
        chopping_hz=chopping_hz,
        period_s=float(period_s),
        jitter_rise_s=float(jitter_rise),
        jitter_fall_s=float(jitter_fall),
    )
