#!/usr/bin/env bash
# Probe: pump2 with VB held at 2 x VIN by an ideal source, at ss and at ss and -20 C
# Usage, from the project's root after make netlist: bash doc/runs/ideal_vb.sh
# The ideal source stands beside the doubler's reservoir; nothing else of the netlist changes.
set -euo pipefail
folder=build/ideal_vb
mkdir -p "$folder/netlist"
sed 's/^XCVB VB VSS .*/&\nBVB VB VSS V = 2 * V(VIN)/' build/netlist/pump2.spice > "$folder/netlist/pump2.spice"
grep -q '^BVB ' "$folder/netlist/pump2.spice" || { echo "ideal_vb: no reservoir line XCVB in build/netlist/pump2.spice"; exit 1; }
cp build/netlist/stage.spice "$folder/netlist/stage.spice"
status=0
signoff sim signoff/crossings.toml steady startup --schematic --corner ss --samples 0 -j 2 -D "build=$folder" --out "$folder/ss" > "$folder/ss.txt" 2>&1 || status=$?
signoff sim signoff/crossings.toml steady startup --schematic --corner ss --at temp=-20 --samples 0 -j 2 -D "build=$folder" --out "$folder/cold" > "$folder/cold.txt" 2>&1 || status=$?
echo "ideal_vb: done (signoff sim exit status $status), figures in $folder/ss.txt and $folder/cold.txt"
