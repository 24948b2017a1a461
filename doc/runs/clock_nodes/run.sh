#!/usr/bin/env bash
# Levels of the clock path's nodes in a pump2 netlist, over the last 4 us of 40 us at one corner.
#
#   bash doc/runs/clock_nodes/run.sh NETLIST [CORNER]
#
# NETLIST is the extracted pump2 (build/signoff/pump2/netlists/pump2.spice, from `signoff run
# signoff/pump2.toml`) or the schematic (build/netlist/pump2.spice, from `make netlist`). An ideal 0.45 V
# source feeds VIN, the clock is 5 MHz, the load 2 uA and 100 pF, and the pump starts from 70 % of its
# ideal node voltages as the steady bench does. It prints VOUT, the input power and the lowest and highest
# VB, DN1, QA, AN and PHA. Runs in build/clock_nodes/.
set -euo pipefail
netlist=$(realpath "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../../.." && pwd)
. "$root/doc/runs/kit_models.sh"
run="$root/build/clock_nodes/$(basename "$(dirname "$netlist")")_$(basename "$netlist" .spice)_$corner"
mkdir -p "$run"
# Inner nets as each netlist names them: XS1_N1 in the extracted one, xdut.xs1.n1 in the schematic
if grep -qi "^\.subckt stage" "$netlist"; then sep=.; else sep=_; fi
cat > "$run/nodes.sp" <<DECK
* pump2 clock-path levels: $netlist at $corner
$(kit_models "$corner")
.include $netlist
.temp 27
Vin src 0 0.45
Vsvin src vin 0
Vclk clk 0 pulse(0 0.45 0 5n 5n 95n 200n)
xdut vin clk vout 0 pump2
Cload vout 0 100p
Bload vout 0 I = 2u * tanh(max(v(vout), 0) / 0.01)
.ic v(vout)=0.945 v(xdut.v1)=0.63 v(xdut.xs1${sep}n1)=0.315 v(xdut.xs1${sep}n2)=0.63 v(xdut.xs2${sep}n1)=0.945 v(xdut.xs2${sep}n2)=0.63 v(xdut.vb)=0.63
.control
set num_threads=1
tran 1n 40u
let pin = v(vin) * i(vsvin)
meas tran vout_v avg v(vout) from=36u to=40u
meas tran pin_uw avg pin from=36u to=40u
foreach node xdut.vb xdut.dn1 xdut.qa xdut.an xdut.pha
meas tran low min v(\$node) from=36u to=40u
meas tran high max v(\$node) from=36u to=40u
echo \$node low \$&low high \$&high
end
quit
.endc
.end
DECK
cd "$run"
ngspice -b nodes.sp > nodes.log 2>&1 || { tail -20 nodes.log; exit 1; }
grep -E "^(vout_v|pin_uw)|low .* high" nodes.log
