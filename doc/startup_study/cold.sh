#!/usr/bin/env bash
# Start-up study: one variant at ss and -20 C, the crossing at which the pump must still hold its output
# Usage, from the project's root: bash doc/startup_study/cold.sh NAME [CORES]
set -euo pipefail
name=$1
cores=${2:-2}
folder=build/study/$name
echo "study: $name at ss and -20 C, netlists and benches in $folder"
"${PYTHON:-python3}" -m ginkgo_pump netlist "doc/startup_study/$name.toml" --build "$folder" --benches-at "$folder/benches" >/dev/null
status=0
signoff sim signoff/crossings.toml steady startup --schematic --corner ss --at temp=-20 --samples 0 -j "$cores" \
    -D "build=$folder" -D "benches=$folder/benches" --out "$folder/cold" > "$folder/cold.txt" 2>&1 || status=$?
echo "study: $name at ss and -20 C done (signoff sim exit status $status), figures in $folder/cold.txt"
