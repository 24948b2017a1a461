# pump2 layout

`make layout` draws the stage cell (`ginkgo_pump.layout`) and then `pump2` (`ginkgo_pump.pump_layout`) from the one description in `designs/pump2.toml`. Each generator writes a Magic script, and Magic draws every device with the kit's own generator (`sky130::*_draw`) and writes `build/gds/stage.gds` and `build/gds/pump2.gds`. Both generators follow the kit's habit: their settings sit in one `DEFAULTS` table, a check refuses what they cannot draw with one error line before anything is drawn, and the plan only places.

![pump2](pump2.png)

The picture is KLayout's view of `build/gds/pump2.gds` as `make layout` drew it for this report (`doc/runs/wiring/picture.py`).

## Floorplan

- **Stages.** XS1 lies at the bottom of the two, as the stage generator draws it; XS2 stands 0.3 um above it, mirrored left to right (`getcell stage h`). Each phase then drives the flying capacitors on one side of both stages, PHA on the left and PHB on the right, and a metal3 bridge joins the two plates of each side across the gap.
- **Ports of the stage on metal5.** The stage cell carries its IN, OUT, BA and BB on metal5 pads: BA and BB beside their booster capacitors, 1.6 um inside the flying capacitors, IN on its metal3 track 4 um from BA, and OUT on a source column of the left PMOS. The booster clock pads of the two stages then lie one above the other, so QA and QB run straight up the middle on metal5 from the clock path to both stages. VIN runs up to stage 1's input, V1 from stage 1's output to stage 2's input, and VOUT from stage 2's output to the top edge, all on metal5 over the capacitors.
- **The doubler's band.** Below stage 1, at the unrelated-metal3 rule's distance (capm.11, 1.34 um) from its plates, lie CD1, the reservoir CVB and CD2. Two gaps are left in the band: QB's at the left of the reservoir and VIN's and QA's at its right. Each gap holds the stacks from metal5 down to the channel and the drop of a top-plate bus (DN1 in the left gap, DN2 and VB in the right one). Each capacitor's bottom plate is reached from its track at its edge beside a gap, where no transistor's wire runs. The phases come down the block's two sides on metal3 stubs to their tracks.
- **The clock path.** The clock path lies under the band in two groups of columns, left of QB's gap and right of QA's. Each column holds an inverter: its NMOS above a channel of metal1 tracks and its PMOS below it. From the block's left edge the left group holds X0, T1, T2, X1, A0, B0, A2, A1, DB, D1, AN and QB, and from QA's gap the right group holds QA, BN, D2, DA, B1 and B2. Each doubler plate's driver stands on the side of its capacitor, beside the middle inverter that its plate feeds, and the inverters on VB and the doubler's switches stand nearest the gaps, where DN1, DN2, QA and QB come down. The NMOS whose bodies are on their gates sit, each in a p-well of its own, in one deep n-well on VIN per group, with 1 um of n-well between the p-wells and a tap of the ring on VIN. An n-well closes each p-well down to 0.5 um beyond its own transistor's tap ring, because the well's junction lies on the gate's net. The NMOS of the inverters on VB sit in the substrate. Each PMOS whose body is on its gate has an n-well of its own, drawn by the kit's generator and held in the plan only for the junctions and the box, 1.3 um from the next (nwell.2a), and the PMOS on VB share one n-well.
- **Wiring in the channel.** Every transistor has its poly contacts on the channel's side only. A metal1 bar joins its gates to a via left of its first contact, and a via sits at the channel's end of each contact column; the tap ring of a gate-tied body meets the gate's metal there, and any other body has a via on the ring's right. Each terminal's metal2 wire runs straight to the metal1 track of its net. The tracks are ordered so that a wire from above ends above every wire from below that it meets. Each clock net on VIN (CLK and every output of a PMOS whose source is VIN) is kept off a neighbouring track that overlaps it and carries the other phase, its own inverter's output among them; the phases follow from the inverters and the capacitors (`ginkgo_pump.pump_layout.phases`). Where an order allows it, the nets on VB are kept off their partners too. Among the orders left, a track with more wires from above lies higher. A crossing or a clash that no order can avoid is refused.
- **Labels.** Every port and probed net is labelled on metal in the top cell, and so is every net with a track in the channel, because the benches tie each well's junction to the net of its tap. A stage's inner nets get a patch of the top cell over the stage's own labelled metal, named as the extracted netlist names them (`XS1_N1`), because Magic takes no `/` in a label.

### Changes to the description for the rows

The clock path's rows fit under the band only with fingers of at most 10 um. The middle inverters are two fingers of 8 um and 4 um, the plate drivers six of 1 um and 10 um, and the doubler's switches two of 8 um. The total widths are the start-up study's, and the change is in `ginkgo_pump/data/topology.toml`, so the netlist and the layout draw the same fingers. The doubler's NMOS now lie in the clock path's deep n-well on VIN, and their `well` says so.

On the schematic the change moved t90 at ss from 28.6 us to 29.4 us and at tt from 14.1 us to 14.2 us. The runs were `signoff sim signoff/pump2.toml startup --schematic --corner ss` and `--corner tt` on this tree.

## Area

`signoff run signoff/pump2.toml` measured `pump2.area_um2` = 23,169 um2 (148.18 um by 156.36 um) against the specification's 25,000 um2, so the area row is met. The stage cell is 9,142.7 um2 (148.18 um by 61.70 um). The two stages take 123.70 um of the height with their 0.3 um gap, and the band and rows reach 32.66 um below stage 1. The clock path's rows reach 14.6 um up under stage 1's capacitors, their deep n-wells 6.3 um below stage 1's (dnwell.3).

The sizing's area model is the plan's bounding box (`ginkgo_pump.model.block_area`), so `make size` and `ginkgo-pump solve` now count the whole block. `tests/test_pump_layout.py::test_magic_draws_the_planned_block` draws the block at two sizings and finds each GDS's box equal to the plan's to the nanometre.

## The extracted block

This section and the next two give the block before its clock path was redrawn. The redrawn block and its figures from `signoff run` on commit bbd4dc2 are in `doc/extracted_study.md`: 38.1 % at tt (mismatch runs 36.2 % to 39.0 %), t90 of 18.9 us at tt and 11.5 us at ff, and a collapse at ss that comes from the clock chain.

Every figure below comes from one `signoff run signoff/pump2.toml` on commit bc46088, with the layout drawn by `make layout` and the benches on the RC extraction of the whole block with its well junctions. The run took 17.5 min on six of the machine's cores (66 CPU-minutes). It passed drc, lvs and pex for `stage` and `pump2`, and the fault `open_top_plate_via` failed lvs as it must. The verdict was SIGNOFF OPEN.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| vout (V) | 1.152 | collapsed | 1.193 | at least 0.9 |
| efficiency (%) | 37.8 | | | at least 45 |
| efficiency, 20 mismatch runs (%) | 35.6 to 38.5 | | | at least 45 |
| t90 (us) | 31.0 | collapsed | 13.6 | at most 20 |
| ripple (mV) | 1.3 | collapsed | 3.7 | at most 20 |
| VB's lowest value in steady state (V) | 0.551 | | 0.600 | |
| area (um2) | 23,169 | | | at most 25,000 |

At ss the steady bench prints `Collapsed:`. VOUT falls from every one of its four starts, to 0.573 V in the last window, with VB's highest value at 0.456 V, about VIN. The startup bench's settling run collapses the same way, so it runs no start-up. At tt and -20 °C both benches print `Collapsed:` too, VOUT falling to 0.595 V with VB at 0.537 V (1.19 x VIN). Each of these runs ended by its own count of windows. At tt and 85 °C the block gives 1.171 V, 30.7 % and t90 of 22.2 us. The reverse leakage is 0.016 nA at worst (ff). Every miss stands in `signoff/pending` with its figure.

On the schematic the same sizing gives 53.4 % at tt and t90 of 14.2 us at tt and 29.4 us at ss. The extraction of the clock path's wiring, not the stage alone, takes the block below the rows (see below). The weakest working mismatch run holds VB's highest value at 1.44 x VIN, which sets the benches' VB floor of 1.3 x VIN above the collapsed runs and below every working one.

### Crossings

`signoff/crossings.toml` judges the same extracted block with its junctions at the crossings of the specification's ranges, by hand and outside CI, with the three `signoff sim` commands in its header. Each of its corners was also taken to -20 °C and 85 °C by the temperature rows.

| condition | VOUT (V) | efficiency (%) | t90 (us) |
|---|---|---|---|
| ss, passives low and high | collapsed (0.572, 0.573) | | collapsed |
| ss, -20 °C | collapsed (0.570) | | collapsed |
| ff, 85 °C, VIN 0.40 V | collapsed (0.632) | | collapsed |
| ff, passives low and high | 1.178, 1.205 | 33.7, 33.9 | 14.9, 12.6 |
| ff, -20 °C, passives low, typical and high | no settled window in 50 windows | | |
| ss, 85 °C, passives low and high | 1.095, 1.143 | 34.1, 35.3 | 44.4, 43.1 |
| ff, 85 °C, passives low and high | 0.995, 1.048 | 18.0, 18.6 | 28.9, 27.2 |

Each miss stands in `signoff/pending` as a `crossing:` row.

## Well junctions

Magic's extraction of the sky130 kit carries no junction between a well and what lies under it: its device rules name the isolated p-well only as the substrate of the NMOS in it, and `build/signoff/pump2/netlists/pump2.spice` holds no diode. Every bench therefore adds the junctions of the drawn wells to the netlist it runs, extracted or schematic. `ginkgo_pump.wells` reads them from the layout generator's plans of the stage and of `pump2`, merges the wells of each layer, and ties each well to the net of the transistors in it:

| junction | kit model | wells in pump2 | anode, cathode |
|---|---|---|---|
| isolated p-well to its deep n-well | `diode_pw2dn` | 4 in the stages, 13 in the clock path | stage input, stage output; gate or body net, VIN |
| deep n-well with its n-well ring to the substrate | `diode_ps2dn` | 2 in the stages, 2 in the clock path | VSS, stage output or VIN |
| n-well of its own to the substrate | `diode_pd2nw` (the kit's n-well diode) | 13 in the clock path | VSS, body net |

A p-well whose two sides are one net (the doubler's switches on VIN in a deep n-well on VIN) carries nothing and is left out, so the benches hold 33 junctions. The stage's p-wells are 98.1 um2 each with 46.7 um of edge, and each clock-path p-well on a gate is 30.8 um2 to 81.5 um2. The kit has no model of the vertical PNP that an isolated p-well makes with its deep n-well and the substrate, so none is added.

After every reset the benches mend each junction's card in two ways. The card gives its series resistance per m2 of area while the area is given in um2, and the tiny resistance left quantises the current to multiples of 2^-17 A, so the resistance is cleared. ngspice-45 also steps the sidewall charge of these cards where the junction passes fc x php forward (0.267 V for `diode_pw2dn`). With the cards as the kit gives them, the start-up transient of the extracted block stopped at 87 ns with a timestep too small, because the stage's p-wells pass that point as V1 and VOUT rise. So the sidewall capacitance is folded into the bottom capacitance at zero bias, which keeps the zero-bias capacitance and the sidewall's current exactly. The capacitance then follows the bottom junction's grading, 3 % above the kit's at 0.45 V forward and 3 % below it at 0.9 V reverse for a stage p-well. `tests/test_wells.py` checks each junction kind against its card's diode law and the mended charge against the kit card's step.

`doc/runs/junctions/run.sh` ran the same benches with every junction taken out, on the extraction of the same commit, at tt, ss and ff.

| corner | figure | with junctions | without |
|---|---|---|---|
| tt | VOUT (V) | 1.152 | 1.178 |
| tt | efficiency (%) | 37.8 | 41.2 |
| tt | t90 (us) | 31.0 | 27.0 |
| ss | steady and start-up | collapsed, VOUT to 0.573 V | collapsed, VOUT to 0.618 V |
| ff | VOUT (V) | 1.193 | 1.207 |
| ff | efficiency (%) | 33.8 | 36.5 |
| ff | t90 (us) | 13.6 | 13.4 |

The junctions cost 3.4 points of efficiency and 4.0 us of start-up at tt, and 2.7 points at ff. At ss the block collapses with or without them. Most of it is the capacitance they put on the clock path: each gate-tied p-well adds 20 fF to 45 fF to its gate at zero bias, and the n-well of each gate-tied PMOS adds more. That is as much as the wiring of the chain's own nets (19 fF for CK0, 53 fF and 56 fF for A1 and B1 in the table below). The stages' p-wells stand forward of their deep n-wells only in the first microseconds of start-up.

## Benches that stop on a dead pump

The steady bench and the settling run of the startup bench judge VOUT window by window (README, "Benches"). The ss and -20 °C runs above end as collapsed after their four starts, and the startup bench then runs no start-up. Before this rule the steady bench read the pump at tt and -20 °C as settled at 0.688 V, and the startup bench ran its start-up there until signoff's 30-minute time-out.

`doc/runs/collapse/trace.py` ran the committed steady bench's source and starting state as one long transient and printed each window's mean VOUT and VB's extremes. On the extracted block at ss (commit ff17cbb, no junctions) VOUT fell from 0.903 V to 0.004 V over 80 us at about 13 mV/us, with VB's highest value down to 0.547 V. On the schematic at ss with a 10 MHz clock VOUT rose to 0.948 V in 6 us, then fell to 0.016 V over 300 us. The drift between windows there is 2.8 mV/us one window after the top, so a rule of the drift alone can pass a window at the top of such a hump. The span rule counts a window only at the end of five passing windows over which VOUT fell by less than 0.1 mV.

## What the wiring costs

`make wiring` extracts the drawn block with `signoff extract signoff/pump2.toml pump2`, the netlist that `signoff run` simulates, and runs `ginkgo-pump wiring designs/pump2.toml` on it. For each net with wiring, the tool sums Magic's capacitors on the net's pieces and lists its couplings of at least 5 fF (`--threshold`) to other nets. It gives the net's device load from the schematic, its supply domain, its swing and the C·V²·f of its wiring at 5 MHz (`--clock`).

The swing is the peak-to-peak voltage over the last 10 of 100 clock periods (20 us) of an ngspice run of the extracted block at tt and 27 °C. The run has an ideal 0.45 V at VIN, a 0 V to VIN clock at 5 MHz, the 2 uA load and 100 pF, and starts from 70 % of the ideal node voltages. It carries the benches' well junctions, with their cards mended as in the benches. It took 84 s on one thread and left its swing table in `build/wiring/swing/swings.csv`, which `--swings` reads back instead of running again.

The table below was printed by `make wiring` on commit 938b2ca.

| net | domain | swing (V) | to ground (fF) | couplings of at least 5 fF (fF) | wiring (fF) | device load (fF) | C·V²·f (uW) |
|---|---|---|---|---|---|---|---|
| PHB | VIN | 0.477 | 123.2 | XS2_N1 285.5, XS1_N2 285.4, VIN 12.9, DA 12.8, B1 9.6 | 742.4 | 12678.8 | 0.846 |
| PHA | VIN | 0.488 | 118.9 | XS1_N1 285.7, XS2_N2 285.4, VIN 13.6, DB 10.5, A1 8.9 | 737.8 | 12678.8 | 0.879 |
| VIN | stage | 0.000 | 148.9 | V1 26.1, DB 17.1, B1 14.9, DA 14.5, PHA 13.6, PHB 12.9, A1 12.7, DN1 11.8, DN2 11.0, CKT 9.6, CKI 5.6, A0 5.5, B0 5.5 | 344.6 | 0.0 | 0.000 |
| XS1_N2 | stage | 0.467 | 5.8 | PHB 285.4, V1 14.1, XS2_N1 6.6 | 324.7 | 6510.8 | 0.355 |
| XS1_N1 | stage | 0.452 | 6.4 | PHA 285.7, V1 13.6 | 323.4 | 6510.8 | 0.330 |
| XS2_N1 | stage | 0.467 | 7.9 | PHB 285.5, VOUT 13.6, XS1_N2 6.6 | 322.9 | 6510.8 | 0.353 |
| XS2_N2 | stage | 0.455 | 8.2 | PHA 285.4, VOUT 14.1 | 317.9 | 6510.8 | 0.329 |
| DB | VIN | 0.494 | 43.8 | DN1 124.5, VIN 17.1, A1 11.5, PHA 10.5, DN2 6.3, DA 5.6, CKT 5.3 | 255.6 | 2599.6 | 0.312 |
| DA | VIN | 0.461 | 40.7 | DN2 120.6, VIN 14.5, PHB 12.8, B1 11.6, DN1 5.8, DB 5.6 | 232.6 | 2599.6 | 0.247 |
| DN1 | VB | 0.447 | 10.4 | DB 124.5, VIN 11.8, VB 7.8, DN2 7.0, DA 5.8 | 179.6 | 2666.6 | 0.179 |
| DN2 | VB | 0.420 | 11.9 | DA 120.6, VIN 11.0, VB 7.8, DN1 7.0, DB 6.3 | 176.6 | 2666.6 | 0.156 |
| V1 | stage | 0.156 | 64.8 | VOUT 26.3, VIN 26.1, XS1_N2 14.1, XS1_N1 13.6 | 162.4 | 0.0 | 0.020 |
| VOUT | stage | 0.005 | 63.0 | V1 26.3, XS2_N2 14.1, XS2_N1 13.6 | 121.8 | 0.0 | 0.000 |
| VB | VB | 0.114 | 78.8 | DN1 7.8, DN2 7.8 | 114.8 | 206.0 | 0.008 |
| B1 | VIN | 0.491 | 16.6 | VIN 14.9, DA 11.6, PHB 9.6 | 55.7 | 171.4 | 0.067 |
| A1 | VIN | 0.493 | 16.5 | VIN 12.7, DB 11.5, PHA 8.9 | 52.5 | 171.4 | 0.064 |
| QA | VB | 0.711 | 12.9 | none | 41.8 | 151.3 | 0.106 |
| CKI | VIN | 0.480 | 14.4 | VIN 5.6 | 38.8 | 17.4 | 0.045 |
| QB | VB | 0.717 | 12.1 | none | 37.7 | 151.3 | 0.097 |
| CKT | VIN | 0.467 | 9.0 | VIN 9.6, DB 5.3 | 36.1 | 34.7 | 0.039 |
| B0 | VIN | 0.487 | 6.6 | VIN 5.5 | 25.1 | 34.7 | 0.030 |
| A0 | VIN | 0.478 | 6.9 | VIN 5.5 | 24.6 | 34.7 | 0.028 |
| CKS | VIN | 0.491 | 5.5 | none | 20.9 | 17.4 | 0.025 |
| CK0 | VIN | 0.467 | 4.6 | none | 18.9 | 5.2 | 0.021 |
| AN | VB | 0.715 | 3.8 | none | 14.6 | 17.5 | 0.037 |
| BN | VB | 0.720 | 3.7 | none | 14.4 | 17.5 | 0.037 |
| XS2_GA | stage | 0.588 | 1.5 | none | 11.9 | 90.2 | 0.021 |
| CLK | VIN | 0.450 | 1.7 | none | 11.6 | 2.4 | 0.012 |
| XS1_GA | stage | 0.583 | 1.5 | none | 11.4 | 90.2 | 0.019 |
| XS1_GB | stage | 0.592 | 1.4 | none | 11.2 | 90.2 | 0.020 |
| XS2_GB | stage | 0.588 | 1.4 | none | 11.1 | 90.2 | 0.019 |

The columns count the following:

- **Wiring** is the net's whole wiring capacitance, to ground (VSS) and to every other net. A coupling counts in full on each of its two nets, so the C·V²·f column does not add up to the power that the block's wiring takes.
- **Device load** is the oxide capacitance W x L x fingers x Cox of every gate on the net in the schematic, with Cox from the toxe and epsrox of the kit's nfet_01v8_lvt and pfet_01v8_lvt models (8.32 fF/um2 and 8.16 fF/um2), and every MIM capacitor with a plate on the net, as the kit's cap_mim_m3_1 model takes it. Junction and overlap capacitance are not counted. The nets inside a stage (XS1_N1) take the stage cell's devices.
- **Domain** follows one rule. A net is on the stage supply when it lies inside a stage or on a stage's IN or OUT port. Otherwise it is on VB when it is VB or a PMOS whose source is VB drives it, and on VIN when it is CLK or a PMOS whose source is VIN drives it.

VIN is the ideal source of the run, so its swing and its C·V²·f are zero. Several clock nets swing by more than VIN (PHA by 0.488 V), because the peak-to-peak figure takes in the overshoot at each edge. PHA and PHB carry the most wiring, 738 fF and 742 fF. About 571 fF of each lies to the flying nodes of the two stages, in parallel with the flying capacitors that they drive. DB and DA couple 125 fF and 121 fF to DN1 and DN2, in parallel with the doubler's capacitors, and VB has 79 fF to VSS, in parallel with the reservoir. QA and QB carry the booster capacitors of both stages in series with their booster nodes, about 36 fF each on the schematic, so their 42 fF and 38 fF of wiring about double the charge that VB pays each period.

To see what each group of wiring capacitors costs, `doc/runs/wiring/without.py` wrote copies of the extraction without them (for example `python3 doc/runs/wiring/without.py build/extracted/pump2.spice build/wiring/qa_qb/pump2.spice qa qb`, with `all` for every wiring capacitor and `stage` for the stages' nets). `doc/runs/clock_nodes/run.sh` then ran each copy, and the schematic, at tt and 27 °C for 40 us from 70 % of the ideal node voltages, with an ideal 0.45 V at VIN and the 2 uA load. The figures are the means and extremes of the last 4 us. The efficiency is 2 uA x VOUT over the input power.

| netlist | VOUT (V) | input power (uW) | efficiency (%) | VB (V) |
|---|---|---|---|---|
| extracted | 1.242 | 6.12 | 40.6 | 0.614 to 0.735 |
| without any wiring capacitor | 1.268 | 4.69 | 54.0 | 0.761 to 0.859 |
| without those of QA and QB | 1.259 | 5.90 | 42.7 | 0.688 to 0.803 |
| without those of DN1 and DN2 | 1.247 | 6.22 | 40.1 | 0.662 to 0.780 |
| without those of DA and DB | 1.252 | 5.74 | 43.6 | 0.642 to 0.762 |
| without those of PHA and PHB | 1.246 | 5.64 | 44.2 | 0.630 to 0.752 |
| without those of the stages | 1.261 | 5.90 | 42.8 | 0.645 to 0.765 |
| schematic | 1.264 | 4.97 | 50.9 | 0.762 to 0.859 |

No group alone brings the block back, and the costs do not add: the doubler's NMOS take their gate drive from VB's own level, so every load on VB lowers the drive that refills it. The doubler, not the layout's area, is what the extracted block lacks. A re-sizing with the extracted wiring in the model is the way on, and the layout here gives it the wiring to size against.

Two layout choices came from these runs. In an earlier draw of this floorplan, which was not committed, the inverters on VB and the doubler's switches stood at the far end of the right group. Moving them next to the gaps shortened QA's and QB's tracks, and their wiring fell from 51 fF to 42 fF and 38 fF. Keeping partners apart in the channel then took DN1 to DN2 from 10.6 fF to 7.0 fF and DA to DB from 10.2 fF to 5.6 fF. Neither moved VB by more than 0.03 V.

## Simulation speed and CI time

`doc/runs/speed/run.sh` runs 20 us of transient from 0 V on one thread, with an ideal 0.45 V at VIN, and prints ngspice's own time for the transient, so the model load is left out. Run on this machine at tt and 27 °C, the extracted `pump2` that `signoff run` simulates and its schematic side by side, it took 3.5 s per simulated us on the extracted block and 0.26 s/us on the schematic. The plan's budget is 1.5 s/us, so the extracted block is 2.3 times over it (`budget:extracted-speed`). Without Magic's 928 wiring capacitors (`build/wiring/all/pump2.spice` above) the same netlist ran at 1.2 s/us, with its 1,208 wiring resistors kept, so the wiring capacitors set the speed.

A clean clone of bc46088 ran `bash .ci/run` with an empty HOME and CI=true, held to two cores by `taskset -c 0,1` while other runs used the machine's other cores. It passed (exit 0, SIGNOFF OPEN, open_top_plate_via failing lvs) in 2,429 s against the plan's 60 minutes:

| stage | time | plan's budget |
|---|---|---|
| install | 23 s | 5 min |
| build | 3 s | 3 min |
| test (497 passed) | 496 s | 10 min |
| signoff | 1,907 s | 35 min |
| total | 2,429 s | 60 min |

The signoff stage fits its budget now that the benches end a collapsed run by their own count. The run at tt and -20 °C that waited for signoff's 30-minute time-out before prints `Collapsed:` after its four starts. The steady bench's span rule costs three windows at tt, where it now settles after 44 us in place of 32 us.

## MOS capacitors under stage 2's flying capacitors

Stage 2's flying capacitors C1 and C2 hold about 2 x VIN across them in steady state, which keeps an `nfet_01v8_lvt` under them in inversion. Stage 1's see VIN alone and get none. You can add a `[sizing.moscap]` table to a design file to put one NMOS capacitor under each MIM unit of stage 2's flying capacitors:

```toml
[sizing.moscap]
width = 25.3    # um, each finger
length = 11.8   # um
fingers = 2
```

With the table, stage 2 is a cell of its own, `stage2`, which XS2 places. It holds the stage's devices and, under unit k of C1 and C2, the NMOS `MC1_k` and `MC2_k`, with the gate on the flying node (N1 or N2) and the drain, source and body on the capacitor's bottom plate (CKA or CKB). Its box, ports, pads and labels are those of `stage`. `ginkgo_pump.design.moscap` names and wires each of them, and both the netlist and the layout take them from it. Without the table the description, the netlists, the layout scripts and the benches are exactly as before. `designs/pump2.toml` does not carry the table, and `tests/cases/designs/pump2_moscap.toml` is that design with it.

### Drawing

- **Wells.** The MOS capacitors of one flying capacitor share an isolated p-well in one deep n-well, and the deep n-well and its n-well ring are on the bottom plate's net too. The p-well's junction is then shorted, and only the deep n-well's junction to the substrate is switched by the phase. The deep n-well keeps 6.3 um from the stage's own (dnwell.3), and its ring stays inside the stage's box.
- **Drains, sources and bodies.** A via2 cannot lie under capm (capm.8), so the plate is reached in the gap between the two rows of units. The units of a column face that gap with their tap rings. A metal1 bar over both rings joins the rings, every drain and source column and a tap of the n-well ring at each end, and via stacks in the gap take it up to the metal3 plate.
- **Gates.** The metal3 plate covers the whole array, so the gate reaches the flying node only at the top plate's metal4 bus. Each column's gate wire runs on metal2 beside the last contact on the stage's inner side, from the far unit's gate bar past the near unit's to a via stack under the bus, 2 um from the plates (capm.11).

The description refuses a size for which the kit has no model, and the layout refuses one that the floorplan cannot fit, both before anything is drawn:

| limit | taken | refused |
|---|---|---|
| finger width (model, and room along a row) | 0.42 um to 25.37 um | 0.419 um, 25.38 um |
| length (model) | 0.35 um to 20.2 um | 0.349 um, 20.21 um |
| fingers x length + (fingers - 1) x 0.29 um + 1.6 um (room across a column) | up to 25.51 um, so 11.81 um for two fingers | 11.82 um for two fingers |
| rows of units under the capacitor | 2 | any other count |

### Results

The figures below are for `tests/cases/designs/pump2_moscap.toml`, built with `make netlist layout DESIGN=tests/cases/designs/pump2_moscap.toml`, against the committed design. `signoff run --only drc,lvs,pex` ran on a copy of `signoff/pump2.toml` that lists `stage2` as a cell. It passed drc for `stage`, `stage2` and `pump2`, and lvs matched 18 devices in `stage2` and 67 in `pump2`. Units of one finger of 0.42 um by 0.35 um, and of two fingers of 25.37 um by 11.81 um, passed the same checks.

| figure | committed | with the table |
|---|---|---|
| MOS capacitance of one flying capacitor at tt, 0.9 V (0.45 V) | none | 17.9 pF (14.7 pF) |
| MIM capacitance of one flying capacitor | 6.36 pF | 6.36 pF |
| gate area added | | 4,777 um2 (16 fingers of 25.3 um by 11.8 um) |
| deep n-well junction on each phase | | 3,343 um2 with 231 um of edge, about 0.45 pF at 0 V |
| NMOS fingers in the extracted `pump2` | 100 | 116 |
| wiring of the extracted `pump2` | 2,803 fF, 1,339 resistors | 3,745 fF, 1,702 resistors |
| transient speed of the extracted `pump2` (`doc/runs/speed/run.sh`) | 3.57 s/us | 5.11 s/us |
| VOUT at tt, schematic (V) | 1.224 | 1.237 |
| efficiency at tt, schematic (%) | 44.4 | 38.7 |
| t90 at ss, schematic (us) | 32.6 | 40.1 |

The MOS capacitance is from an AC analysis of one unit as the netlist gives it. The schematic figures are from `signoff sim` of the steady bench at tt and the startup bench at ss. The input power rose from 5.54 uW to 6.42 uW, about the C x V^2 x f of the two deep n-well junctions that the phases switch at 5 MHz. At this load the extra flying capacitance raises VOUT by 13 mV, while the table costs 5.7 points of efficiency at tt and 7.5 us of start-up at ss. With four fingers of 5.75 um the extraction held 3,322 resistors and ran at 6.21 s/us, which is why the variant takes two.

Note that Magic's extraction carries each deep n-well's area capacitance to the substrate (120 aF/um2 in the kit's Magic rules), 388 fF on each phase here, while the benches add the same well's junction as well. The extracted benches therefore count the deep n-wells twice.

The model (`ginkgo_pump.model`) takes both stages as the `stage` cell, so it leaves the MOS capacitors and their junctions out. The sizing search keeps the table as it finds it.

To sign off a design with the table, `signoff/pump2.toml` needs `stage2` in `[library] cells` and a `[[cell]]` of its own, as for `stage`, with `layout = "$build/gds/stage2.gds"`. `tests/test_moscap.py` covers the limits above, a missing or garbled table, a capacitor with MOS capacitors under some units only, a miswired one, the wells in the benches, the model and the sizing on the variant, and an unchanged design without the table. Its Magic test draws `stage2`, extracts it cell by cell and finds each MOS capacitor of the netlist with its name, nets, W, L and fingers.

## Tests

`tests/test_pump_layout.py` covers the following:

- Every port and probed net of `pump2` is labelled on metal in the top cell, on a shape of its own layer, and every net the benches probe has a label.
- No shape of the plan has zero width or height, and every device is placed once with its size.
- The row transistors take poly contacts on the channel's side only.
- The area of the sizing model is the plan's box.
- A transistor just below each limit is refused before any script is written, and one at the limit is planned. The limits are a finger of 0.42 um, a length of 0.35 um, a count of 1 and the 10 nm grid.
- A doubler capacitor of 26.43 um units just fits its place in the band, and 26.44 um units are refused.
- Four topologies the floorplan does not draw are refused, as are an NMOS in a deep n-well on another net and unknown or bad settings.
- The channel's order is tested on its own: a cycle of crossing wires is refused, a wire from above ends above the one from below in both orders, and a net keeps off its partner of the other phase in both orders where it is free to.
- Magic draws `pump2` at two sizings, the committed one and one with 20 um doubler units and seven 8 um fingers in the plate drivers. Each GDS's bounding box equals the plan's, its cells are the stage and every device, and its labels hold every port and probed net.
