#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  sensor_runs.py    whole-sensor runs of the reading and supply benches
# ------------------------------------------------------------------------------
"""Runs the function and DC testbenches at other temperatures, supplies and trim codes.

Each transient runs in an ngspice process of its own, because the d_cosim
library keeps its output history between runs in one process.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from piazza_therm import readout  # noqa: E402

import core_absent_post  # noqa: E402
import core_sag_post  # noqa: E402
import function_post  # noqa: E402

TRANSIENT = ROOT / "benches" / "function.sp"
DC = ROOT / "benches" / "mismatch.sp"
START = ROOT / "benches" / "start.sp"
WHOLE_CORE = "xdut.xsensor.xcore"     # bjt_core in the whole-sensor testbenches
MID_CODE = 32
CODES = 64
SEGMENT_OHM = 409.6          # bit 0 of the R_BE trim string
SWITCH_OHM = 35.0            # one trim switch at 27 C
KELVIN_PER_OHM = 0.1875 / SEGMENT_OHM   # 0.1 % of R_BE at D = 0.375
TRIM_TEMP = 27.0
SUPPLIES = (3.0, 3.6)

# The function testbench starts with the sequencer released, so no whole
# period is discarded.
RELEASED = 0


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Deck and run
# ------------------------------------------------------------------------------

def inline(text):
    """The testbench with the project's own includes written out and $ROOT filled in."""
    def expand(match):
        return inline(Path(match[1].replace("$ROOT", str(ROOT))).read_text())
    return re.sub(r"(?m)^\.include\s+(\$ROOT/\S+)\s*$", expand, text).replace("$ROOT", str(ROOT))


def idle_bipolars(netlist):
    """Instance names of the npn13G2 in bjt_core whose terminals share one net.

    These are the drawn core's dummies. ngspice starts every VBIC junction at
    its critical voltage, from which an operating point with such a device
    does not converge without gmin stepping, so the DC testbench starts them
    off. The schematic has none.
    """
    block = re.search(r"(?ims)^\.subckt\s+bjt_core\b.*?^\.ends\b", netlist)
    if not block:
        raise RunError("the netlist holds no subcircuit bjt_core")
    names = []
    for line in block[0].splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2" and len(set(fields[1:5])) == 1:
            names.append(fields[0].lower())
    return names


MISMATCH_SECTIONS = r"(?m)^(\.lib \S+ (?:mos_\w\w|res_\w+|cap_\w+|hbt_\w+))$"


def deck(template, temp, vdd=None, code=None, core=None, seed=None, params=None, start=None):
    """A runnable deck: the corner's header, the netlist and the testbench.

    temp, vdd and code replace the corner's temperature, supply and the
    testbench's trim code where given, and params the values of the
    testbench's own .param lines. core is the instance path of bjt_core,
    whose dummies start off at the marked line. A seed loads the kit's
    mismatch sections and draws that sample. start names a file of nodesets
    that the deck includes.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    if vdd is not None:
        header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", header)
    if seed is not None:
        header, count = re.subn(MISMATCH_SECTIONS, r"\1_mismatch", header)
        if count != 5:
            raise RunError(f"the header names {count} of the five model sections with mismatch")
        header, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", header)
        if count != 1:
            raise RunError("the header sets no seed to replace")
    body = inline(template.read_text())
    title, _, body = body.partition("\n")
    if code is not None:
        body, count = re.subn(r"(?m)^\.param trim_code = \d+$", f".param trim_code = {code}", body)
        if count != 1:
            raise RunError(f"{template.name} sets the trim code {count} times, not once")
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value}", body)
        if count != 1:
            raise RunError(f"{template.name} sets {name} {count} times, not once")
    if core is not None:
        idle = idle_bipolars(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        start_off = "".join(f"\\g<1>alter @q.{core}.{name}.qnpn13g2[off] = 1\n" for name in idle)
        body, count = re.subn(r"(?m)^(\s*)\* idle npn13G2 start off\n", start_off, body)
        if count != 1:
            raise RunError(f"{template.name} marks the start of its operating points {count} times, not once")
    if start is not None:
        body += f"\n.include {start}\n"
    return f"{title}\n{header}.include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n"


def run_ngspice(name, template, temp, vdd=None, code=None, core=None, seed=None, params=None, start=None):
    """One ngspice run in a folder of its own; returns the folder and its log."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(template, temp, vdd, code, core, seed, params, start))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal|error:)", line)
              or re.search(r"Timestep too small|simulation\(s\) aborted|failed to load|[Cc]annot open", line)]
    if done.returncode or errors:
        raise RunError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}); see {folder / 'run.log'}")
    return folder, text


# ------------------------------------------------------------------------------
#  Starting point of the whole sensor
# ------------------------------------------------------------------------------
# The start testbench holds the sensor's lines as the DC testbenches do and
# puts the other blocks of piazza_therm beside it on the same nets, so its
# nodes map onto the whole-sensor testbench by instance and net name.

START_BLOCKS = {"xs": "xdut.xsensor", "xtrigger": "xdut.xtrigger", "xshift": "xdut.xshift", "xdown": "xdut.xdown"}
INNER_NETS = re.compile(r"vgp|vgc|ct|park|trig|trig_b|ch[rf](_b)?|h[rf](_b)?\d|tr(_b)?\d")
START_NEEDED = ("xdut.vgp", "xdut.vgc", "xdut.xsensor.line_a", "xdut.park", "xdut.xshift.hold_b", "xdut.xtrigger.q")


def whole_node(node):
    """The whole-sensor testbench's name of a start node, or None for a node it does not have."""
    block, dot, rest = node.partition(".")
    if dot:
        return f"{START_BLOCKS[block]}.{rest}" if block in START_BLOCKS else None
    if INNER_NETS.fullmatch(node):
        return f"xdut.{node}"
    return node if node == "dcm_out" else None


def nodesets(text):
    """Nodeset lines for the whole sensor from the start testbench's printed node voltages."""
    lines = {}
    for node, value in re.findall(r"(?m)^(\S+) = (\S+)$", text):
        whole = None if "#" in node else whole_node(node)
        if whole is None:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise RunError(f"the start testbench printed {node} = {value!r}") from None
        if not abs(volts) < 10:
            raise RunError(f"the start testbench printed {node} = {value}")
        lines[whole] = f".nodeset v({whole})={volts:.9g}"
    missing = [node for node in START_NEEDED if node not in lines]
    if missing:
        raise RunError(f"the start testbench printed no voltage for {', '.join(missing)}")
    return "\n".join(lines.values()) + "\n"


def start(name, temp, vdd=None, code=MID_CODE):
    """Solves the start testbench beside a whole-sensor run; returns its nodeset file."""
    folder, text = run_ngspice(f"{name}/start", START, temp, vdd, code, core="xs.xcore")
    path = folder / "nodesets.inc"
    path.write_text(nodesets(text))
    return path


def whole_run(name, template, temp, vdd=None, code=MID_CODE, params=None, nodeset_file=None):
    """A whole-sensor testbench from a start's nodesets, its own unless given; returns its folder and log."""
    if nodeset_file is None:
        nodeset_file = start(name, temp, vdd, code)
    return run_ngspice(name, template, temp, vdd, code, core=WHOLE_CORE, params=params, start=nodeset_file)


def transient(name, temp, vdd=None, code=MID_CODE, params=None):
    """One whole-sensor transient; returns its readout."""
    folder, _ = whole_run(name, TRANSIENT, temp, vdd, code, params=params)
    try:
        return readout.read_file(folder / "dcm.txt", current=True, discard=RELEASED)
    except (OSError, readout.ReadoutError) as error:
        raise RunError(f"{name}: {error}") from None


def dc_figures(name, temp, code):
    """error_c and spread_c of the DC testbench over the eight states."""
    _, text = run_ngspice(name, DC, temp, None, code, core="xs.xcore")
    figures = {}
    for figure in ("error_c", "spread_c"):
        found = re.findall(rf"(?m)^{figure} = (\S+)$", text)
        if len(found) != 1:
            raise RunError(f"{name}: {len(found)} {figure} lines in the log, expected one")
        figures[figure] = float(found[0])
    return figures


def dc_error(name, code):
    """Untrimmed error at 27 C from the DC currents over the eight states."""
    return dc_figures(name, TRIM_TEMP, code)["error_c"]


def in_parallel(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(function, name, *arguments) for name, arguments in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------

def trim_ohm(code):
    """Series resistance of the trim string: segments whose bit is 1, switches where it is 0."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    return sum(SEGMENT_OHM * 2**bit if on else SWITCH_OHM for bit, on in enumerate(bits))


def nearest_code(error):
    """The code whose predicted reading at 27 C is nearest the target."""
    return min(range(CODES), key=lambda code: abs(error + KELVIN_PER_OHM * (trim_ohm(code) - trim_ohm(MID_CODE))))


def reading():
    """Trim code from DC runs at 27 C, then trimmed transients at -40, 27 and 125 C."""
    untrimmed = dc_error("dc_code_32", MID_CODE)
    guess = nearest_code(untrimmed)
    candidates = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < CODES]
    errors = in_parallel(dc_error, {f"dc_code_{code}": (code,) for code in candidates if code != MID_CODE})
    errors[f"dc_code_{MID_CODE}"] = untrimmed
    code = min(candidates, key=lambda code: abs(errors[f"dc_code_{code}"]))
    print(f"untrimmed_error_c = {untrimmed:.5f}   (DC, 27 C, code {MID_CODE})")
    print(f"trim_code = {code}")
    print(f"trimmed_dc_error_c = {errors[f'dc_code_{code}']:.5f}   (DC, 27 C)")

    temps = (-40.0, 27.0, 125.0)
    results = in_parallel(transient, {f"trimmed_{temp:g}": (temp, None, code) for temp in temps})
    for temp in temps:
        result = results[f"trimmed_{temp:g}"]
        label = f"(trimmed, {temp:g} C)"
        print(f"error_c = {result.reading_c - temp:.5f}   {label}")
        print(f"cycle_us = {result.cycle_us:.4f}   {label}")
        print(f"spread_c = {result.spread_c:.5f}   {label}")


def mismatch():
    """Untrimmed reading and per-period spread at the corner, DC over the eight states."""
    figures = dc_figures("dc", float(os.environ["SIGNOFF_TEMP"]), MID_CODE)
    print(f"error_c = {figures['error_c']:.5f}")
    print(f"spread_c = {figures['spread_c']:.5f}")


def supply():
    """Averaged reading at both ends of the supply range, 27 C."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    results = in_parallel(transient, {f"vdd_{vdd:g}": (temp, vdd) for vdd in SUPPLIES})
    low, high = (results[f"vdd_{vdd:g}"] for vdd in SUPPLIES)
    for vdd, result in zip(SUPPLIES, (low, high)):
        print(f"reading_c = {result.reading_c:.5f}   ({vdd:g} V)")
        print(f"spread_c = {result.spread_c:.5f}   ({vdd:g} V)")
    change = abs(high.reading_c - low.reading_c) / (SUPPLIES[1] - SUPPLIES[0])
    print(f"sensitivity_c_per_v = {change:.5f}")


# Disturbances of the function run, each at the corner where the three-corner
# runs of the datasheet found its largest shift: a switching regulator's ripple
# on vdd, one near three times the output's own frequency, whose beat with the
# period the eight-period average sees most, and C_T doubled, which halves every
# charge-domain error, such as the charge that both phase switches pass while
# trig and trig_b overlap at a crossing.
DISTURBANCES = {
    "ripple_1100k": ({"ripple_v": "50m", "ripple_hz": "1.1meg"}, ("slow_cold",)),
    "ripple_97k":   ({"ripple_v": "50m", "ripple_hz": "97k"}, ("slow_cold",)),
    "ct_doubled":   ({"ct_width": "163.2u"}, ("fast_hot",)),
}


def function(every=False):
    """The function run at the corner, and against it the disturbances that the corner takes, or every one.

    A disturbance leaves the operating point as it is, so every run starts
    from the clean run's start.
    """
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    shared = start("function", temp)
    jobs = {"function": (temp, None, MID_CODE, None, shared)}
    jobs.update({name: (temp, None, MID_CODE, params, shared) for name, (params, places) in DISTURBANCES.items()
                 if every or corner in places})
    results = in_parallel(run_function, jobs)
    clean = results.pop("function")
    for line in clean["lines"]:
        print(line)
    for name, result in results.items():
        print(f"{name}_shift_c = {result['readout'].reading_c - clean['readout'].reading_c:.5f}")
        print(f"{name}_spread_c = {result['readout'].spread_c:.5f}")


# Ripple of 50 mV on vdd at eight frequencies spread evenly on a log scale from
# 10 kHz to 2 MHz, each against the clean run at the same tolerance.
SWEEP_HZ = [10e3 * 200 ** (step / 7) for step in range(8)]


def ripple_sweep():
    temp = float(os.environ["SIGNOFF_TEMP"])
    shared = start("function", temp)
    jobs = {"function": (temp, None, MID_CODE, None, shared)}
    jobs.update({f"ripple_{hz / 1e3:.0f}k": (temp, None, MID_CODE, {"ripple_v": "50m", "ripple_hz": f"{hz:.0f}"},
                                             shared)
                 for hz in SWEEP_HZ})
    results = in_parallel(run_function, jobs)
    clean = results.pop("function")["readout"]
    print(f"reading_c = {clean.reading_c:.5f}")
    print(f"spread_c = {clean.spread_c:.5f}")
    for name, result in results.items():
        print(f"{name}_shift_c = {result['readout'].reading_c - clean.reading_c:.5f}")
        print(f"{name}_spread_c = {result['readout'].spread_c:.5f}")


def run_function(name, temp, vdd=None, code=MID_CODE, params=None, nodeset_file=None):
    """One function transient; returns its readout and, for the clean run, the post's figures."""
    folder, _ = whole_run(name, TRANSIENT, temp, vdd, code, params=params, nodeset_file=nodeset_file)
    try:
        result = {"readout": readout.read_file(folder / "dcm.txt", current=True, discard=RELEASED)}
        if name == "function":
            result["lines"] = function_post.evaluate(folder, temp, discard=RELEASED)
    except (OSError, readout.ReadoutError) as error:
        raise RunError(f"{name}: {error}") from None
    return result


# Core-rail testbenches of the whole sensor: each runs from the start's
# nodesets, and its post reads the records. droop_level comes from an 'at'
# setting of the core_droop bench.
RAIL_POSTS = {"core_absent": core_absent_post, "core_sag": core_sag_post, "core_droop": None}
RAIL_PARAMETERS = ("droop_level",)


def rail(bench):
    temp = float(os.environ["SIGNOFF_TEMP"])
    params = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in RAIL_PARAMETERS
              if f"SIGNOFF_{name.upper()}" in os.environ}
    folder, _ = whole_run(bench, ROOT / "benches" / f"{bench}.sp", temp, params=params)
    post = RAIL_POSTS[bench]
    if post is None:
        return
    try:
        lines = post.evaluate(folder, temp)
    except (OSError, RuntimeError, ValueError) as error:
        raise RunError(f"{bench}: {error}") from None
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("function", "disturbances", "ripple_sweep", "mismatch", "reading", "supply",
                                          *RAIL_POSTS))
    bench = parser.parse_args().bench
    try:
        if bench in RAIL_POSTS:
            rail(bench)
            return 0
        {"function": function, "disturbances": lambda: function(every=True), "ripple_sweep": ripple_sweep,
         "mismatch": mismatch,
         "reading": reading, "supply": supply}[bench]()
    except RunError as error:
        print(f"sensor_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
