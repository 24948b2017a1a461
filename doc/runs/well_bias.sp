* pump2 well bias during start-up: how far each stage input (the p-well of its boosted NMOS) rises above its stage output (the deep n-well)
* Run from doc/runs after make netlist: ngspice -b well_bias.sp (tt, 27 C, ideal 0.45 V at VIN, every node at 0 V at t = 0)
.param vdd=0.45 fclk=5e6 cload=100e-12 iload=2e-6
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/pump2.spice

Vin vin 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})
xdut vin clk vout 0 pump2
Vsout vout load 0
Cload load 0 {cload}
Bload load 0 I = {iload} * tanh(max(v(load), 0) / 0.01)

.control
set num_threads=1
tran 2n 60u uic
let bias1 = v(vin) - v(xdut.v1)
let bias2 = v(xdut.v1) - v(vout)
meas tran stage1_most max bias1
meas tran stage2_most max bias2
meas tran stage1_last_above_300mv when bias1=0.3 fall=last
meas tran stage2_last_above_300mv when bias2=0.3 fall=last
meas tran stage1_last_above_0v when bias1=0 fall=last
meas tran stage2_last_above_0v when bias2=0 fall=last
meas tran stage1_settled max bias1 from=50u to=60u
meas tran stage2_settled max bias2 from=50u to=60u
.endc
.end
