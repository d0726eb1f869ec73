#!/usr/bin/env bash
# Drift walk with iref moved
# Runs the sweep with the generator's reference moved by a fraction (first argument, default
# 0.05) between calibration and the reads of the moved die, at the three corners without
# mismatch. It is run by hand, outside CI, for the datasheet's allowed change of iref.
set -euo pipefail

change=${1:-0.05}
work=build/iref
mkdir -p "$work"

# Move iref with the die
iref=$(python3 -c "print(f'{1e-6 * (1 + $change):.6e}')")
sed "s/^alter vdd dc = \$vdd_moved\$/alter vdd dc = \$vdd_moved\nalter iref dc = $iref/" \
    tb/sweep.sp > "$work/sweep.sp"
if ! grep -q "^alter iref dc = $iref\$" "$work/sweep.sp"; then
    echo "iref_drift: the moved walk of tb/sweep.sp was not found" >&2
    exit 1
fi
sed 's#^deck = "tb/sweep.sp"$#deck = "build/iref/sweep.sp"#' signoff/mullion.toml > "$work/mullion.toml"

# Run the sweep at each corner
for corner in tt ss_cold ff_hot; do
    echo "iref_drift: sweep at $corner with iref at $iref A after calibration"
    signoff sim "$work/mullion.toml" sweep --corner "$corner" --samples 0 -j 1 |
        grep -E "^sweep $corner:" | tr ',' '\n' | grep -E "drift_(error|uncorrected)_pct"
done
