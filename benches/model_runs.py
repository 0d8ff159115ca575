#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  model_runs.py    block runs, model and whole-sensor transient
# ------------------------------------------------------------------------------
"""Model bench: block characteristics at the corner, the model, and its check.

The block testbenches and the whole-sensor transient at 27 C, mid code,
run side by side. The transient serves only the agreement figure, and the
model takes nothing from it.
"""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sensor_runs  # noqa: E402
from piazza_therm import model  # noqa: E402

BLOCKS = ROOT / "benches" / "model"
SEEDS = range(1, 11)
WORKERS = 4
AGREEMENT_TEMP = 27.0
SCHMITT_TEMPS = (-40.0, 27.0, 125.0)


class RunError(sensor_runs.RunError):
    pass


# ------------------------------------------------------------------------------
#  Block runs
# ------------------------------------------------------------------------------

def block(name, deck, temp=AGREEMENT_TEMP, core=None, seed=None):
    folder, text = sensor_runs.run_ngspice(name, BLOCKS / deck, temp, core=core, seed=seed)
    return folder, text


def figures(text, names, name):
    """Values printed as 'name = v1 v2 ...' in a log, each exactly once."""
    found = {}
    for figure in names:
        lines = re.findall(rf'(?m)^"?{figure} = ([^"\n]*)"?$', text)
        if len(lines) != 1:
            raise RunError(f"{name}: {len(lines)} lines of {figure} in the log, expected one")
        try:
            found[figure] = np.array([float(value) for value in lines[0].split()])
        except ValueError:
            raise RunError(f"{name}: {figure} is not a list of numbers: {lines[0]!r}") from None
        if not found[figure].size or not np.all(np.isfinite(found[figure])):
            raise RunError(f"{name}: {figure} holds no finite value: {lines[0]!r}")
    return found


def table(folder, file, columns, shape):
    """Values of a wrdata file, which writes the scale before every vector."""
    path = folder / file
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    if data.shape != (int(np.prod(shape)), 2 * columns):
        raise RunError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                       f"{int(np.prod(shape))} of {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    return [data[:, 2 * index + 1].reshape(shape) for index in range(columns)]


SPREAD = ("unit_vbe", "vbe3", "alpha", "op_errors", "q3_ratio", "feed_ratio", "charge_ratio", "discharge_ratio")
TEMPS = np.arange(-40.0, 125.1, 5.0)
CURRENT_POINTS = 21
SHIFT_POINTS = 3
BUS_VOLTAGE = np.arange(0.5, 3.01, 0.1)
CODES = 64


def spread(name, seed):
    _, text = block(name, "spread.sp", core="xcore", seed=seed)
    return figures(text, SPREAD, name)


def transient(name):
    return sensor_runs.transient(name, AGREEMENT_TEMP)


def schmitt(name, temp):
    _, text = block(name, "schmitt.sp", temp)
    return {key: value[0] for key, value in figures(text, ("threshold_high_v", "threshold_low_v"), name).items()}


def run_all(samples):
    jobs = {
        "transient": (transient, "transient"),
        "core": (block, "core", "core.sp", AGREEMENT_TEMP, "xcore"),
        "resistors": (block, "resistors", "resistors.sp"),
        "opamp": (block, "opamp", "opamp.sp"),
        "sources": (block, "sources", "sources.sp"),
    }
    for temp in SCHMITT_TEMPS:
        jobs[f"schmitt_{temp:g}"] = (schmitt, f"schmitt_{temp:g}", temp)
    if samples:
        for seed in SEEDS:
            jobs[f"spread_{seed}"] = (spread, f"spread_{seed}", seed)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
#  Block characteristics
# ------------------------------------------------------------------------------

def characteristics(results):
    temps_shape = (len(TEMPS), CURRENT_POINTS)
    celsius, current, unit, bank, q3 = table(results["core"][0], "core.txt", 5, temps_shape)
    check_grid(celsius[:, 0], "core.txt")

    celsius, codes, r_ptat, r_be = table(results["resistors"][0], "resistors.txt", 4, (CODES, len(TEMPS)))
    check_grid(celsius[0], "resistors.txt")

    ptat = table(results["opamp"][0], "opamp_ptat.txt", 5, (len(TEMPS), SHIFT_POINTS))
    ctat = table(results["opamp"][0], "opamp_ctat.txt", 5, (len(TEMPS), SHIFT_POINTS))
    check_grid(ptat[0][:, 0], "opamp_ptat.txt")

    def error_and_gain(columns):
        _, out_0, out_1, error_0, error_1 = columns
        errors = np.array([error_0[:, 1], error_1[:, 1]])
        gains = np.array([np.abs((out[:, 2] - out[:, 0]) / (error[:, 2] - error[:, 0]))
                          for out, error in ((out_0, error_0), (out_1, error_1))])
        return errors, gains.min(axis=0)

    error_ptat, gain_ptat = error_and_gain(ptat)
    error_ctat, gain_ctat = error_and_gain(ctat)

    bus_shape = (len(TEMPS), len(BUS_VOLTAGE))
    celsius, bus, line_a, ratio_q3, ratio_charge = table(results["sources"][0], "sources_charge.txt", 5, bus_shape)
    check_grid(celsius[:, 0], "sources_charge.txt")
    _, _, ratio_discharge = table(results["sources"][0], "sources_discharge.txt", 3, bus_shape)

    thresholds = [results[f"schmitt_{temp:g}"] for temp in SCHMITT_TEMPS]
    low = np.interp(TEMPS, SCHMITT_TEMPS, [entry["threshold_low_v"] for entry in thresholds])
    high = np.interp(TEMPS, SCHMITT_TEMPS, [entry["threshold_high_v"] for entry in thresholds])
    return model.Blocks(temps=TEMPS, core_current=current[0], vbe_unit=unit, vbe_bank=bank, q3_scale=36.8,
                        vbe_q3=q3, r_ptat=r_ptat[model.MID_CODE], r_be=r_be, error_ptat=error_ptat,
                        error_ctat=error_ctat, gain_ptat=gain_ptat, gain_ctat=gain_ctat, bus_voltage=bus[0],
                        ratio_discharge=ratio_discharge, ratio_charge=ratio_charge,
                        ratio_q3=np.median(ratio_q3, axis=1), threshold_low=low, threshold_high=high)


def check_grid(values, file):
    if not np.allclose(values, TEMPS, atol=1e-6):
        raise RunError(f"{file}: temperatures {values[:3]}... are not the grid -40 to 125 C in 5 C steps")


def sigmas(results, blocks):
    """Mismatch sigmas from the block runs with the kit's mismatch sections."""
    runs = [results[f"spread_{seed}"] for seed in SEEDS]
    slope = float(blocks.slope(AGREEMENT_TEMP, 1e-6))
    units = np.array([run["unit_vbe"] for run in runs])
    deviation = units - units.mean(axis=1, keepdims=True)
    core_unit = np.sqrt(np.sum(deviation**2) / (len(runs) * (units.shape[1] - 1))) / slope

    def sigma(key, log=True):
        values = np.array([run[key][0] for run in runs])
        return float(np.std(np.log(values) if log else values, ddof=1))

    errors = np.array([run["op_errors"] for run in runs])
    p_unit = sigma("feed_ratio") / np.sqrt(2)
    return model.Sigmas(
        core_unit=core_unit,
        # sixteen instances against a unit of two
        q3=core_unit * np.sqrt(2) / 4,
        q3_bias=float(np.sqrt(max(sigma("q3_ratio")**2 - p_unit**2, 0.0))),
        p_unit=p_unit,
        n_unit=float(np.sqrt(max(sigma("discharge_ratio")**2 / 2 - p_unit**2, 0.0))),
        c_unit=sigma("charge_ratio") / np.sqrt(2),
        alpha=sigma("alpha"),
        ptat_chopped=float(np.std((errors[:, 0] - errors[:, 1]) / 2, ddof=1)),
        ptat_residual=float(np.std((errors[:, 0] + errors[:, 1]) / 2, ddof=1)),
        ctat_chopped=float(np.std((errors[:, 2] - errors[:, 3]) / 2, ddof=1)),
        ctat_residual=float(np.std((errors[:, 2] + errors[:, 3]) / 2, ddof=1)),
    ), float(np.std([run["vbe3"][0] for run in runs], ddof=1) / slope)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    samples = corner == "typical"
    try:
        results = run_all(samples)
        blocks = characteristics(results)
    except sensor_runs.RunError as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    # nominal reading at 27 C, mid code, against the transient
    nominal = model.periods(blocks, [AGREEMENT_TEMP])
    model_reading = float(nominal.average[0, 0])
    transistors = results["transient"]
    print(f"reading_c = {model_reading:.4f}   (model, 27 C, code {model.MID_CODE}, untrimmed)")
    print(f"transistor_reading_c = {transistors.reading_c:.4f}   (whole-sensor transient, 27 C, code {model.MID_CODE})")
    print(f"agreement_c = {abs(model_reading - transistors.reading_c):.4f}")
    print(f"model_spread_c = {float(nominal.spread[0, 0]):.4f}   (nominal, per-period)")

    code, trimmed = model.trim(blocks)
    print(f"trim_code = {code}")
    print(f"trimmed_reading_c = {trimmed:.4f}   (model, 27 C)")
    _, errors = model.trimmed_errors(blocks, TEMPS)
    print(f"nominal_trimmed_error_c = {np.max(np.abs(errors)):.4f}   (model, -40 to 125 C, no mismatch)")
    print(f"ptat_gain_db = {20*np.log10(np.interp(AGREEMENT_TEMP, TEMPS, blocks.gain_ptat)):.2f}   (model's OP1, 27 C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
