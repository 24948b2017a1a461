#!/usr/bin/env bash
# Simulation speed of a pump2 netlist on one thread, in s per simulated us.
#
#   bash doc/runs/speed/run.sh NETLIST [US] [CORNER] [CELSIUS]
#
# NETLIST is the extracted pump2 that signoff simulates (build/signoff/pump2/netlists/pump2.spice,
# written by `signoff run signoff/pump2.toml`) or the schematic (build/netlist/pump2.spice, written by
# `make netlist`). The deck starts the pump from 0 V with an ideal 0.45 V at VIN, a 5 MHz clock and the
# specification's load, runs US microseconds of transient (default 20), and prints the transient's own
# time from ngspice's rusage, so the model load is not counted. Runs in build/speed/.
set -euo pipefail
netlist=$(realpath "$1")
span=${2:-20}
corner=${3:-tt}
celsius=${4:-27}
root=$(cd "$(dirname "$0")/../../.." && pwd)
. "$root/doc/runs/kit_models.sh"
run="$root/build/speed/$(basename "$(dirname "$netlist")")_$(basename "$netlist" .spice)_${corner}_$celsius"
mkdir -p "$run"
cat > "$run/speed.sp" <<DECK
* pump2 simulation speed: $netlist at $corner and $celsius C, ${span} us from 0 V
$(kit_models "$corner")
.include $netlist
.temp $celsius
Vin vin 0 0.45
Vclk clk 0 pulse(0 0.45 0 5n 5n 95n 200n)
xdut vin clk vout 0 pump2
Cload vout 0 100p
Bload vout 0 I = 2u * tanh(max(v(vout), 0) / 0.01)
.control
set num_threads=1
tran 1n ${span}u
let vout_end = v(vout)[length(v(vout)) - 1]
print vout_end
rusage trantime
quit
.endc
.end
DECK
cd "$run"
ngspice -b speed.sp > speed.log 2>&1 || { tail -20 speed.log; exit 1; }
seconds=$(awk '/[Tt]ransient (analysis )?time/ {for (i = 1; i <= NF; i++) if ($i ~ /^[0-9.]+$/) value = $i} END {print value}' speed.log)
[ -n "$seconds" ] || { echo "no transient time in $run/speed.log" >&2; exit 1; }
grep -i "vout_end" speed.log
awk -v s="$seconds" -v us="$span" 'BEGIN {printf "transient %.1f s for %g us: %.3f s/us\n", s, us, s / us}'
