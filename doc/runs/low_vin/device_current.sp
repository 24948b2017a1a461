* Drain current of the clock path's transistors at low input, tt and 27 C
* ngspice -b doc/runs/low_vin/device_current.sp: an nfet_01v8_lvt with its body on its gate, the same with its body
* on its source, and a pfet_01v8_lvt with its body on its gate, each 10 um by 0.35 um at |VGS| = |VDS| from 0.25 V
* to 0.50 V, with the NMOS gate capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vg=0.3
vdn dn 0 {vg}
vgn gn 0 {vg}
xgate dn gn 0 gn sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=1
xsource dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=1
vs s 0 {vg}
xpmos 0 0 s 0 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1
.control
set num_threads=1
foreach v 0.25 0.30 0.35 0.40 0.45 0.50
  alterparam vg=$v
  reset
  op
  let nmos_gate_body_na_per_um = @m.xgate.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9 / 10
  let nmos_source_body_na_per_um = @m.xsource.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9 / 10
  let pmos_gate_body_na_per_um = abs(@m.xpmos.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9 / 10
  let nmos_cgg_ff_per_um = @m.xgate.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15 / 10
  echo volts $v
  print nmos_gate_body_na_per_um nmos_source_body_na_per_um pmos_gate_body_na_per_um nmos_cgg_ff_per_um
end
.endc
.end
