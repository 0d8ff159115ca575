#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  logic.py    Verilator bench and Icarus reset test of the sequencer
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "benches" / "logic" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "sequencer_reset_tb.sv"

BUILD_SECONDS = 600
RUN_SECONDS = 120
BUILD_JOBS = 2

# Host tuning flags stay out of the Verilator build, as in the Makefile.
HOST_FLAGS = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS",
              "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Tool runs
# ------------------------------------------------------------------------------

def run(command, folder, log_name, seconds):
    """Output of one tool run, also written to LOG_NAME in the run folder."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    environment = {name: value for name, value in os.environ.items() if name not in HOST_FLAGS}
    log = folder / log_name
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired as timeout:
        output = timeout.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise BenchError(f"{command[0]} timed out after {seconds} s, see {log}")
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}\n{tail}")
    return done.stdout


def failed_checks(output, bench):
    """Failed checks from the bench's closing line, after echoing its failure lines."""
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    closing = re.findall(rf"(?m)^{bench}: (\d+) checks, (\d+) failed$", output)
    if len(closing) != 1:
        raise BenchError(f"{bench} printed no closing line with its check count")
    checks, failures = (int(value) for value in closing[0])
    if checks == 0:
        raise BenchError(f"{bench} made no check")
    print(f"{bench}: {checks} checks, {failures} failed")
    return failures


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------

def verilator_bench(folder):
    build = folder / "sequencer_tb_obj"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps",
         "--build-jobs", str(BUILD_JOBS),
         "-Mdir", str(build), "--top-module", "sequencer_tb", "-o", "sequencer_tb",
         str(RTL), str(BENCH)],
        folder, "sequencer_tb_build.log", BUILD_SECONDS)
    binary = build / "sequencer_tb"
    if not binary.is_file():
        raise BenchError(f"Verilator left no {binary}")
    output = run([str(binary)], folder, "sequencer_tb.log", RUN_SECONDS)
    return failed_checks(output, "sequencer_tb")


def icarus_bench(folder):
    compiled = folder / "sequencer_reset_tb.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(compiled), str(RTL), str(RESET_BENCH)],
        folder, "sequencer_reset_tb_build.log", BUILD_SECONDS)
    if not compiled.is_file():
        raise BenchError(f"iverilog left no {compiled}")
    output = run(["vvp", "-n", str(compiled)], folder, "sequencer_reset_tb.log", RUN_SECONDS)
    return failed_checks(output, "sequencer_reset_tb")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = verilator_bench(folder) + icarus_bench(folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
