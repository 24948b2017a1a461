# pump2 after extraction: start-up and the ss corner

This report follows the start-up of `pump2` on the RC extraction of the whole block with its well junctions. It gives the start-up timeline, the shortest start-up that the photodiode allows, the levers tried and why the block still fails at ss. Every figure of an attempt comes from `signoff sim signoff/pump2.toml steady startup --samples 0 --corner X` on that attempt's extraction, and the mismatch runs from `signoff sim signoff/pump2.toml steady --corner tt --samples 20`. Probe decks are under `doc/runs/` and are named where their figures appear. Unless a section names another, the probes ran on the chosen block's extraction at commit 1f65278, made by `make netlist layout && signoff extract -j 2 signoff/pump2.toml pump2` (for example `python3 doc/runs/timeline/run.py build/extracted/pump2.spice tt build/timeline/tt`).

## The chosen block

The chosen block is attempt 3 below (commit 1f65278): the clock chain's taper widened and the doubler's NMOS switches with their bodies on their gates. Its area is unchanged at 23,169 um2.

| figure | tt | ss | ff |
|---|---|---|---|
| VOUT (V) | 1.220 | collapsed, VOUT falls from every start to 0.663 V (VB 0.774 V) | 1.202 |
| efficiency (%) | 36.8, mismatch runs 35.7 (sample 20) to 37.5 | | 31.6 |
| t90 (us) | 16.9 | no start-up: from 0 V, VOUT stalls at 0.072 V | 10.9 |
| ripple (mV), benches' ideal 0 V to 0.45 V clock | 1.1 | | 3.6 |
| VB lowest (V) | 0.707 | | 0.689 |

The whole `signoff run` in CI on a clean clone of a843b1b gave 36.85 % and t90 of 16.89 us at tt, 31.59 % and 10.89 us at ff, 35.70 % to 37.48 % over the mismatch runs and collapsed at ss, with DRC, LVS and extraction clean and the open_top_plate_via fault caught. At tt and 85 °C the block gives 1.179 V, 28.5 %, 17.4 us and 2.9 mV of ripple with the same clock. At tt and -20 °C the steady bench and the startup bench's settling run find no settled window in 50 windows, so those rows have no value.

## Start-up timeline

`doc/runs/timeline/run.py NETLIST CORNER FOLDER` runs the committed startup bench on an extracted netlist. It saves the device currents out of VIN and writes the start-up transient. `ginkgo_pump.timeline` then prints the timeline: VIN's lowest value, VB's settled mean and when VB reaches 50 % and 90 % of it, when AN and BN reach 0.66 V, VOUT's 25 %, 50 %, 75 % and 90 % times, the booster nodes' levels and the power drawn from VIN window by window. The plate drivers' NMOS at ss carry half of their current at the designed 0.75 V of gate drive from 0.66 V (`doc/runs/timeline/plate_drive.sp`), so that level counts as a stated gate drive. The power splits into the clock path (its plate drivers included, and also given alone), stage 1's switches, and a rest that no device current on VIN explains. The rest stayed under 0.02 uW in every window of these runs.

On the chosen block's extraction at tt (27 °C):

| event | time (us) |
|---|---|
| VB at 50 % of its settled 0.763 V | 0.17 |
| BN and AN at 0.66 V | 0.78 and 0.82 |
| VB at 90 % | 0.92 |
| VOUT at 25 %, 50 %, 75 % and 90 % of its settled 1.221 V | 2.83, 5.73, 10.34, 16.93 |
| VIN at its lowest, 0.423 V | 11.29 |

| window (us) | drawn from VIN (uW) | clock path | of it plate drivers | stage 1 |
|---|---|---|---|---|
| 0 to 4 | 22.3 | 15.7 | 12.5 | 6.6 |
| 4 to 8 | 17.7 | 12.8 | 10.0 | 4.9 |
| 8 to 12 | 12.6 | 9.4 | 6.7 | 3.2 |
| 12 to 16 | 9.5 | 7.5 | 4.7 | 2.1 |
| 16 to 17.1 | 8.5 | 6.8 | 4.0 | 1.6 |

The clock path is up within 1 us. The microseconds go into VOUT's climb, and most of all into its last part: the step from 75 % to 90 % takes 6.6 us of 16.9 us. Over the climb the block draws 22 uW at first, more than the photodiode's maximum of 16.6 uW, so VIN sags, and then less and less as the flying capacitors' transfer narrows near the final VOUT. Three quarters of the input goes through the clock path, most of it through the plate drivers, which also carry the charge that kicks the flying capacitors. At ff the pattern is the same: the clock path is up at 0.65 us, and VOUT's last step takes 4.3 us of 10.9 us.

At ss the block has no start-up to time. With `collapsed` as a fourth argument the probe starts up toward the level that the settling run fell to (0.663 V). VB passes 90 % of its mean (0.738 V) at 2.05 us and AN reaches 0.66 V at 2.77 us, but BN peaks at 0.609 V and never does. Stage 1's booster nodes swing only from about 0.2 V to 0.5 V, stage 1 draws under 1 uW, and VOUT stalls at 0.072 V. The start-up converts 1.2 % of what VIN gives into the load and its capacitor.

## Shortest start-up the source allows

The photodiode gives at most 16.6 uW in steady state (its maximum power point, with the bench's 50 uA and the 0.45 V open-circuit voltage, the same at every corner at 27 °C). Its junction capacitance gives energy too, as VIN sags: the timeline measures it as the energy drawn from VIN beyond what the diode's DC law gives at each instant (`ginkgo_pump.timeline.released_energy`). If a fraction η of the source's power reaches VOUT, the 100 pF with the 2 uA load obey C V dV/dt = η P - I V, and VOUT rises from V0 to its target V in

t = F(V) - F(V0), with F(v) = C (-v / I - (η P / I^2) ln(1 - I v / (η P))).

V0 is 0 V, or, to count the released energy E at its best, the level to which η E would charge the 100 pF at once, sqrt(2 η E / C). The timeline measures η as the energy put into the 100 pF and the load up to t90 over the energy drawn from VIN (`startup_efficiency` and `shortest_rise`, both tested against hand calculations).

| run | η during start-up (%) | energy released (pJ) | target (V) | shortest t90 at η, 0 V start (us) | at η, with the released energy (us) | at η = 100 %, 0 V start (us) | t90 reached (us) |
|---|---|---|---|---|---|---|---|
| chosen block, tt | 33.0 | 99.6 | 1.099 | 15.3 | 7.7 | 4.0 | 16.9 |
| chosen block, ff | 33.2 | 114.9 | 1.084 | 14.7 | 5.8 | 3.9 | 10.9 |
| chosen block, ss, toward the collapsed level | 1.2 | 31.9 | 0.596 | none, 0.21 uW at VOUT cannot hold 2 uA at 0.60 V | none | 1.1 | stalled at 0.072 V |

The start-up at ff beat the figure from the source's steady power alone (10.9 us against 14.7 us), because the sagging VIN gave 115 pJ from the photodiode's capacitance, so that figure is not a bound. Counting the released energy, the bound at tt is 7.7 us against the 16.9 us reached. At ss the source is the same, so a block that converted as well as the chosen block does at tt (33 %) would be bounded at about 7.7 us to 15.3 us there, depending on how far it let VIN sag, under the 18 us aim in either case. At ss it is the clock path, not the source, that stops the block.

## Why the block fails at ss

`doc/runs/ss_whatif/run.py` copies the chosen block's extraction with a change, runs the steady bench's deck as one long transient at ss (from 70 % of the ideal node voltages, or from 0 V) and prints VOUT window by window. The bench's junctions stay those of the drawn block, so a widened transistor's wells do not grow with it.

| change (chosen block's extraction, ss) | VOUT at 20 us (V) | VOUT at 28 us (V) |
|---|---|---|
| none | 0.742 | 0.641, falling |
| every wiring capacitor taken out (`unwire:all`) | 1.173 | 1.192 |
| wiring between the clock path's own nets taken out, about 240 fF (`unwire:clock-between`) | 1.013 | 1.004 |
| wiring from the clock path's nets to VIN and VSS taken out (`unwire:clock-to-ground`) | 0.912 | 0.889, falling |
| wiring from the clock path's nets to the stages' nets taken out (`unwire:clock-to-other`) | 0.762 | 0.665, falling |
| every inverter but the first twice as wide (`scale:inverters-but-x0=2`) | 0.998 | 0.987, falling by 1.4 mV/us |
| every clock-path transistor but the first twice as wide, the doubler's switches too (`scale:clock-path-but-x0=2`) | 0.912 | 0.893, falling |
| the same at one and a half times (`scale:clock-path-but-x0=1.5`) | 0.883 | 0.855, falling |
| stage switches twice as wide and flying capacitors twice as large | 0.712 | 0.609, falling |
| booster capacitors four times as large (`booster-capacitors=4`) | 0.754 | 0.655, falling |

From 0 V (START 0) the block does not start as drawn (VOUT 5 mV at 28 us), nor with booster capacitors four times as large or with the booster NMOS bodies on their gates (`booster-body-gate`). With every clock-path transistor but the first twice as wide it rises slowly, to 0.556 V at 28 us, and without any wiring it reaches 0.955 V at 28 us.

The clock path's edges at ss are the problem. `doc/runs/ss_whatif/edges.py` prints each node's crossings in one period after 5.6 us from 85 % of the ideal node voltages. On the chosen block at tt the booster clock QA rises 1 ns before the phase PHB that it follows has fallen, and the two phases overlap by 5 ns. At ss QA rises 23 ns and QB 15 ns ahead of their phases, and the phases overlap by 27 ns, because the pre-drivers on VB (whose PMOS see VB less a doubler node's low level, about 0.35 V) and the plate drivers behind them are slow there. Each stage switch can then conduct back for part of each period, and VOUT falls. Without the wiring between the clock path's own nets the block holds its output. With every inverter but the first twice as wide it nearly does, but such a clock path does not fit the floorplan's rows under the doubler band (`pump2: the clock path's row reaches past the phase stubs at T1`), and one and a half times the width is not enough. Stronger stage switches, larger flying or booster capacitors, or a higher VB (below) leave the fall in place.

### VB's floor

Design review R24 asks for a floor of VB's lowest value at ss, from a sweep with an ideal VB, below which no change of the doubler may go. `doc/runs/vb_floor/run.py` holds VB at the reservoir's top plate by an ideal source and runs the committed benches at ss, on attempt 1's extraction.

| ideal VB (V) | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.90 |
|---|---|---|---|---|---|---|---|
| VOUT at ss (V) | collapsed, 0.627 | collapsed, 0.653 | collapsed, 0.686 | collapsed, 0.710 | collapsed, 0.691 | collapsed, 0.715 | no settled window, 0.895 V in the 50th window and falling by 1 to 2 mV/us |

No level holds VOUT at 0.95 V or above, so the sweep sets no floor. VB is not what the block lacks at ss. The doubler change of this issue (bodies on gates) raised VB's lowest value at tt from 0.647 V to 0.707 V and at ff from 0.663 V to 0.689 V.

## MOS capacitance

`doc/runs/moscap/run.py` sweeps a 5 um by 5 um `nfet_01v8_lvt` with its gate against its tied drain, source and body, by the AC current at 1 MHz and by the model's cgg, at tt and ss. The kit's card gives toxe = 4.148 nm for every bin, so the hand figure eps_ox / tox is 8.32 fF/um2. The MIM gives 2.0 fF/um2 (its model's area capacitance on W + 0.15 um by L + 0.15 um).

| gate bias (V) | tt, AC | tt, cgg | ss, AC | ss, cgg | hand Cox |
|---|---|---|---|---|---|
| 0 | 2.07 | 1.97 | 2.02 | 1.93 | 8.32 |
| 0.2 | 3.22 | 3.11 | 3.02 | 2.92 | 8.32 |
| 0.45 | 5.93 | 5.83 | 5.75 | 5.65 | 8.32 |
| 0.6 | 6.83 | 6.73 | 6.74 | 6.64 | 8.32 |
| 0.9 | 7.43 | 7.32 | 7.40 | 7.30 | 8.32 |
| 1.0 | 7.51 | 7.41 | 7.49 | 7.39 | 8.32 |

The two methods differ by about 0.10 fF/um2, the gate overlap that cgg leaves out. At 1.0 V the AC figure is 90 % of the hand Cox at both corners. A MOS capacitor at 2 x VIN holds 3.7 times the MIM's capacitance per um2, and 1 times at 0 V.

The `[sizing.moscap]` option (`doc/layout.md`, "MOS capacitors under stage 2's flying capacitors") draws one under each MIM unit of stage 2's flying capacitors, 17.9 pF per flying capacitor at 0.9 V beside 6.36 pF of MIM. It is attempt 2.

## Attempts

VB's lowest value is the steady bench's `vb_min_v`. Each attempt was judged on its own extraction.

| attempt | change | tt: VOUT (V), efficiency (%), t90 (us), VB lowest (V) | worst mismatch run at tt (%) | ss | ff: VOUT (V), efficiency (%), t90 (us), VB lowest (V) |
|---|---|---|---|---|---|
| baseline | the redrawn block of the clock-path issue, `signoff run` on bbd4dc2 (`doc/extracted_study.md`) | 1.213, 38.1, 18.9, 0.648 | 36.2 | collapsed, 0.572 V, VB 0.534 V | 1.203, 33.0, 11.5, 0.665 |
| 1 | the taper's PMOS as wide as its NMOS (1.2 um) and the branch inverter T2 at 4 um by 4 um (commit 7008ab3) | 1.212, 38.1, 19.5, 0.647 | 36.7 (sample 8) | collapsed, 0.654 V, VB 0.591 V | 1.202, 32.7, 11.4, 0.663 |
| 2 | 1, with MOS capacitors under stage 2's flying capacitors (`tests/cases/designs/pump2_moscap.toml`, commit 56b0336) | 1.210, 31.6, 24.5, 0.631 | 30.4 (sample 17) | collapsed, 0.667 V, VB 0.645 V | 1.212, 27.7, 12.8, 0.651 |
| 3, chosen | 1, with the doubler's NMOS bodies on their gates (commit 1f65278) | 1.220, 36.8, 16.9, 0.707 | 35.7 (sample 20) | collapsed, 0.663 V, VB 0.774 V | 1.202, 31.6, 10.9, 0.689 |

Attempt 1 made the chain swing at ss (A0 from -0.01 V to 0.46 V, where it rose only to 0.30 V before, `doc/runs/chain/swings.py`), which the baseline's collapse needed first. It cost nothing at tt. Attempt 2 lost 6.5 points of efficiency at tt and 5.0 us of start-up: the phases switch the MOS capacitors' deep n-wells (about 0.45 pF each) and carry the larger flying capacitance on their edges, while the flying capacitors were not what limited the start-up. Attempt 3 took 2.6 us off the start-up at tt and 0.5 us at ff for 1.3 points of efficiency, and brought t90 at tt and ff under the 18 us aim. Each attempt addressed one interval of the timeline: the chain's edges at ss (1), the charge that VOUT's last step needs (2) and VB's rise and strength (3). None of them lets the block hold its output or start at ss.

## What stays open

- VOUT at ss and t90 at ss. The block collapses and does not start at ss, after three recorded attempts and the what-ifs above. The lever that the what-ifs show, a clock path with twice the drive or with far less wiring between its own nets, needs a floorplan whose rows hold it (design review E3).
- Efficiency at tt (36.8 %) and in the worst mismatch run (35.7 %), against 47 % and 46 %. The attempts that sped up the start-up cost efficiency.
- The deep n-wells are counted twice in the extracted benches: Magic's extraction carries their area capacitance to the substrate, and the benches add their junctions too (`doc/layout.md`, "MOS capacitors under stage 2's flying capacitors").
- The model leaves the MOS capacitors out.
- The crossings of `signoff/crossings.toml` were not run again on this block.
