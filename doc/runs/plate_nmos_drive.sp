* Plate-driver NMOS drive: gate-tied body at 0.45 V against a source-tied body at 0.70 V and 0.85 V
* Drain current of a 10 um by 0.35 um nfet_01v8_lvt at VDS = 0.2 V. Run by hand:
*   ngspice -b plate_nmos_drive.sp          (change tt to ss or ff below for the other corners)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Xgate d1 g1 0 g1 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35
Xvb70 d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35
Xvb85 d3 g3 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35
Vd1 d1 0 0.2
Vg1 g1 0 0.44
Vd2 d2 0 0.2
Vg2 g2 0 0.70
Vd3 d3 0 0.2
Vg3 g3 0 0.85
.control
set num_threads=1
op
let gate_tied_044_ua = -i(vd1) * 1e6
let source_tied_070_ua = -i(vd2) * 1e6
let source_tied_085_ua = -i(vd3) * 1e6
print gate_tied_044_ua source_tied_070_ua source_tied_085_ua
.endc
.end
