* Stand-in for pump2, for tests of the benches' own measurements
* VOUT is a Thevenin source of standin_gain x VIN behind standin_r. VIN
* supplies standin_ratio times the output current, as an ideal pump would,
* plus standin_draw.
* standin_push is an extra current into VOUT. The reverse current into VOUT is
* standin_leak + standin_clock x V(CLK) / 0.45 + standin_light x V(VIN) / 0.45.
* VB ramps from standin_vb0 x VIN up by standin_vb x VIN over standin_vbrise, with a ripple of
* standin_vbwave of its value at a period of 4 us (a negative wave dips first).
* From standin_dipfrom to standin_dipto VB sits at standin_dip x VIN instead.
* SU, the start-up mode's control, sits at standin_su x VIN.
* The source goes to no number after standin_breakup in the start-up run and after standin_breaksettle in
* the settling runs, which stops a transient with a timestep too small.
* standin_rise flows into VOUT until standin_turn, then standin_fall until standin_stop, then standin_after.
* Where standin_slope is set, the start-up run (start = 0) sees in place of the pump a source
* that ramps at standin_slope V/s up to standin_plateau.
.param standin_gain=3 standin_ratio=3 standin_draw=0 standin_r=228k standin_push=0 standin_leak=0 standin_clock=0 standin_light=0
.param standin_vb=0 standin_vb0=2 standin_vbrise=4u standin_vbwave=0 standin_su=0
* start is the bench's own starting fraction, which comes later in the deck and wins; the leak bench has none
.param start=1
.param standin_rise=0 standin_fall=0 standin_turn=1 standin_stop=1 standin_after=0 standin_slope=0 standin_plateau=2
.param standin_dip=0 standin_dipfrom=1 standin_dipto=1 standin_breakup=1 standin_breaksettle=1
.subckt standin_stage IN OUT CKA CKB
R1 N1 IN 1meg
R2 N2 IN 1meg
.ends standin_stage
.subckt pump2 VIN CLK VOUT VSS
Bth th VSS V = (time < ({start} == 0 ? {standin_breakup} : {standin_breaksettle}) ? 0 : sqrt(-1 - time)) + (({standin_slope} > 0 && {start} == 0) ? min({standin_slope} * time, {standin_plateau}) : {standin_gain} * V(VIN))
Rth th mid {standin_r}
Vmeas mid VOUT 0
Bin VIN VSS I = {standin_ratio} * I(Vmeas) + {standin_draw}
Ipush VSS VOUT {standin_push}
Bprofile VSS VOUT I = time < {standin_turn} ? {standin_rise} : (time < {standin_stop} ? {standin_fall} : {standin_after})
Bleak VOUT VSS I = {standin_leak} + {standin_clock} * V(CLK) / 0.45 + {standin_light} * V(VIN) / 0.45
XS1 VIN V1 PHA PHB standin_stage
XS2 V1 VOUT PHB PHA standin_stage
Rv1 V1 VSS 10meg
Rpha PHA VSS 10meg
Rphb PHB VSS 10meg
Bsu SU VSS V = {standin_su} * V(VIN)
Bvb VB VSS V = (time >= {standin_dipfrom} && time < {standin_dipto}) ? {standin_dip} * V(VIN) : ({standin_vb0} + {standin_vb} * min(time / {standin_vbrise}, 1)) * V(VIN) * (1 + {standin_vbwave} * sin(2 * pi * time / 4u))
.ends pump2
