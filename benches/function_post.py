# ------------------------------------------------------------------------------
#  function_post.py    reading and DEM coverage of the function testbench
# ------------------------------------------------------------------------------
# Reads the records that function.sp writes in its run folder:
#   dcm.txt     time, v(dcm_out), time, i(vsup)
#   states.txt  time and v(st_r0) to v(st_r7), then v(st_f0) to v(st_f7), each
#               vector after its own time column
# and prints the figures of the readout (reading, error, spread, current and
# the eight per-period readings) and three counts of the DEM states that the
# averaged periods ran:
#   dem_states_r            rising copy, sampled in the middle of each charge
#   dem_states_f_charge     falling copy, sampled in the middle of each charge
#   dem_states_f_discharge  falling copy, sampled in the middle of each discharge
# Each count is the number of distinct states among the eight periods, where a
# sample with other than exactly one line high counts as no state. A valid
# average runs each of the eight states once in every group, so each count is
# 8. It exits non-zero, printing no figure, when a record is missing or garbled.

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import post_main  # noqa: E402
from piazza_therm import readout  # noqa: E402

LINES = 8


def state_at(time, lines, when, threshold):
    """The one-hot state at each time, or -1 where not exactly one line is high."""
    high = np.stack([np.interp(when, time, lines[:, index]) > threshold
                     for index in range(LINES)], axis=1)
    one_hot = high.sum(axis=1) == 1
    return np.where(one_hot, high.argmax(axis=1), -1)


def distinct(states):
    return int(np.unique(states[states >= 0]).size)


def evaluate(folder, temp_c, discard=readout.DISCARDED):
    result = readout.read_file(folder / "dcm.txt", current=True, discard=discard)
    time, lines = readout.load_table(folder / "states.txt", 2 * LINES)
    rising, falling = lines[:, :LINES], lines[:, LINES:]
    threshold = 0.5 * float(lines.max())

    charge = 0.5 * (result.rises[:-1] + result.falls)
    discharge = 0.5 * (result.falls + result.rises[1:])

    lines = readout.figures(result, temp=temp_c, per_period=True)
    lines += [f"dem_states_r = {distinct(state_at(time, rising, charge, threshold))}",
              f"dem_states_f_charge = {distinct(state_at(time, falling, charge, threshold))}",
              f"dem_states_f_discharge = {distinct(state_at(time, falling, discharge, threshold))}"]
    return lines


def main(argv=None):
    return post_main.run(evaluate, "function_post", "Figures of the function testbench.", argv)


if __name__ == "__main__":
    sys.exit(main())
