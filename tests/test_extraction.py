"""Merged extraction of a drawn block."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from mullion import extraction

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extraction"
FEMTO = 1e-15


def merged(tmp_path, source="fingers.spice"):
    output = tmp_path / "two_fingers.spice"
    code = extraction.main(["two_fingers", str(CASES / source), str(CASES / "fingers_schematic.sp"),
                            str(output)])
    return code, output


def test_fingers_merge_with_their_junctions(tmp_path):
    code, output = merged(tmp_path)
    assert code == 0
    ports, devices, capacitors = extraction.parse(output.read_text())
    assert ports == ["vdd", "vss", "in", "out"]
    assert len(devices) == 3
    wide = [d for d in devices if d["params"]["ng"] == 2]
    assert len(wide) == 1
    device = wide[0]["params"]
    assert (wide[0]["d"], wide[0]["s"]) == ("vdd", "out")
    assert device["w"] == pytest.approx(10e-6)
    assert device["ad"] == pytest.approx(1.9e-12)
    assert device["as"] == pytest.approx(0.9e-12)
    assert device["pd"] == pytest.approx(10.76e-6)
    assert device["ps"] == pytest.approx(5.0e-6)
    assert device["pre_layout"] == 0
    assert sorted((a, b, round(c / FEMTO, 6)) for a, b, c in capacitors) == [
        ("in", "out", 0.02), ("mid", "vss", 0.7), ("out", "vss", 2.0)]


def test_finger_order_sets_the_orientation_only():
    fingers = [
        {"model": "sg13_hv_nmos", "d": "vdd", "g": "in", "s": "out", "b": "vss",
         "params": {"w": 5e-6, "l": 0.5e-6, "ad": 1e-12, "as": 3e-12, "pd": 1e-6, "ps": 7e-6}},
        {"model": "sg13_hv_nmos", "d": "out", "g": "in", "s": "vdd", "b": "vss",
         "params": {"w": 5e-6, "l": 0.5e-6, "ad": 2e-12, "as": 5e-12, "pd": 2e-6, "ps": 9e-6}},
    ]
    for order in (fingers, fingers[::-1]):
        (device,) = extraction.merge_devices(order)
        junction = {device["d"]: (device["ad"], device["pd"]), device["s"]: (device["as"], device["ps"])}
        assert junction["vdd"] == pytest.approx((6e-12, 10e-6))
        assert junction["out"] == pytest.approx((5e-12, 9e-6))
        assert device["w"] == pytest.approx(10e-6)
        assert device["ng"] == 2


def test_garbled_value_fails(tmp_path):
    code, output = merged(tmp_path, "garbled.spice")
    assert code == 1
    assert not output.exists()


def test_unfinished_netlist_fails(tmp_path):
    code, output = merged(tmp_path, "unfinished.spice")
    assert code == 1
    assert not output.exists()


def test_port_missing_from_the_layout_fails(tmp_path):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text((CASES / "fingers_schematic.sp").read_text().replace("+ out", "+ out enable"))
    output = tmp_path / "two_fingers.spice"
    code = extraction.main(["two_fingers", str(CASES / "fingers.spice"), str(schematic), str(output)])
    assert code == 1
    assert not output.exists()


# The drawn core against signoff's own extraction of the same GDS

def net_totals(capacitors):
    totals = {}
    for a, b, farads in capacitors:
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def couplings(capacitors, pattern):
    pairs = {}
    for a, b, farads in capacitors:
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            if re.fullmatch(pattern, net):
                pairs[(net, other)] = pairs.get((net, other), 0.0) + farads
    return pairs


def junctions(devices):
    """Width, fingers and junction area and perimeter on each net, by device kind."""
    totals = {}
    for device in devices:
        params = device["params"]
        kind = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
                round(params["l"] * 1e9))
        entry = totals.setdefault(kind, {"w": 0.0, "ng": 0})
        entry["w"] += params["w"]
        entry["ng"] += int(round(params.get("ng", 1)))
        for net, area, perimeter in ((device["d"], "ad", "pd"), (device["s"], "as", "ps")):
            entry[(net, "area")] = entry.get((net, "area"), 0.0) + params[area]
            entry[(net, "perimeter")] = entry.get((net, "perimeter"), 0.0) + params[perimeter]
    return totals


@pytest.fixture(scope="module")
def core():
    ours = ROOT / "build" / "layout" / "pixel_column.spice"
    assert ours.exists(), "build the layout first (make layout)"

    # signoff's extraction of the same GDS, from the configuration without the project's netlist
    config = ROOT / "build" / "tests" / "magic_pixel_column.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "pixel_column.toml").read_text()
    config.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("extracted")) + "\n")
    print("running signoff extract on the drawn core")
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "pixel_column"],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=300)
    theirs = ROOT / "build" / "extracted" / "pixel_column.spice"
    assert "extracted by the project" not in theirs.read_text()
    return extraction.parse(ours.read_text()), extraction.parse(theirs.read_text())


def test_core_keeps_every_net_capacitance(core):
    (_, _, ours), (_, _, theirs) = core
    ours, theirs = net_totals(ours), net_totals(theirs)
    assert set(ours) == set(theirs)
    assert len(ours) > 60
    for net, farads in theirs.items():
        assert ours[net] == pytest.approx(farads, rel=1e-5, abs=1e-21), net


def test_core_keeps_every_coupling_onto_pd(core):
    (_, _, ours), (_, _, theirs) = core
    pattern = r"pd\d+|pd_dummy_\w+"
    ours, theirs = couplings(ours, pattern), couplings(theirs, pattern)
    assert set(ours) == set(theirs)
    # the pd nets couple to at least their own select line, calline and the shield
    assert ("pd3", "sel3") in theirs
    for pair, farads in theirs.items():
        assert ours[pair] == pytest.approx(farads, rel=1e-5, abs=1e-21), pair


def test_core_keeps_every_finger(core):
    (ports, ours, _), (their_ports, theirs, _) = core
    assert ports == their_ports
    assert len(ours) < len(theirs)
    ours, theirs = junctions(ours), junctions(theirs)
    assert set(ours) == set(theirs)
    for kind, entry in theirs.items():
        assert ours[kind].keys() == entry.keys()
        for key, number in entry.items():
            assert math.isclose(ours[kind][key], number, rel_tol=1e-6), (kind, key)
