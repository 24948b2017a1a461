# The pump model

`ginkgo-pump solve` predicts the steady state, the start-up time and the loss budget of a block from its design file, in about a second per corner. It models the stage that the start-up study chose: cross-coupled stages whose NMOS gates are kicked by booster clocks from an on-block doubler, fed from the photodiode source through clock buffers powered from VIN. It reads the device fits from `ginkgo_pump/data/sky130_fits.toml`, and never runs ngspice. How close it comes to ngspice is measured in `doc/accuracy.md`.

```
ginkgo-pump solve designs/pump2.toml                         # tt, ss and ff at 27 C
ginkgo-pump solve designs/pump2.toml --parasitics extracted  # with the extracted stage's wiring
make fits                                                    # remake the fit table by ngspice
```

## Switch law

Each switch follows the specification's law, Ron = L / (µnCox W Vov), with the overdrive taken through weak inversion as Vov = 2 n VT ln(1 + exp((VGS − VTH) / (2 n VT))). The law is continuous at threshold, so a VGS below VTH is a valid point. During start-up the current saturates with VDS as I = µnCox (W/L) Vov Vk (1 − exp(−VDS/Vk)), with the knee Vk = Vov/(2n) + 2 VT.

`ginkgo-pump fit` fits µnCox, VTH and n from ngspice operating points of a 10 um device on the kit's combined library. There is one entry for each device type, body connection (source or gate), L, corner and temperature, and each entry has two fits:

| fit | VDS | used for |
|---|---|---|
| steady | 0.05 V | Ron in steady state |
| startup | 0.1 V to 0.9 V | the saturating current during start-up, the buffers' drive and the booster clocks |

The fit also reads, by one operating point each, the body current of an on body-tied-to-gate device at 0.45 V per um of width, for each device type, corner and temperature. It rises about fifty times from 27 °C to 85 °C, and it sets the model's efficiency when hot. Both fits cover VGS from 0.25 V to 0.9 V, because the boosted NMOS switches see about 0.75 V of gate drive. The fitted n is about half the physical slope factor, because the law's weak-inversion slope is 2 n VT. The table prints the RMS and largest error of each fit. The steady fits lie within a few percent RMS. The PMOS start-up fits are the weakest (up to 38 % RMS at ss and −20 °C), because below threshold the PMOS current keeps rising with VDS.

## Source

The photodiode is Iph in parallel with a diode, I = Iph − Is (exp(V/(n VT)) − 1). The benches size the diode so that its open-circuit voltage is VIN, so the model takes Is from VIN and the kit's emission coefficient n, which the fit table holds for each corner and temperature. The open-circuit voltage and the maximum power point follow the reference dissertation (section 4.3.2, with the Lambert W function). During start-up the photodiode's junction capacitance, also in the table, carries the pump's inrush.

## Steady state

Each stage is solved by charge balance over one clock period. A bottom-plate step of VIN lifts the top plate by K = VIN C/(C + Ct), where Ct holds the switches' junctions, the other side's PMOS gate and, with `--parasitics extracted`, the top-plate wiring. Each side charges through its NMOS for the conduction time t and delivers through its PMOS for t, with a = exp(−t/(Rn C)) and b = exp(−t/(Rp C)). The stage then behaves as an ideal source of VIN + K behind

R = (1 − ab) / (2 f C (1 − a)(1 − b)),

which is 1/(2fC) when the switches are fast and (Rn + Rp)/(2 f t) when they are slow. Rn and Rp each hold the plate driver's own resistance too, times the two flying capacitors that each last inverter drives at once, because the same charge flows through it. Because the switches work near threshold, each conductance is averaged over the drive the gate sees during a transfer. A boosted gate also follows its booster clock, whose rise time comes from the boost inverter's PMOS current less its NMOS current.

The doubler is solved the same way, against the charge the booster clocks and the pre-drivers on VB take from VB and the current through the boost inverter whose input is low. Each coulomb drawn from VB costs VIN (1 + K) at VIN, so a gate swung to VB costs about 3.7 times one swung to VIN at tt. That input is a doubler node, kicked down from VB and charging back to VIN, so the current is averaged over its low half period. The high level of a booster clock is where the boost inverter's PMOS and NMOS carry equal current.

The buffers set the conduction time. Each inverter's rise is the charge on its output over its PMOS's drive current, and its fall the same charge over its NMOS's, the last inverters carrying the plate charge of the flying capacitors. A plate driver whose NMOS gate is on a pre-driver on VB pulls down with VB's level as its gate drive, never less than VIN, from which VB is precharged. A CLK edge reaches PHA and PHB through chains of different length, and its arrival at each is the sum of half of every edge on the way. The slower phase edge and the mean skew of the two CLK transitions are taken off the conduction time. The input and output capacitances of the body-tied-to-gate inverters come from `doc/runs/inverter_charge.sp`, and the gate capacitances of the switches from `doc/runs/gate_charge.sp`.

VIN is set from the source law at the input current. The steady state is found by the fixed-point iteration of the reference dissertation (section 4.3.6, Listing 4.1): start from the ideal voltages, update every node, average the old and new estimates, and stop when the largest change is below 1 uV. Each node's update solves its own stage against its own load, so the outer loop couples only the stages, VB and VIN. After 200 iterations the point is reported as unconverged, never as a result. A stage that cannot carry its current at any output is reported as collapsed. A value that is not finite raises a model-domain error, which is a crash.

## Loss budget

`solve` prints the power drawn at VIN and CLK by what it pays for:

| line | what it counts |
|---|---|
| pumped | VIN times the charge the stages move, 1 + 2K/VIN times the load current |
| top plate | charging of each flying capacitor's top-plate capacitance |
| bottom plate | charging of the bottom-plate wiring (with `--parasitics extracted`) |
| gate drive | the doubler's input and plate charges, which pay for the booster clocks and the pre-drivers on VB |
| buffer gates | every buffer node's gate and junction charge |
| crowbar | current through both devices of each inverter during its input edge |
| body | forward body current of the body-tied-to-gate buffers, half of each device's on time |
| clock pin | body current of the first inverter's NMOS, which the CLK pin feeds |

## Ripple, start-up and area

The ripple is the peak-to-peak VOUT while one side delivers iload/2f with the PMOS's time constant against the constant load.

Start-up is integrated period by period from 0 V on every node but VIN. Within each half period the conduction time is cut into eight steps, and each switch carries the saturating start-up current toward equal voltages, in series with its plate driver's resistance and never above that driver's saturated current. The booster clock ramps up to its level over its rise time. V1 is the node between stage 1's delivering side and stage 2's charging side, and at each step it is solved where their currents are equal. At the end of each period VIN moves by the source current less the charge the pump drew, over the photodiode's capacitance. t90 is the time at which VOUT first reaches 90 % of the steady mean. A pump that does not get there within 4,000 periods is reported as not started.

The area is that of the whole `pump2` block by the layout generator's own plan of every cell (`ginkgo_pump.pump_layout.plan`): the two stage cells, the doubler's band and the clock path under it. A test draws the block with Magic at two sizings and finds the GDS's bounding box equal to the plan's.

## Temperature

The fit table holds −20 °C, 27 °C and 85 °C, so `solve --celsius` runs at each. The accuracy cases run at 27 °C only. For one independent check, the start-up study's schematic runs of `pump2` at tt (`doc/startup_study.md`, its temperature section) can be set beside the model:

| temperature | VOUT, model / study (V) | efficiency, model / study (%) | t90, model / study (us) |
|---|---|---|---|
| −20 °C | 1.165 / 1.253 | 55.5 / 57.8 | 15.1 / 19.7 |
| 85 °C | 1.237 / 1.210 | 45.1 / 38.0 | 14.3 / 14.8 |

The model's figures are from `ginkgo-pump solve designs/pump2.toml --corners tt --celsius -20` (and 85) on the tree of commit c6544a7, for the chosen variant g7. At 85 °C the model misses the efficiency by 7 points, because it does not carry the leakage of the inverters on VB.

## Limits

The following are not modelled: reversion during the phase overlap other than the lost conduction time, the timing of the booster clocks and the pre-drivers against the phases, the pre-drivers' own leak from VB, the booster nodes' own precharge through their 1 um NMOS, the junction clamps on flying nodes kicked below their wells, the well junctions under the boosted NMOS, and the kit's mismatch. At ss the modelled start-up is faster than ngspice's at every case whose pump holds its output, and `doc/accuracy.md` lists each case with its error. With a 10 MHz clock at ss both the model and ngspice find the pump collapsed.
