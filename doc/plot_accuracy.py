#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  plot_accuracy.py    trimmed reading error against temperature
# ------------------------------------------------------------------------------
"""Draws doc/accuracy.png from the reading bench of the last sign-off run.

Run `python3 doc/plot_accuracy.py` after `make test`; it reads
build/signoff/piazza_therm/spec/reading/CORNER/command.log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "piazza_therm" / "spec" / "reading"
CORNERS = ("typical", "slow_cold", "fast_hot")
LIMIT_C = 1.5


def errors(corner):
    text = (RUNS / corner / "command.log").read_text()
    found = re.findall(r"(?m)^error_c = (\S+)\s+\(trimmed, (\S+) C\)", text)
    code = re.search(r"(?m)^trim_code = (\d+)", text)
    if len(found) != 3 or not code:
        raise SystemExit(f"plot_accuracy: {corner}: the reading log lacks its three trimmed errors or its code")
    points = sorted((float(temp), float(error)) for error, temp in found)
    return points, int(code[1])


def main():
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner in CORNERS:
        points, code = errors(corner)
        axes.plot(*zip(*points), marker="o", label=f"{corner}, code {code}")
    for bound in (-LIMIT_C, LIMIT_C):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reading error after trim (C)")
    axes.set_title("Eight-period reading, extracted core and resistors, reading bench", fontsize=9)
    axes.set_ylim(-2.0, 2.0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "accuracy.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
