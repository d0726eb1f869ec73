#!/usr/bin/env bash
# Sequencer logic bench
set -u -o pipefail

build=build/logic
mkdir -p "$build"

total_failures=0
total_unknowns=0

for bench in sequencer_tb sequencer_reset_tb; do
    # Compile
    echo "compiling $bench"
    if ! iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" \
            rtl/sequencer.sv "tb/logic/$bench.sv"; then
        echo "error: $bench does not compile" >&2
        exit 1
    fi

    # Simulate
    echo "running $bench"
    if ! timeout 600 vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"; then
        echo "error: $bench did not run to the end" >&2
        exit 1
    fi

    # Read the bench's own summary
    summary=$(grep -E "^$bench finished with [0-9]+ failures and [0-9]+ unknown outputs$" \
        "$build/$bench.log")
    if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
        echo "error: $bench printed no summary" >&2
        exit 1
    fi
    read -r failures unknowns < <(printf '%s\n' "$summary" |
        sed -E 's/.* with ([0-9]+) failures and ([0-9]+) unknown outputs$/\1 \2/')
    total_failures=$((total_failures + failures))
    total_unknowns=$((total_unknowns + unknowns))
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknowns"
