#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  run.py    stock OpenROAD flow of the sequencer
# ------------------------------------------------------------------------------
"""Runs the stock OpenROAD flow on the sequencer and prints its figures.

The flow runs with its metal fill; the kit's Activ and GatPoly filler then
fills its final GDS, and the flow's KLayout DRC judges the filled GDS. The
figures are the violation count and the worst setup and hold slack at both
Liberty corners.

The run goes into $SIGNOFF_DIR when set, else into build/flow. A figure whose
report is missing or unreadable is not printed, and the script then exits
with status 1.
"""

import hashlib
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
FILL_ACTIVE = ROOT / "flow" / "fill_active.py"
ACTIVE_MACRO = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
                / "sg13g2_filler_ActGatP.lym")
DESIGN = "ihp-sg13g2/sequencer/base"

CORES = 3
FLOW_SECONDS = 900
FILL_SECONDS = 300
STA_SECONDS = 120

# Activ and GatPoly fill keeps 0.42 um inside the die's edge, its space to
# other fill and to Activ (AFil.b, AFil.c1), so that it keeps that space to
# whatever abuts the block. No pin lies on these layers.
FILL_INSET_UM = 0.42

# Both corners are timed for setup and hold. The locked figures are setup at
# the slow corner and hold at the fast one.
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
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
# The flow up to its final GDS, the kit's Activ and GatPoly filler on that GDS,
# then the flow's DRC on the filled GDS. Yosys's abc hangs when TERM is unset
# or dumb and TMPDIR is a long path.

def flow_env():
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES), FLOW_HOME=str(FLOW_HOME))
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def run_logged(command, work, log, seconds, what, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} timed out after {seconds} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{what} failed with status {result.returncode}, see {log}")


def make(work, target, log, *options):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *options, target]
    run_logged(command, work, log, FLOW_SECONDS, f"flow ({target})", flow_env())


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# The filled GDS replaces the flow's final GDS, whose unfilled copy stays
# beside it, so that the flow's own drc target judges the filled one. That
# target would merge and copy the final GDS again (its merge depends on a
# phony check), so the merged GDS is given to make as old (-o); the final
# GDS's digest shows that the DRC judged the filled one.
def fill_active(work):
    results = work / "results" / DESIGN
    final = results / "6_final.gds"
    unfilled = results / "6_final_unfilled.gds"
    filled = results / "6_final_filled.gds"
    if not final.is_file():
        raise FlowError(f"missing final GDS {final}")
    if not ACTIVE_MACRO.is_file():
        raise FlowError(f"missing filler macro {ACTIVE_MACRO}")
    shutil.copy2(final, unfilled)
    log = work / "fill_active.log"
    env = dict(os.environ, QT_QPA_PLATFORM="offscreen")
    run_logged(["klayout", "-z", "-nc", "-rx", "-r", str(FILL_ACTIVE),
                "-rd", f"in_gds={unfilled}", "-rd", f"out_gds={filled}",
                "-rd", f"macro={ACTIVE_MACRO}", "-rd", f"inset={FILL_INSET_UM}"],
               work, log, FILL_SECONDS, "Activ and GatPoly fill", env)
    text = read_report(log)
    summary = re.findall(r"(?m)^fill_active: (.*)$", text)
    if not filled.is_file() or not summary:
        raise FlowError(f"Activ and GatPoly fill wrote no GDS, see {log}")
    for line in summary:
        print(f"fill: {line}")
    os.replace(filled, final)
    return digest(final)


def run_flow(work):
    make(work, "finish", work / "flow.log")
    filled = fill_active(work)
    merged = work / "results" / DESIGN / "6_1_merged.gds"
    make(work, "drc", work / "drc.log", "-o", str(merged))
    if digest(work / "results" / DESIGN / "6_final.gds") != filled:
        raise FlowError("the DRC step rewrote the filled GDS, so it did not judge it")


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
# drt_antennas.log) and every rule of the flow's KLayout DRC deck on the
# filled final GDS (6_drc.log), density rules included. Both lists must exist,
# and the router's must hold as many entries as its count. Each DRC rule with
# errors is printed on a line of its own.
#
# The kit's deck prints a line for each part of a rule that it checks in
# several parts (Gat.c, CntB.a), so the parts are added up under the rule.

def drc_counts(work):
    log = read_report(work / "logs" / DESIGN / "6_drc.log")
    rules = {}
    for rule, count in re.findall(r"(?m)^(\S+): (\d+)$", log):
        rules[rule] = rules.get(rule, 0) + int(count)
    total = last_count(log, r"Number of DRC errors: (\d+)", "DRC error")
    if not rules or sum(rules.values()) != total:
        raise FlowError(f"the DRC log's rules add up to {sum(rules.values())}, not its total {total}")
    return total, {rule: count for rule, count in rules.items() if count}


def violations(work):
    route_log = read_report(work / "logs" / DESIGN / "5_2_route.log")
    drc_list = read_report(work / "reports" / DESIGN / "5_route_drc.rpt")
    read_report(work / "reports" / DESIGN / "drt_antennas.log")

    routing = last_count(route_log, r"DRT-0199\]\s+Number of violations = (\d+)", "routing violation")
    listed = len(re.findall(r"^\s*violation type:", drc_list, re.MULTILINE))
    if listed != routing:
        raise FlowError(f"router counts {routing} violations but 5_route_drc.rpt lists {listed}")

    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna violation")
    drc, failing = drc_counts(work)
    for rule, count in failing.items():
        print(f"drc rule {rule}: {count}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_errors = {drc}")
    return routing + antenna + drc


# ------------------------------------------------------------------------------
#  Timing
# ------------------------------------------------------------------------------
# One openroad session for each corner, on the final database and its SPEF,
# with the committed SDC and its derates (5 % early and late), reporting both
# setup and hold. The flow's own final SDC is not used, because global routing
# rewrites the clock's waveform.

STA_SCRIPT = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > {folder}/{corner}_setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > {folder}/{corner}_hold_paths.rpt
report_worst_slack -max -digits 4 > {folder}/{corner}_setup_slack.rpt
report_worst_slack -min -digits 4 > {folder}/{corner}_hold_slack.rpt
"""

# Each corner's session runs once, for its first figure; a session that fails
# fails both of its figures.
_sessions = {}


def time_corner(work, corner):
    folder = work / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=LIB_DIR / CORNERS[corner], results=work / "results" / DESIGN,
                                        sdc=SDC, folder=folder, corner=corner))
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


def worst_slack(work, corner, check):
    if corner not in _sessions:
        try:
            time_corner(work, corner)
            _sessions[corner] = None
        except FlowError as error:
            _sessions[corner] = error
    if _sessions[corner] is not None:
        raise _sessions[corner]
    path = work / "sta" / f"{corner}_{check}_slack.rpt"
    report = read_report(path)
    delay = {"setup": "max", "hold": "min"}[check]
    match = re.search(rf"worst slack {delay} " + NUMBER, report)
    if not match:
        raise FlowError(f"no worst slack in {path}")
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
               ("setup_slack_ns", lambda: worst_slack(work, "slow", "setup"), "{:.4f}"),
               ("hold_slack_ns", lambda: worst_slack(work, "fast", "hold"), "{:.4f}"),
               ("setup_slack_fast_ns", lambda: worst_slack(work, "fast", "setup"), "{:.4f}"),
               ("hold_slack_slow_ns", lambda: worst_slack(work, "slow", "hold"), "{:.4f}"))
    for name, measure, form in figures:
        try:
            print(f"{name} = {form.format(measure())}")
        except FlowError as error:
            print(f"flow: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
