# Start-up study of pump2

The first cut of `pump2` settled well but started slowly, because every switch of a cross-coupled stage sees only one clock amplitude (0.45 V) of gate drive and the flying capacitors start empty. This study compares ways of starting faster with the project's own sign-off benches on the `pump2` schematic, fed from the photodiode source and loaded with 2 uA and 100 pF. Its first round gave the NMOS switches a boosted gate (variant d15). Its second round took the clock path out of weak inversion and chose variant g7, which `designs/pump2.toml` and `ginkgo_pump/data/topology.toml` now describe.

## The chosen design

Each NMOS switch takes its gate from a booster node (GA or GB) instead of the other flying node. A 6 um by 6 um MIM unit kicks the booster node with a clock of 0 V to VB, and a cross-coupled pair of 1 um NMOS precharges it to the stage input, so the switch sees about 0.9 V of gate drive in place of 0.45 V. VB (about 2 x VIN) comes from a small cross-coupled doubler with a MIM reservoir. The PMOS switches are unchanged. Each flying capacitor is two by two MIM units of 28 um, 1.25 times the capacitance of d15.

The clock path runs from VIN, and its slow parts run from VB. The minimum inverter at CLK drives a taper of two inverters, which drives both phase chains. The doubler's plates (DA, DB) are driven by inverters of their own, and the middle inverters take those plates as their inputs. Each plate driver (the last inverter of a chain) has its PMOS gate on the VIN-level middle output (A1 or B1) and its NMOS gate on a pre-driver on VB (AN or BN). A pre-driver is an inverter on VB whose input is a doubler node, so its output swings 0 V to VB and the plate driver's NMOS sees about 0.75 V of gate drive in place of 0.45 V. At ss that carries about 17 times the current of the gate-tied NMOS it replaces (`doc/runs/plate_nmos_drive.sp`), so the plate drivers' NMOS are 6 um wide in place of 60 um. Because the pre-drivers follow the doubler plates one inverter later, each plate driver's NMOS turns off before its PMOS turns on and turns on after its PMOS has turned off. The booster clocks QA and QB come from two more inverters on VB with doubler-node inputs.

Every inverter on VB has its bodies on its sources, and its NMOS is narrow (1 um for the booster clocks, 0.42 um for the pre-drivers), because its input rests near VIN through the half period in which its PMOS pulls up. The doubler's NMOS bodies are on their sources (VIN), and each side has two MIM units of 25 um.

| net | cell | what it is |
|---|---|---|
| GA, GB | stage | booster nodes, the gates of MN2 and MN1 |
| BA, BB | stage (ports) | booster clocks, 0 V to VB, in phase with CKA and CKB |
| VB | pump2 | doubler output, with a 10 um by 10 um MIM reservoir |
| QA, QB | pump2 | booster clocks; stage 1 takes BA = QA, stage 2 takes BA = QB |
| DN1, DN2 | pump2 | doubler flying nodes, the inputs of the inverters on VB |
| DA, DB | pump2 | the doubler's plates, also the inputs of the middle inverters |
| A1, B1 | pump2 | middle outputs, the gates of the plate drivers' PMOS |
| AN, BN | pump2 | pre-driver outputs on VB, the gates of the plate drivers' NMOS |

Every figure of the study comes from a design file in `doc/startup_study/`, a short file that names a `base` and changes a few keys. `make study-NAME` runs `doc/startup_study/run.sh NAME`, which writes the variant's netlists and benches into `build/study/NAME` and runs `signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0` on them. The figures are the benches' own printed values, collected in `build/study/NAME/sim.txt`. t90 is measured to 90 % of the settled VOUT of the same corner. The reverse current is the worst of the three corners. The stage area is that of the stage cell as `ginkgo_pump.layout.plan` places it, which is what Magic draws. The layout generator does not plan the clock path yet, so the second round gives its area as the MIM of the doubler and its reservoir.

## First round: gate boosters (variants a to e)

Every row of this round was made by `make -j4 study` at commit a92ad69, with the benches of that commit. The clock buffers, the doubler and the bypass were not drawn.

| variant | change | t90 tt / ss / ff (us) | VOUT tt / ss / ff (V) | efficiency tt (%) | ripple, worst (mV) | reverse current, worst (nA) | stage area (um2) |
|---|---|---|---|---|---|---|---|
| a_first_cut | first cut as it stood | 53.3 / none (0.829 V of 0.880 V in 150 us) / 35.4 | 1.163 / 0.978 / 1.188 | 48.3 | 1.4 | 4,614 | 7,230 |
| b_wide | twice the switch fingers, 30 um capacitor units, three fingers in the last buffers | 30.7 / 73.8 / 21.3 | 1.182 / 1.098 / 1.190 | 37.8 | 3.2 | 8,131 | 10,178 |
| c_phases | gate boosters kicked by the bottom-plate phases | 38.5 / none (no settled window) / 20.8 | 1.025 / none / 1.124 | 47.9 | 1.9 | 0.120 | not drawn (the generator refuses a booster plate on a phase net) |
| e_bypass | a PMOS from VIN to V1 gated by VOUT, on only while VOUT is low | 52.7 / none (0.848 V of 0.882 V in 150 us) / 35.8 | 1.166 / 0.979 / 1.190 | 48.6 | 1.4 | 4,614 | 7,230 |
| d_doubler | gate boosters kicked by a clock of 0 V to VB from an on-block doubler | 25.6 / 97.5 / 15.6 | 1.218 / 0.854 / 1.220 | 57.1 | 2.3 | 0.013 | 7,443 |
| de_doubler_bypass | d with e's bypass | 24.6 / 91.1 / 15.1 | 1.217 / 0.854 / 1.220 | 57.1 | 2.3 | 0.014 | 7,443 |
| d2_doubler_wide | d with PMOS switches twice as wide | 24.1 / 80.3 / 14.7 | 1.211 / 0.870 / 1.209 | 54.4 | 2.2 | 0.013 | 7,585 |
| d3_doubler_strong | d2 with a stronger doubler and booster inverters | 21.2 / 83.3 / 14.1 | 1.214 / 0.953 / 1.209 | 52.7 | 2.3 | 0.013 | 7,585 |
| d4_doubler_large | d3 with 30 um capacitor units and 8 um boosted NMOS | 21.7 / 88.9 / 12.7 | 1.235 / 0.865 / 1.236 | 52.5 | 2.2 | 0.025 | 10,261 |
| d5_doubler_narrow | d2 with 1 um booster NMOS | 20.5 / 69.0 / 13.7 | 1.214 / 1.083 / 1.208 | 52.9 | 2.3 | 0.013 | 7,585 |
| d6_doubler_narrow_strong | d5 with d3's doubler and booster inverters | 20.0 / 67.8 / 13.5 | 1.215 / 1.099 / 1.207 | 51.6 | 2.4 | 0.013 | 7,585 |
| d7_doubler_narrow_large | d6 with 30 um capacitor units and a 20 um reservoir | 19.3 / 69.7 / 12.0 | 1.239 / 1.113 / 1.236 | 52.5 | 2.3 | 0.013 | 10,261 |
| d8_doubler_own_drive | d6 with the doubler's plates on inverters of their own | 20.3 / 57.4 / 13.8 | 1.220 / 1.071 / 1.213 | 51.4 | 2.6 | 0.013 | 7,585 |
| d9_doubler_own_drive_wide | d8 with PMOS switches 1.5 times as wide | 19.3 / 53.8 / 13.2 | 1.212 / 1.083 / 1.200 | 49.8 | 2.5 | 0.013 | 7,728 |
| d10_doubler_own_drive_large | d8 with 30 um capacitor units | 19.1 / 57.5 / 11.8 | 1.242 / 1.085 / 1.241 | 52.4 | 2.5 | 0.013 | 10,261 |
| d11_doubler_taper | d8 with a taper after the CLK inverter and three fingers in the last buffers | 17.7 / 45.1 / 13.0 | 1.224 / 1.110 / 1.212 | 48.4 | 2.3 | 0.013 | 7,585 |
| d12_doubler_taper_strong | d11 with four fingers in the last buffers and wider middle buffers | 17.2 / 50.0 / 12.8 | 1.220 / 1.059 / 1.206 | 44.4 | 2.7 | 0.013 | 7,585 |
| d13_doubler_balanced | d11 with buffer NMOS twice as wide | 15.8 / 31.7 / 12.2 | 1.212 / 1.162 / 1.194 | 39.2 | 2.9 | 0.013 | 7,585 |
| d14_doubler_balanced_wide | d13 with PMOS switches 1.5 times as wide | 14.7 / 28.5 / 11.7 | 1.201 / 1.163 / 1.183 | 37.6 | 3.2 | 0.013 | 7,728 |
| d15_doubler_taper_ratioed | d11 with buffer PMOS ahead of the last inverters half as wide (chosen in the first round) | 17.6 / 41.6 / 12.9 | 1.225 / 1.145 / 1.211 | 49.3 | 2.3 | 0.013 | 7,585 |
| d16_doubler_taper_ratioed_last | d15 with the last buffers' PMOS at 14 um | 17.9 / 42.6 / 13.0 | 1.224 / 1.138 / 1.212 | 50.2 | 2.5 | 0.013 | 7,585 |

Every d variant starts the steady bench at 0.7 of the ideal state, because it settles near 0.8 of the ideal VOUT at ss. At ss the VOUT of d, d+e, d2 and d4 lies between the printed value and 0.945 V. The first start, at 0.945 V, fell, and the second, 10 % lower, passed the 0.5 mV/us drift limit while still rising.

### What the first round showed

Wider switches and larger capacitors (b) buy start-up with efficiency, and stop well short of 20 us at tt after the efficiency has fallen below 45 %. The bypass (e) changes nothing that matters, because the first microseconds are not where the time goes. Boosters kicked by the VIN-level phases (c) do not raise the gate drive above one clock amplitude, and their gate-tied bodies leave the pump without a settled state at ss. Raising the NMOS gate drive to about 0.9 V (d) is what works. It halves t90 at tt and ff, raises the efficiency, and cuts the reverse current with the clock stopped from microamperes to picoamperes, because the boosted NMOS bodies no longer follow a flying node.

Within the d family, the steps that mattered at ss were the narrow booster NMOS (d5), whose gates load the other booster node, the doubler's own plate drivers (d8), the taper after the CLK inverter (d11), and evenly ratioed buffers (d13, d15). Exploratory runs with an ideal 0.45 V at VIN (not kept) located the limit. With ideal non-overlapping phases in place of the buffers, the d6 stage reached 1.0 V at ss in about 15 us. With the buffers alone supplied at 0.435 V, the lowest VIN the source gave during start-up, the same pump took 2.5 times as long as at 0.45 V, while supplying the stages alone at 0.435 V changed little. At ss the buffers run deep in weak inversion, so their delays, and the unevenness of the phases, grow steeply as VIN sags.

### Where the first round stopped

No variant meets t90 at ss with the efficiency that the specification asks at tt. d15 took 41.6 us. The variants that start faster at ss do it with wider buffer NMOS, and lose the efficiency row: d13 takes 31.7 us at 39.2 % and d14 28.5 us at 37.6 %. Recorded attempts within the doubler family (d2 to d16, thirteen of them) moved t90 at ss from 97.5 us to 41.6 us at an efficiency of at least 47 %. A PMOS booster referred to the stage output was also tried in exploratory runs (not kept) and made start-up at ss slower, because its precharge level, the stage output, is near 0 V at the start. The second round below took that up.

d15 met the first round's aims at tt and ff on the schematic (17.6 us and 12.9 us against 18 us, 49.3 % against 47 %) and keeps VOUT at ss at 1.145 V, above 0.95 V. Its 20 mismatch runs at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 20`, commit 1820cab) gave efficiencies from 48.07 % to 49.72 %.

### d15 after extraction of the stage

The stage cell of d15 is laid out (7,585 um2) and clean in DRC and LVS under `signoff run`, but `pump2` is not, so the sign-off benches still run on the schematic. As a first look at the cost of extraction, the benches were run by hand at commit 8cdd476 on the `pump2` schematic with its stage replaced by the stage's RC extraction (`signoff extract signoff/pump2.toml stage`, then `signoff sim signoff/pump2.toml steady startup --schematic --corner tt,ss,ff --samples 0 -D build=build/ext` with that netlist in `build/ext/netlist`). This is not a sign-off run.

| corner | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) |
|---|---|---|---|---|
| tt | 1.219 | 46.1 | 17.8 | 2.0 |
| ss | 0.978 | 38.0 | 55.3 | 3.2 |
| ff | 1.209 | 40.7 | 12.7 | 2.5 |

The stage's wiring adds about 260 fF to each flying node and 276 fF to each bottom plate. The efficiency at tt falls by 3.2 points to 46.1 %, which still meets the specification's 45 % but not this study's 47 %, and VOUT at ss falls to 0.978 V. The buffers, the doubler and their wiring are not in these figures.

## Second round: the clock path out of weak inversion (variants f to k)

At ss the first round's clock path, not its stage, set the start-up time (ginkgo-pump architecture, section "Start-up after the study", gives the probes that showed it). Its inverters switch in weak inversion at about 0.43 V, so a few tens of millivolts of VIN sag cost microseconds, and wider inverters draw more, sag VIN further and lose efficiency at tt. The plate drivers' NMOS are the weakest part: a gate-tied NMOS at 0.44 V carries 4.8 uA per 10 um at ss, against 83 uA with its gate at 0.70 V and its body on its source (`doc/runs/plate_nmos_drive.sp`). The second round therefore drives the plate drivers' NMOS from VB (variants f and g), tries a start-up drive mode (variants h), adds flying capacitance once the clock path keeps up (g and h), and tries to mend the start at ss and -20 °C (variants k).

Every row below was made by `make study-NAME` on the tree of commit c6544a7, with the benches that print VB. The clock path and stage powers are at tt, from `doc/startup_study/power.py`, which runs the variant's steady bench with stage 1's input, the plate pins and the plate drivers' supply fed through 0 V sources. The stages draw what their input and plate pins carry. The clock path is VIN's power less stage 1's input and the plate drivers' supply, so it holds the other buffers, the doubler, the pre-drivers and any start-up mode. VB is the lowest value over the steady window at the worst corner, and "VB to 1.8 x VIN" is when VB first reaches 1.8 x VIN in the startup bench.

| variant | change | t90 tt / ss / ff (us) | VOUT tt / ss / ff (V) | efficiency tt (%) | ripple, worst (mV) | reverse current, worst (nA) | VB lowest (V) | VB to 1.8 x VIN, tt / ss / ff (us) | stage area (um2) | doubler MIM (um2) | clock path / stages at tt (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| d15_doubler_taper_ratioed | first round's choice, for reference (commit a92ad69, older benches) | 17.6 / 41.6 / 12.9 | 1.225 / 1.145 / 1.211 | 49.3 | 2.3 | 0.013 | not printed | not printed | 7,585 | 900 | no figure (the power deck did not converge) |
| f1_vb_plate_gates | d15 with the plate drivers' NMOS gates on pre-drivers on VB, 8 um NMOS fingers, doubler NMOS bodies on their sources | 21.1 / 129.1 / 15.7 | 1.172 / 0.888 / 1.198 | 47.5 | 2.4 | 0.013 | 0.485 | never | 7,585 | 900 | not run |
| f2_vb_split | f1 with every inverter on VB as a two-input level shifter | none (no settled window) / none / 7.7 | none / none / 0.776 | none | 2.7 | 0.013 | 0.464 | never | 7,585 | 900 | not run |
| f3_vb_early | f2 with the doubler driven one inverter earlier | 20.5 / none (no settled window) / 15.8 | 1.044 / none / 1.100 | 30.7 | 5.8 | 0.013 | 0.445 | never | 7,585 | 900 | not run |
| f4_vb_narrow | f1 with 2 um NMOS fingers, small pre-drivers, a doubler of twice the capacitance and switch width | 17.2 / 40.9 / 13.0 | 1.218 / 1.159 / 1.209 | 48.4 | 2.5 | 0.013 | 0.679 | never | 7,585 | 1,700 | 1.40 / 2.65 |
| f5_vb_timed | f4 with the middle inverters fed from the doubler plates | 16.5 / 34.5 / 12.5 | 1.224 / 1.185 / 1.205 | 53.9 | 2.9 | 0.013 | 0.686 | never | 7,585 | 1,700 | 1.41 / 2.66 |
| f6_vb_strong | f5 with 6 um pre-driver PMOS and four doubler units a side | 16.3 / 32.3 / 12.4 | 1.220 / 1.192 / 1.202 | 52.0 | 3.1 | 0.013 | 0.702 | 1.9 / never / 1.3 | 7,585 | 3,300 | 1.51 / 2.70 |
| g1_vb_flying | f6 with 1.5 times the flying capacitance (three by two 25 um units) | 13.1 / 29.5 / 9.7 | 1.248 / 1.214 / 1.238 | 52.5 | 3.1 | 0.013 | 0.701 | 2.1 / never / 1.3 | 10,711 | 3,300 | 1.50 / 2.74 |
| g2_vb_flying_wide | g1 with PMOS switches 1.5 times as wide | 12.1 / 26.6 / 9.3 | 1.240 / 1.218 / 1.228 | 49.9 | 3.7 | 0.013 | 0.701 | 2.1 / never / 1.3 | 10,854 | 3,300 | 1.49 / 2.77 |
| g3_vb_flying_small_doubler | g1 with two doubler units a side | 13.4 / 31.4 / 9.7 | 1.247 / 1.204 / 1.232 | 53.8 | 3.3 | 0.013 | 0.676 | never | 10,711 | 1,700 | 1.41 / 2.74 |
| g4_vb_flying_boosted_doubler | g3 with the doubler NMOS gates on booster nodes of their own | 13.4 / 34.8 / 10.0 | 1.209 / 1.167 / 1.219 | 41.4 | 5.4 | 0.013 | 0.666 | 1.7 / never / 2.8 | 10,711 | 1,700 | not run |
| g5_vb_low_leak | g3 with 1 um NMOS in the booster-clock inverters and 0.42 um in the pre-drivers | 13.0 / 28.5 / 9.8 | 1.249 / 1.216 / 1.238 | 53.8 | 3.0 | 0.013 | 0.704 | 1.7 / never / 1.3 | 10,711 | 1,700 | 1.34 / 2.76 |
| g6_vb_large_doubler | g5 with 25 um doubler units | 12.9 / 27.6 / 9.7 | 1.250 / 1.220 / 1.240 | 53.7 | 2.8 | 0.013 | 0.721 | 1.5 / never / 1.1 | 10,711 | 2,600 | 1.37 / 2.76 |
| g7_vb_flying_28 | g6 with two by two 28 um flying units, 1.25 times d15's capacitance (chosen) | 14.1 / 28.6 / 10.8 | 1.238 / 1.212 / 1.227 | 53.4 | 3.0 | 0.013 | 0.721 | 1.5 / never / 1.1 | 9,143 | 2,600 | 1.37 / 2.75 |
| g8_vb_flying_30 | g7 with 30 um units, 1.44 times d15's capacitance | 13.2 / 27.8 / 10.0 | 1.247 / 1.218 / 1.237 | 53.6 | 2.9 | 0.013 | 0.721 | 1.5 / never / 1.1 | 10,261 | 2,600 | 1.37 / 2.76 |
| h1_startup_mode | d15, doubler NMOS bodies on their sources, and a start-up drive mode | 18.5 / 45.3 / 13.3 | 1.221 / 1.173 / 1.207 | 49.0 | 2.6 | 42.2 | 0.652 | never | 7,585 | 900 | 1.61 / 2.85 |
| h2_startup_mode_flying | h1 with g2's flying capacitors and PMOS switches | 15.2 / 39.7 / 10.3 | 1.240 / 1.194 / 1.229 | 47.7 | 2.4 | 42.2 | 0.649 | never | 10,854 | 900 | 1.60 / 2.95 |
| h3_vb_flying_startup_mode | g2 with h1's start-up drive mode | 13.1 / 34.2 / 9.5 | 1.241 / 1.214 / 1.224 | 48.6 | 3.5 | 42.2 | 0.699 | 2.1 / never / 1.3 | 10,854 | 3,300 | 1.53 / 2.75 |

### Plate drivers' NMOS on VB

Driving the plate drivers' NMOS from VB works only when three things hold together, and the f attempts found them one at a time. The pre-drivers load VB, so with d15's doubler VB collapsed to 0.48 V and start-up at ss took 129 us (f1). A two-input level shifter, PMOS gate on a doubler node and NMOS gate on the plate under it, draws no current from VB at rest, but its NMOS pulls down with VIN of drive only, too weakly for the booster capacitors. The pump found no steady state at tt and ss (f2), and none at ss with the doubler driven earlier (f3). Narrow plate-driver NMOS and a larger doubler gave back the efficiency but not the start-up (f4), because a pre-driver's input, a doubler node, follows its plate, which switches one inverter after the middle inverter's input, so the plate driver's PMOS can turn on before its NMOS has turned off. Feeding the middle inverters from the doubler plates puts both gates of each plate driver on one timing, so the NMOS turns off first and turns on last. That step alone raised the efficiency at tt from 48.4 % to 53.9 % and shortened t90 at ss from 40.9 us to 34.5 us (f5).

From there the limit was VB itself. The booster-clock inverters and the pre-drivers take a doubler node as input, which rests near VIN while their PMOS pull up, so their NMOS leak from VB for half of each period. Narrowing those NMOS (g5) and using 25 um doubler units (g6) raised VB's lowest value from 0.676 V to 0.721 V, and VB now reaches 1.8 x VIN within 1.5 us at tt and 1.1 us at ff. At ss it peaks at about 0.78 V, just under 1.8 x VIN. A doubler whose NMOS gates are boosted as the switches' are (g4) drew more than it gave and lost 12 points at tt.

### More flying capacitance

Once the clock path keeps up, more flying capacitance draws more current from the source during start-up and shortens t90. 1.5 times the capacitance (g1) moved t90 at ss from 32.3 us to 29.5 us, and 1.5 times wider PMOS switches on top (g2) to 26.6 us, but at 49.9 % at tt. The flying capacitors set the stage's area, so the capacitance was traded against area: three by two 25 um units (g6) give 27.6 us in 10,711 um2 a stage, two by two 30 um units (g8) 27.8 us in 10,261 um2, and two by two 28 um units (g7) 28.6 us in 9,143 um2.

### Start-up drive mode

The mode adds a second plate driver on each phase, as strong as the last inverter's NMOS, whose gates a NAND and a NOR hold off unless SU is high. Three equal diode-connected PMOS divide VOUT, so VQ is VOUT / 3, and a Schmitt trigger on VIN turns SU off when VQ passes its upper switching point and back on below its lower one. Its trip therefore follows VIN, as design review R19 asks. From all nodes at 0 V the mode starts on, with no `.ic` on its control, and the steady bench counts a window only while SU stays below VIN / 2. With VIN at 0.45 V the trigger's switching points give these VOUT levels (`doc/runs/startup_trigger.sp`, with the corner and temperature set by hand):

| corner | mode off, -20 / 27 / 85 °C (V) | mode on again, -20 / 27 / 85 °C (V) |
|---|---|---|
| tt | 0.91 / 0.90 / 0.89 | 0.68 / 0.72 / 0.76 |
| ss | 0.81 / 0.81 / 0.80 | 0.58 / 0.61 / 0.65 |
| ff | 0.98 / 0.97 / 0.94 | 0.79 / 0.82 / 0.85 |

Every trip lies below the settled VOUT of its corner, and the steady bench saw the mode off at tt, ss and ff in every h variant. The mode did not help, though. Its gates and extra drivers run from VIN in weak inversion like the buffers they join, and at ss they made start-up slower (h1 45.3 us against d15's 41.6 us, h3 34.2 us against g2's 26.6 us). It cost 0.2 and 1.3 points at tt, and its divider draws up to 42 nA from VOUT at ff with the clock stopped. It was not chosen, so its trip was not run over mismatch.

### The start at ss and -20 °C

At ss and -20 °C the chosen g7 does not hold its output, as d15 did not: from the steady bench's first start at 0.945 V the first window's mean is 0.899 V and the second's 0.826 V, and every later start falls too (`signoff/crossings.toml`, the command in its header). VB is the reason. The doubler's NMOS see only VB - VIN of gate drive, and so do the PMOS of the inverters on VB, which is below their threshold at ss and -20 °C, so VB sags and the booster clocks and pre-drivers swing too little. With VB held at 2 x VIN by an ideal source (`doc/runs/ideal_vb.sh`), the pump holds its output there, at 0.914 V and 46.9 % (steady bench, second start), and starts from 0 V in 60.5 us. Four attempts to make VB hold there were made, each at ss and -20 °C with `bash doc/startup_study/run.sh NAME 2 cold`:

| variant | change to g7 | outcome at ss and -20 °C |
|---|---|---|
| k1_cold_doubler_gate_body | doubler NMOS bodies on their gates | falls from every start, 0.901 V to 0.822 V over the first start's first two windows |
| k2_cold_boost_chain | a small inverter on VB ahead of each booster-clock inverter and pre-driver | falls from every start, 0.902 V to 0.817 V |
| k3_cold_booster_gate_body | booster precharge NMOS bodies on their gates | falls from every start, 0.900 V to 0.824 V |
| k4_cold_split_chain | two-input level shifters ahead of the inverters on VB | falls from every start, 0.906 V to 0.827 V |

None of them holds the output, so the crossing stays in `signoff/pending` with its figure. A doubler that keeps VB near 2 x VIN at ss and -20 °C without loading VIN at tt is the next step.

## The choice, with the extracted stage

The candidates nearest the aims (g3, g7 and g8) were judged with the stage's RC extraction in the `pump2` schematic and by the worst of the 20 mismatch runs at tt, because extraction costs several points of efficiency at tt and the mismatch runs spread more than a point. `doc/startup_study/extracted.sh NAME` draws the variant's stage, extracts it with `signoff extract`, puts it in place of the schematic stage in the `pump2` netlist and runs the steady, startup and leak benches at tt, ss and ff, then the steady bench's 20 mismatch runs at tt. These are study runs, not sign-off runs, on the tree of commit c6544a7.

| variant | corner | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | VB lowest (V) | VB to 1.8 x VIN (us) |
|---|---|---|---|---|---|---|---|
| g3_vb_flying_small_doubler | tt | 1.236 | 48.4 | 14.2 | 3.0 | 0.683 | never (peak 0.759 V) |
| g3_vb_flying_small_doubler | ss | 1.138 | 48.3 | 38.6 | 2.2 | 0.637 | never (peak 0.707 V) |
| g3_vb_flying_small_doubler | ff | 1.225 | 40.7 | 10.0 | 4.2 | 0.665 | never (peak 0.755 V) |
| g7_vb_flying_28 (chosen) | tt | 1.231 | 48.7 | 14.1 | 3.2 | 0.728 | 1.93 |
| g7_vb_flying_28 (chosen) | ss | 1.179 | 50.3 | 33.2 | 2.0 | 0.683 | never (peak 0.748 V) |
| g7_vb_flying_28 (chosen) | ff | 1.210 | 39.8 | 10.2 | 4.2 | 0.709 | 1.24 |
| g8_vb_flying_30 | tt | 1.238 | 48.5 | 13.3 | 3.1 | 0.727 | 1.93 |
| g8_vb_flying_30 | ss | 1.184 | 50.1 | 32.8 | 1.9 | 0.683 | never (peak 0.746 V) |
| g8_vb_flying_30 | ff | 1.221 | 39.8 | 9.5 | 4.1 | 0.709 | 1.24 |

| variant | worst of 20 mismatch runs at tt (%) | range of the 20 runs (%) |
|---|---|---|
| g3_vb_flying_small_doubler | 46.33 | 46.33 to 49.55 |
| g7_vb_flying_28 (chosen) | 46.35 | 46.35 to 49.67 |
| g8_vb_flying_30 | 46.43 | 46.43 to 49.59 |

The study's aims, tighter than the specification to leave room for the rest of the layout, are t90 of at most 18 us at tt, ss and ff, VOUT of at least 0.95 V at ss, and an efficiency of at least 46.5 % at tt and 45.5 % in the worst mismatch run. g7 meets every aim but t90 at ss, where it takes 33.2 us with the extracted stage. No variant of either round meets t90 at ss, so no variant is the least area that meets every aim. g7 was chosen as the smallest stage within about 1 us of the best t90 at ss of the g family with the efficiency aims met. g8, with 12 % more stage area, starts 0.4 us sooner at ss with the extracted stage and is otherwise within 0.2 points of it. The choice keeps room, because the whole layout still has to fit the buffers, the doubler and the wiring within 25,000 um2. Its two stages take 18,285 um2, and the doubler and reservoir hold 2,600 um2 of MIM, so 4,115 um2 are left for the clock path's transistors and the wiring.

The pump must also hold its output at ss with a 10 MHz clock and with a 5 uA load. With a 5 uA load at ss (the accuracy case heavy_load) VOUT holds at 0.886 V, where d15 held only 0.497 V. The 5 uA figure lies below 0.9 V, which the specification asks at 2 uA only. With a 10 MHz clock at ss (fast_clock) the pump collapses, as d15 did. The steady bench's rule passed a window at 0.879 V, but VOUT fell in every one of the accuracy deck's 196 further windows, to 0.160 V, and the model finds the pump collapsed there too (`doc/accuracy.md`). That aim is not met and stands in `signoff/pending`, and so does the steady rule's pass of a window that was still falling.

### Clock path power against the model

For g7 at tt the clock path draws 1.37 uW in ngspice (`doc/runs/clock_power`, written by `doc/startup_study/power.py`), and the plate drivers lose another 0.58 uW. The model's gate drive, buffer gates and crowbar lines, which cover the same parts, come to 1.28 uW (`ginkgo-pump solve designs/pump2.toml`: 0.38 uW, 0.90 uW and 0.001 uW). `tests/test_model.py::test_clock_path_power_against_ngspice` keeps the two within 0.7 to 1.4 times of each other. The first round's d15 drew 4.86 uW in the model's budget with 1.38 uW in its buffer gates alone. In g7 the buffer gates line falls to 0.90 uW, because the plate drivers' NMOS are a tenth as wide, and the gate drive line, which now also holds the pre-drivers on VB, is 0.38 uW.

### Start-up at ss is not met

t90 at ss stays above 20 us in every variant of both rounds. The best on the schematic is g2 at 26.6 us, which loses 3.5 points at tt, and the chosen g7 takes 28.6 us on the schematic and 33.2 us with the extracted stage. Two limits remain. Starting in 18 us takes about 11 uW, which the photodiode gives only near 0.42 V (ginkgo-pump architecture, section "Start-up after the study"), so the pump must pull VIN down while its switches still run near threshold at ss. And VB sags at ss, so the boosted NMOS and the plate drivers' NMOS see less than 2 x VIN: with VB held at 2 x VIN by an ideal source the same pump starts at ss in 25.1 us against 28.6 us (`doc/runs/ideal_vb.sh`). Recorded attempts in this round (f1 to h3, seventeen of them) moved t90 at ss from 41.6 us to between 26.6 us and 28.6 us at an efficiency of at least 49.9 %. The row stays in `signoff/pending` with the best figure.

## Temperature

The study run of g7 gives the specification's stretch rows at tt. At -20 °C VOUT is 1.253 V, the efficiency 57.8 % and t90 19.7 us. At 85 °C VOUT is 1.210 V, the efficiency 38.0 % and t90 14.8 us. The efficiency at 85 °C misses its row and stands in `signoff/pending`. t90 at -20 °C, which d15 missed at 25.1 us, is now met.

## Start from 0 V

The chosen design holds no state but its node voltages, and has no assist. A steady run from 0 V at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 0 --at start=0`, on the tree of commit c6544a7) read 1.2375 V and 53.57 % against 1.2382 V and 53.36 % from the preset start, within the 1 mV and 0.5 points that the second review's case 2 asks.

## Crossings

The steady and startup benches were run once on g7 at the crossings of the specification's ranges, with `signoff/crossings.toml` (its header gives the three commands, on the tree of commit c6544a7).

| crossing | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | outcome |
|---|---|---|---|---|---|
| ss, 27 °C, MIM and resistors low | 1.204 | 55.7 | 30.0 | 1.7 | startup missed, as at ss |
| ss, 27 °C, MIM and resistors high | 1.219 | 56.1 | 27.6 | 1.9 | startup missed, as at ss |
| ff, 27 °C, MIM and resistors low | 1.215 | 45.1 | 11.6 | 3.3 | met (efficiency binds at tt only) |
| ff, 27 °C, MIM and resistors high | 1.236 | 45.2 | 10.1 | 2.8 | met (efficiency binds at tt only) |
| ss, -20 °C | none | none | none | none | the pump does not hold its output, VOUT falls from every start |
| ff, 85 °C, VIN 0.40 V | 0.817 | 21.4 | 39.9 | 4.0 | VOUT and startup missed |

The start at ss and -20 °C is treated above, with its four attempts. At ff, 85 °C and a VIN of 0.40 V, g7 holds less than d15 did (0.817 V against 0.888 V). VB's lowest value there is 0.429 V, 1.15 x the lowest VIN, so the plate drivers' NMOS see little more than VIN of gate drive. Pulling every inverter on VB down through two NMOS in series (`doc/startup_study/g9_vb_stacked.toml`, run with the same crossing command) left VB at 0.443 V and VOUT at 0.811 V, so the leak of those inverters is not what holds VB down there. Both crossings, and the passives at ss, stand in `signoff/pending` with their figures.
