# pump2 after extraction: the clock path redrawn

This report follows the clock path of `pump2` through its redraw, judged every time on the RC extraction of the whole block with its well junctions (`doc/layout.md`, "Well junctions"). The figures of each attempt come from `signoff sim signoff/pump2.toml steady startup --samples 0 --corner X` on that attempt's extraction, and those of the chosen block from the whole `signoff run` that CI made on commit bbd4dc2. Attempts 1 to 3, 5 and 6 were run on the working tree and were not committed one by one; each is the chosen commit with the changes named in its row taken back or, for attempts 5 and 6, made.

## What was redrawn

- **Drivers beside their loads.** Each doubler plate's driver now stands on the side of its capacitor: DB's driver (with B0 before it) in the left group under CD1, DA's driver in the right group under CD2, next to the middle inverter that it feeds (A1 and B1). The left group reads, from the block's edge inwards, X0, T1, T2, X1, A0, B0, A2, A1, DB, D1, AN, QB, and the right group QA, BN, D2, DA, B1, B2. One clock net crosses the block, A0, which feeds DA's driver. It lies on the A phase, which has one inverter fewer than the B phase, so its longer wire slows the faster path.
- **Track order by phase.** `ginkgo_pump.pump_layout.phases` gives every clock net its phase: CLK is 0, an inverter's output is the opposite of its input, and a capacitor's plates share one. The channel's order keeps each clock net on VIN (CLK and every output of a PMOS whose source is VIN) off any neighbouring track that overlaps it and carries the other phase, which takes in an inverter's own output. The search also keeps the nets on VB apart where an order allows it, and it refuses the layout where no order does. The order is chosen before the later parts draw their reaches onto the tracks, so it is checked again on the tracks as drawn, and a clash there refuses the layout too. Among the orders left, tracks with more wires from the NMOS above come higher.
- **The VB nets together.** The doubler's switches D1 and D2, the pre-drivers AN and BN and the booster-clock inverters QB and QA stand at the inner ends of the two groups, beside the gaps where DN1, DN2, VB, QA and QB come down from the band and go up to the stages. Their PMOS share one n-well on VB.
- **P-wells closed onto their transistors.** Each p-well of the clock path's deep n-wells was as tall as the tallest NMOS of the row. An n-well now closes each one down to its own transistor's tap ring plus 0.5 um (`cell_gap`). A gate-tied body puts its well's junction on the gate's net, so CLK's p-well went from 30.8 um2 to 8.4 um2 and the p-well of each plate driver's NMOS (on A1 and B1) from 64.1 um2 to 21.1 um2.
- **Each shape once.** A via where two pins of one net meet a track at one x is written once (44 via1 had been written twice). The 12 n-wells that the kit's PMOS generator draws around each PMOS of its own are held in the plan's `kit_rects`, for the junctions and the box, and are no longer painted.
- **Code.** `plan` now calls one function per part of the floorplan (`_stages`, `_band`, `_rows`, `_deep_wells`, `_channel`, `_pmos_wells`, `_wires`, `_band_links`, `_phase_stubs`, `_straps`, `_tracks`, `_labels`), which hand a `_Floor` on.

## Attempts

VB's lowest value is the steady bench's `vb_min_v`, and its ratio is to the lowest VIN of the same run (0.437 V at tt and 0.435 V at ff on the chosen block).

| attempt | change | tt: VOUT (V), efficiency (%), t90 (us), VB lowest (V) | ss | ff: VOUT (V), efficiency (%), t90 (us), VB lowest (V) |
|---|---|---|---|---|
| baseline | `signoff run` on bc46088 (`doc/layout.md`) | 1.152, 37.8, 31.0, 0.551 | collapsed, VOUT 0.573 V, VB 0.456 V | 1.193, 33.8, 13.6, 0.600 |
| 1 | the redraw above, without the closed p-wells | 1.170, 38.8, 27.8, 0.566 | collapsed, 0.573 V, VB 0.455 V | 1.202, 34.9, 13.5, 0.615 |
| 2 | 1, with the doubler sized for VB's load: switches of four fingers, capacitors of 25 um by 30 um units, a reservoir of 10 um by 28 um and plate drivers of two fingers | 1.211, 36.9, 18.8, 0.671 | collapsed, 0.573 V, VB 0.457 V | 1.202, 32.2, 11.4, 0.686 |
| 3 | 2, with the p-wells closed | 1.215, 37.9, 18.7, 0.675 | collapsed, 0.572 V, VB 0.558 V | 1.205, 32.8, 11.4, 0.690 |
| 4, chosen | 3, with 26 um square units for the doubler's capacitors and the reservoir back at 10 um by 10 um, because the sizing tool's search takes a capacitor as square units and must read the committed sizing back exactly | 1.213, 38.1, 18.9, 0.648 | collapsed, 0.572 V, VB 0.534 V | 1.203, 33.0, 11.5, 0.665 |
| 5 | 4, with the plate drivers back at one finger, to lighten A0's and B0's load at ss | 1.194, 39.4, 26.0, 0.613 | collapsed, 0.572 V, VB 0.524 V | 1.212, 35.3, 12.9, 0.654 |
| 6 | 4, with the p-wells closed to 0.2 um of their tap rings (`cell_gap` 0.2 um, clean in DRC), 20 % less p-well on the chain's nets | 1.214, 38.3, 18.8, 0.649 | collapsed, 0.572 V, VB 0.611 V | 1.201, 32.7, 11.4, 0.664 |

The redraw gained 1.0 point of efficiency at tt and 3.2 us of t90. The doubler's sizes raised VB's lowest value at tt from 1.29 x VIN (attempt 1) to 1.53 x VIN (attempt 2) and brought t90 at tt under 20 us, at 1.9 points of efficiency. The closed p-wells gave 1.0 point back. Attempt 5 gave 1.3 points more at tt but 26.0 us of t90 there, so attempt 4 was kept. Attempt 6 gave 0.2 points, too little to draw the block again for, and its chain still stalled at ss (DA swung only from 0.17 V to 0.45 V in `doc/runs/chain/swings.py`). The block still collapses at ss in every attempt, for a reason that a later section shows.

## What the wiring costs now

The table gives the wiring of each clock-path net in fF, from `make wiring` on the baseline (the table of `doc/layout.md` on 938b2ca) and on the chosen block (commit bbd4dc2). Wiring is the whole capacitance of the net's wiring, to ground and to every other net.

| net | domain | wiring before (fF) | wiring after (fF) | to ground before (fF) | to ground after (fF) | couplings of at least 5 fF after (fF) |
|---|---|---|---|---|---|---|
| PHA | VIN | 737.8 | 731.3 | 118.9 | 108.9 | XS1_N1 285.7, XS2_N2 285.4, VIN 16.5, DB 12.2, A1 8.1 |
| PHB | VIN | 742.4 | 734.2 | 123.2 | 115.0 | XS2_N1 285.5, XS1_N2 285.4, DA 15.2, VIN 13.7, B1 8.7 |
| DA | VIN | 232.6 | 225.6 | 40.7 | 29.8 | DN2 131.6, VIN 16.5, PHB 15.2, B1 12.0, A0 8.5 |
| DB | VIN | 255.6 | 251.5 | 43.8 | 29.2 | DN1 132.8, VIN 18.7, A1 12.2, PHA 12.2, B0 9.9, CKT 5.8 |
| A1 | VIN | 52.5 | 45.5 | 16.5 | 13.8 | DB 12.2, PHA 8.1, VIN 7.6 |
| B1 | VIN | 55.7 | 44.4 | 16.6 | 14.5 | DA 12.0, PHB 8.7, VIN 7.6 |
| A0 | VIN | 24.6 | 43.1 | 6.9 | 12.3 | VIN 9.2, DA 8.5 |
| B0 | VIN | 25.1 | 29.3 | 6.6 | 6.3 | DB 9.9, VIN 6.4 |
| CKI | VIN | 38.8 | 21.1 | 14.4 | 4.8 | none |
| CKT | VIN | 36.1 | 32.2 | 9.0 | 7.4 | VIN 6.9, DB 5.8 |
| CKS | VIN | 20.9 | 18.6 | 5.5 | 4.2 | none |
| CK0 | VIN | 18.9 | 15.3 | 4.6 | 3.3 | none |
| CLK | VIN | 11.6 | 7.7 | 1.7 | 1.7 | none |
| DN1 | VB | 179.6 | 199.8 | 10.4 | 11.1 | DB 132.8, VIN 18.3, VB 11.1, DN2 10.5 |
| DN2 | VB | 176.6 | 198.0 | 11.9 | 11.3 | DA 131.6, VIN 18.0, VB 11.0, DN1 10.5 |
| VB | VB | 114.8 | 125.4 | 78.8 | 81.6 | DN1 11.1, DN2 11.0, VIN 5.0 |
| QA | VB | 41.8 | 41.8 | 12.9 | 11.8 | none |
| QB | VB | 37.7 | 37.4 | 12.1 | 10.9 | none |
| AN | VB | 14.6 | 16.7 | 3.8 | 4.4 | none |
| BN | VB | 14.4 | 16.0 | 3.7 | 3.4 | none |

## Where the efficiency goes

`doc/runs/wiring/groups.py` wrote copies of the baseline's extraction (commit 09efe36, from `make wiring`) without one group of wiring capacitors, and `doc/runs/clock_nodes/run.sh` ran each at tt for 40 us from 70 % of the ideal node voltages, with an ideal 0.45 V at VIN and no well junctions. VOUT was still rising at 40 us, so the efficiencies compare the copies with one another only.

| group taken out | capacitance (fF) | input power (uW) | efficiency (%) |
|---|---|---|---|
| none | 0 | 6.123 | 40.6 |
| clock nets on VIN to ground | 408.2 | 5.681 | 43.9 |
| clock nets on VIN to VIN | 126.4 | 5.973 | 41.7 |
| between clock nets on VIN | 138.5 | 5.696 | 43.9 |
| the phases, but not to the stages | 335.6 | 5.652 | 44.2 |
| the doubler's plates, but not to their own top plates | 235.5 | 5.753 | 43.6 |
| the middle inverters' outputs A1 and B1 | 108.2 | 5.824 | 42.8 |
| the chain (CLK to B0) | 157.0 | 5.842 | 42.9 |
| the nets on VB | 258.5 | 6.345 | 39.2 |
| the doubler's plates to their own top plates | 245.1 | 6.111 | 40.6 |
| the phases to the stages | 1144.6 | 6.116 | 40.6 |

Wiring to ground on a clock net on VIN costs about 1.1 uW per pF, as C·V²·f at 0.45 V and 5 MHz gives. Wiring between clock nets costs about 3.1 uW per pF, because 93 fF of its 138 fF lie between nets of opposite phase (A1 and DB, B1 and DA among them), across which the voltage swings by twice VIN. Capacitance in parallel with a capacitor that is switched anyway (a phase to its stage's flying node, a doubler plate to its own top plate) costs nothing.

After the redraw, A1 still couples 12 fF to DB and B1 12 fF to DA, although their tracks no longer lie together. The channel and the PMOS row lie under the doubler's capacitors, whose bottom plates on metal3 are DB on the left and DA on the right. Each metal2 wire from a PMOS up to its track runs about 10 um under that plate at about 0.11 fF per um by the kit's Magic rules (86 aF/um2 of area over metal2 and 44 aF/um of fringe each side). Every inverter has an input and an output of opposite phase, so half of the wires under a plate swing against it whatever the order. This coupling is left for a later floorplan, because no layer under the plate is free for a shield and a shield of metal2 under a plate of 26 um by 55 um would add about 120 fF of ground capacitance to it (86 aF/um2).

## Why the block collapses at ss

`doc/runs/chain/swings.py` runs the committed steady bench (photodiode source, well junctions, start = 1) on an extraction for 4 us and prints each clock-path node's levels over the last microsecond. On the chosen block's extraction at ss and 5 MHz, the chain does not keep up: A0 rises only to 0.30 V, so DA's driver never switches, DA stays at VIN, DB swings only to 0.19 V, the phases stand still at VIN and VOUT falls. At 1 MHz every node swings rail to rail. Each inverter of the chain sees at its input the gate of the next one and the junctions of that inverter's gate-tied p-well and n-well, and at ss and 5 MHz the half period is too short to slew them in weak inversion.

| run (chosen block's extraction, ss) | CKS (V) | CKT (V) | A0 (V) | DA (V) | PHA (V) |
|---|---|---|---|---|---|
| as drawn, 5 MHz | -0.006 to 0.431 | 0.091 to 0.463 | -0.012 to 0.304 | 0.438 to 0.461 | 0.441 to 0.451 |
| as drawn, 1 MHz | -0.015 to 0.469 | -0.011 to 0.464 | -0.012 to 0.461 | -0.009 to 0.461 | |
| X0 x 3, T1 x 6, T2 x 4, X1, A0 and B0 x 2 (`doc/runs/chain/scale.py`) | -0.021 to 0.478 | -0.034 to 0.477 | -0.025 to 0.471 | -0.004 to 0.460 | -0.031 to 0.515 |
| X0 as drawn, T1 and T2 x 4, X1, A0 and B0 x 2 | -0.010 to 0.393 | 0.134 to 0.473 | -0.018 to 0.149 | 0.444 to 0.454 | |

The what-if runs widen the transistors in the extraction but keep the bench's junctions, so they understate the wider chain's load. They show that the chain swings at ss only once its first inverter is about three times wider, which the specification's minimum inverter on CLK does not allow, and that wider later stages behind the minimum X0 do not help. The next step is a chain whose first stages carry less junction capacitance on their inputs (more taper stages of smaller ratio, or bodies on the sources in the first stages where the current allows), judged the same way. That work joins the start-up at ss of the next issue, and `pump2:spec:vout` stays in `signoff/pending` until it is done.

The doubler's sizes were chosen from what-if runs at ss on attempt 1's extraction with `doc/runs/doubler/resize.py` and `doc/runs/clock_nodes/run.sh` (ideal 0.45 V at VIN, no well junctions). There the plate drivers were the doubler's weakest part: twice their width raised VOUT at 40 us from 0.720 V to 0.974 V, twice the switches' width to 0.745 V and a 10 um by 23 um reservoir alone to 0.721 V. Together with the bench's junctions the chain in front of those drivers stalls, as above, so the wider plate drivers moved the stall from CKS to A0.

## Sign-off of the chosen block

CI's `bash .ci/run` on a clean clone of commit bbd4dc2 ran `signoff run signoff/pump2.toml` whole. It passed drc, lvs and pex for `stage` and `pump2`, the fault `open_top_plate_via` failed lvs as it must, and the verdict was SIGNOFF OPEN. The area is 23,169 um2, as before the redraw, because the larger doubler capacitors still end above the bottom of the PMOS row.

| row | tt | ss | ff | limit or aim |
|---|---|---|---|---|
| vout (V) | 1.213 | collapsed, VOUT to 0.572 V | 1.203 | at least 0.9 (aim at ss: 0.95, settled) |
| efficiency (%) | 38.1 | | | at least 45 (aim 47) |
| efficiency, 20 mismatch runs (%) | 36.2 (sample 8) to 39.0 | | | at least 45 (aim 46) |
| t90 (us) | 18.9 | collapsed | 11.5 | at most 20 |
| ripple (mV) | 1.4 | collapsed | 3.6 | at most 20 |
| VB's lowest value in steady state (V) | 0.648, 1.48 x VIN | 0.534 after the collapse | 0.665, 1.53 x VIN | aim: at least 1.6 x VIN |
| area (um2) | 23,169 | | | at most 25,000 |

At tt and 85 °C the block gives 1.180 V, 29.4 % and t90 of 18.0 us. At tt and -20 °C the steady bench and the startup bench's settling run found no settled window in their 50 windows, neither settling nor falling, so they printed an error and no figure; before the redraw both printed `Collapsed:` there. The reverse leakage is 0.016 nA at worst (ff).

The aims of this redraw are met for t90 at tt and ff, ripple and area, and missed for the efficiency at tt (38.1 % against 47 %), the worst mismatch run (36.2 % against 46 %), VOUT at ss (collapsed) and VB's lowest value (1.48 x and 1.53 x VIN against 1.6 x). Each miss stands in `signoff/pending` with its figure.

CI's time by stage on that run was 25 s to install, 3 s to build, 415 s for `make test` (503 tests) and 886 s for `signoff run`, 1,329 s in all on the machine's 8 cores, while the crossings below and a `make wiring` ran beside it.

## Crossings

`signoff/crossings.toml` judged the chosen block's extraction with its junctions once, by hand and outside CI, with the three `signoff sim` commands in its header (each with an `--out` folder of its own) on commit bbd4dc2. Each of its corners was also taken to -20 °C and 85 °C by the temperature rows.

| condition | VOUT (V) | efficiency (%) | t90 (us) |
|---|---|---|---|
| ss, passives low and high | collapsed (0.572, 0.573) | | collapsed |
| ss, -20 °C | collapsed (0.570, VB 0.459 V) | | collapsed |
| ss, 85 °C, passives low and high | 1.181, 1.205 | 34.9, 35.2 | 26.8, 25.6 |
| ff, passives low and high | 1.192, 1.211 | 33.0, 32.8 | 12.6, 10.6 |
| ff, -20 °C, passives low and high | no settled window in 50 windows | | |
| ff, 85 °C, passives low and high | 1.040, 1.075 | 17.5, 17.8 | 23.2, 21.6 |
| ff, 85 °C, VIN 0.40 V | collapsed (0.702, VB 0.497 V, 1.24 x VIN) | | collapsed |

At 85 °C the chain is fast enough at ss, and the block works there, which fits the chain's stall at ss and 27 °C. Each miss stands in `signoff/pending` as a `crossing:` row.
