# ------------------------------------------------------------------------------
#  test_start.py    nodesets of the whole sensor from the start testbench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor_runs  # noqa: E402

NEEDED = "\n".join(f"{node} = 1.0e+00" for node in
                   ("vgp", "vgc", "xs.line_a", "park", "xshift.hold_b", "xtrigger.q"))


def parsed(text):
    lines = sensor_runs.nodesets(f"{NEEDED}\n{text}").splitlines()
    return dict(line[len(".nodeset v("):].split(")=") for line in lines)


# ------------------------------------------------------------------------------
#  Names
# ------------------------------------------------------------------------------

def test_blocks_and_inner_nets_map_into_piazza_therm():
    found = parsed("xs.xsa.n3 = 2.2010000000e+00\n"
                   "xtrigger.park_n = 2.5894900000e+00\n"
                   "hr_b7 = 3.3000000000e+00\n"
                   "tr5 = 3.3000000000e+00\n"
                   "dcm_out = 1.4151013576e-12\n")
    assert found["xdut.xsensor.xsa.n3"] == "2.201"
    assert found["xdut.xtrigger.park_n"] == "2.58949"
    assert found["xdut.hr_b7"] == "3.3"
    assert found["xdut.tr5"] == "3.3"
    assert found["dcm_out"] == "1.41510136e-12"
    assert found["xdut.vgp"] == "1"


def test_nets_the_whole_testbench_lacks_are_left_out():
    found = parsed("st_r0 = 1.2000000000e+00\n"
                   "celsius = 2.7000000000e+01\n"
                   "vcore#branch = -1.0e-06\n"
                   "q.xs.xcore.x3.qnpn13g2#collci = 6.0e-01\n"
                   "xpins.t0 = 0.0e+00\n")
    assert not [node for node in found if "st_r0" in node or "celsius" in node or "#" in node or "xpins" in node]
    assert len(found) == 6


def test_a_line_with_more_words_is_not_a_node():
    found = parsed("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert len(found) == 6


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

def test_missing_needed_node_fails():
    with pytest.raises(sensor_runs.RunError, match="xdut.xtrigger.q"):
        sensor_runs.nodesets(NEEDED.replace("xtrigger.q = 1.0e+00", ""))


def test_empty_log_fails():
    with pytest.raises(sensor_runs.RunError, match="no voltage"):
        sensor_runs.nodesets("")


@pytest.mark.parametrize("value", ["nan", "-nan", "1.0e+12", "garbled"])
def test_value_not_a_node_voltage_fails(value):
    with pytest.raises(sensor_runs.RunError, match="xs.line_b"):
        sensor_runs.nodesets(f"{NEEDED}\nxs.line_b = {value}\n")
