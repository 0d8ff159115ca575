# ------------------------------------------------------------------------------
#  readout.py    duty cycle, reading and current from dcm_out
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

PERIODS          = 8
# The reset synchroniser releases the counter on the second rising edge of trig
# after rst_n rises, so whole periods 1 and 2 both run state 0 on the rising
# copy, and period 2 still charges with the falling copy's state 0 of period 1.
# Whole periods 3 to 10 are the first to hold each of the eight states once in
# both copies.
DISCARDED        = 2
DUTY_AT_27C      = 0.375
DUTY_PER_KELVIN  = 0.00125
MIN_SWING_V      = 0.1


class ReadoutError(ValueError):
    pass


@dataclass
class Record:
    time:    np.ndarray
    voltage: np.ndarray
    current: np.ndarray | None


@dataclass
class Readout:
    t_high:    np.ndarray
    t_low:     np.ndarray
    duty:      np.ndarray
    readings:  np.ndarray
    d_avg:     float
    reading_c: float
    spread_c:  float
    period_us: float
    cycle_us:  float
    idd_ua:    float | None
    threshold: float
    rises:     np.ndarray   # the nine rising edges that bound the averaged periods
    falls:     np.ndarray   # the falling edge inside each averaged period


def reading_from_duty(duty):
    return 27.0 + (duty - DUTY_AT_27C) / DUTY_PER_KELVIN


# ------------------------------------------------------------------------------
#  Record parsing
# ------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_table(text):
    """The time column and the vector columns of an ngspice wrdata record,
    checked: pairs of scale and vector columns, numbers only, one scale."""
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue

        # ngspice writes a line of vector names here under 'set wr_vecnames'
        if number == 1 and not any(_is_number(token) for token in tokens):
            continue

        if width is None:
            width = len(tokens)
            if width < 2 or width % 2:
                raise ReadoutError(f"line {number}: {width} columns, expected "
                                   "pairs of scale and vector columns")
        elif len(tokens) != width:
            raise ReadoutError(f"line {number}: {len(tokens)} columns, "
                               f"expected {width}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ReadoutError(f"line {number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise ReadoutError(f"line {number}: NaN or infinite value")
        rows.append(values)

    if len(rows) < 2:
        raise ReadoutError("record holds fewer than two samples")
    table = np.array(rows)

    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], table[:, 0]):
            raise ReadoutError(f"scale column {column + 1} differs from the "
                               "time column")

    # Equal neighbours are allowed, because ngspice writes ten digits and its
    # event breakpoints can fall closer together than that.
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 2
        raise ReadoutError(f"time goes back at sample {line}")

    return time, table[:, 1::2]


def parse_record(text, current=False):
    time, vectors = parse_table(text)
    if current and vectors.shape[1] < 2:
        raise ReadoutError("no current column in the record")
    return Record(time=time, voltage=vectors[:, 0],
                  current=vectors[:, 1] if current else None)


def _read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror}")


def load_record(path, current=False):
    return parse_record(_read_text(path), current=current)


def load_table(path, vectors):
    """The time column and exactly this many vector columns of a record."""
    time, table = parse_table(_read_text(path))
    if table.shape[1] != vectors:
        raise ReadoutError(f"{path}: {table.shape[1]} vectors, expected {vectors}")
    return time, table


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def logic_levels(voltage, min_swing=MIN_SWING_V):
    bottom, top = float(voltage.min()), float(voltage.max())
    if top - bottom < min_swing:
        raise ReadoutError(f"record swings {top - bottom:.3g} V, below "
                           f"{min_swing} V, so it lacks a low or a high level")

    # Median of each half, so that overshoot and slow edges do not move a level
    middle = 0.5 * (bottom + top)
    low = float(np.median(voltage[voltage < middle]))
    high = float(np.median(voltage[voltage >= middle]))
    return low, high


def find_edges(time, voltage, threshold):
    above = voltage >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def crossing(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = voltage[index], voltage[index + 1]
        return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    return crossing(rising), crossing(falling)


def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


# ------------------------------------------------------------------------------
#  Readout
# ------------------------------------------------------------------------------

def measure(record, skip=0.0, periods=PERIODS, discard=DISCARDED):
    time, voltage = record.time, record.voltage
    kept = time >= time[0] + skip
    if np.count_nonzero(kept) < 2:
        raise ReadoutError(f"nothing left after skipping {skip * 1e6:g} us")
    time, voltage = time[kept], voltage[kept]

    low, high = logic_levels(voltage)
    threshold = 0.5 * (low + high)
    rises, falls = find_edges(time, voltage, threshold)

    whole = max(len(rises) - 1, 0)
    if whole < discard + periods:
        raise ReadoutError(f"record holds {whole} whole periods, "
                           f"{discard + periods} are needed ({discard} "
                           f"discarded after reset, {periods} averaged)")

    # Whole periods discard+1 to discard+periods, each rise paired with the
    # fall that follows it
    rises = rises[discard:discard + periods + 1]
    falls = falls[np.searchsorted(falls, rises[:-1])]
    t_high = falls - rises[:-1]
    t_low = rises[1:] - falls
    duty = t_high / (t_high + t_low)
    readings = reading_from_duty(duty)
    d_avg = float(np.mean(duty))
    cycle = float(rises[-1] - rises[0])

    # ngspice counts a source's current from its positive node through the
    # source, so a supply from vdd to ground reads negative. Report -i(vsupply).
    idd_ua = None
    if record.current is not None:
        current = record.current[kept]
        idd_ua = -mean_over(time, current, rises[0], rises[-1]) * 1e6

    return Readout(t_high=t_high, t_low=t_low, duty=duty, readings=readings,
                   d_avg=d_avg, reading_c=float(reading_from_duty(d_avg)),
                   spread_c=float(readings.max() - readings.min()),
                   period_us=cycle / periods * 1e6, cycle_us=cycle * 1e6,
                   idd_ua=idd_ua, threshold=threshold,
                   rises=rises, falls=falls)


def read_file(path, current=False, skip_us=0.0, periods=PERIODS,
              discard=DISCARDED):
    record = load_record(path, current=current)
    return measure(record, skip=skip_us * 1e-6, periods=periods,
                   discard=discard)


def figures(readout, temp=None, per_period=False):
    lines = [("reading_c", f"{readout.reading_c:.4f}")]
    if temp is not None:
        lines.append(("error_c", f"{readout.reading_c - temp:.4f}"))
    lines += [("spread_c",  f"{readout.spread_c:.4f}"),
              ("d_avg",     f"{readout.d_avg:.6f}"),
              ("period_us", f"{readout.period_us:.4f}"),
              ("cycle_us",  f"{readout.cycle_us:.4f}")]
    if readout.idd_ua is not None:
        lines.append(("idd_ua", f"{readout.idd_ua:.4f}"))
    if per_period:
        for index, value in enumerate(readout.readings, start=1):
            lines.append((f"reading_c_{index}", f"{value:.4f}"))
    return [f"{name} = {value}" for name, value in lines]


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m piazza_therm.readout",
        description="Reading of the sensor from an ngspice wrdata record "
                    "of v(dcm_out), optionally with i(vsupply).")
    parser.add_argument("file")
    parser.add_argument("--temp", type=float, metavar="C",
                        help="true temperature, prints error_c")
    parser.add_argument("--current", action="store_true",
                        help="mean supply current from the fourth column")
    parser.add_argument("--skip-us", type=float, default=0.0, metavar="T",
                        help="time ignored at the start, such as the time "
                             "until rst_n rises")
    parser.add_argument("--discard", type=int, default=DISCARDED, metavar="N",
                        help="whole periods discarded after the skipped time "
                             f"(default {DISCARDED}: the first valid average "
                             "covers whole periods 3 to 10 after reset)")
    parser.add_argument("--periods", action="store_true",
                        help="also print the eight per-period readings")
    args = parser.parse_args(argv)

    try:
        if args.discard < 0:
            raise ReadoutError("--discard must not be negative")
        readout = read_file(args.file, current=args.current,
                            skip_us=args.skip_us, discard=args.discard)
    except ReadoutError as error:
        print(f"readout: {args.file}: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures(readout, temp=args.temp,
                            per_period=args.periods)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
