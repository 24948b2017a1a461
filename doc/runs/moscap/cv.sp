* MOS capacitance of nfet_01v8_lvt against gate bias, beside the MIM
* By hand: cd doc/runs/moscap && ngspice -b cv.sp (tt, 27 C); run.py runs it at tt and ss.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* square gate, 5 um by 5 um
vsquare gsquare 0 dc 0 ac 1
xsquare 0 gsquare 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5

* the pump's finger, 20 um by 4 um
vfinger gfinger 0 dc 0 ac 1
xfinger 0 gfinger 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4

* MIM capacitor, 5 um by 5 um
vmim top 0 dc 0 ac 1
xmim top 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
echo columns: bias_v square_ac square_cgg finger_ac finger_cgg mim_ac (fF/um2 of drawn area)
foreach volts 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vsquare dc = $volts
  alter vfinger dc = $volts
  alter vmim dc = $volts

  * take cgg from the operating point
  * BSIM4's cgg leaves out the gate overlap (2 x W x cgso and the bias-dependent cgsl part), so it reads
  * about 0.1 fF/um2 under the AC figure here.
  op
  let cgg_square = @m.xsquare.msky130_fd_pr__nfet_01v8_lvt[cgg] / 25 * 1e15
  let cgg_finger = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[cgg] / 80 * 1e15
  set square_cgg = "$&cgg_square"
  set finger_cgg = "$&cgg_finger"

  * take the capacitance from the gate current at 1 MHz, per drawn um2
  ac lin 1 1e6 1e6
  let ac_square = -imag(i(vsquare)) / (2 * pi * 1e6) / 25 * 1e15
  let ac_finger = -imag(i(vfinger)) / (2 * pi * 1e6) / 80 * 1e15
  let ac_mim = -imag(i(vmim)) / (2 * pi * 1e6) / 25 * 1e15
  echo cv $volts $&ac_square $square_cgg $&ac_finger $finger_cgg $&ac_mim
end

* name the model bin that each gate took
showmod m.xsquare.msky130_fd_pr__nfet_01v8_lvt : toxe epsrox cgso cgdo lmin lmax wmin wmax
showmod m.xfinger.msky130_fd_pr__nfet_01v8_lvt : toxe epsrox cgso cgdo lmin lmax wmin wmax
.endc
.end
