# ------------------------------------------------------------------------------
#  post_main.py    command line shared by the posts of the testbenches
# ------------------------------------------------------------------------------
# A post reads the records that its deck wrote in the run folder and prints one
# 'name = value' line a figure. On any error it prints no figure, says why on
# stderr and exits non-zero, so that the bench's rows are not measured.

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from piazza_therm import readout  # noqa: E402


def run(evaluate, prog, description, argv=None):
    """evaluate(folder, temp_c) returns the figure lines or raises."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--temp", type=float, required=True, metavar="C")
    args = parser.parse_args(argv)
    try:
        lines = evaluate(args.folder, args.temp)
    except (readout.ReadoutError, RuntimeError, OSError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
