# ------------------------------------------------------------------------------
#  test_drawn_gradient.py    tests of the gradient benches of the drawn blocks
# ------------------------------------------------------------------------------
# The gradient_* cases are written by hand in the form of the drawn device
# table and of Magic's extracted netlist.

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import drawn_gradient as gradient  # noqa: E402

CORE = (CASES / "gradient_core.spice").read_text()
RESISTORS = (CASES / "gradient_resistors.spice").read_text()


def placed_core(case):
    devices = gradient.read_devices(CASES / case)
    _, placed = gradient.place(devices, CORE, "bjt_core")
    return placed


def unit_means(values, placed):
    means = {}
    for name, device in placed.items():
        means.setdefault(device.nets, []).append(values[name])
    return {nets: sum(group) / len(group) for nets, group in means.items()}


# ------------------------------------------------------------------------------
#  Core placement and dtemp
# ------------------------------------------------------------------------------

PER_MM = 10.0


def offsets(devices):
    """Q3 against the core units in each direction, read back from the written copies."""
    _, placed = gradient.place(devices, CORE, "bjt_core")
    found = {}
    for angle in gradient.DIRECTIONS:
        copy = gradient.with_dtemp(CORE, "bjt_core", gradient.sloped(placed, angle, PER_MM))
        found[angle] = gradient.q3_offset(copy, "bjt_core")
    return found


def mirrored(case, x_sign, y_sign):
    devices = gradient.read_devices(CASES / case)
    for device in devices:
        device.x, device.y = x_sign * device.x, y_sign * device.y
    return devices


def test_every_instance_lands_on_its_own_nets():
    placed = placed_core("gradient_core_symmetric.txt")
    instances = {instance.name: instance for instance in gradient.read_instances(CORE, "bjt_core")[1]}
    assert sorted(placed) == sorted(instances)
    for name, device in placed.items():
        assert device.nets == instances[name].nodes[:3]


def test_four_directions():
    assert gradient.DIRECTIONS == (0, 45, 90, 135)


@pytest.mark.parametrize("angle", gradient.DIRECTIONS)
def test_common_centroid_has_no_offset(angle):
    placed = placed_core("gradient_core_symmetric.txt")
    values = gradient.sloped(placed, angle, PER_MM)
    copy = gradient.with_dtemp(CORE, "bjt_core", values)
    assert gradient.q3_offset(copy, "bjt_core") == pytest.approx(0.0, abs=1e-6)
    for mean in unit_means(values, placed).values():
        assert mean == pytest.approx(0.0, abs=1e-12)


def test_q3_above_the_core_is_warmer_by_its_distance():
    # Q3 10 um above the units: 0.1 K along y, 0.1/sqrt(2) K along both diagonals
    found = offsets(gradient.read_devices(CASES / "gradient_core_q3_above.txt"))
    assert found[0] == pytest.approx(0.0, abs=1e-6)
    assert found[45] == pytest.approx(0.070711, abs=2e-6)
    assert found[90] == pytest.approx(0.1, abs=2e-6)
    assert found[135] == pytest.approx(0.070711, abs=2e-6)


def test_q3_below_the_core_is_colder():
    found = offsets(mirrored("gradient_core_q3_above.txt", 1, -1))
    assert found[90] == pytest.approx(-0.1, abs=2e-6)
    assert gradient.worst(found) == pytest.approx(-0.1, abs=2e-6)


@pytest.mark.parametrize("x_sign, y_sign, angle, expected", [
    (1, 1, 45, 0.141421),
    (-1, 1, 135, 0.141421),
    (-1, -1, 45, -0.141421),
    (1, -1, 135, -0.141421),
])
def test_diagonal_offset_is_found(x_sign, y_sign, angle, expected):
    # Q3 10 um from the units in x and in y: 0.1 K along either axis, 0.1 sqrt(2) K along one diagonal
    found = offsets(mirrored("gradient_core_q3_corner.txt", x_sign, y_sign))
    assert found[0] == pytest.approx(0.1 * x_sign, abs=2e-6)
    assert found[90] == pytest.approx(0.1 * y_sign, abs=2e-6)
    assert found[180 - angle] == pytest.approx(0.0, abs=2e-6)
    assert found[angle] == pytest.approx(expected, abs=2e-6)
    assert gradient.worst(found) == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.03, "b": -0.05}, -0.05),
    ({"a": -0.05, "b": 0.03}, -0.05),
    ({"a": 0.05, "b": -0.03}, 0.05),
    ({"a": -0.03, "b": 0.05}, 0.05),
    ({"a": 0.0, "b": 0.0}, 0.0),
])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert gradient.worst(values) == expected


def test_gradient_is_per_mm_and_zero_at_the_centre():
    # devices from x = 0 to 15 um and y = -5 to 15 um, centre at (7.5, 5)
    placed = placed_core("gradient_core_symmetric.txt")
    along_x = gradient.sloped(placed, 0, PER_MM)
    along_diagonal = gradient.sloped(placed, 45, PER_MM)
    for name, device in placed.items():
        assert along_x[name] == pytest.approx(PER_MM * (device.x - 7.5) / 1000)
        assert along_diagonal[name] == pytest.approx(PER_MM * ((device.x - 7.5) + (device.y - 5)) / 1000 / 2 ** 0.5)
    corner = next(name for name, device in placed.items() if (device.x, device.y) == (15.0, 10.0))
    assert along_diagonal[corner] == pytest.approx(0.088388, abs=1e-6)


def test_dtemp_is_written_on_each_npn():
    placed = placed_core("gradient_core_q3_above.txt")
    values = gradient.sloped(placed, 90, PER_MM)
    copy = gradient.with_dtemp(CORE, "bjt_core", values)
    written = dict(re.findall(r"(?m)^(X\d+) .* dtemp=(\S+)$", copy))
    assert len(written) == 10
    for name, device in placed.items():
        expected = {-5.0: -0.1, 0.0: -0.05, 10.0: 0.05, 15.0: 0.1}[device.y]
        assert float(written[name]) == pytest.approx(expected)
    assert "Cw1 vbe3 vss 2.5e-15" in copy


def test_dtemp_already_present_fails():
    placed = placed_core("gradient_core_symmetric.txt")
    values = gradient.sloped(placed, 0, PER_MM)
    with pytest.raises(gradient.GradientError, match="already"):
        gradient.with_dtemp(CORE.replace("X4 vbe3 vbe3 vss vss npn13g2 nx=1", "X4 vbe3 vbe3 vss vss npn13g2 nx=1 dtemp=1"),
                            "bjt_core", values)


def written_copy():
    placed = placed_core("gradient_core_q3_above.txt")
    return gradient.with_dtemp(CORE, "bjt_core", gradient.sloped(placed, 90, PER_MM))


@pytest.mark.parametrize("change, message", [
    (lambda copy: re.sub(r"(?m)^(X5 .*) dtemp=\S+$", r"\1", copy), "0 dtemp"),
    (lambda copy: re.sub(r"(?m)^(X5 .*)$", r"\1 dtemp=0.2", copy), "2 dtemp"),
    (lambda copy: re.sub(r"(?m)^(X5 .*) dtemp=\S+$", r"\1 dtemp=warm", copy), "not a number"),
    (lambda copy: re.sub(r"(?m)^(X5 .*) dtemp=\S+$", r"\1 dtemp=nan", copy), "nan"),
    (lambda copy: copy.replace("vbe3 vbe3 vss vss", "vss vss vss vss"), "0 Q3"),
    (lambda copy: re.sub(r"c\d b\d vss vss", "vss vss vss vss", copy), "0 core units"),
    (lambda copy: copy.replace("X5 c0 b0", "X5 c0 b1"), "neither"),
    (lambda copy: copy.replace("X2 c1 b1", "X2 vss vss"), "unequal"),
])
def test_copy_that_cannot_be_read_fails(change, message):
    copy = change(written_copy())
    with pytest.raises(gradient.GradientError, match=message):
        gradient.q3_offset(copy, "bjt_core")


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

DVBE = 0.0515
VBE3 = gradient.ALPHA * DVBE * (1 / 0.375 - 1)     # puts D on 0.375


def test_reading_on_the_target_line_is_27():
    assert gradient.reading_c([DVBE] * 8, VBE3) == pytest.approx(27.0)


def test_warmer_q3_reads_higher():
    # VBE3 falls by about 1.35 mV for 1 K, which raises D by D/VREF of it
    shift = gradient.reading_c([DVBE] * 8, VBE3 - 1.35e-3) - gradient.reading_c([DVBE] * 8, VBE3)
    assert shift == pytest.approx(0.369, abs=0.01)


def test_warmer_core_reads_higher():
    # dVBE is PTAT: 1 K at 300 K raises it by a 300th, about 0.62 C of reading
    shift = gradient.reading_c([DVBE * (1 + 1 / 300.15)] * 8, VBE3) - 27.0
    assert shift == pytest.approx(0.625, abs=0.01)


def test_reading_averages_the_states_of_the_duty_cycle():
    low, high = DVBE * 0.99, DVBE * 1.01
    mixed = gradient.reading_c([low, high] * 4, VBE3)
    expected = (gradient.reading_c([low] * 8, VBE3) + gradient.reading_c([high] * 8, VBE3)) / 2
    assert mixed == pytest.approx(expected)


# ------------------------------------------------------------------------------
#  Resistor chains and sheet gradient
# ------------------------------------------------------------------------------


def placed_resistors():
    devices = gradient.read_devices(CASES / "gradient_resistors.txt")
    _, placed = gradient.place(devices, RESISTORS, "resistors")
    return placed


def test_chain_is_walked_in_the_same_order():
    placed = placed_resistors()
    assert {name: device.x for name, device in placed.items()} == \
        {"X2": 0.0, "X4": 10.0, "X0": 20.0, "X1": 25.0, "X3": -10.0}


def test_sheet_gradient_lengthens_the_far_side():
    placed = placed_resistors()
    values = gradient.linear(placed, "x", 0.01)
    copy = gradient.with_sheet(RESISTORS, "resistors", values)
    lengths = {name: float(length) for name, length in re.findall(r"(?m)^(X\d+) .* l=(\S+) ", copy)}
    # span -10 to 25 um, middle at 7.5 um
    assert lengths["X3"] == pytest.approx(148e-6 * (1 - 0.005))
    assert lengths["X2"] == pytest.approx(148e-6 * (1 - 0.01 * 7.5 / 35))
    assert lengths["X0"] == pytest.approx(148e-6 * (1 + 0.01 * 12.5 / 35))
    assert lengths["X1"] == pytest.approx(4.47e-6 * (1 + 0.005))


@pytest.mark.parametrize("text, value", [("0.148m", 148e-6), ("3u", 3e-6), ("75.65u", 75.65e-6),
                                         ("1meg", 1e6), ("2.5e-15", 2.5e-15), ("4.47um", 4.47e-6)])
def test_spice_numbers(text, value):
    assert gradient.spice_number(text) == pytest.approx(value)


# ------------------------------------------------------------------------------
#  Inputs that must fail
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("table", [
    "",
    "# kind x_um y_um nets\n",
    "npn13G2 0.0 zero c0 b0 vss\n",
    "npn13G2 0.0 0.0 c0 b0\n",
    "pnp 0.0 0.0 c0 b0 vss\n",
    "rppd 0.0 0.0 top\n",
])
def test_garbled_table_fails(tmp_path, table):
    path = tmp_path / "devices.txt"
    path.write_text(table)
    with pytest.raises(gradient.GradientError):
        gradient.read_devices(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_devices(tmp_path / "none.txt")


@pytest.mark.parametrize("netlist, message", [
    (CORE.replace(".subckt bjt_core", ".subckt other"), "no complete subcircuit"),
    (CORE.replace(".ends", ""), "no complete subcircuit"),
    (CORE.replace("X5 c0 b0 vss vss npn13g2 nx=1", "X5 c0 b0 vss vss npn13g2\n+ nx=1"), "continued"),
    (CORE.replace("X5 c0 b0 vss vss npn13g2", "X5 c0 b0 vss npn13g2"), "nodes"),
    (CORE.replace("X5 c0 b0", "X5 c1 b1"), "differ"),
    (CORE.replace("X9 vss vss vss vss npn13g2 nx=1\n", ""), "drawn"),
])
def test_netlist_that_does_not_fit_fails(netlist, message):
    devices = gradient.read_devices(CASES / "gradient_core_symmetric.txt")
    with pytest.raises(gradient.GradientError, match=message):
        gradient.place(devices, netlist, "bjt_core")


def test_chain_with_other_ends_fails():
    devices = gradient.read_devices(CASES / "gradient_resistors.txt")
    with pytest.raises(gradient.GradientError, match="chain"):
        gradient.place(devices, RESISTORS.replace("X1 mid vss", "X1 top vss"), "resistors")


def test_array_without_extent_fails():
    placed = placed_resistors()
    with pytest.raises(gradient.GradientError, match="one y"):
        gradient.linear(placed, "y", 0.01)


def test_array_without_extent_along_a_direction_fails():
    placed = placed_resistors()
    with pytest.raises(gradient.GradientError, match="one point along 90"):
        gradient.sloped(placed, 90, PER_MM)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sys, "argv", ["drawn_gradient.py", "bjt_core"])
    assert gradient.main() == 1


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drawn_gradient.py"), "bjt_core"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read the extracted netlist" in done.stderr
    assert "q3_offset_k" not in done.stdout


def test_missing_gds_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="no layout"):
        gradient.draw_devices(tmp_path / "none.gds", tmp_path / "devices.txt")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(gradient.GradientError, match="failed"):
        gradient.draw_devices(gds, tmp_path / "devices.txt")
