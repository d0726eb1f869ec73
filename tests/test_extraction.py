"""Merged extraction of a drawn block."""

import functools
import math
import re
import subprocess
from pathlib import Path

import pytest

from mullion_bench import extraction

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


def filtered(tmp_path, source):
    output = tmp_path / "filter.spice"
    code = extraction.main(["filter", str(CASES / source), str(CASES / "passives_schematic.sp"),
                            str(output)])
    return code, output


def test_passives_stay_as_drawn_and_shorted_dummies_go(tmp_path):
    code, output = filtered(tmp_path, "passives.spice")
    assert code == 0
    ports, devices, capacitors = extraction.parse(output.read_text())
    assert ports == ["in", "out", "vss"]
    mos = [d for d in devices if "nets" not in d]
    assert [(d["d"], d["g"], d["s"]) for d in mos] == [("out", "in", "vss")]
    kept = sorted((d["model"], tuple(d["nets"]), round(d["params"]["w"] * 1e6, 6),
                   round(d["params"]["l"] * 1e6, 6)) for d in devices if "nets" in d)
    assert kept == [("cap_cmim", ("out", "vss"), 20.0, 20.0), ("rppd", ("in", "out", "vss"), 1.0, 24.0)]


def test_resistor_body_is_shared_between_its_ends(tmp_path):
    code, output = filtered(tmp_path, "passives.spice")
    assert code == 0
    _, _, capacitors = extraction.parse(output.read_text())
    # 5 fF body to vss splits 2.5 / 2.5; body-to-end couplings put half on the other end
    assert sorted((a, b, round(c / FEMTO, 6)) for a, b, c in capacitors) == [
        ("in", "out", 0.13), ("in", "vss", 3.5), ("out", "vss", 4.5)]


def test_net_on_capacitors_alone_under_no_resistor_fails(tmp_path):
    code, output = filtered(tmp_path, "floating.spice")
    assert code == 1
    assert not output.exists()


def test_resistor_without_its_bulk_fails(tmp_path):
    code, output = filtered(tmp_path, "resistor_two_ends.spice")
    assert code == 1
    assert not output.exists()


# Each drawn block against signoff's own extraction of the same GDS

DRAWN = ["pixel_column", "calgen", "colload", "sample_hold", "miller_amp"]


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


def transistors(devices):
    """The MOS devices that conduct: no passives, no dummy with drain, gate and source on one net."""
    return [d for d in devices if "nets" not in d and not d["d"] == d["g"] == d["s"]]


def junctions(devices):
    """Width, fingers and junction area and perimeter on each net, by device kind."""
    totals = {}
    for device in transistors(devices):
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


def passive_list(devices):
    return sorted((d["model"], tuple(d["nets"]), round(d["params"]["w"] * 1e9), round(d["params"]["l"] * 1e9))
                  for d in devices if "nets" in d)


def resistor_bodies(devices, capacitors, ports):
    """Nets of signoff's extraction that touch capacitors alone, and the resistor ends."""
    wired = set(ports)
    for device in devices:
        wired.update(device["nets"] if "nets" in device else (device["d"], device["g"], device["s"], device["b"]))
    bodies = {net for pair in capacitors for net in pair[:2]} - wired
    ends = {net for d in devices if d["model"] == "rppd" for net in d["nets"][:2]}
    return bodies, ends


@functools.lru_cache(maxsize=None)
def extractions(cell):
    ours = ROOT / "build" / "layout" / f"{cell}.spice"
    assert ours.exists(), "build the layout first (make layout)"

    # signoff's extraction of the same GDS, from the configuration without the project's netlist
    config = ROOT / "build" / "tests" / f"magic_{cell}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / f"{cell}.toml").read_text()
    config.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("extracted")) + "\n")
    print(f"running signoff extract on {cell}")
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=300)
    theirs = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert "extracted by the project" not in theirs.read_text()
    # signoff ties each net that touches only capacitors to ground through 1e15 Ohm
    text = "\n".join(line for line in theirs.read_text().splitlines() if not line.startswith("Rfloat"))
    return cell, extraction.parse(ours.read_text()), extraction.parse(text)


@pytest.fixture(scope="module", params=DRAWN)
def block(request):
    return extractions(request.param)


@pytest.fixture(scope="module")
def core():
    return extractions("pixel_column")


def test_block_keeps_every_net_capacitance(block):
    _, (_, _, ours), (ports, devices, theirs) = block
    bodies, ends = resistor_bodies(devices, theirs, ports)
    mine, totals = net_totals(ours), net_totals(theirs)
    assert set(mine) == set(totals) - bodies
    assert len(mine) > 5
    for net, farads in totals.items():
        if net in bodies:
            continue
        if net in ends:
            assert mine[net] >= farads * (1 - 1e-5), net
        else:
            assert mine[net] == pytest.approx(farads, rel=1e-5, abs=1e-21), net

    # a body's couplings to a resistor's own ends lose the half that lands on that end
    lost = sum(c for a, b, c in theirs if (a in bodies and b in ends) or (b in bodies and a in ends))
    kept = sum(c for a, b, c in theirs if a != b)
    assert sum(c for a, b, c in ours) == pytest.approx(kept - lost / 2, rel=1e-5)


def test_core_keeps_every_coupling_onto_pd(core):
    _, (_, _, ours), (_, _, theirs) = core
    pattern = r"pd\d+|pd_dummy_\w+"
    ours, theirs = couplings(ours, pattern), couplings(theirs, pattern)
    assert set(ours) == set(theirs)
    # the pd nets couple to at least their own select line, calline and the shield
    assert ("pd3", "sel3") in theirs
    for pair, farads in theirs.items():
        assert ours[pair] == pytest.approx(farads, rel=1e-5, abs=1e-21), pair


def test_block_keeps_every_finger_and_passive(block):
    _, (ports, ours, _), (their_ports, theirs, _) = block
    assert ports == their_ports
    assert len(ours) <= len(theirs)
    assert passive_list(ours) == passive_list(theirs)
    ours, theirs = junctions(ours), junctions(theirs)
    assert set(ours) == set(theirs)
    for kind, entry in theirs.items():
        assert ours[kind].keys() == entry.keys()
        for key, number in entry.items():
            assert math.isclose(ours[kind][key], number, rel_tol=1e-6), (kind, key)
