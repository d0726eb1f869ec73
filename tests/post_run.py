"""Post scripts run as the benches run them."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def post(module, *arguments, signoff_dir=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", f"mullion_bench.{module}", *map(str, arguments)]
    print("running", " ".join(command[2:]))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def failed(result, *words):
    assert result.returncode != 0
    assert " = " not in result.stdout
    for word in words:
        assert word in result.stderr
    return True


def refuses_bad_wave(module, folder, wave_name):
    """The post script fails on a missing wave and on a wave of too few columns."""
    assert failed(post(module, folder / "missing.txt"), "cannot read")
    garbled = folder / wave_name
    garbled.write_text("0 1 2\n")
    return failed(post(module, garbled), "columns")
