# ------------------------------------------------------------------------------
#  make_cases.py    generates the synthetic readout records in this folder
# ------------------------------------------------------------------------------
# Every *.txt here except ngspice_pulse.txt is written by this script. Run it
# from any folder with python3. ngspice_pulse.txt is written by ngspice from
# ngspice_pulse.sp (ngspice -b ngspice_pulse.sp in this folder).

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

HIGH_V     = 1.2
EDGE_S     = 20e-9
START_S    = 2e-6
PERIOD_S   = 30e-6
I_HIGH_A   = 2.0e-6
I_LOW_A    = 3.0e-6
I_EXTRA_A  = 50e-6


# ------------------------------------------------------------------------------
#  Waveform
# ------------------------------------------------------------------------------

def rise_times(periods):
    return START_S + np.concatenate(([0.0], np.cumsum(periods)))


def waveform(duties, periods, samples, seed):
    """Trapezoid dcm_out whose 50 % crossings fall exactly on the intended
    edge times, sampled on a jittered grid that holds every ramp corner."""
    rises = rise_times(periods)
    falls = rises[:-1] + np.asarray(duties) * np.asarray(periods)
    stop = rises[-1] + 0.3 * periods[-1]

    corners = []
    for edge in np.concatenate((rises, falls)):
        corners += [edge - EDGE_S / 2, edge + EDGE_S / 2]

    rng = np.random.default_rng(seed)
    count = int(samples * stop / np.mean(periods))
    step = stop / count
    grid = np.arange(count) * step + rng.uniform(0.1, 0.9, count) * step
    time = np.unique(np.concatenate(([0.0], grid, corners, [stop])))

    points_t = [0.0]
    points_v = [0.0]
    for rise, fall in zip(rises[:-1], falls):
        points_t += [rise - EDGE_S / 2, rise + EDGE_S / 2,
                     fall - EDGE_S / 2, fall + EDGE_S / 2]
        points_v += [0.0, HIGH_V, HIGH_V, 0.0]
    points_t += [rises[-1] - EDGE_S / 2, rises[-1] + EDGE_S / 2, stop]
    points_v += [0.0, HIGH_V, HIGH_V]
    voltage = np.interp(time, points_t, points_v)
    return time, voltage, rises


def supply_current(time, voltage, extra_until):
    """i(vsupply) as ngspice signs it, negative while the source delivers.
    I_EXTRA_A flows before extra_until only, outside the measured periods."""
    level = voltage / HIGH_V
    current = I_LOW_A + (I_HIGH_A - I_LOW_A) * level
    ramp = np.clip((extra_until - time) / EDGE_S, 0.0, 1.0)
    return -(current + I_EXTRA_A * ramp)


def write(name, columns, edit=None):
    lines = []
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " if index == 0 else f"{value:.8e} "
                             for index, value in enumerate(row)))
    if edit is not None:
        edit(lines)
    (HERE / name).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
#  Known duty, with current
# ------------------------------------------------------------------------------

def known_duty():
    periods = np.full(10, PERIOD_S)
    duties = np.full(10, 0.4)
    time, voltage, rises = waveform(duties, periods, 60, seed=1)
    extra_until = rises[2] - 2 * EDGE_S
    current = supply_current(time, voltage, extra_until)
    write("known_duty.txt", [time, voltage, time, current])
    write("inverted.txt", [time, HIGH_V - voltage, time, current])

    header = " time            v(dcm_out)      time            i(vsupply)     "
    write("header.txt", [time, voltage, time, current],
          edit=lambda lines: lines.insert(0, header))


# ------------------------------------------------------------------------------
#  Unequal periods, both orders
# ------------------------------------------------------------------------------

def unequal():
    duties = np.linspace(0.30, 0.48, 10)
    periods = np.linspace(26e-6, 34e-6, 10)
    time, voltage, _ = waveform(duties, periods, 60, seed=2)
    write("ramp_up.txt", [time, voltage])

    time, voltage, _ = waveform(duties[::-1], periods, 60, seed=3)
    write("ramp_down.txt", [time, voltage])


# ------------------------------------------------------------------------------
#  Period count
# ------------------------------------------------------------------------------

def period_count():
    for name, count in (("seven_periods.txt", 7), ("eight_periods.txt", 8)):
        time, voltage, _ = waveform(np.full(count, 0.4),
                                    np.full(count, PERIOD_S), 40, seed=count)
        write(name, [time, voltage])


# ------------------------------------------------------------------------------
#  Garbled records
# ------------------------------------------------------------------------------

def garbled():
    time, voltage, _ = waveform(np.full(10, 0.4), np.full(10, PERIOD_S), 30,
                                seed=4)
    middle = len(time) // 2
    write("garble_base.txt", [time, voltage])

    def swap(lines):
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]

    def drop_column(lines):
        lines[middle] = lines[middle].split()[0] + " "

    def truncate(lines):
        lines[-1] = lines[-1].split()[0] + " "

    def word(lines):
        lines[middle] = lines[middle].split()[0] + " high "

    def nan(lines):
        lines[middle] = lines[middle].split()[0] + " nan "

    write("nonmonotonic.txt", [time, voltage], edit=swap)
    write("missing_column.txt", [time, voltage], edit=drop_column)
    write("truncated.txt", [time, voltage], edit=truncate)
    write("non_number.txt", [time, voltage], edit=word)
    write("nan_value.txt", [time, voltage], edit=nan)
    write("flat.txt", [time, np.full_like(time, HIGH_V)])

    scale = time.copy()
    scale[middle] += 1e-9
    write("scale_mismatch.txt", [time, voltage, scale, -np.full_like(time, 1e-6)])


if __name__ == "__main__":
    known_duty()
    unequal()
    period_count()
    garbled()
