# Start-up study of pump2

The first cut of `pump2` settled well but started slowly, because every switch of a cross-coupled stage sees only one clock amplitude (0.45 V) of gate drive, and the flying capacitors start empty. This study compares ways of starting faster, using the project's own sign-off benches on the `pump2` schematic with the photodiode source, 2 uA and 100 pF. It chose the stage that `designs/pump2.toml` now describes, the doubler-boosted stage (variant d6 below).

## The chosen stage

Each NMOS switch takes its gate from a booster node (GA or GB) instead of the other flying node. A 6 um by 6 um MIM unit kicks the booster node with a clock of 0 V to VB, and a cross-coupled pair of 1 um NMOS precharges it to the stage input. The switch therefore sees about 0.9 V of gate drive in place of 0.45 V. The clock of 0 V to VB comes from a small cross-coupled doubler (VB is about 2 x VIN) and two inverters powered from VB, whose inputs are the doubler's own flying nodes, so their input swings from VIN to VB and no level shifter is needed. The inverters' NMOS keep their bodies on VSS, because a gate-tied body would conduct at the low input level. The boosted NMOS switches keep their bodies on the stage input (in isolated p-wells over deep n-well on the stage output), because a gate-tied body would be forward-biased by the boosted gate. The PMOS switches are unchanged.

| net | cell | what it is |
|---|---|---|
| GA, GB | stage | booster nodes, the gates of MN2 and MN1 |
| BA, BB | stage (ports) | booster clocks, 0 V to VB, in phase with CKA and CKB |
| VB | pump2 | doubler output, with a 10 um by 10 um MIM reservoir |
| QA, QB | pump2 | booster clocks; stage 1 takes BA = QA, stage 2 takes BA = QB |
| DN1, DN2 | pump2 | doubler flying nodes, also the inputs of the booster-clock inverters |

## Variants and figures

Every variant is a design file in `doc/startup_study/` (a short file that names a `base` and changes a few keys). Each row was made by `bash doc/startup_study/run.sh NAME` on the files of commit 486551f, which writes the variant's netlists and benches into `build/study/NAME` and runs `signoff sim signoff/pump2.toml steady startup leak --schematic --corner tt,ss,ff --samples 0` on them. The figures are the benches' own printed values, in `build/study/NAME/sim.txt`. t90 is measured to 90 % of the settled VOUT of the same corner. The reverse current is the worst of the three corners. The stage area is that of `ginkgo_pump.layout.plan` for the stage cell, which is the only laid-out cell (the clock buffers and the doubler are not drawn yet).

| variant | change | t90 tt / ss / ff (us) | VOUT tt / ss / ff (V) | efficiency tt (%) | ripple, worst (mV) | reverse current, worst (nA) | stage area (um2) |
|---|---|---|---|---|---|---|---|
| a_first_cut | first cut as it stood | 53.3 / none (0.829 V of 0.880 V in 150 us) / 35.4 | 1.163 / 0.978 / 1.188 | 48.3 | 1.4 | 4,614 | 7,230 |
| b_wide | switches 2 x wider, 30 um capacitor units, wider last buffers | 30.7 / 73.8 / 21.3 | 1.182 / 1.098 / 1.190 | 37.8 | 3.2 | 8,131 | 10,178 |
| c_phases | gate boosters kicked by the bottom-plate phases | 38.5 / none (no settled window) / 20.8 | 1.025 / none / 1.124 | 47.9 | 1.9 | 0.12 | not drawn |
| d_doubler | gate boosters kicked by a clock of 0 V to VB from an on-block doubler | 25.6 / 97.5 / 15.6 | 1.218 / 0.854 / 1.220 | 57.1 | 2.3 | 0.013 | STAGE_D |
| d2_doubler_wide | d with PMOS switches 2 x wider | 24.1 / 80.3 / 14.7 | 1.211 / 0.870 / 1.209 | 54.4 | 2.2 | 0.013 | STAGE_D2 |
| d3_doubler_strong | d2 with a stronger doubler and booster inverters | 21.2 / 83.3 / 14.1 | 1.214 / 0.953 / 1.209 | 52.7 | 2.3 | 0.013 | STAGE_D2 |
| d4_doubler_large | d3 with 30 um capacitor units and 8 um boosted NMOS | 21.7 / 88.9 / 12.7 | 1.235 / 0.865 / 1.236 | 52.5 | 2.2 | 0.025 | STAGE_D4 |
| d5_doubler_narrow | d2 with 1 um booster NMOS | 20.5 / 69.0 / 13.7 | 1.214 / 1.083 / 1.208 | 52.9 | 2.3 | 0.013 | STAGE_D5 |
| d6_doubler_narrow_strong (chosen) | d5 with d3's doubler and booster inverters | 20.0 / 67.8 / 13.5 | 1.215 / 1.099 / 1.207 | 51.6 | 2.4 | 0.013 | STAGE_D5 |
| d7_doubler_narrow_large | d6 with 30 um capacitor units and a 20 um reservoir | 19.3 / 69.7 / 12.0 | 1.239 / 1.113 / 1.236 | 52.5 | 2.3 | 0.013 | STAGE_D7 |
| e_bypass | first cut with a PMOS from VIN to V1 gated by VOUT, on only while VOUT is low | 52.7 / none (0.848 V of 0.882 V in 150 us) / 35.8 | 1.166 / 0.979 / 1.190 | 48.6 | 1.4 | 4,614 | 7,230 |
| de_doubler_bypass | d with e's bypass | 24.6 / 77.5 / 15.2 | 1.218 / 0.820 / 1.223 | 56.9 | 2.6 | 0.014 | STAGE_D |

Note that the steady VOUT at ss of d, d2, d3, d4 and d+e reads low. These runs started the steady bench above the pump's settled VOUT at ss, fell and restarted lower up to four times, and the last start passed the 0.5 mV/us drift limit while still rising. The later variants start at 0.7 of the ideal state and settle from below at every corner.

## What the study shows

Wider switches and larger capacitors (b) buy start-up with efficiency, and stop well short of 20 us at tt before efficiency falls under 45 %. The bypass (e) changes nothing that matters, because the first microseconds are not where the time goes. Boosters kicked by the VIN-level phases (c) do not raise the gate drive above one clock amplitude, and their DTMOS bodies leave the pump without a settled state at ss. Raising the NMOS gate drive to about 0.9 V (d) is what works. It halves t90 at tt and ff, raises the efficiency by 3 to 9 points, and cuts the reverse current with the clock stopped from microamperes to picoamperes, because the boosted NMOS bodies no longer follow a flying node. Within the d family, the narrow booster NMOS (d5) was the largest single step at ss. Exploratory runs with an ideal 0.45 V at VIN (not kept) showed start-up at ss slowing as the booster NMOS gate area grew, because their gates load the other booster node.

A steady run from 0 V at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 0 --at start=0`, on the chosen design at commit 486551f) read 1.2132 V and 51.69 % against 1.2151 V and 51.59 % from the preset start. The efficiency agrees within 0.5 points, but VOUT differs by 1.9 mV, more than the 1 mV the check allows. The chosen stage holds no state but its node voltages, so the difference comes from the bench, which accepts a window at 0.5 mV/us and so accepts the run from 0 V while it is still rising. The same check on d5 gave 0.3 mV and 0.32 points. The miss stands in `signoff/pending` as `review:steady-from-zero`.

The 20 mismatch runs of the chosen design at tt (`signoff sim signoff/pump2.toml steady --schematic --corner tt --samples 20`, commit 486551f) gave efficiencies from 49.1 % to 52.9 %.

## Crossings

The steady and startup benches were run once on the chosen design at the crossings of the specification's ranges, with `signoff/crossings.toml` (its header gives the three commands, commit 486551f).

| crossing | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | outcome |
|---|---|---|---|---|---|
| ss, 27 C, MIM and resistors low | 1.072 | 50.6 | 70.6 | 2.4 | startup missed, as at ss |
| ss, 27 C, MIM and resistors high | 1.116 | 51.1 | 65.5 | 2.3 | startup missed, as at ss |
| ff, 27 C, MIM and resistors low | 1.195 | 45.5 | 14.6 | 2.3 | met |
| ff, 27 C, MIM and resistors high | 1.216 | 44.8 | 12.7 | 1.8 | met (efficiency binds at tt only) |
| ss, -20 C | none | none | none | none | the pump does not hold its output, VOUT falls from every start |
| ff, 85 C, VIN 0.40 V | 0.829 | 23.3 | 58.0 | 4.2 | VOUT, efficiency and startup missed |

At ss and -20 C the first cut failed in the same way. Neither the slow and cold case nor the fast and hot case at low supply was mended in this study, and each stands in `signoff/pending` with its figure (`crossing:ss-cold`, `crossing:ff-hot-low-supply`, `crossing:ss-passives`).

## Start-up at ss is not met

No variant meets t90 at ss. The best is 67.8 us (d6), against 20 us in the specification and 18 us that this study aimed for. Three recorded attempts within the doubler family (d2, d3 and d5, then d6 and d7) moved it from 97.5 us to 67.8 us, and each larger step cost area or efficiency (d7's 30 um capacitor units gave nothing at ss). What limits it is the PMOS switches, which keep one clock amplitude of gate drive, and the doubler, whose VB rises to only about 0.5 V in the first 5 us at ss. A PMOS booster referred to the stage output was tried in an exploratory run with an ideal VIN (not kept) and made start-up slower, because its precharge level (the stage output) is itself near 0 V at the start. The row stays in `signoff/pending` with the best figure.

The tt figure (20.0 us) meets the specification's 20 us with no room for extraction, and misses the study's aim of 18 us. The chosen variant is the smallest that meets the binding rows at tt and ff on the schematic and keeps VOUT above 0.95 V at ss.
