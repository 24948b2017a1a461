* Start-up mode: switching points of the Schmitt trigger of variant h1 on VIN = 0.45 V
* VQ is VOUT / 3 from the divider, so the mode turns off at VOUT = 3 x vq_off_v and back on at 3 x vq_on_v.
* Run by hand: ngspice -b startup_trigger.sp   (set the corner on the .lib line and the .temp below)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
X1n sn vq 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35
X2n su vq sn 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35
Xfn sn su vin 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
X1p sp vq vin vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
X2p su vq sp vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
Xfp sp su 0 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
Vin vin 0 0.45
Vq vq 0 0
.control
set num_threads=1
* rising VQ turns the mode off, falling VQ turns it back on
dc vq 0 0.45 0.001
meas dc vq_off_v find v(vq) when v(su)=0.225 fall=1
dc vq 0.45 0 -0.001
meas dc vq_on_v find v(vq) when v(su)=0.225 rise=1
.endc
.end
