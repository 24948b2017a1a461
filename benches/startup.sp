* pump2 startup bench: time from clock start to 90 % of the settled VOUT
* Written by ginkgo_pump.netlist from designs/pump2.toml and templates/startup.sp.j2; edit those, not this file.
* By hand, after make netlist: cd benches && ngspice -b startup.sp (tt, 27 C, the defaults below).

* defaults for a run by hand; signoff's corner values come last and win
.param vdd=0.45 iph=50e-6 fclk=5000000.0 cload=1e-10 iload=2e-06
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/pump2.spice

* photodiode source
* kit subckt pd2nw_05v5: area in um^2, perim in um of a square, no m or mult
* rs_int=0 because the card's rs is per m^2 of area: with um^2 it becomes a ~1e16 S
* series conductance that rounds the diode current out of the branch
* the control lines set ns = n, else ngspice scales jsw over temperature with ns = 1
.param photodiode_area=1e+07 photodiode_iph={iph} photodiode_iph_lit={iph}
iphotodiode 0 src dc {photodiode_iph}
xphotodiode src 0 sky130_fd_pr__diode_pd2nw_05v5 area={photodiode_area} perim={4*sqrt(photodiode_area)} rs_int=0
* sizing replicas
vphotodiode_size photodiode_size 0 dc {vdd}
xphotodiode_size photodiode_size 0 sky130_fd_pr__diode_pd2nw_05v5 area={photodiode_area} perim={4*sqrt(photodiode_area)} rs_int=0
iphotodiode_open 0 photodiode_open dc {photodiode_iph_lit}
xphotodiode_open photodiode_open 0 sky130_fd_pr__diode_pd2nw_05v5 area={photodiode_area} perim={4*sqrt(photodiode_area)} rs_int=0
* clock at the CLK pin, 0 V to Vin, 50 % duty
Vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})

* block, with sense sources at VIN and VOUT
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vsout vout load 0

* load: 2 uA sink that falls to zero below about 50 mV, and 100 pF
Cload load 0 {cload}
Bload load 0 I = {iload} * tanh(max(v(load), 0) / 0.01)

* starting state, a fraction of the ideal node voltages (start = 0 for start-up)
.param start=0.7
.ic v(src)={vdd} v(vin)={vdd} v(vout)={start*1.35} v(load)={start*1.35}
+ v(xdut.v1)={start*0.9} v(xdut.xs1.n1)={start*0.45} v(xdut.xs1.n2)={start*0.9} v(xdut.xs2.n1)={start*1.35} v(xdut.xs2.n2)={start*0.9} v(xdut.vb)={start*0.9} 
.csparam window = {20/fclk}
.csparam wmax = 40
.csparam tend = {40*20/fclk}

.csparam tlimit = {750/fclk}
.control
set num_threads=1
* size photodiode area
* repeat the scaling, because the perimeter current grows only as the root of the area
* keep the sizing vectors in const, because each op makes a new plot
setplot const
let source_area_um2 = 1e+07
let source_lit = @iphotodiode_open[dc]
let source_step = 0
while source_step < 4
  alterparam photodiode_area = $&source_area_um2
  reset
  let source_emission = @xphotodiode:pdiode[n]
  altermod @xphotodiode:pdiode[ns] = $&source_emission
  let source_emission = @xphotodiode_size:pdiode[n]
  altermod @xphotodiode_size:pdiode[ns] = $&source_emission
  let source_emission = @xphotodiode_open:pdiode[n]
  altermod @xphotodiode_open:pdiode[ns] = $&source_emission
  op
  let source_area_um2 = source_area_um2 * source_lit / (-i(vphotodiode_size))
  let source_step = source_step + 1
end
alterparam photodiode_area = $&source_area_um2
reset
let source_emission = @xphotodiode:pdiode[n]
altermod @xphotodiode:pdiode[ns] = $&source_emission
let source_emission = @xphotodiode_size:pdiode[n]
altermod @xphotodiode_size:pdiode[ns] = $&source_emission
let source_emission = @xphotodiode_open:pdiode[n]
altermod @xphotodiode_open:pdiode[ns] = $&source_emission
op
* check open-circuit voltage
let voc_v = v(photodiode_open)
let vdd_v = v(photodiode_size)
print source_area_um2
print voc_v
print vdd_v
if abs(voc_v - vdd_v) > 0.002
  echo Error: photodiode voc_v = $&voc_v V is more than 2 mV from vdd = $&vdd_v V
end
* settled VOUT of this corner, from a preset start
* settle window by window: up to 40 windows of 20 clock periods and 4
* starts, each 10 % lower than the last. A window counts only when its mean VOUT
* has not fallen below the first window's and moved less than 0.5 mV/us since the
* window before. Shell variables carry
* the state, because each tran makes a new plot.
set settled = 0
set falling = 1
set attempt = 0
set from = 0.7
repeat 4
  if $settled = 0 & $falling = 1
    let number = $attempt + 1
    set attempt = "$&number"
    if $attempt > 1
      let lower = $from * 0.9
      set from = "$&lower"
      alterparam start = $from
      reset
      let source_emission = @xphotodiode:pdiode[n]
      altermod @xphotodiode:pdiode[ns] = $&source_emission
      let source_emission = @xphotodiode_size:pdiode[n]
      altermod @xphotodiode_size:pdiode[ns] = $&source_emission
      let source_emission = @xphotodiode_open:pdiode[n]
      altermod @xphotodiode_open:pdiode[ns] = $&source_emission
    end
    delete all
    stop when time > $&window
    tran 2n $&tend
    set falling = 0
    let k = 1
    let tk = window
    meas tran first avg v(vout) from=0 to=$&tk
    let previous = first
    while k < wmax
      let k = k + 1
      let ta = tk
      let tk = k * window
      delete all
      stop when time > $&tk
      resume
      meas tran wmean avg v(vout) from=$&ta to=$&tk
      let drift = (wmean - previous) / (window * 1e6) * 1e3
      let previous = wmean
      if wmean < first - 1e-4
        set falling = 1
        break
      end
      if abs(drift) < 0.5
        set settled = 1
        break
      end
    end
  end
end

if $settled = 0
  echo Error: startup bench found no settled window in $attempt starts of up to $&wmax windows
else
  meas tran settledmean avg v(vout) from=$&ta to=$&tk
  let target = 0.9 * settledmean
  * stop a little past the target, so that the run's highest VOUT is above the target as printed
  let stopat = 1.002 * target
  set target = "$&target"
  set stopat = "$&stopat"
  set settledmean = "$&settledmean"
  * start-up: VIN at its open-circuit voltage, every other node at 0 V
  alterparam start = 0
  reset
  let source_emission = @xphotodiode:pdiode[n]
  altermod @xphotodiode:pdiode[ns] = $&source_emission
  let source_emission = @xphotodiode_size:pdiode[n]
  altermod @xphotodiode_size:pdiode[ns] = $&source_emission
  let source_emission = @xphotodiode_open:pdiode[n]
  altermod @xphotodiode_open:pdiode[ns] = $&source_emission
  delete all
  stop when v(vout) > $stopat
  tran 2n $&tlimit uic
  meas tran lowest min v(vin)
  meas tran reached max v(vout)
  let vin_min_v = lowest
  let vout_settled_v = $settledmean
  let vout_reached_v = reached
  print vout_settled_v vin_min_v vout_reached_v
  * VB from 0 V: its highest value, when it first reaches 1.8 x VIN, and its lowest value after that
  meas tran vbpeak max v(xdut.vb)
  let vb_peak_v = vbpeak
  print vb_peak_v
  let vbgap = v(xdut.vb) - 1.8 * v(vin)
  if vecmax(vbgap) > 0
    * a VB already above 1.8 x VIN at the start has no rising crossing
    if vbgap[0] > 0
      let vbcross = 0
    else
      meas tran vbcross when vbgap=0 rise=1
    end
    let vb_18_us = vbcross * 1e6
    meas tran vblow min v(xdut.vb) from=$&vbcross
    let vb_min_v = vblow
    print vb_18_us vb_min_v
  else
    echo VB stayed below 1.8 x VIN through the start-up
  end
  if reached < $target
    echo Error: start-up reached $&reached V, short of the $target V target, within $&tlimit s
  else
    meas tran crossing when v(vout)=$target cross=1
    let t90_us = crossing * 1e6
    print t90_us
  end
end
.endc
.end
