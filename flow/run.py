#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  run.py    stock OpenROAD flow of the sequencer
# ------------------------------------------------------------------------------
"""Runs the stock OpenROAD flow on the sequencer and prints its three figures.

The run goes into $SIGNOFF_DIR when set, else into build/flow. A figure whose
report is missing or unreadable is not printed, and the script then exits
with status 1.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "ihp-sg13g2/sequencer/base"

CORES = 3
FLOW_SECONDS = 900
STA_SECONDS = 120

# Setup is judged at the slow corner and hold at the fast one.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Run folder
# ------------------------------------------------------------------------------

def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for forbidden in (FLOW_HOME.resolve(), ROOT / "flow", ROOT / "rtl"):
        if folder == forbidden or forbidden in folder.parents:
            raise FlowError(f"run folder {folder} lies inside {forbidden}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results", "sta"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    return folder


# ------------------------------------------------------------------------------
#  Flow
# ------------------------------------------------------------------------------
# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is a long path.

def run_flow(work):
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES), FLOW_HOME=str(FLOW_HOME))
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish", "drc"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {FLOW_SECONDS} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"flow failed with status {result.returncode}, see {log}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count found")
    return int(counts[-1])


# ------------------------------------------------------------------------------
#  Violations
# ------------------------------------------------------------------------------
# The sum of the detailed router's last violation count (the route log's
# DRT-0199, whose list is 5_route_drc.rpt), the net violations of the antenna
# check that ends the routing step (ANT-0002, whose list is
# drt_antennas.log) and the rules of the flow's KLayout DRC on the final GDS
# (6_drc.log). Both lists must exist, and the router's must hold as many
# entries as its count.
#
# The density rules of the DRC deck (global density of Activ, GatPoly,
# Metal1 to Metal5 and both top metals) judge a whole die, which the chip's own fill
# meets. A bare 141 um block fails them, so they are printed on their own line
# and left out of the count.

DENSITY_RULE = re.compile(r"^(\w*Fil\.\S+|M\d\.j/k|TM\d\.c/d)$")


def drc_counts(work):
    log = read_report(work / "logs" / DESIGN / "6_drc.log")
    rules = {rule: int(count) for rule, count in re.findall(r"(?m)^(\S+): (\d+)$", log)}
    total = last_count(log, r"Number of DRC errors: (\d+)", "DRC error")
    if not rules or sum(rules.values()) != total:
        raise FlowError(f"the DRC log's rules add up to {sum(rules.values())}, not its total {total}")
    density = sum(count for rule, count in rules.items() if DENSITY_RULE.match(rule))
    return total - density, density


def violations(work):
    route_log = read_report(work / "logs" / DESIGN / "5_2_route.log")
    drc_list = read_report(work / "reports" / DESIGN / "5_route_drc.rpt")
    read_report(work / "reports" / DESIGN / "drt_antennas.log")

    routing = last_count(route_log, r"DRT-0199\]\s+Number of violations = (\d+)", "routing violation")
    listed = len(re.findall(r"^\s*violation type:", drc_list, re.MULTILINE))
    if listed != routing:
        raise FlowError(f"router counts {routing} violations but 5_route_drc.rpt lists {listed}")

    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna violation")
    drc, density = drc_counts(work)
    print(f"density_rule_errors = {density}   (whole-die density rules of the DRC deck, not counted)")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_errors = {drc}")
    return routing + antenna + drc


# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------
# One openroad session for each corner, on the final database and its SPEF,
# with the committed SDC and its derates. The flow's own final SDC is not
# used, because global routing rewrites the clock's waveform.

STA_SCRIPT = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
check_setup -verbose
report_checks -path_delay {delay} -group_path_count 5 -format full_clock_expanded -digits 3 > {folder}/{corner}_paths.rpt
report_worst_slack -{delay} -digits 4 > {folder}/{corner}_slack.rpt
"""


def worst_slack(work, corner):
    lib, delay = CORNERS[corner]
    folder = work / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=LIB_DIR / lib, results=work / "results" / DESIGN,
                                        sdc=SDC, delay=delay, folder=folder, corner=corner))
    log = folder / f"{corner}.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                    cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{corner} timing timed out, see {log}")
    text = read_report(log)
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"{corner} timing failed, see {log}")
    report = read_report(folder / f"{corner}_slack.rpt")
    match = re.search(r"worst slack(?: \w+)? " + NUMBER, report)
    if not match:
        raise FlowError(f"no worst slack in {folder / f'{corner}_slack.rpt'}")
    return float(match.group(1))


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    try:
        work = run_folder()
        run_flow(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    failed = False
    figures = (("violations", lambda: violations(work), "{}"),
               ("setup_slack_ns", lambda: worst_slack(work, "slow"), "{:.4f}"),
               ("hold_slack_ns", lambda: worst_slack(work, "fast"), "{:.4f}"))
    for name, measure, form in figures:
        try:
            print(f"{name} = {form.format(measure())}")
        except FlowError as error:
            print(f"flow: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
