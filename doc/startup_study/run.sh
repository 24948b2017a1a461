#!/usr/bin/env bash
# Start-up study: run one variant through the sign-off benches at schematic level
# Usage, from the project's root: bash doc/startup_study/run.sh NAME [CORES] [cold]
# With cold it runs the steady and startup benches at ss and -20 C only, the crossing at which
# the pump must still hold its output, into cold.txt.
set -euo pipefail
name=$1
cores=${2:-4}
mode=${3:-}
folder=build/study/$name

echo "study: $name, netlists and benches in $folder"
"${PYTHON:-python3}" -m ginkgo_pump netlist "doc/startup_study/$name.toml" --build "$folder" --benches-at "$folder/benches" >/dev/null

# A row that misses exits non-zero too, so report the status and leave the judging to the reader of the figures
status=0
if [ "$mode" = cold ]; then
    signoff sim signoff/crossings.toml steady startup --schematic --corner ss --at temp=-20 --samples 0 -j "$cores" \
        -D "build=$folder" -D "benches=$folder/benches" --out "$folder/cold" > "$folder/cold.txt" 2>&1 || status=$?
    echo "study: $name at ss and -20 C done (signoff sim exit status $status), figures in $folder/cold.txt"
else
    signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0 -j "$cores" \
        -D "build=$folder" -D "benches=$folder/benches" --out "$folder/sim" > "$folder/sim.txt" 2>&1 || status=$?
    echo "study: $name done (signoff sim exit status $status), figures in $folder/sim.txt"
fi
