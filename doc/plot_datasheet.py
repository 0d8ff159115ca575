#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  plot_datasheet.py    plots of the datasheet from simulation runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's plots into doc/ from simulation runs.

  accuracy_model.png  model_sweep.csv of the model bench at each corner, and
                      the accuracy row of the sign-off run's values.csv
  duty.png            model_sweep.csv of the model bench at each corner
  mismatch.png        command.log of each mismatch sample of the sign-off run,
                      and model_samples.csv of the model bench at typical
  loop_gain.png       loop_gain_*.txt of the loop bench at typical
  startup.png         startup.txt of the start-up bench at typical

The --model, --loop and --startup folders are the --out folders of
`signoff sim signoff/piazza_therm.toml BENCH --corner CORNER`, and --spec is
the spec folder of a sign-off run. `make datasheet` runs them all. A missing
or garbled input stops the run with a message before its plot is written.
"""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")
PLOTS = ("accuracy_model", "duty", "mismatch", "loop_gain", "startup")

SIZE_IN     = (6.0, 3.5)
DPI         = 100
LIMIT_C     = 1.5
ACCURACY_AT = (-40.0, 27.0, 125.0)    # order of the accuracy row's figures
MODEL_FIRST = 30                      # model samples shown beside the transistors'

# Target line of the specification
DUTY_27    = 0.375
DUTY_SLOPE = 0.00125

SWEEP_COLUMNS   = ["temp_c", "duty", "reading_c", "error_c", "untrimmed_error_c"]
SAMPLES_COLUMNS = ["sample", "untrimmed_error_c", "code", "trimmed_error_c", "spread_c"]
VALUES_COLUMNS  = ["row", "where", "value", "unit", "netlist"]

# columns of startup.txt after each time column
STARTUP_VECTORS = ("vdd", "ptat", "vgp", "kick", "dcm_out")

SOURCE_TRANSISTORS = "schematic with extracted core and resistors"
NOTE_WIDTH         = 150    # characters of the run note at 6 pt


class PlotError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{shown(path)}: {error.strerror}") from None


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)}: no run folder of the {bench} bench at {corner}")
    return folder


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def read_csv(path, columns, least):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or [field.strip() for field in lines[0]] != columns:
        raise PlotError(f"{shown(path)}: the header is not {','.join(columns)}")
    table = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise PlotError(f"{shown(path)}:{number}: {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{shown(path)}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{shown(path)}:{number}: a field is not finite")
        table.append(values)
    if len(table) < least:
        raise PlotError(f"{shown(path)}: {len(table)} lines, fewer than {least}")
    return {name: np.array(column) for name, column in zip(columns, zip(*table))}


def read_columns(path, count, least):
    """Reads a wrdata record whose every vector follows its own copy of the scale."""
    try:
        data = np.loadtxt(read_text(path).splitlines(), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < least:
        raise PlotError(f"{shown(path)}: {data.shape[0]} lines of {data.shape[1]} columns, "
                        f"not at least {least} of {2 * count}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{shown(path)}: a field is not finite")
    scale = data[:, 0]
    if any(not np.array_equal(scale, data[:, 2 * index]) for index in range(count)):
        raise PlotError(f"{shown(path)}: the scale columns differ")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{shown(path)}: the scale does not rise")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def model_sweep(out, corner):
    path = run_folder(out, "model", corner) / "model_sweep.csv"
    sweep = read_csv(path, SWEEP_COLUMNS, 3)
    temps = sweep["temp_c"]
    if np.any(np.diff(temps) <= 0) or temps[0] > -40 or temps[-1] < 125:
        raise PlotError(f"{shown(path)}: temp_c does not rise from -40 to 125 C")
    return path, sweep


def model_samples(out):
    path = run_folder(out, "model", "typical") / "model_samples.csv"
    return path, read_csv(path, SAMPLES_COLUMNS, MODEL_FIRST)


def accuracy_figures(spec):
    path = Path(spec) / "values.csv"
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_COLUMNS:
        raise PlotError(f"{shown(path)}: the header is not {','.join(VALUES_COLUMNS)}")
    figures = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_COLUMNS):
            raise PlotError(f"{shown(path)}:{number}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
        if fields[0] != "accuracy":
            continue
        try:
            figures.setdefault(fields[1], []).append(float(fields[2]))
        except ValueError:
            raise PlotError(f"{shown(path)}:{number}: {fields[2]!r} is not a number") from None
    for corner in CORNERS:
        if len(figures.get(corner, [])) != len(ACCURACY_AT):
            raise PlotError(f"{shown(path)}: the accuracy row lacks its {len(ACCURACY_AT)} figures at {corner}")
    return path, figures


def mismatch_errors(spec):
    folder = Path(spec) / "mismatch"
    logs = sorted(folder.glob("typical_sample_*/command.log"),
                  key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise PlotError(f"{shown(folder)}: fewer than two mismatch samples")
    errors = []
    for log in logs:
        found = re.findall(r"(?m)^error_c = (\S+)\s*$", read_text(log))
        if len(found) != 1:
            raise PlotError(f"{shown(log)}: {len(found)} lines error_c = X, not one")
        try:
            errors.append(float(found[0]))
        except ValueError:
            raise PlotError(f"{shown(log)}: error_c {found[0]!r} is not a number") from None
    return folder, np.array(errors)


def loop_gain(out):
    folder = run_folder(out, "loop", "typical")
    curves = {}
    for loop in (1, 2):
        for phase in (0, 2):
            frequency, (gain_db, gain_deg) = read_columns(folder / f"loop_gain_{loop}_phase{phase}.txt", 2, 20)
            curves[loop, phase] = frequency, gain_db, gain_deg
    margins = {}
    for loop, phase, margin in re.findall(r"(?m)^loop (\d) phase (\d): .* margin (\S+) deg$",
                                          read_text(folder / "run.log")):
        margins[int(loop), int(phase)] = float(margin)
    if set(margins) != set(curves):
        raise PlotError(f"{shown(folder / 'run.log')}: lacks the margin of a loop or phase")
    return folder, curves, margins


def startup(out):
    folder = run_folder(out, "startup", "typical")
    time, vectors = read_columns(folder / "startup.txt", len(STARTUP_VECTORS), 100)
    return folder, time, dict(zip(STARTUP_VECTORS, vectors))


# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, runs, path):
    note = textwrap.wrap("runs: " + ", ".join(shown(run) for run in runs), NOTE_WIDTH)
    figure.text(0.01, 0.01, "\n".join(note), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03 * len(note) + 0.01, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {shown(path)}")


def plot_accuracy_model(args, path):
    sweeps = {corner: model_sweep(args.model[corner], corner) for corner in CORNERS}
    values, figures = accuracy_figures(args.spec)

    figure, (axes,) = new_figure()
    for corner in CORNERS:
        _, sweep = sweeps[corner]
        line, = axes.plot(sweep["temp_c"], sweep["error_c"], label=f"{corner}, model")
        axes.plot(ACCURACY_AT, figures[corner], linestyle="none", marker="o", color=line.get_color(),
                  label=f"{corner}, transistors")
    for bound in (-LIMIT_C, LIMIT_C):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim (C)")
    axes.set_title(f"Error after trim: model (lines), {SOURCE_TRANSISTORS} (markers)", fontsize=8)
    axes.set_ylim(-2.0, 2.0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    finish(figure, [args.model[corner] for corner in CORNERS] + [values], path)


def plot_duty(args, path):
    sweeps = {corner: model_sweep(args.model[corner], corner) for corner in CORNERS}

    figure, (axes,) = new_figure()
    for corner in CORNERS:
        _, sweep = sweeps[corner]
        axes.plot(sweep["temp_c"], sweep["duty"], label=corner)
    temps = np.array([-40.0, 125.0])
    axes.plot(temps, DUTY_27 + DUTY_SLOPE * (temps - 27.0), color="grey", linestyle="--", linewidth=0.8,
              label="target line")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("averaged duty cycle D")
    axes.set_title("Duty cycle of dcm_out against temperature, model", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, [args.model[corner] for corner in CORNERS], path)


def plot_mismatch(args, path):
    folder, transistors = mismatch_errors(args.spec)
    samples_path, samples = model_samples(args.model["typical"])
    model = samples["untrimmed_error_c"]

    everything = np.concatenate([transistors, model])
    bins = np.linspace(everything.min(), everything.max(), 25)
    if bins[0] == bins[-1]:
        raise PlotError("the mismatch samples all read the same, so there is nothing to draw")

    figure, (axes,) = new_figure()
    axes.hist(model, bins=bins, histtype="step", color="tab:blue", label=f"model, {len(model)} samples")
    axes.hist(model[:MODEL_FIRST], bins=bins, alpha=0.4, color="tab:blue",
              label=f"model, first {MODEL_FIRST} samples")
    axes.hist(transistors, bins=bins, alpha=0.5, color="tab:orange",
              label=f"transistors, {len(transistors)} samples")
    axes.set_xlabel("untrimmed reading error at 27 C (C)")
    axes.set_ylabel("samples")
    axes.set_title(f"Mismatch at typical: model, and {SOURCE_TRANSISTORS}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, [folder, samples_path], path)


def plot_loop_gain(args, path):
    folder, curves, margins = loop_gain(args.loop)
    names = {1: "PTAT loop (OP1)", 2: "CTAT loop (OP2)"}
    colors = {1: "tab:blue", 2: "tab:red"}
    styles = {0: "-", 2: ":"}

    figure, (magnitude, phase_axes) = new_figure(2)
    for (loop, phase), (frequency, gain_db, gain_deg) in sorted(curves.items()):
        label = f"{names[loop]}, phase {phase}, margin {margins[loop, phase]:.1f} deg"
        magnitude.semilogx(frequency, gain_db, color=colors[loop], linestyle=styles[phase], label=label)
        phase_axes.semilogx(frequency, gain_deg, color=colors[loop], linestyle=styles[phase])
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Loop gain at typical, {SOURCE_TRANSISTORS}", fontsize=8)
    for axes in (magnitude, phase_axes):
        axes.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=6, loc="lower left")
    finish(figure, [folder], path)


def plot_startup(args, path):
    folder, time, vectors = startup(args.startup)
    time_us = time * 1e6

    figure, (voltages, ptat) = new_figure(2)
    voltages.plot(time_us, vectors["vdd"], label="vdd")
    voltages.plot(time_us, vectors["vgp"], label="VGP")
    voltages.plot(time_us, vectors["dcm_out"], label="dcm_out", linewidth=0.6)
    ptat.plot(time_us, vectors["ptat"] * 1e3, color="tab:green")
    voltages.set_ylabel("voltage (V)")
    ptat.set_ylabel("across R_PTAT (mV)")
    ptat.set_xlabel("time (us)")
    voltages.set_title(f"Start-up at typical, {SOURCE_TRANSISTORS}", fontsize=8)
    for axes in (voltages, ptat):
        axes.grid(alpha=0.3)
    voltages.set_ylim(top=1.4 * float(vectors["vdd"].max()))
    voltages.legend(fontsize=7, loc="upper center", ncol=3)
    finish(figure, [folder], path)


DRAW = {
    "accuracy_model": plot_accuracy_model,
    "duty":           plot_duty,
    "mismatch":       plot_mismatch,
    "loop_gain":      plot_loop_gain,
    "startup":        plot_startup,
}


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def model_run(text):
    corner, _, folder = text.partition("=")
    if corner not in CORNERS or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER with a corner of {', '.join(CORNERS)}")
    return corner, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)}, all when none is named")
    parser.add_argument("--model", action="append", type=model_run, default=[], metavar="CORNER=FOLDER",
                        help="model bench at a corner (default build/datasheet/model_CORNER)")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/datasheet/loop_typical",
                        help="loop bench at typical")
    parser.add_argument("--startup", type=Path, default=ROOT / "build/datasheet/startup_typical",
                        help="start-up bench at typical")
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/piazza_therm/spec",
                        help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    unknown = set(args.plots) - set(PLOTS)
    if unknown:
        parser.error(f"no plot {', '.join(sorted(unknown))}")
    args.model = {corner: ROOT / f"build/datasheet/model_{corner}" for corner in CORNERS} | dict(args.model)

    args.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in args.plots or PLOTS:
        try:
            DRAW[name](args, args.out / f"{name}.png")
        except PlotError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
