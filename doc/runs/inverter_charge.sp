* Charge of a body-tied-to-gate inverter at 0.45 V: input per rising edge and supply per period
* The pump model takes its buffer input and output capacitances from these figures (ginkgo_pump/model.py).
* By hand: cd doc/runs && ngspice -b inverter_charge.sp (tt, 27 C, 20 ns input edges, 5 MHz, no load).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 0.45
vin a 0 pulse(0 0.45 0 20n 20n 80n 200n)
xn y a 0 a sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp y a vdd a sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
tran 0.1n 1u
* the rise starts at 800 ns and the fall at 900 ns
meas tran input_rise_fc integ i(vin) from=800n to=900n
meas tran supply_period_fc integ i(vdd) from=800n to=1000n
let input_cap_ff_per_um = -input_rise_fc / 0.45 / 20 * 1e15
let output_cap_ff_per_um = -supply_period_fc / 0.45 / 20 * 1e15
print input_cap_ff_per_um output_cap_ff_per_um
.endc
.end
