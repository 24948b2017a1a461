* Plate-driver NMOS current against its gate drive at ss: the level the start-up timeline takes for AN and BN
* One finger of a plate driver's NMOS (nfet_01v8_lvt, 1 um by 0.35 um) with its body on the PMOS gate, which
* stands at VIN (0.45 V) while AN or BN is high, and VDS 0.45 V, the plate at VIN as it starts to fall.
* It prints the current at VGS = 0.75 V, the drive the plate drivers are designed for, and the VGS at which
* the NMOS carries half of that. By hand: cd doc/runs/timeline && ngspice -b plate_drive.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
vd d 0 0.45
vb b 0 0.45
vg g 0 0
xm d g 0 b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.control
set num_threads=1
dc vg 0 1 0.001
let drain_ua = -i(vd) * 1e6
meas dc full_ua find drain_ua at=0.75
let half = full_ua / 2
meas dc half_vgs_v when drain_ua=half rise=1
print full_ua half_vgs_v
.endc
.end
