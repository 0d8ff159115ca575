# ------------------------------------------------------------------------------
#  core_absent_post.py    figures of the vdd_core absence testbench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import post_main  # noqa: E402
from piazza_therm import readout  # noqa: E402

RAMP_START_S = 80e-6      # vdd_core leaves 0.75 V in core_absent.sp
RAMP_END_S   = 130e-6     # vdd_core reaches the corner value

# The current figures are the highest 1 us average, so that the charge of a
# single trigger edge does not count as supply current.
WINDOW_S     = 1e-6
STEP_S       = 0.05e-6
HELD_V       = 1.0

# The sensor's first trigger edge after power-up comes 75 to 165 us after vdd
# arrives, so the run holds room for three whole periods after the ramp, and
# none is discarded.
PERIODS      = 3
DISCARDED    = 0


class CoreAbsentError(RuntimeError):
    pass


def highest_average(time, current, start, stop):
    """Highest mean of current over any WINDOW_S inside start to stop."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1])
                                              * np.diff(time))))
    begins = np.arange(start, stop - WINDOW_S + STEP_S / 2, STEP_S)
    means = (np.interp(begins + WINDOW_S, time, charge)
             - np.interp(begins, time, charge)) / WINDOW_S
    return float(means.max())


def release_level(time, core, hold):
    """vdd_core where hold falls after the ramp starts, or None when the
    detector never held, as with its output cut off from the shifters."""
    if hold.max() < HELD_V:
        return None
    released = np.flatnonzero((hold < 0.5 * hold.max()) & (time > RAMP_START_S))
    if released.size == 0:
        raise CoreAbsentError("the detector never lets the shifters go")
    return float(np.interp(time[released[0]], time, core))


def evaluate(folder, temp_c):
    time, table = readout.load_table(folder / "supply.txt", 3)
    if time[-1] < RAMP_END_S:
        raise CoreAbsentError(f"record ends at {time[-1] * 1e6:.1f} us, before "
                              f"the ramp ends at {RAMP_END_S * 1e6:g} us")

    # ngspice counts the source current from its positive node through the
    # source, so the supply's own current reads negative.
    current = -table[:, 0]
    core, hold = table[:, 1], table[:, 2]
    absent = highest_average(time, current, 0.0, RAMP_START_S)
    ramp = highest_average(time, current, RAMP_START_S, RAMP_END_S)
    release = release_level(time, core, hold)

    try:
        reading = readout.read_file(folder / "dcm.txt", skip_us=RAMP_END_S * 1e6,
                                    periods=PERIODS, discard=DISCARDED)
    except readout.ReadoutError as error:
        raise CoreAbsentError(f"no reading after the ramp: {error}")

    lines = [f"idd_core_absent_ua = {absent * 1e6:.3f}",
             f"idd_ramp_ua = {ramp * 1e6:.3f}"]
    if release is not None:
        lines.append(f"release_v = {release:.4f}")
    return lines + [f"reading_c = {reading.reading_c:.4f}",
                    f"error_c = {reading.reading_c - temp_c:.4f}",
                    f"spread_c = {reading.spread_c:.4f}"]


def main(argv=None):
    return post_main.run(evaluate, "core_absent_post",
                         "Figures of the vdd_core absence testbench.", argv)


if __name__ == "__main__":
    sys.exit(main())
