"""Latch-up tie distance (LU.b) on small layouts with a known answer, and on a planted fault."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mullion_bench import latchup

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "calgen_no_substrate_tie.patch"
LINE = re.compile(r"^LU\.b (\S+) farthest ([0-9.]+) um limit ([0-9.]+) um beyond (\d+) (pass|fail)$")

_spec = importlib.util.spec_from_file_location("latchup_layout", ROOT / "tests" / "cases" / "latchup_layout.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def layout(tmp_path, case, length=10.0):
    out = tmp_path / f"{case}_{length:g}.gds"
    cases.draw(case, length).write(str(out))
    return out


def check(*paths, report=None, capsys=None):
    """Exit code and the printed lines of one run of the check, as make runs it."""
    arguments = [str(p) for p in paths]
    if report is not None:
        arguments += ["--report", str(report)]
    code = latchup.main(arguments)
    return code, capsys.readouterr().out.splitlines()


def figures(lines):
    """{cell: (farthest um, portions beyond, verdict)} from the report's lines."""
    values = {}
    for line in lines:
        match = LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        values[match.group(1)] = (float(match.group(2)), int(match.group(4)), match.group(5))
    return values


@pytest.mark.parametrize("length, verdict", [(15.9, "pass"), (16.1, "fail")])
def test_strip_just_inside_and_just_outside(tmp_path, length, verdict, capsys):
    code, lines = check(layout(tmp_path, "strip", length), capsys=capsys)
    distance, beyond, found = figures(lines)["latchup_case"]
    assert distance == pytest.approx(4 + length, abs=0.03)
    assert found == verdict
    assert code == (0 if verdict == "pass" else 1)
    assert (beyond == 0) == (verdict == "pass")


def test_middle_of_a_strip_between_two_ties(tmp_path, capsys):
    # both ends lie 0.5 um from a tie, so a check that asks only for some part of the shape near
    # a tie passes it; the middle is 20.5 um from both
    code, lines = check(layout(tmp_path, "middle"), capsys=capsys)
    distance, beyond, verdict = figures(lines)["latchup_case"]
    assert distance == pytest.approx(20.5, abs=0.03)
    assert (code, beyond, verdict) == (1, 1, "fail")


def test_distance_is_euclidean(tmp_path, capsys):
    # 24 um along the axes, 12 um along the larger one, 16.97 um in a straight line
    code, lines = check(layout(tmp_path, "corner"), capsys=capsys)
    distance, beyond, verdict = figures(lines)["latchup_case"]
    assert distance == pytest.approx(12 * math.sqrt(2), abs=0.03)
    assert (code, beyond, verdict) == (0, 0, "pass")


def test_report_holds_each_file_in_both_orders(tmp_path, capsys):
    near = layout(tmp_path, "strip", 5)
    far = layout(tmp_path, "strip", 30)
    for order in ((near, far), (far, near)):
        report = tmp_path / "report.txt"
        code, lines = check(*order, report=report, capsys=capsys)
        assert code == 1
        assert report.read_text().splitlines() == lines
        found = [figures([line])["latchup_case"] for line in lines]
        expected = [(9.0, "pass") if path == near else (34.0, "fail") for path in order]
        assert [(round(d, 1), v) for d, _, v in found] == expected


def test_tie_under_nwell_is_no_tie(tmp_path, capsys):
    code, lines = check(layout(tmp_path, "nwell", 5), capsys=capsys)
    assert code == 1
    assert lines == ["LU.b nwell_5.gds error no pSD-PWell tie"]


def test_missing_layer_fails(tmp_path, capsys):
    code, lines = check(layout(tmp_path, "bare"), capsys=capsys)
    assert code == 1
    assert len(lines) == 1 and "error no Activ layer" in lines[0]


def test_missing_and_garbled_file_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 4)
    code, lines = check(tmp_path / "absent.gds", garbled, capsys=capsys)
    assert code == 1
    assert len(lines) == 2
    assert lines[0].startswith("LU.b absent.gds error no such file")
    assert lines[1].startswith("LU.b garbled.gds error cannot read")


def test_no_file_given_fails(capsys):
    assert latchup.main([]) == 1
    assert "no GDS file given" in capsys.readouterr().err


def test_command_line(tmp_path):
    # the way make runs it, with the report written
    report = tmp_path / "report.txt"
    result = subprocess.run([sys.executable, "-m", "mullion_bench.latchup", "--report", str(report),
                             str(layout(tmp_path, "corner"))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(report.read_text().splitlines())["latchup_case"][2] == "pass"


def test_generator_without_its_substrate_ties_fails(tmp_path, capsys):
    # the planted fault, drawn with Magic from a patched copy of the generator's script
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    for name in ("calgen.tcl", "paint.tcl"):
        shutil.copy(ROOT / "layout" / name, copy / "layout" / name)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/calgen.tcl"],
                            cwd=copy, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    code, lines = check(copy / "build" / "layout" / "calgen.gds", capsys=capsys)
    distance, beyond, verdict = figures(lines)["calgen"]
    assert (code, verdict) == (1, "fail")
    assert beyond > 0
    assert distance > 20.0
