* Gate capacitance of an nfet_01v8_lvt switch (10/0.35 um) from off to a boosted drive
* The pump model takes its gate capacitances per um^2 from these figures (ginkgo_pump/model.py).
* By hand: cd doc/runs && ngspice -b gate_charge.sp (tt, 27 C, VDS 20 mV).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.02
vg g 0 0
xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
foreach volts 0 0.225 0.45 0.6 0.75
  alter vg dc = $volts
  op
  let cgg_ff_per_um2 = @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgg] / 3.5 * 1e15
  echo vgs $volts V
  print cgg_ff_per_um2
end
.endc
.end
