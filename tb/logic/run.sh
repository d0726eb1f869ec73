#!/usr/bin/env bash
# Sequencer logic bench
set -u -o pipefail

build=build/logic
mkdir -p "$build"

total_failures=0
total_unknowns=0
runs=0

for bench in sequencer_tb sequencer_reset_tb; do
    for columns in 1 4; do
        name="${bench}_columns$columns"

        # Compile
        echo "compiling $bench with COLUMNS = $columns"
        if ! iverilog -g2012 -Wall -s "$bench" -P"$bench.COLUMNS=$columns" \
                -o "$build/$name.vvp" rtl/sequencer.sv "tb/logic/$bench.sv"; then
            echo "error: $bench does not compile with COLUMNS = $columns" >&2
            exit 1
        fi

        # Simulate
        echo "running $bench with COLUMNS = $columns"
        if ! timeout 600 vvp -n "$build/$name.vvp" | tee "$build/$name.log"; then
            echo "error: $bench with COLUMNS = $columns did not run to the end" >&2
            exit 1
        fi

        # Read the run's own summary, which names the column count it was built with
        summary=$(grep -E \
            "^$bench COLUMNS=$columns finished with [0-9]+ failures and [0-9]+ unknown outputs$" \
            "$build/$name.log")
        if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
            echo "error: $bench with COLUMNS = $columns printed no summary" >&2
            exit 1
        fi
        read -r failures unknowns < <(printf '%s\n' "$summary" |
            sed -E 's/.* with ([0-9]+) failures and ([0-9]+) unknown outputs$/\1 \2/')
        total_failures=$((total_failures + failures))
        total_unknowns=$((total_unknowns + unknowns))
        runs=$((runs + 1))
    done
done

echo "$runs runs, each bench at COLUMNS = 1 and 4"
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknowns"
