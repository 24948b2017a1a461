# Start-up study of pump2

The first cut of `pump2` settled well but started slowly, because every switch of a cross-coupled stage sees only one clock amplitude (0.45 V) of gate drive and the flying capacitors start empty. This study compares ways of starting faster with the project's own sign-off benches on the `pump2` schematic, fed from the photodiode source and loaded with 2 uA and 100 pF. It chose the stage and the clock buffers that `designs/pump2.toml` now describes (variant d15 below).

## The chosen design

Each NMOS switch takes its gate from a booster node (GA or GB) instead of the other flying node. A 6 um by 6 um MIM unit kicks the booster node with a clock of 0 V to VB, and a cross-coupled pair of 1 um NMOS precharges it to the stage input, so the switch sees about 0.9 V of gate drive in place of 0.45 V. VB (about 2 x VIN) comes from a small cross-coupled doubler with a MIM reservoir. Two inverters powered from VB turn the doubler's flying nodes into the booster clocks QA and QB. Their inputs swing from VIN to VB, so no level shifter is needed. The boosted NMOS switches keep their bodies on the stage input, because a gate-tied body would be forward-biased by the boosted gate. The PMOS switches are unchanged.

The clock buffers were changed too, because at ss they, and not the stage, set the start-up time. The minimum inverter at CLK now drives a taper of two inverters instead of both phase chains. The doubler's plates are driven by two inverters of their own beside the last phase inverters. Ahead of the last inverters the PMOS are half as wide as the NMOS, because at ss the buffers' NMOS pull down about twice as slowly as their PMOS pull up, and uneven phases overlap.

| net | cell | what it is |
|---|---|---|
| GA, GB | stage | booster nodes, the gates of MN2 and MN1 |
| BA, BB | stage (ports) | booster clocks, 0 V to VB, in phase with CKA and CKB |
| VB | pump2 | doubler output, with a 10 um by 10 um MIM reservoir |
| QA, QB | pump2 | booster clocks; stage 1 takes BA = QA, stage 2 takes BA = QB |
| DN1, DN2 | pump2 | doubler flying nodes, also the inputs of the booster-clock inverters |
| DA, DB | pump2 | the doubler's plates |

## Variants and figures

Every variant is a design file in `doc/startup_study/`, a short file that names a `base` and changes a few keys. Every row below was made by `make -j4 study` at commit a92ad69. For each variant it runs `doc/startup_study/run.sh NAME`, which writes the variant's netlists and benches into `build/study/NAME` and runs `signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0` on them. The figures are the benches' own printed values, collected in `build/study/NAME/sim.txt`. t90 is measured to 90 % of the settled VOUT of the same corner. The reverse current is the worst of the three corners. The stage area is that of the stage cell as `ginkgo_pump.layout.plan` places it, which is what Magic draws. The clock buffers, the doubler and the bypass are not drawn yet.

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
| d15_doubler_taper_ratioed | d11 with buffer PMOS ahead of the last inverters half as wide (chosen) | 17.6 / 41.6 / 12.9 | 1.225 / 1.145 / 1.211 | 49.3 | 2.3 | 0.013 | 7,585 |
| d16_doubler_taper_ratioed_last | d15 with the last buffers' PMOS at 14 um | 17.9 / 42.6 / 13.0 | 1.224 / 1.138 / 1.212 | 50.2 | 2.5 | 0.013 | 7,585 |

Every d variant starts the steady bench at 0.7 of the ideal state, because it settles near 0.8 of the ideal VOUT at ss. At ss the VOUT of d, d+e, d2 and d4 lies between the printed value and 0.945 V. The first start, at 0.945 V, fell, and the second, 10 % lower, passed the 0.5 mV/us drift limit while still rising.

## What the study shows

Wider switches and larger capacitors (b) buy start-up with efficiency, and stop well short of 20 us at tt after the efficiency has fallen below 45 %. The bypass (e) changes nothing that matters, because the first microseconds are not where the time goes. Boosters kicked by the VIN-level phases (c) do not raise the gate drive above one clock amplitude, and their gate-tied bodies leave the pump without a settled state at ss. Raising the NMOS gate drive to about 0.9 V (d) is what works. It halves t90 at tt and ff, raises the efficiency, and cuts the reverse current with the clock stopped from microamperes to picoamperes, because the boosted NMOS bodies no longer follow a flying node.

Within the d family, the steps that mattered at ss were the narrow booster NMOS (d5), whose gates load the other booster node, the doubler's own plate drivers (d8), the taper after the CLK inverter (d11), and evenly ratioed buffers (d13, d15). Exploratory runs with an ideal 0.45 V at VIN (not kept) located the limit. With ideal non-overlapping phases in place of the buffers, the d6 stage reached 1.0 V at ss in about 15 us. With the buffers alone supplied at 0.435 V, the lowest VIN the source gave during start-up, the same pump took 2.5 times as long as at 0.45 V, while supplying the stages alone at 0.435 V changed little. At ss the buffers run deep in weak inversion, so their delays, and the unevenness of the phases, grow steeply as VIN sags.

## Start-up at ss is not met

No variant meets t90 at ss with the efficiency that the specification asks at tt. The chosen d15 takes 41.6 us. The variants that start faster at ss do it with wider buffer NMOS, and lose the efficiency row: d13 takes 31.7 us at 39.2 % and d14 28.5 us at 37.6 %. Recorded attempts within the doubler family (d2 to d16, thirteen of them) moved t90 at ss from 97.5 us to 41.6 us at an efficiency of at least 47 %. A PMOS booster referred to the stage output was also tried in exploratory runs (not kept) and made start-up at ss slower, because its precharge level, the stage output, is near 0 V at the start. The row stays in `signoff/pending` with the best figure. The next step is a clock generator that keeps the phases even and fast at ss without the gate capacitance of d13's buffers.

The chosen d15 meets the study's aims at tt and ff on the schematic (17.6 us and 12.9 us against 18 us, 49.3 % against 47 %) and keeps VOUT at ss at 1.145 V, above 0.95 V. Its 20 mismatch runs at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 20`, commit 1820cab) gave efficiencies from 48.07 % to 49.72 %.

## After extraction of the stage

The stage cell of d15 is laid out (7,585 um2) and clean in DRC and LVS under `signoff run`, but `pump2` is not, so the sign-off benches still run on the schematic. As a first look at the cost of extraction, the benches were run by hand at commit 8cdd476 on the `pump2` schematic with its stage replaced by the stage's RC extraction (`signoff extract signoff/pump2.toml stage`, then `signoff sim signoff/pump2.toml steady startup --schematic --corner tt,ss,ff --samples 0 -D build=build/ext` with that netlist in `build/ext/netlist`). This is not a sign-off run.

| corner | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) |
|---|---|---|---|---|
| tt | 1.219 | 46.1 | 17.8 | 2.0 |
| ss | 0.978 | 38.0 | 55.3 | 3.2 |
| ff | 1.209 | 40.7 | 12.7 | 2.5 |

The stage's wiring adds about 260 fF to each flying node and 276 fF to each bottom plate. The efficiency at tt falls by 3.2 points to 46.1 %, which still meets the specification's 45 % but not this study's 47 %, and VOUT at ss falls to 0.978 V. The buffers, the doubler and their wiring are not in these figures.

## Temperature

The same runs give the specification's stretch rows for d15 at tt. At -20 C VOUT is 1.236 V, the efficiency 52.3 % and t90 25.1 us. At 85 C VOUT is 1.185 V, the efficiency 32.7 % and t90 17.1 us. The efficiency at 85 C and t90 at -20 C miss their rows and stand in `signoff/pending`.

## Start from 0 V

The chosen design holds no state but its node voltages, and has no assist. A steady run from 0 V at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 0 --at start=0`, commit 1820cab) read 1.2241 V and 49.31 % against 1.2248 V and 49.27 % from the preset start, within the 1 mV and 0.5 points that the second review's case 2 asks.

## Crossings

The steady and startup benches were run once on the chosen design at the crossings of the specification's ranges, with `signoff/crossings.toml` (its header gives the three commands, commit 1820cab).

| crossing | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | outcome |
|---|---|---|---|---|---|
| ss, 27 C, MIM and resistors low | 1.113 | 47.3 | 43.4 | 2.1 | startup missed, as at ss |
| ss, 27 C, MIM and resistors high | 1.166 | 49.2 | 40.2 | 2.0 | startup missed, as at ss |
| ff, 27 C, MIM and resistors low | 1.199 | 42.7 | 14.1 | 2.6 | met (efficiency binds at tt only) |
| ff, 27 C, MIM and resistors high | 1.220 | 42.4 | 11.9 | 2.6 | met (efficiency binds at tt only) |
| ss, -20 C | none | none | none | none | the pump does not hold its output, VOUT falls from every start |
| ff, 85 C, VIN 0.40 V | 0.888 | 22.6 | 27.4 | 4.0 | VOUT and startup missed |

At ss and -20 C the pump does not start, and the first cut failed there too. An exploratory run with an ideal VIN (not kept) shows why: the booster-clock inverters' PMOS see only VB - VIN, about 0.35 V, of gate drive, which is below their threshold at ss and -20 C, so QA and QB swing less than 0.25 V and the boosted NMOS never turn on. A PMOS latch across the two inverters made the clocks swing but loaded VB down to 0.5 V, and the pump still did not start. Neither this case nor the fast and hot case at low supply was mended, and each stands in `signoff/pending` with its figure (`crossing:ss-cold`, `crossing:ff-hot-low-supply`, `crossing:ss-passives`).
