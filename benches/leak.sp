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
