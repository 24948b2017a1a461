#!/usr/bin/env bash
# pump2's benches without the well junctions, on the extraction that signoff simulates
#   bash doc/runs/junctions/run.sh CORNER [CORNER ...]     (from the project's root, after make netlist layout)
# Copies the committed benches into build/nojunctions with every junction line and the lines that mend its card
# taken out, and runs the steady and startup benches there at each corner with no mismatch. The figures
# with the junctions are signoff run's own. signoff empties build/signoff before each run, so give this
# script a clone of its own while another run is going.
set -euo pipefail
cd "$(dirname "$0")/../../.."
[ $# -gt 0 ] || { echo "usage: $0 CORNER [CORNER ...]" >&2; exit 2; }

mkdir -p build/nojunctions
for bench in benches/*.sp; do
    grep -v -e '^xwell_' -e '@xwell_' "$bench" | sed 's#^\.include \.\./build/netlist/#.include ../netlist/#' \
        > "build/nojunctions/$(basename "$bench")"
done
echo "benches without junctions in build/nojunctions: $(grep -c '^xwell_' benches/steady.sp) junction lines taken out of each"

# signoff sim exits non-zero where a row has no value, as at a collapsed corner; say so and go on
for corner in "$@"; do
    echo "=== $corner"
    status=0
    signoff sim signoff/pump2.toml steady startup --samples 0 --corner "$corner" -D benches=build/nojunctions || status=$?
    echo "signoff sim at $corner exited with $status"
    cp -r build/signoff/pump2.sim.steady+startup "build/nojunctions/$corner"
done
