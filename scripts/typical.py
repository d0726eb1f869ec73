#!/usr/bin/env python3
"""Typical-corner run of the column."""

import re
import subprocess
import sys
from pathlib import Path

from results import sources

CONFIG = "signoff/mullion.toml"

# bench, options, figures to show with their labels and units
RUNS = [
    ("sweep", ["--samples", "0"], [
        ("slope_mv_dec", "logarithmic slope, smallest pixel", "mV/decade"),
        ("cal_error_pct", "calibrated current error, 100 pA to 1 uA", "%"),
        ("error_1u_pct", "calibrated current error at 1 uA", "%"),
        ("fpn_pct", "residual FPN, no mismatch", "%"),
        ("drift_error_pct", "calibrated error 20 K and 100 mV later, reference rows", "%"),
        ("drift_uncorrected_pct", "the same without the reference rows", "%"),
    ]),
    ("calrow", [], [
        ("strobes", "strobes at each calibration current", ""),
        ("slope_mv_dec", "slope between the strobe averages", "mV/decade"),
        ("drift_mv", "drift across a calibration point", "mV"),
        ("ref_hold_mv", "reference strobes against the same rows 100 us later", "mV"),
        ("ref_scatter_mv", "scatter of the reference baseline strobes", "mV"),
        ("row_us", "row calibration time", "us"),
        ("power_mw", "power", "mW"),
    ]),
    ("stab", [], [
        ("pm_deg", "buffer phase margin into 1 pF", "deg"),
        ("ugf_mhz", "buffer loop unity-gain frequency", "MHz"),
    ]),
    ("model", ["--samples", "2"], [
        ("cal_ms", "sixteen rows calibrated, on the model", "ms"),
        ("fpn_pct", "FPN, worst of 200 noise draws, worst sample", "%"),
        ("fpn_noiseless_pct", "FPN without noise, worst sample", "%"),
        ("agree_mv", "model against the extracted sweep", "mV"),
        ("noise_gap_pct", "strobe-mean variance, model against spectrum", "%"),
    ]),
    ("xcal", ["--samples", "2"], [
        ("cross_error_pct", "array: generators after the cross correction", "%"),
        ("cross_spread_pct", "array: generators without it", "%"),
    ]),
]


def start_bench(bench, options):
    """Start one bench; each writes its own folder, so they run side by side."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", *options]
    print("running", " ".join(command), flush=True)
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def read_figures(bench):
    """Figures that the bench's runs at tt printed, the larger over mismatch samples.

    The runs' own logs are read, because signoff's summary line stops after its first figures.
    """
    figures = {}
    spec = Path("build/signoff") / f"mullion.sim.{bench}" / "spec" / bench
    folders = [spec / "tt", *sorted(spec.glob("tt_sample_*"))]
    for folder in folders:
        for log in ("command.log", "run.log", "post.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = re.match(r"([a-z_0-9]+) = (\S+)$", line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                name = match.group(1)
                figures[name] = max(value, figures[name]) if name in figures and folder.name != "tt" else value
    return figures


def main():
    simulated = sources(CONFIG)
    rows = []
    missing = []
    started = [(bench, wanted, start_bench(bench, options)) for bench, options, wanted in RUNS]
    for bench, wanted, process in started:
        output, _ = process.communicate()
        print(f"--- {bench}")
        print(output, end="")
        figures = read_figures(bench)
        for name, label, unit in wanted:
            if name in figures:
                rows.append((label, f"{figures[name]:.4g}", unit, bench, simulated[bench]))
            else:
                missing.append(f"{bench}.{name}")

    # print the summary table
    print()
    print(f"{'figure at tt':46} {'value':>10} {'unit':10} {'bench':8} simulated")
    for label, value, unit, bench, source in rows:
        print(f"{label:46} {value:>10} {unit:10} {bench:8} {source}")
    if missing:
        print("not measured: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
