#!/usr/bin/env bash
# Start-up study: one variant with its stage's RC extraction in the pump2 schematic
# Usage, from the project's root: bash doc/startup_study/extracted.sh NAME [CORES] [BENCH ...]
# Without benches it runs steady, startup and leak at tt, ss and ff, and then the steady bench's
# 20 mismatch runs at tt. This is a study run, not a sign-off.
set -euo pipefail
name=$1
cores=${2:-4}
shift $(( $# > 1 ? 2 : 1 ))
folder=build/study/$name
extracted=$folder/extracted
python=${PYTHON:-python3}

echo "study: $name, stage layout and extraction in $folder"
"$python" -m ginkgo_pump netlist "doc/startup_study/$name.toml" --build "$folder" --benches-at "$folder/benches" >/dev/null
"$python" -m ginkgo_pump layout "doc/startup_study/$name.toml" --build "$folder" >/dev/null
signoff extract signoff/pump2.toml stage -D "build=$folder" --to "$extracted/stage" >/dev/null

# Put the extracted stage in place of the schematic one in the pump2 netlist
mkdir -p "$extracted/netlist"
"$python" - "$folder/netlist/pump2.spice" "$extracted/stage/stage.spice" "$extracted/netlist/pump2.spice" <<'PY'
import sys
schematic, stage, out = open(sys.argv[1]).read(), open(sys.argv[2]).read(), sys.argv[3]
start, end = schematic.index(".subckt stage "), schematic.index(".ends stage")
body = stage[stage.index(".subckt stage "):stage.index(".ends stage")]
open(out, "w").write(schematic[:start] + body + schematic[end:])
PY
cp "$folder/netlist/stage.spice" "$extracted/netlist/stage.spice"

status=0
if [ $# -gt 0 ]; then
    signoff sim signoff/pump2.toml "$@" --schematic --corner tt,ss,ff --samples 0 -j "$cores" \
        -D "build=$extracted" -D "benches=$folder/benches" --out "$extracted/sim" > "$extracted/sim.txt" 2>&1 || status=$?
else
    signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0 -j "$cores" \
        -D "build=$extracted" -D "benches=$folder/benches" --out "$extracted/sim" > "$extracted/sim.txt" 2>&1 || status=$?
    signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 20 -j "$cores" \
        -D "build=$extracted" -D "benches=$folder/benches" --out "$extracted/mc" > "$extracted/mc.txt" 2>&1 || status=$?
fi
echo "study: $name extracted done (signoff sim exit status $status), figures in $extracted/sim.txt and mc.txt"
