Second review of the plan
=========================

These cases were raised by reading the plan and the specification. Each entry says whether the case held for the plan, what was run, and where it now stands. A case that waits for a part not built yet is also a row in ``signoff/pending``, and its rule is written here so that the part is built to it.

1. Deep n-well junctions
------------------------

The case held for the plan, which named no net for the deep n-well under the switch p-wells, and no simulated netlist carries the well junctions. The description now ties the deep n-well of every switch to its stage output, and that of every buffer NMOS to VIN. With the switch bodies tied to the gates, each p-well follows a flying node of its stage, so the p-well to deep n-well junction sees the same voltage as the drain junction of the PMOS switch on that node, which the FET model does carry.

The deck ``docs/runs/well_bias.sp`` (ngspice 45, tt, 27 °C, ideal 0.45 V at VIN, every node at 0 V at the start) measures that voltage on the schematic. In stage 2 it peaks at 0.44 V in the first 0.15 us and stays below 0.3 V after 0.145 us; in stage 1 it peaks at 0.21 V. Between 50 us and 60 us it is 47 mV in stage 2 and 28 mV in stage 1. With the kit's p-well to deep n-well diode (js of 1.47e-17 A/um2, n of 1.08) a p-well of about 200 um2 carries about 20 nA at 0.44 V, so this sizing loses little there, but the vertical PNP has no model in the kit and no bench sees it.

Rule for the layout and benches: the simulated netlist must carry the p-well to deep n-well and deep n-well to substrate junctions of every isolated device. Until it does, the row ``review:well-junctions`` stays in the pending list.

2. Efficiency after start-up
----------------------------

The case held for the plan, which allows a start-up bank turned off by a VOUT threshold. No such bank is built in this first cut, and the block holds no state but its node voltages, so the steady bench's preset start reaches the same operating point as a start from 0 V. The rule for the start-up assist, when it is built: its control starts in its start-up state in every bench, only capacitor voltages are preset, and the steady figures (the mismatch runs too) are measured from that state. The row ``review:startup-assist-state`` holds the case.

3. Settling from above
----------------------

The case held. A run that started above its settled VOUT could pass the 0.5 mV/us drift limit while still falling and report a VOUT above the settled one. The steady bench now records the mean VOUT of its first window and accepts a later window only if its mean has not fallen below that first mean. When VOUT falls after the start, the bench restarts from a start 10 % lower, up to four starts. It keeps the drift limit. ``tests/test_benches.py`` runs the bench on a stand-in block that settles at 0.895 V from a start of 0.909 V, the case as written, and checks that the figure is not above the settled value.

4. Optimiser margin floor
-------------------------

The case held for the plan, which fixed a floor of 10 % on every margin. The optimiser is not built yet. Rule for it: each row's margin starts from the measured model error for that figure and corner, is lowered or raised by the schematic-level ngspice result, and has no fixed floor. The sizing accepted is the smallest whose simulated figures meet every row. The row ``review:optimiser-margin`` holds the case.

5. Weak-inversion switch law
----------------------------

The case held for the plan. A straight-line conductance law in VGS reaches zero near 0.35 V, inside the input range the tool must cover, and a domain error there would end the search. The model is not built yet. Rule for it: the switch law is continuous through weak inversion (an EKV-type expression), fitted from below 0.3 V to 0.5 V for each body connection. The row ``review:weak-inversion-law`` holds the case.
