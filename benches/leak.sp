* pump2 leak bench: reverse current into VOUT with the clock stopped
* Written by ginkgo_pump.netlist from designs/pump2.toml and templates/leak.sp.j2; edit those, not this file.
* By hand, after make netlist: cd benches && ngspice -b leak.sp (tt, 27 C, the defaults below).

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
* clock stopped at a level, VOUT held at 3 x Vin
.param clocklevel=0
Vclk clk 0 {clocklevel*vdd}
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vhold vout 0 {3*vdd}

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
* CLK low and high, source lit and dark (the lit area kept)
set lit = "$&source_lit"
set worst = -1e30
set lowest = 1e30
set vblowest = 1e30
foreach light 1 0
  let photocurrent = $lit * $light
  set photocurrent = "$&photocurrent"
  alterparam photodiode_iph = $photocurrent
  foreach level 0 1
    alterparam clocklevel = $level
    reset
    let source_emission = @xphotodiode:pdiode[n]
    altermod @xphotodiode:pdiode[ns] = $&source_emission
    let source_emission = @xphotodiode_size:pdiode[n]
    altermod @xphotodiode_size:pdiode[ns] = $&source_emission
    let source_emission = @xphotodiode_open:pdiode[n]
    altermod @xphotodiode_open:pdiode[ns] = $&source_emission
    op
    let into = -i(vhold) * 1e9
    echo leak with photocurrent $photocurrent A and CLK at $level x Vin: $&into nA
    if into > $worst
      set worst = "$&into"
    end
    let vin_now = v(vin)
    if vin_now < $lowest
      set lowest = "$&vin_now"
    end
    let vb_now = v(xdut.vb)
    if vb_now < $vblowest
      set vblowest = "$&vb_now"
    end
  end
end
let reverse_na = $worst
let vin_min_v = $lowest
print reverse_na vin_min_v
let vb_min_v = $vblowest
print vb_min_v
.endc
.end
