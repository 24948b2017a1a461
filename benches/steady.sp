* pump2 steady bench: steady-state VOUT, efficiency, ripple and drift
* Written by ginkgo_pump.netlist from designs/pump2.toml and templates/steady.sp.j2; edit those, not this file.
* By hand, after make netlist: cd benches && ngspice -b steady.sp (tt, 27 C, the defaults below).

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
* ideal clock at the CLK pin, 0 V to vdd (the source's open circuit, not the VIN node), 5 ns edges, 50 % duty
Vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})

* block, with sense sources at VIN and VOUT
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vsout vout load 0

* well junctions of the drawn wells, which Magic's extraction leaves out: each p-well to its deep n-well,
* each deep n-well with its ring to the substrate, and each n-well of its own to the substrate, sized from
* the layout generator's plan; the kit models no vertical PNP of an isolated p-well
xwell_deep1 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=729.581 perim=129.98
xwell_pwell1_1 clk vin sky130_fd_pr__model__parasitic__diode_pw2dn area=8.4075 perim=11.6
xwell_pwell1_2 xdut.a1 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=21.0945 perim=19.16
xwell_pwell1_3 xdut.ck0 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=10.7085 perim=13.16
xwell_pwell1_4 xdut.cks vin sky130_fd_pr__model__parasitic__diode_pw2dn area=18.9685 perim=18.76
xwell_pwell1_5 xdut.ckt vin sky130_fd_pr__model__parasitic__diode_pw2dn area=18.9685 perim=18.76
xwell_pwell1_6 xdut.ckt vin sky130_fd_pr__model__parasitic__diode_pw2dn area=18.9685 perim=18.76
xwell_pwell1_7 xdut.cki vin sky130_fd_pr__model__parasitic__diode_pw2dn area=18.9685 perim=18.76
xwell_pwell1_8 xdut.db vin sky130_fd_pr__model__parasitic__diode_pw2dn area=37.4437 perim=28.04
xwell_pwell1_9 xdut.b0 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=37.4437 perim=28.04
xwell_pwell1_10 xdut.dn2 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=68.1079 perim=33.92
xwell_deep2 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=387.59 perim=82.58
xwell_pwell2_1 xdut.b1 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=21.0945 perim=19.16
xwell_pwell2_2 xdut.dn1 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=50.7941 perim=30.6
xwell_pwell2_3 xdut.a0 vin sky130_fd_pr__model__parasitic__diode_pw2dn area=54.7575 perim=31.36
xwell_pwell2_4 xdut.da vin sky130_fd_pr__model__parasitic__diode_pw2dn area=37.4437 perim=28.04
xwell_nwell1 0 xdut.da sky130_fd_pr__model__parasitic__diode_pd2nw area=17.228 perim=17.58
xwell_nwell2 0 xdut.vb sky130_fd_pr__model__parasitic__diode_pd2nw area=572.098 perim=135.96
xwell_nwell3 0 xdut.db sky130_fd_pr__model__parasitic__diode_pd2nw area=17.228 perim=17.58
xwell_nwell4 0 xdut.a1 sky130_fd_pr__model__parasitic__diode_pd2nw area=65.2384 perim=34.7
xwell_nwell5 0 xdut.cki sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8704 perim=12.3
xwell_nwell6 0 xdut.ckt sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8704 perim=12.3
xwell_nwell7 0 xdut.ckt sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8704 perim=12.3
xwell_nwell8 0 xdut.b1 sky130_fd_pr__model__parasitic__diode_pd2nw area=65.2384 perim=34.7
xwell_nwell9 0 xdut.cks sky130_fd_pr__model__parasitic__diode_pd2nw area=13.4904 perim=16.3
xwell_nwell10 0 xdut.a0 sky130_fd_pr__model__parasitic__diode_pd2nw area=17.228 perim=17.58
xwell_nwell11 0 xdut.ck0 sky130_fd_pr__model__parasitic__diode_pd2nw area=7.0224 perim=10.7
xwell_nwell12 0 xdut.b0 sky130_fd_pr__model__parasitic__diode_pd2nw area=17.228 perim=17.58
xwell_nwell13 0 clk sky130_fd_pr__model__parasitic__diode_pd2nw area=5.2206 perim=9.14
xwell_xs1_deep1 0 xdut.v1 sky130_fd_pr__model__parasitic__diode_ps2dn area=531.342 perim=92.34
xwell_xs1_pwell1_1 vin xdut.v1 sky130_fd_pr__model__parasitic__diode_pw2dn area=98.065 perim=46.66
xwell_xs1_pwell1_2 vin xdut.v1 sky130_fd_pr__model__parasitic__diode_pw2dn area=98.065 perim=46.66
xwell_xs2_deep1 0 vout sky130_fd_pr__model__parasitic__diode_ps2dn area=531.342 perim=92.34
xwell_xs2_pwell1_1 xdut.v1 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=98.065 perim=46.66
xwell_xs2_pwell1_2 xdut.v1 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=98.065 perim=46.66

* load: 2 uA sink that falls to zero below about 50 mV, and 100 pF
Cload load 0 {cload}
Bload load 0 I = {iload} * tanh(max(v(load), 0) / 0.01)

* starting state, a fraction of the ideal node voltages (start = 0 for start-up), as multiples of vdd so that a
* run at another input starts below its own ideal
.param start=0.7
.ic v(src)={vdd} v(vin)={vdd} v(vout)={start*3*vdd} v(load)={start*3*vdd}
+ v(xdut.v1)={start*2*vdd} v(xdut.xs1.n1)={start*1*vdd} v(xdut.xs1.n2)={start*2*vdd} v(xdut.xs2.n1)={start*3*vdd} v(xdut.xs2.n2)={start*2*vdd} v(xdut.vb)={start*2*vdd} 
.csparam window = {20/fclk}
.csparam wmax = 25
.csparam tend = {25*20/fclk}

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
  let junction_cj = @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 129.98 / 729.581
  altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
  altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
  altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
  let junction_cj = @xwell_pwell1_1:diodeint[cj] + @xwell_pwell1_1:diodeint[cjsw] * 11.6 / 8.4075
  altermod @xwell_pwell1_1:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_1:diodeint[cjsw] = 0
  altermod @xwell_pwell1_1:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_2:diodeint[cj] + @xwell_pwell1_2:diodeint[cjsw] * 19.16 / 21.0945
  altermod @xwell_pwell1_2:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_2:diodeint[cjsw] = 0
  altermod @xwell_pwell1_2:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_3:diodeint[cj] + @xwell_pwell1_3:diodeint[cjsw] * 13.16 / 10.7085
  altermod @xwell_pwell1_3:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_3:diodeint[cjsw] = 0
  altermod @xwell_pwell1_3:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_4:diodeint[cj] + @xwell_pwell1_4:diodeint[cjsw] * 18.76 / 18.9685
  altermod @xwell_pwell1_4:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_4:diodeint[cjsw] = 0
  altermod @xwell_pwell1_4:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_5:diodeint[cj] + @xwell_pwell1_5:diodeint[cjsw] * 18.76 / 18.9685
  altermod @xwell_pwell1_5:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_5:diodeint[cjsw] = 0
  altermod @xwell_pwell1_5:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_6:diodeint[cj] + @xwell_pwell1_6:diodeint[cjsw] * 18.76 / 18.9685
  altermod @xwell_pwell1_6:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_6:diodeint[cjsw] = 0
  altermod @xwell_pwell1_6:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_7:diodeint[cj] + @xwell_pwell1_7:diodeint[cjsw] * 18.76 / 18.9685
  altermod @xwell_pwell1_7:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_7:diodeint[cjsw] = 0
  altermod @xwell_pwell1_7:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_8:diodeint[cj] + @xwell_pwell1_8:diodeint[cjsw] * 28.04 / 37.4437
  altermod @xwell_pwell1_8:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_8:diodeint[cjsw] = 0
  altermod @xwell_pwell1_8:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_9:diodeint[cj] + @xwell_pwell1_9:diodeint[cjsw] * 28.04 / 37.4437
  altermod @xwell_pwell1_9:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_9:diodeint[cjsw] = 0
  altermod @xwell_pwell1_9:diodeint[rs] = 0
  let junction_cj = @xwell_pwell1_10:diodeint[cj] + @xwell_pwell1_10:diodeint[cjsw] * 33.92 / 68.1079
  altermod @xwell_pwell1_10:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell1_10:diodeint[cjsw] = 0
  altermod @xwell_pwell1_10:diodeint[rs] = 0
  let junction_cj = @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 82.58 / 387.59
  altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
  altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
  altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
  let junction_cj = @xwell_pwell2_1:diodeint[cj] + @xwell_pwell2_1:diodeint[cjsw] * 19.16 / 21.0945
  altermod @xwell_pwell2_1:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell2_1:diodeint[cjsw] = 0
  altermod @xwell_pwell2_1:diodeint[rs] = 0
  let junction_cj = @xwell_pwell2_2:diodeint[cj] + @xwell_pwell2_2:diodeint[cjsw] * 30.6 / 50.7941
  altermod @xwell_pwell2_2:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell2_2:diodeint[cjsw] = 0
  altermod @xwell_pwell2_2:diodeint[rs] = 0
  let junction_cj = @xwell_pwell2_3:diodeint[cj] + @xwell_pwell2_3:diodeint[cjsw] * 31.36 / 54.7575
  altermod @xwell_pwell2_3:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell2_3:diodeint[cjsw] = 0
  altermod @xwell_pwell2_3:diodeint[rs] = 0
  let junction_cj = @xwell_pwell2_4:diodeint[cj] + @xwell_pwell2_4:diodeint[cjsw] * 28.04 / 37.4437
  altermod @xwell_pwell2_4:diodeint[cj] = $&junction_cj
  altermod @xwell_pwell2_4:diodeint[cjsw] = 0
  altermod @xwell_pwell2_4:diodeint[rs] = 0
  let junction_cj = @xwell_nwell1:diodeint[cj] + @xwell_nwell1:diodeint[cjsw] * 17.58 / 17.228
  altermod @xwell_nwell1:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell1:diodeint[cjsw] = 0
  altermod @xwell_nwell1:diodeint[rs] = 0
  let junction_cj = @xwell_nwell2:diodeint[cj] + @xwell_nwell2:diodeint[cjsw] * 135.96 / 572.098
  altermod @xwell_nwell2:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell2:diodeint[cjsw] = 0
  altermod @xwell_nwell2:diodeint[rs] = 0
  let junction_cj = @xwell_nwell3:diodeint[cj] + @xwell_nwell3:diodeint[cjsw] * 17.58 / 17.228
  altermod @xwell_nwell3:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell3:diodeint[cjsw] = 0
  altermod @xwell_nwell3:diodeint[rs] = 0
  let junction_cj = @xwell_nwell4:diodeint[cj] + @xwell_nwell4:diodeint[cjsw] * 34.7 / 65.2384
  altermod @xwell_nwell4:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell4:diodeint[cjsw] = 0
  altermod @xwell_nwell4:diodeint[rs] = 0
  let junction_cj = @xwell_nwell5:diodeint[cj] + @xwell_nwell5:diodeint[cjsw] * 12.3 / 8.8704
  altermod @xwell_nwell5:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell5:diodeint[cjsw] = 0
  altermod @xwell_nwell5:diodeint[rs] = 0
  let junction_cj = @xwell_nwell6:diodeint[cj] + @xwell_nwell6:diodeint[cjsw] * 12.3 / 8.8704
  altermod @xwell_nwell6:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell6:diodeint[cjsw] = 0
  altermod @xwell_nwell6:diodeint[rs] = 0
  let junction_cj = @xwell_nwell7:diodeint[cj] + @xwell_nwell7:diodeint[cjsw] * 12.3 / 8.8704
  altermod @xwell_nwell7:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell7:diodeint[cjsw] = 0
  altermod @xwell_nwell7:diodeint[rs] = 0
  let junction_cj = @xwell_nwell8:diodeint[cj] + @xwell_nwell8:diodeint[cjsw] * 34.7 / 65.2384
  altermod @xwell_nwell8:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell8:diodeint[cjsw] = 0
  altermod @xwell_nwell8:diodeint[rs] = 0
  let junction_cj = @xwell_nwell9:diodeint[cj] + @xwell_nwell9:diodeint[cjsw] * 16.3 / 13.4904
  altermod @xwell_nwell9:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell9:diodeint[cjsw] = 0
  altermod @xwell_nwell9:diodeint[rs] = 0
  let junction_cj = @xwell_nwell10:diodeint[cj] + @xwell_nwell10:diodeint[cjsw] * 17.58 / 17.228
  altermod @xwell_nwell10:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell10:diodeint[cjsw] = 0
  altermod @xwell_nwell10:diodeint[rs] = 0
  let junction_cj = @xwell_nwell11:diodeint[cj] + @xwell_nwell11:diodeint[cjsw] * 10.7 / 7.0224
  altermod @xwell_nwell11:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell11:diodeint[cjsw] = 0
  altermod @xwell_nwell11:diodeint[rs] = 0
  let junction_cj = @xwell_nwell12:diodeint[cj] + @xwell_nwell12:diodeint[cjsw] * 17.58 / 17.228
  altermod @xwell_nwell12:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell12:diodeint[cjsw] = 0
  altermod @xwell_nwell12:diodeint[rs] = 0
  let junction_cj = @xwell_nwell13:diodeint[cj] + @xwell_nwell13:diodeint[cjsw] * 9.14 / 5.2206
  altermod @xwell_nwell13:diodeint[cj] = $&junction_cj
  altermod @xwell_nwell13:diodeint[cjsw] = 0
  altermod @xwell_nwell13:diodeint[rs] = 0
  let junction_cj = @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
  altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
  altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
  altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
  let junction_cj = @xwell_xs1_pwell1_1:diodeint[cj] + @xwell_xs1_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
  altermod @xwell_xs1_pwell1_1:diodeint[cj] = $&junction_cj
  altermod @xwell_xs1_pwell1_1:diodeint[cjsw] = 0
  altermod @xwell_xs1_pwell1_1:diodeint[rs] = 0
  let junction_cj = @xwell_xs1_pwell1_2:diodeint[cj] + @xwell_xs1_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
  altermod @xwell_xs1_pwell1_2:diodeint[cj] = $&junction_cj
  altermod @xwell_xs1_pwell1_2:diodeint[cjsw] = 0
  altermod @xwell_xs1_pwell1_2:diodeint[rs] = 0
  let junction_cj = @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
  altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
  altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
  altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
  let junction_cj = @xwell_xs2_pwell1_1:diodeint[cj] + @xwell_xs2_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
  altermod @xwell_xs2_pwell1_1:diodeint[cj] = $&junction_cj
  altermod @xwell_xs2_pwell1_1:diodeint[cjsw] = 0
  altermod @xwell_xs2_pwell1_1:diodeint[rs] = 0
  let junction_cj = @xwell_xs2_pwell1_2:diodeint[cj] + @xwell_xs2_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
  altermod @xwell_xs2_pwell1_2:diodeint[cj] = $&junction_cj
  altermod @xwell_xs2_pwell1_2:diodeint[cjsw] = 0
  altermod @xwell_xs2_pwell1_2:diodeint[rs] = 0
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
let junction_cj = @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 129.98 / 729.581
altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
let junction_cj = @xwell_pwell1_1:diodeint[cj] + @xwell_pwell1_1:diodeint[cjsw] * 11.6 / 8.4075
altermod @xwell_pwell1_1:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_1:diodeint[cjsw] = 0
altermod @xwell_pwell1_1:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_2:diodeint[cj] + @xwell_pwell1_2:diodeint[cjsw] * 19.16 / 21.0945
altermod @xwell_pwell1_2:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_2:diodeint[cjsw] = 0
altermod @xwell_pwell1_2:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_3:diodeint[cj] + @xwell_pwell1_3:diodeint[cjsw] * 13.16 / 10.7085
altermod @xwell_pwell1_3:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_3:diodeint[cjsw] = 0
altermod @xwell_pwell1_3:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_4:diodeint[cj] + @xwell_pwell1_4:diodeint[cjsw] * 18.76 / 18.9685
altermod @xwell_pwell1_4:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_4:diodeint[cjsw] = 0
altermod @xwell_pwell1_4:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_5:diodeint[cj] + @xwell_pwell1_5:diodeint[cjsw] * 18.76 / 18.9685
altermod @xwell_pwell1_5:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_5:diodeint[cjsw] = 0
altermod @xwell_pwell1_5:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_6:diodeint[cj] + @xwell_pwell1_6:diodeint[cjsw] * 18.76 / 18.9685
altermod @xwell_pwell1_6:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_6:diodeint[cjsw] = 0
altermod @xwell_pwell1_6:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_7:diodeint[cj] + @xwell_pwell1_7:diodeint[cjsw] * 18.76 / 18.9685
altermod @xwell_pwell1_7:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_7:diodeint[cjsw] = 0
altermod @xwell_pwell1_7:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_8:diodeint[cj] + @xwell_pwell1_8:diodeint[cjsw] * 28.04 / 37.4437
altermod @xwell_pwell1_8:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_8:diodeint[cjsw] = 0
altermod @xwell_pwell1_8:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_9:diodeint[cj] + @xwell_pwell1_9:diodeint[cjsw] * 28.04 / 37.4437
altermod @xwell_pwell1_9:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_9:diodeint[cjsw] = 0
altermod @xwell_pwell1_9:diodeint[rs] = 0
let junction_cj = @xwell_pwell1_10:diodeint[cj] + @xwell_pwell1_10:diodeint[cjsw] * 33.92 / 68.1079
altermod @xwell_pwell1_10:diodeint[cj] = $&junction_cj
altermod @xwell_pwell1_10:diodeint[cjsw] = 0
altermod @xwell_pwell1_10:diodeint[rs] = 0
let junction_cj = @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 82.58 / 387.59
altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
let junction_cj = @xwell_pwell2_1:diodeint[cj] + @xwell_pwell2_1:diodeint[cjsw] * 19.16 / 21.0945
altermod @xwell_pwell2_1:diodeint[cj] = $&junction_cj
altermod @xwell_pwell2_1:diodeint[cjsw] = 0
altermod @xwell_pwell2_1:diodeint[rs] = 0
let junction_cj = @xwell_pwell2_2:diodeint[cj] + @xwell_pwell2_2:diodeint[cjsw] * 30.6 / 50.7941
altermod @xwell_pwell2_2:diodeint[cj] = $&junction_cj
altermod @xwell_pwell2_2:diodeint[cjsw] = 0
altermod @xwell_pwell2_2:diodeint[rs] = 0
let junction_cj = @xwell_pwell2_3:diodeint[cj] + @xwell_pwell2_3:diodeint[cjsw] * 31.36 / 54.7575
altermod @xwell_pwell2_3:diodeint[cj] = $&junction_cj
altermod @xwell_pwell2_3:diodeint[cjsw] = 0
altermod @xwell_pwell2_3:diodeint[rs] = 0
let junction_cj = @xwell_pwell2_4:diodeint[cj] + @xwell_pwell2_4:diodeint[cjsw] * 28.04 / 37.4437
altermod @xwell_pwell2_4:diodeint[cj] = $&junction_cj
altermod @xwell_pwell2_4:diodeint[cjsw] = 0
altermod @xwell_pwell2_4:diodeint[rs] = 0
let junction_cj = @xwell_nwell1:diodeint[cj] + @xwell_nwell1:diodeint[cjsw] * 17.58 / 17.228
altermod @xwell_nwell1:diodeint[cj] = $&junction_cj
altermod @xwell_nwell1:diodeint[cjsw] = 0
altermod @xwell_nwell1:diodeint[rs] = 0
let junction_cj = @xwell_nwell2:diodeint[cj] + @xwell_nwell2:diodeint[cjsw] * 135.96 / 572.098
altermod @xwell_nwell2:diodeint[cj] = $&junction_cj
altermod @xwell_nwell2:diodeint[cjsw] = 0
altermod @xwell_nwell2:diodeint[rs] = 0
let junction_cj = @xwell_nwell3:diodeint[cj] + @xwell_nwell3:diodeint[cjsw] * 17.58 / 17.228
altermod @xwell_nwell3:diodeint[cj] = $&junction_cj
altermod @xwell_nwell3:diodeint[cjsw] = 0
altermod @xwell_nwell3:diodeint[rs] = 0
let junction_cj = @xwell_nwell4:diodeint[cj] + @xwell_nwell4:diodeint[cjsw] * 34.7 / 65.2384
altermod @xwell_nwell4:diodeint[cj] = $&junction_cj
altermod @xwell_nwell4:diodeint[cjsw] = 0
altermod @xwell_nwell4:diodeint[rs] = 0
let junction_cj = @xwell_nwell5:diodeint[cj] + @xwell_nwell5:diodeint[cjsw] * 12.3 / 8.8704
altermod @xwell_nwell5:diodeint[cj] = $&junction_cj
altermod @xwell_nwell5:diodeint[cjsw] = 0
altermod @xwell_nwell5:diodeint[rs] = 0
let junction_cj = @xwell_nwell6:diodeint[cj] + @xwell_nwell6:diodeint[cjsw] * 12.3 / 8.8704
altermod @xwell_nwell6:diodeint[cj] = $&junction_cj
altermod @xwell_nwell6:diodeint[cjsw] = 0
altermod @xwell_nwell6:diodeint[rs] = 0
let junction_cj = @xwell_nwell7:diodeint[cj] + @xwell_nwell7:diodeint[cjsw] * 12.3 / 8.8704
altermod @xwell_nwell7:diodeint[cj] = $&junction_cj
altermod @xwell_nwell7:diodeint[cjsw] = 0
altermod @xwell_nwell7:diodeint[rs] = 0
let junction_cj = @xwell_nwell8:diodeint[cj] + @xwell_nwell8:diodeint[cjsw] * 34.7 / 65.2384
altermod @xwell_nwell8:diodeint[cj] = $&junction_cj
altermod @xwell_nwell8:diodeint[cjsw] = 0
altermod @xwell_nwell8:diodeint[rs] = 0
let junction_cj = @xwell_nwell9:diodeint[cj] + @xwell_nwell9:diodeint[cjsw] * 16.3 / 13.4904
altermod @xwell_nwell9:diodeint[cj] = $&junction_cj
altermod @xwell_nwell9:diodeint[cjsw] = 0
altermod @xwell_nwell9:diodeint[rs] = 0
let junction_cj = @xwell_nwell10:diodeint[cj] + @xwell_nwell10:diodeint[cjsw] * 17.58 / 17.228
altermod @xwell_nwell10:diodeint[cj] = $&junction_cj
altermod @xwell_nwell10:diodeint[cjsw] = 0
altermod @xwell_nwell10:diodeint[rs] = 0
let junction_cj = @xwell_nwell11:diodeint[cj] + @xwell_nwell11:diodeint[cjsw] * 10.7 / 7.0224
altermod @xwell_nwell11:diodeint[cj] = $&junction_cj
altermod @xwell_nwell11:diodeint[cjsw] = 0
altermod @xwell_nwell11:diodeint[rs] = 0
let junction_cj = @xwell_nwell12:diodeint[cj] + @xwell_nwell12:diodeint[cjsw] * 17.58 / 17.228
altermod @xwell_nwell12:diodeint[cj] = $&junction_cj
altermod @xwell_nwell12:diodeint[cjsw] = 0
altermod @xwell_nwell12:diodeint[rs] = 0
let junction_cj = @xwell_nwell13:diodeint[cj] + @xwell_nwell13:diodeint[cjsw] * 9.14 / 5.2206
altermod @xwell_nwell13:diodeint[cj] = $&junction_cj
altermod @xwell_nwell13:diodeint[cjsw] = 0
altermod @xwell_nwell13:diodeint[rs] = 0
let junction_cj = @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
let junction_cj = @xwell_xs1_pwell1_1:diodeint[cj] + @xwell_xs1_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
altermod @xwell_xs1_pwell1_1:diodeint[cj] = $&junction_cj
altermod @xwell_xs1_pwell1_1:diodeint[cjsw] = 0
altermod @xwell_xs1_pwell1_1:diodeint[rs] = 0
let junction_cj = @xwell_xs1_pwell1_2:diodeint[cj] + @xwell_xs1_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
altermod @xwell_xs1_pwell1_2:diodeint[cj] = $&junction_cj
altermod @xwell_xs1_pwell1_2:diodeint[cjsw] = 0
altermod @xwell_xs1_pwell1_2:diodeint[rs] = 0
let junction_cj = @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
let junction_cj = @xwell_xs2_pwell1_1:diodeint[cj] + @xwell_xs2_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
altermod @xwell_xs2_pwell1_1:diodeint[cj] = $&junction_cj
altermod @xwell_xs2_pwell1_1:diodeint[cjsw] = 0
altermod @xwell_xs2_pwell1_1:diodeint[rs] = 0
let junction_cj = @xwell_xs2_pwell1_2:diodeint[cj] + @xwell_xs2_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
altermod @xwell_xs2_pwell1_2:diodeint[cj] = $&junction_cj
altermod @xwell_xs2_pwell1_2:diodeint[cjsw] = 0
altermod @xwell_xs2_pwell1_2:diodeint[rs] = 0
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
* settle window by window: up to 25 windows of 20 clock periods in each of 4 starts,
* and 50 windows in all, each start 10 % lower than the last. A window passes when its mean VOUT
* moved less than 0.5 mV/us since the window before and VB rose above 1.3 x VIN in it. VOUT is settled at the end of 5 windows in a
* row that pass, over which its mean fell by less than 0.1 mV, so a VOUT at the top of a slow fall does
* not count. A start ends falling when its mean VOUT falls below its first window's or falls in
* 10 windows in a row, or when VB stays below 1.3 x VIN through 3 windows in a row. A pump
* that ends every start so has collapsed. Shell variables carry the state, because each tran makes a
* new plot.
set settled = 0
set falling = 1
set broken = 0
set attempt = 0
set spent = 0
set from = 0.7
repeat 4
  if $settled = 0 & $falling = 1 & $broken = 0 & $spent < 50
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
      let junction_cj = @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 129.98 / 729.581
      altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
      altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
      altermod @xwell_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
      let junction_cj = @xwell_pwell1_1:diodeint[cj] + @xwell_pwell1_1:diodeint[cjsw] * 11.6 / 8.4075
      altermod @xwell_pwell1_1:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_1:diodeint[cjsw] = 0
      altermod @xwell_pwell1_1:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_2:diodeint[cj] + @xwell_pwell1_2:diodeint[cjsw] * 19.16 / 21.0945
      altermod @xwell_pwell1_2:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_2:diodeint[cjsw] = 0
      altermod @xwell_pwell1_2:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_3:diodeint[cj] + @xwell_pwell1_3:diodeint[cjsw] * 13.16 / 10.7085
      altermod @xwell_pwell1_3:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_3:diodeint[cjsw] = 0
      altermod @xwell_pwell1_3:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_4:diodeint[cj] + @xwell_pwell1_4:diodeint[cjsw] * 18.76 / 18.9685
      altermod @xwell_pwell1_4:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_4:diodeint[cjsw] = 0
      altermod @xwell_pwell1_4:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_5:diodeint[cj] + @xwell_pwell1_5:diodeint[cjsw] * 18.76 / 18.9685
      altermod @xwell_pwell1_5:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_5:diodeint[cjsw] = 0
      altermod @xwell_pwell1_5:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_6:diodeint[cj] + @xwell_pwell1_6:diodeint[cjsw] * 18.76 / 18.9685
      altermod @xwell_pwell1_6:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_6:diodeint[cjsw] = 0
      altermod @xwell_pwell1_6:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_7:diodeint[cj] + @xwell_pwell1_7:diodeint[cjsw] * 18.76 / 18.9685
      altermod @xwell_pwell1_7:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_7:diodeint[cjsw] = 0
      altermod @xwell_pwell1_7:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_8:diodeint[cj] + @xwell_pwell1_8:diodeint[cjsw] * 28.04 / 37.4437
      altermod @xwell_pwell1_8:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_8:diodeint[cjsw] = 0
      altermod @xwell_pwell1_8:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_9:diodeint[cj] + @xwell_pwell1_9:diodeint[cjsw] * 28.04 / 37.4437
      altermod @xwell_pwell1_9:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_9:diodeint[cjsw] = 0
      altermod @xwell_pwell1_9:diodeint[rs] = 0
      let junction_cj = @xwell_pwell1_10:diodeint[cj] + @xwell_pwell1_10:diodeint[cjsw] * 33.92 / 68.1079
      altermod @xwell_pwell1_10:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell1_10:diodeint[cjsw] = 0
      altermod @xwell_pwell1_10:diodeint[rs] = 0
      let junction_cj = @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 82.58 / 387.59
      altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
      altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
      altermod @xwell_deep2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
      let junction_cj = @xwell_pwell2_1:diodeint[cj] + @xwell_pwell2_1:diodeint[cjsw] * 19.16 / 21.0945
      altermod @xwell_pwell2_1:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell2_1:diodeint[cjsw] = 0
      altermod @xwell_pwell2_1:diodeint[rs] = 0
      let junction_cj = @xwell_pwell2_2:diodeint[cj] + @xwell_pwell2_2:diodeint[cjsw] * 30.6 / 50.7941
      altermod @xwell_pwell2_2:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell2_2:diodeint[cjsw] = 0
      altermod @xwell_pwell2_2:diodeint[rs] = 0
      let junction_cj = @xwell_pwell2_3:diodeint[cj] + @xwell_pwell2_3:diodeint[cjsw] * 31.36 / 54.7575
      altermod @xwell_pwell2_3:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell2_3:diodeint[cjsw] = 0
      altermod @xwell_pwell2_3:diodeint[rs] = 0
      let junction_cj = @xwell_pwell2_4:diodeint[cj] + @xwell_pwell2_4:diodeint[cjsw] * 28.04 / 37.4437
      altermod @xwell_pwell2_4:diodeint[cj] = $&junction_cj
      altermod @xwell_pwell2_4:diodeint[cjsw] = 0
      altermod @xwell_pwell2_4:diodeint[rs] = 0
      let junction_cj = @xwell_nwell1:diodeint[cj] + @xwell_nwell1:diodeint[cjsw] * 17.58 / 17.228
      altermod @xwell_nwell1:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell1:diodeint[cjsw] = 0
      altermod @xwell_nwell1:diodeint[rs] = 0
      let junction_cj = @xwell_nwell2:diodeint[cj] + @xwell_nwell2:diodeint[cjsw] * 135.96 / 572.098
      altermod @xwell_nwell2:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell2:diodeint[cjsw] = 0
      altermod @xwell_nwell2:diodeint[rs] = 0
      let junction_cj = @xwell_nwell3:diodeint[cj] + @xwell_nwell3:diodeint[cjsw] * 17.58 / 17.228
      altermod @xwell_nwell3:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell3:diodeint[cjsw] = 0
      altermod @xwell_nwell3:diodeint[rs] = 0
      let junction_cj = @xwell_nwell4:diodeint[cj] + @xwell_nwell4:diodeint[cjsw] * 34.7 / 65.2384
      altermod @xwell_nwell4:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell4:diodeint[cjsw] = 0
      altermod @xwell_nwell4:diodeint[rs] = 0
      let junction_cj = @xwell_nwell5:diodeint[cj] + @xwell_nwell5:diodeint[cjsw] * 12.3 / 8.8704
      altermod @xwell_nwell5:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell5:diodeint[cjsw] = 0
      altermod @xwell_nwell5:diodeint[rs] = 0
      let junction_cj = @xwell_nwell6:diodeint[cj] + @xwell_nwell6:diodeint[cjsw] * 12.3 / 8.8704
      altermod @xwell_nwell6:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell6:diodeint[cjsw] = 0
      altermod @xwell_nwell6:diodeint[rs] = 0
      let junction_cj = @xwell_nwell7:diodeint[cj] + @xwell_nwell7:diodeint[cjsw] * 12.3 / 8.8704
      altermod @xwell_nwell7:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell7:diodeint[cjsw] = 0
      altermod @xwell_nwell7:diodeint[rs] = 0
      let junction_cj = @xwell_nwell8:diodeint[cj] + @xwell_nwell8:diodeint[cjsw] * 34.7 / 65.2384
      altermod @xwell_nwell8:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell8:diodeint[cjsw] = 0
      altermod @xwell_nwell8:diodeint[rs] = 0
      let junction_cj = @xwell_nwell9:diodeint[cj] + @xwell_nwell9:diodeint[cjsw] * 16.3 / 13.4904
      altermod @xwell_nwell9:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell9:diodeint[cjsw] = 0
      altermod @xwell_nwell9:diodeint[rs] = 0
      let junction_cj = @xwell_nwell10:diodeint[cj] + @xwell_nwell10:diodeint[cjsw] * 17.58 / 17.228
      altermod @xwell_nwell10:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell10:diodeint[cjsw] = 0
      altermod @xwell_nwell10:diodeint[rs] = 0
      let junction_cj = @xwell_nwell11:diodeint[cj] + @xwell_nwell11:diodeint[cjsw] * 10.7 / 7.0224
      altermod @xwell_nwell11:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell11:diodeint[cjsw] = 0
      altermod @xwell_nwell11:diodeint[rs] = 0
      let junction_cj = @xwell_nwell12:diodeint[cj] + @xwell_nwell12:diodeint[cjsw] * 17.58 / 17.228
      altermod @xwell_nwell12:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell12:diodeint[cjsw] = 0
      altermod @xwell_nwell12:diodeint[rs] = 0
      let junction_cj = @xwell_nwell13:diodeint[cj] + @xwell_nwell13:diodeint[cjsw] * 9.14 / 5.2206
      altermod @xwell_nwell13:diodeint[cj] = $&junction_cj
      altermod @xwell_nwell13:diodeint[cjsw] = 0
      altermod @xwell_nwell13:diodeint[rs] = 0
      let junction_cj = @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
      altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
      altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
      altermod @xwell_xs1_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
      let junction_cj = @xwell_xs1_pwell1_1:diodeint[cj] + @xwell_xs1_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
      altermod @xwell_xs1_pwell1_1:diodeint[cj] = $&junction_cj
      altermod @xwell_xs1_pwell1_1:diodeint[cjsw] = 0
      altermod @xwell_xs1_pwell1_1:diodeint[rs] = 0
      let junction_cj = @xwell_xs1_pwell1_2:diodeint[cj] + @xwell_xs1_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
      altermod @xwell_xs1_pwell1_2:diodeint[cj] = $&junction_cj
      altermod @xwell_xs1_pwell1_2:diodeint[cjsw] = 0
      altermod @xwell_xs1_pwell1_2:diodeint[rs] = 0
      let junction_cj = @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] + @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] * 92.34 / 531.342
      altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cj] = $&junction_cj
      altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[cjsw] = 0
      altermod @xwell_xs2_deep1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs] = 0
      let junction_cj = @xwell_xs2_pwell1_1:diodeint[cj] + @xwell_xs2_pwell1_1:diodeint[cjsw] * 46.66 / 98.065
      altermod @xwell_xs2_pwell1_1:diodeint[cj] = $&junction_cj
      altermod @xwell_xs2_pwell1_1:diodeint[cjsw] = 0
      altermod @xwell_xs2_pwell1_1:diodeint[rs] = 0
      let junction_cj = @xwell_xs2_pwell1_2:diodeint[cj] + @xwell_xs2_pwell1_2:diodeint[cjsw] * 46.66 / 98.065
      altermod @xwell_xs2_pwell1_2:diodeint[cj] = $&junction_cj
      altermod @xwell_xs2_pwell1_2:diodeint[cjsw] = 0
      altermod @xwell_xs2_pwell1_2:diodeint[rs] = 0
    end
    delete all
    stop when time > $&window
    tran 2n $&tend
    set falling = 0
    let k = 1
    let tk = window
    if vecmax(time) < tk - window / 100
      let tnow = vecmax(time)
      echo Error: the transient stopped at $&tnow s, short of the end of the first window
      set broken = 1
    end
    meas tran first avg v(vout) from=0 to=$&tk
    let previous = first
    let back1 = first
    let back2 = first
    let back3 = first
    let back4 = first
    let fallen = 0
    let passed = 0
    let low = 0
    let used = $spent + 1
    set spent = "$&used"
    while k < wmax & $broken = 0 & $spent < 50
      let k = k + 1
      let ta = tk
      let tk = k * window
      delete all
      stop when time > $&tk
      resume

      * a transient that gave up short of the window's end leaves nothing to judge
      if vecmax(time) < tk - window / 100
        let tnow = vecmax(time)
        echo Error: the transient stopped at $&tnow s, short of the end of its window at $&tk s
        set broken = 1
        break
      end
      let used = $spent + 1
      set spent = "$&used"
      meas tran wmean avg v(vout) from=$&ta to=$&tk
      let drift = (wmean - previous) / (window * 1e6) * 1e3
      if wmean < previous
        let fallen = fallen + 1
      else
        let fallen = 0
      end
      let previous = wmean
      let spanfall = back4 - wmean
      let back4 = back3
      let back3 = back2
      let back2 = back1
      let back1 = wmean
      if wmean < first - 1e-4 | fallen >= 10
        set falling = 1
        break
      end
      meas tran vbhigh max v(xdut.vb) from=$&ta to=$&tk
      meas tran vinwindow avg v(vin) from=$&ta to=$&tk
      let vbfloor = 1.3 * vinwindow
      if vbhigh < vbfloor
        let low = low + 1
      else
        let low = 0
      end
      if low >= 3
        set falling = 1
        break
      end
      if abs(drift) < 0.5 & low = 0
        let passed = passed + 1
      else
        let passed = 0
      end
      if passed > 4 & spanfall < 1e-4
        set settled = 1
        break
      end
    end
  end
end
* collapsed: every start ended falling
set collapsed = 0
if $settled = 0 & $falling = 1 & $broken = 0
  set collapsed = 1
end

if $collapsed = 1
  * an outcome of its own, with no settled figure: the last window's mean VOUT
  let vout_collapsed_v = wmean
  echo Collapsed: VOUT fell from every one of $attempt starts, to $&wmean V in the last window
  print vout_collapsed_v
  meas tran vbend max v(xdut.vb) from=$&ta to=$&tk
  let vb_collapsed_v = vbend
  print vb_collapsed_v
end
if $settled = 0 & $collapsed = 0 & $broken = 0
  echo Error: steady bench found no settled window in $attempt starts of up to $&wmax windows and $spent windows in all
end
if $settled = 1
  * figures over the settled window
  let pvin = v(vin) * i(vsvin)
  let pclk = -v(clk) * i(vclk)
  let pout = v(vout) * i(vsout)
  meas tran vmin min v(vout) from=$&ta to=$&tk
  meas tran vpp pp v(vout) from=$&ta to=$&tk
  meas tran inpower avg pvin from=$&ta to=$&tk
  meas tran clockpower avg pclk from=$&ta to=$&tk
  meas tran outpower avg pout from=$&ta to=$&tk
  meas tran lowest min v(vin) from=0 to=$&tk
  let vout_v = vmin
  let ripple_mv = vpp * 1e3
  let efficiency_pct = 100 * outpower / (inpower + clockpower)
  let drift_mv_per_us = drift
  let vin_min_v = lowest
  let settled_us = tk * 1e6
  let starts = $attempt
  print vout_v efficiency_pct ripple_mv drift_mv_per_us vin_min_v settled_us starts
  * VB over the settled window
  meas tran vblow min v(xdut.vb) from=$&ta to=$&tk
  let vb_min_v = vblow
  print vb_min_v
  set outpower = "$&outpower"
  * maximum power of the lit source, from operating points of its sizing replica at fractions of its open
  * circuit; a dc sweep of the replica gives currents of amperes here
  set sourcemax = 0
  set bestvolts = 0
  set bestfraction = 0
  let mpp_open = @vphotodiode_size[dc]
  set mppopen = "$&mpp_open"
  delete all
  foreach fraction 0.600 0.605 0.610 0.615 0.620 0.625 0.630 0.635 0.640 0.645 0.650 0.655 0.660 0.665 0.670 0.675 0.680 0.685 0.690 0.695 0.700 0.705 0.710 0.715 0.720 0.725 0.730 0.735 0.740 0.745 0.750 0.755 0.760 0.765 0.770 0.775 0.780 0.785 0.790 0.795 0.800 0.805 0.810 0.815 0.820 0.825 0.830 0.835 0.840 0.845 0.850 0.855 0.860 0.865 0.870 0.875 0.880 0.885 0.890 0.895 0.900 0.905 0.910 0.915 0.920 0.925 0.930 0.935 0.940 0.945 0.950 0.955 0.960 0.965 0.970 0.975 0.980
    let mpp_volts = $fraction * $mppopen
    set mppvolts = "$&mpp_volts"
    alter vphotodiode_size dc = $mppvolts
    op
    let psource = v(photodiode_size) * (source_lit + i(vphotodiode_size))
    if psource > $sourcemax
      set sourcemax = "$&psource"
      set bestvolts = $mppvolts
      set bestfraction = $fraction
    end
  end
  if $bestfraction < 0.605 | $bestfraction > 0.975
    echo Error: the source's maximum power lies at the end of the searched range, at $bestvolts V
  end
  let source_mpp_uw = $sourcemax * 1e6
  let mpp_efficiency_pct = 100 * $outpower / $sourcemax
  print source_emission source_mpp_uw mpp_efficiency_pct
end
.endc
.end
