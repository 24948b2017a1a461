#!/usr/bin/env bash
# Start-up study: run one variant through the sign-off benches at schematic level
# Usage, from the project's root: bash doc/startup_study/run.sh NAME [CORES]
set -euo pipefail
name=$1
cores=${2:-4}
folder=build/study/$name

echo "study: $name, netlists and benches in $folder"
python3 -m ginkgo_pump netlist "doc/startup_study/$name.toml" --build "$folder" --benches-at "$folder/benches" >/dev/null
signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0 -j "$cores" \
    -D "build=$folder" -D "benches=$folder/benches" --out "$folder/sim" > "$folder/sim.txt" 2>&1 || true
echo "study: $name done, figures in $folder/sim.txt"
