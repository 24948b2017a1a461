Design review
=============

The plan of ``pump2``, a two-stage cross-coupled charge pump whose NMOS switches sit in isolated p-wells over deep n-well, was read in several reviews. Findings R1 to R25 come from the design review of the plan, where the full failing case and the change made to the plan are given for each: R16 to R20 from its reading after the start-up study, and R21 to R25 from its reading after the whole layout. The second review of the plan raised five more cases, which are keyed S1 to S5 in the table below. E1 and E2 were found while the clock path was redrawn on the extracted block (``doc/extracted_study.md``), and E3 during the start-up issue's attempts (``doc/extracted_startup.md``).

Severity is high when a binding row or the sign-off would be wrong or would fail, medium when a figure could be misread or a later part could be built wrongly, and low when the case is bookkeeping. A case that is not covered yet is held by the named row of ``signoff/pending``. Where a case waits for a part not built yet, its rule is given in the fix column, and you should build that part to it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - Start-up at ss and efficiency at tt cannot both be met with one clock amplitude of gate drive on plain NMOS.
     - high
     - The start-up study (``doc/startup_study.md``) chose gate boosters kicked by a clock of 0 V to VB from an on-block doubler, so each NMOS switch sees about 0.9 V of gate drive. The boosted NMOS sit in isolated p-wells over deep n-well with the body on the stage input. Its second round took the clock path out of weak inversion: the plate drivers' NMOS gates swing 0 V to VB from pre-drivers on VB, the middle inverters follow the doubler plates so that each plate driver breaks before it makes, and the flying capacitors are 1.25 times larger (variant g7). Start-up at ss is still unmet (28.6 us on the schematic, 33.2 us with the extracted stage).
     - ``tests/test_design.py::test_doubler_stage_reaches_description``, ``test_last_inverters_take_vb_gates`` and ``test_switch_nmos_sit_in_deep_nwell``. The efficiency and startup rows run in ``signoff run`` on the ``pump2`` schematic, and the study's runs are named in its report. Start-up at ss stays in ``signoff/pending`` (``pump2:spec:startup/schematic``), and so do the crossings the study could not mend (``crossing:ss-cold``, ``crossing:ff-hot-low-supply``, ``crossing:ss-passives``). ``ginkgo-pump solve`` prints the loss budget of every corner (``tests/test_model.py::test_solve_prints_every_corner``, and ``test_pumped_power_against_a_hand_calculation`` for its largest line).
   * - R2
     - A Ron fitted at small VDS overstates start-up current about six times.
     - high
     - ``ginkgo-pump fit`` keeps two fits per device type, body connection, L, corner and temperature, a steady one at a VDS of 0.05 V and a start-up one over 0.1 V to 0.9 V with a law that saturates above a knee. The model integrates start-up period by period with the start-up fits and the plate drivers' resistance in series with each switch.
     - ``tests/test_devices.py::test_startup_law`` and ``test_committed_table``. ``make accuracy`` compares t90 at every case and corner (``doc/accuracy.md``). At ss the modelled t90 is still 19 % to 70 % short of ngspice wherever the pump holds its output, and every such miss is a ``model:t90:`` row of ``signoff/pending``.
   * - R3
     - The steady bench can read a falling VOUT as settled.
     - high
     - ``benches/steady.sp`` starts below the ideal state and extends its run window by window. A window passes when its mean VOUT moved less than 0.5 mV/us and VB rose above 1.3 x VIN in it, and VOUT is settled only at the end of five passing windows in a row over which its mean fell by less than 0.1 mV. A start ends when VOUT falls below its first window's mean, falls in 10 windows in a row, or VB stays under the floor for three windows, and the bench restarts 10 % lower, up to four starts of 25 windows and 50 windows in all. A pump that ends every start so is printed as collapsed, with no figure, and any other unsettled run prints an error and no figure (R23).
     - ``tests/test_benches.py::test_settles_from_below_after_a_start_above`` on a stand-in block that settles from above, ``test_drift_limit_either_side`` on constant drifts just either side of 0.5 mV/us, ``test_fall_below_the_first_window_either_side`` (0.09 mV and 0.11 mV), ``test_slow_fall_after_a_rise_either_side_of_the_span_limit`` (a fall of 0.08 mV and 0.12 mV over the five windows) and ``test_falls_in_a_row_either_side`` (9 and 10 windows). The swapped_gate_phases fault that must prove it on the pump is not covered yet (``build:fault:swapped_gate_phases``).
   * - R4
     - ngspice ignores an ``.ic`` on a missing net, and a layout fault reaches only labelled nets.
     - high
     - Each inner net that a bench names is a probe of the description, and each port and probe is labelled on metal in the top cell. ``signoff`` voids a run that warns of an IC on a missing node.
     - ``tests/test_netlist.py::test_benches_probe_only_described_nets`` and ``tests/test_layout.py::test_every_port_and_probe_is_labelled_on_metal`` for ``stage``, and ``tests/test_pump_layout.py::test_every_port_and_probed_net_is_labelled_on_metal_in_the_top_cell`` and ``test_the_benches_probe_only_labelled_nets`` for ``pump2``. ``test_magic_draws_the_planned_block`` finds every label in the GDS that Magic writes.
   * - R5
     - The netlist and the layout were two descriptions.
     - high
     - ``ginkgo_pump.design`` is the one description that both ``ginkgo_pump.netlist`` and ``ginkgo_pump.layout`` read.
     - The fault that exercises it is not covered yet (``build:fault:swapped_gate_phases``).
   * - R6
     - One MIM contact can go without opening the plate.
     - high
     - After the kit's generator runs, the fault ``open_top_plate_via`` erases all top-plate contacts of one flying capacitor.
     - ``tests/faults/open_top_plate_via.patch``, which must fail ``lvs`` in ``signoff run``.
   * - R7
     - At ss the on-block phases are slow and may overlap.
     - high
     - Partly. The start-up study found the phases, not the stage, to set start-up at ss, and gave the buffers a taper after the CLK inverter and PMOS half as wide as the NMOS ahead of the last inverters. The steady bench has no phase-edge figure yet.
     - The study's runs, in ``doc/startup_study.md``. The phase-edge figure is not covered yet (``build:phase-edge``).
   * - R8
     - There was no defined outcome for a model-domain error, a scipy failure or an infeasible request.
     - medium
     - The design reader refuses a request at or above (N + 1) x VIN. The switch law is continuous through threshold, and a value that is not finite raises a model-domain error, which ``ginkgo-pump solve`` reports as a crash (exit 3). The solver raises ``Unconverged`` after 200 iterations, and a stage that carries its load at no output raises ``Collapsed``; both are printed as a point with no result (exit 1). ``ginkgo-pump size`` refuses a request at or above (N + 1) x VIN before the search, with one error line and nothing written. Its search is COBYQA, which takes no derivatives, over the natural logs of the sizes. A point the model cannot solve (unconverged, collapsed, not started, or a stage the layout generator cannot draw) fails every row. A model-domain error stops the sizing as a crash (exit 3). scipy's success flag is only printed: the least-area point that met every row is solved again at every corner and taken only if it still meets every row with its margin.
     - ``tests/test_design.py::test_limits_just_past_and_at``, ``tests/test_devices.py::test_threshold_continuous`` and ``test_nonfinite_vgs``, ``tests/test_model.py::test_solver_stops_at_the_cap``, ``test_solver_refuses_a_non_finite_iterate`` and ``test_non_finite_condition_is_a_model_domain_error``. For the optimiser, ``tests/test_sizing.py::test_request_just_below_and_at_and_past_the_ideal``, ``test_refused_requests`` (``tests/cases/requests/above_ideal_1v40.toml`` among them), ``test_refusal_writes_nothing``, ``test_unconverged_point_is_infeasible`` and ``test_scipy_failure_is_judged_by_solving_again``.
   * - R9
     - The accuracy check could not tell a miss from a failed run.
     - medium
     - Every comparison of ``make accuracy`` has one of three outcomes: within 10 %, a miss (listed in ``doc/accuracy.md`` and as a ``model:`` row of ``signoff/pending``), or not measured, which fails the run. An ngspice that is missing or exits non-zero, an ``Error`` line, a failed measure, a missing or unparsed figure, NaN and infinity are each not measured. Every run goes through one runner, ``ginkgo_pump.ngspice``, whose error names the deck and its log. No run is stopped after a number of seconds, because the accuracy deck's counts of windows and periods bound it.
     - ``tests/test_verify.py::test_bad_log_gives_no_figures``, ``test_missing_ngspice`` and ``test_ngspice_exits_non_zero``, ``tests/test_ngspice.py::test_missing_ngspice_names_the_deck_and_its_log``, ``test_failing_deck_names_the_deck_and_its_log``, ``test_failed_measure_is_an_error_and_its_figure_is_missing`` and ``test_garbled_or_missing_figure``, and ``tests/test_accuracy.py::test_no_simulated_figure_is_not_measured`` and ``test_failed_ngspice_point_is_not_measured``.
   * - R10
     - A pending row keyed ``pump2:accuracy:ss`` stops ``signoff``.
     - low
     - The project's own rows use the prefixes ``build:``, ``model:``, ``views:``, ``later:``, ``review:`` and ``stretch:``.
     - ``signoff run`` reads the committed pending list in CI.
   * - R11
     - The source diode's area spans about 1400 times across temperature, the ratio rule gives zero area in the dark, and the kit's diode fails its operating point.
     - high
     - The source is checked at both extreme areas and in the dark with the lit area. Each bench prints ``voc_v`` and fails when it lies more than 2 mV from VIN.
     - ``tests/test_source.py``, against the Shockley law at -20 °C, 27 °C, 85 °C and in the dark.
   * - R12
     - The CI budget assumed schematic-level speed.
     - medium
     - The s/us of the extracted stage is given in the closing note of the first layout, and that of the extracted ``pump2`` in ``doc/layout.md``: 3.5 s/us, over the plan's 1.5 s/us (``budget:extracted-speed``).
     - ``.ci/run`` prints the time of each stage, and ``doc/layout.md`` gives them for a run on two cores. The speed is measured by ``doc/runs/speed/run.sh``, not by a test.
   * - R13
     - VIN sags during start-up.
     - medium
     - Each bench feeds the block from the photodiode source. The model's start-up moves VIN at the end of every period by the source law's current less the charge the pump drew, over the photodiode's junction capacitance, which the fit table holds for each corner and temperature.
     - Each bench prints the lowest VIN. ``make accuracy`` compares t90 at ss for every case, and the misses are rows of ``signoff/pending``.
   * - R14
     - Efficiency left out the energy of the load capacitor.
     - high
     - The steady bench measures POUT at the VOUT pin through a 0 V sense source.
     - ``tests/test_benches.py::test_figures_against_hand_calculation`` compares the efficiency and the efficiency against the source's maximum power with a hand calculation on an ideal x3 stand-in. The second agrees only when the charging of the 100 pF is counted.
   * - R15
     - A fixed 5 % margin is below the model error.
     - high
     - The rule of S4, with no fixed margin.
     - The optimiser's ngspice check of ``pump2``'s starting sizing, in ``doc/sizing.md``. No request holds a row to a limit of its own, so ``pump2``'s request keeps 20 us at ss and the sizing of it exits 1 (``tests/test_sizing.py::test_failed_sizing_names_the_unmet_row_and_its_best_figure``).
   * - R16
     - Efficiency at tt has no room left, and candidates were judged before extraction.
     - high
     - The second round's candidates nearest the aims (g3, g7 and g8) were judged with the stage's RC extraction in the ``pump2`` schematic and by the worst of the 20 mismatch runs (``doc/startup_study/extracted.sh``). The chosen g7 gives 48.7 % at tt with the extracted stage and 46.4 % in its worst mismatch run, against the study's aims of 46.5 % and 45.5 %. The model counts VB's load, the booster clocks and the pre-drivers, at the energy of a gate swung to VB (about 3.7 times that of a gate swung to VIN at tt).
     - The study's table of the extracted stage (``doc/startup_study.md``). ``tests/test_model.py::test_predriver_load_costs_a_gate_swung_to_vb``, and ``test_clock_path_power_against_ngspice``, which sets the model's clock-path lines (1.28 uW) beside the ngspice figure of ``doc/runs/clock_power`` (1.37 uW).
   * - R17
     - Inverters on VB fed from VIN-domain phases stay half on, and gate-tied bodies on VB forward-bias.
     - high
     - Every inverter on VB (the booster-clock inverters and the pre-drivers AN and BN) takes its input from a doubler node, and its NMOS is narrow (1 um and 0.42 um), because that input rests near VIN while its PMOS pulls up. Their bodies are on their sources, and so are the doubler NMOS bodies (VIN). The doubler has two 25 um units a side. It still sags at ss, where VB's lowest value in steady state is 0.726 V (1.65 x the lowest VIN).
     - ``tests/test_design.py::test_r17_inverters_on_vb`` on the committed design and every study variant with a doubler. The steady bench prints VB's lowest value at every corner (0.745 V, 0.726 V and 0.721 V at tt, ss and ff), and ``tests/test_benches.py::test_vb_lowest_in_the_settled_window_in_either_order`` checks that figure on a stand-in. The clock path's power against the model is under R16.
   * - R18
     - VB is 0 V when the clock starts.
     - high
     - The CLK inverter, the taper and the doubler's own drivers stay on VIN, and VB is precharged from VIN through the doubler. The startup bench prints VB's highest value, when VB first reaches 1.8 x VIN and its lowest value after that. For g7 VB reaches 1.8 x VIN after 1.53 us at tt and 1.12 us at ff. At ss it peaks at 0.784 V and never reaches 1.8 x VIN, and at ss and -20 °C the pump does not hold its output.
     - ``tests/test_design.py::test_r18_clock_path_stays_on_vin``, and ``tests/test_benches.py::test_vb_time_to_18_vin_against_hand_calculation``, with ramps just short of and just past 1.8 x VIN. VB at ss stays in ``signoff/pending`` (``study:vb-at-ss``), and so does the start at ss and -20 °C (``crossing:ss-cold``).
   * - R19
     - No fixed trip point of a start-up mode works at every corner and input.
     - high
     - The study's start-up mode (variants h1 to h3) trips on VOUT / 3, from a divider of three equal PMOS, against the switching points of a Schmitt trigger on VIN, so its trip follows VIN. From all nodes at 0 V its control starts on, with no ``.ic`` on it, and the steady bench fails a window in which it is on. With VIN at 0.45 V, the trigger's switching points at tt, ss and ff and at -20 °C, 27 °C and 85 °C put the trip between 0.80 V and 0.98 V of VOUT and the return between 0.58 V and 0.85 V. The mode made start-up at ss slower in the two variants that have a counterpart without it (45.3 us against 41.6 us for d15, 34.2 us against 26.6 us for g2) and cost 0.2 and 1.3 points of efficiency at tt, so it was not chosen, and its trip was not run over mismatch.
     - ``doc/runs/startup_trigger.sp`` for the switching points. ``tests/test_benches.py::test_steady_window_with_the_start_up_mode_on_does_not_count``, with SU just below and just above VIN / 2, and ``tests/test_design.py::test_startup_mode_divider_and_drivers``.
   * - R20
     - Points without a figure break the accuracy check and the closest sizing.
     - high
     - The accuracy deck calls a VOUT that falls through each of its last 10 windows to below VIN, or that settles below VIN, collapsed, and prints that in place of a figure. The accuracy check matches it where the model finds the pump collapsed too (collapsed in both, with no error), counts it as a miss where the model does not, and the sizing takes no margin from it. The chosen design's 10 MHz case at ss is collapsed in both. The sign-off benches print collapsed and not reached as outcomes of their own (R23). The accuracy check's not-reached outcome and the ranking of the closest sizing by the fewest unmet rows wait for the sizing tool's issue.
     - ``tests/test_accuracy.py::test_collapse_in_both_is_a_match``, ``test_collapse_in_ngspice_alone_is_a_miss`` and ``test_collapse_in_the_model_alone_is_a_miss``. ``tests/test_verify.py::test_deck_calls_a_fall_below_vin_a_collapse``, with VOUT falling through VIN and still just above it at the window limit, ``test_deck_calls_a_vout_settled_below_vin_a_collapse``, with VOUT settled just under and just over VIN, and ``test_collapsed_log_gives_its_last_vout_alone``. ``tests/test_sizing.py::test_report_skips_a_collapse_in_both``. The benches' outcomes are tested under R23. The rest is not covered yet (``review:collapsed-outcomes``).
   * - R21
     - The well junctions entered the simulated netlists only after the redraw and the start-up levers had been judged.
     - high
     - Magic's extraction carries no junction between a well and what lies under it, so every bench adds them to the netlist it runs, extracted or schematic. ``ginkgo_pump.wells`` reads the wells from the layout generator's plans and ties each to the net of its tap: each isolated p-well to its deep n-well (the kit's ``diode_pw2dn``), each deep n-well with its n-well ring to the substrate (``diode_ps2dn``), and each n-well of its own to the substrate (``diode_pd2nw``). The kit models no vertical PNP of an isolated p-well, so none is added. After every reset the benches clear each card's series resistance, which the card gives per m2 where the area is in um2, and fold its sidewall capacitance into its bottom one at zero bias, because ngspice-45's sidewall charge steps where the junction passes fc x php forward. With the cards as the kit gives them, the start-up transient of the extracted block stopped at 87 ns with a timestep too small.
     - ``tests/test_wells.py``: a p-well's and a deep n-well's area and perimeter against a hand reading of the stage's plan, a deep n-well or a PMOS n-well missing from the plan and a p-well holding two body nets, which must fail, each junction kind against its card's diode law at 30 °C, and the mended card's zero-bias capacitance and smooth charge beside the kit card's step. The figures with and without the junctions at tt, ss and ff are in ``doc/layout.md`` (``signoff run`` and ``doc/runs/junctions/run.sh``).
   * - R22
     - The optimiser accepted a sizing from schematic-level ngspice, which cannot show a collapse that only the wiring causes.
     - high
     - The accepted point is to be drawn, extracted and simulated in the benches on its extraction, with margins from the model against those figures.
     - Not covered yet. The sizing tool's issue will run the sizing's closing round on an extracted netlist (``review:sizing-on-extraction``).
   * - R23
     - A collapse defined as VOUT below VIN misses every collapse seen on the extracted block.
     - high
     - The steady bench, and the settling run of the startup bench, print ``Collapsed:`` with the last window's VOUT and no figure when every start ends falling. A start ends falling when VOUT falls below its first window's mean by 0.1 mV, falls in 10 windows in a row, or when VB's highest value stays under 1.3 x VIN through three windows. The floor lies between the collapsed block's VB, about 1.0 x VIN at ss and 1.19 x VIN at tt and -20 °C, and the 1.44 x VIN of the weakest working mismatch run (``doc/layout.md``). The startup bench prints ``Not reached:`` with no t90 when VOUT rose by less than 2 % of its target over the last 100 periods, or fell short after 750. Every limit is a count of windows or periods.
     - ``tests/test_benches.py``: ``test_vb_floor_either_side`` (1.29 x and 1.31 x VIN), ``test_vb_dip_either_side_of_its_window_count`` (two windows and three), ``test_fall_below_the_first_window_either_side``, ``test_falls_in_a_row_either_side``, ``test_always_falling_is_collapsed_with_no_figure``, ``test_not_reached_either_side_of_the_rise_limit``, ``test_start_up_that_stalls_under_its_target_is_not_reached``, ``test_startup_of_a_collapsed_pump_gives_no_figure``, and a missing VB, a garbled VOUT and a transient that gives up, which must fail. ``signoff run`` prints ``Collapsed:`` at ss and at tt and -20 °C (``doc/layout.md``).
   * - R24
     - The lever "a smaller doubler frees area for flying capacitance" works against the cause of the collapse.
     - medium
     - The lever is dropped. The doubler changes only while VB's lowest value at ss on the extracted block stays above a floor set by a sweep with an ideal VB.
     - ``doc/runs/vb_floor/run.py`` holds VB by an ideal source at 0.55 V to 0.90 V on the extracted block at ss. No level holds VOUT at 0.95 V, so the sweep sets no floor, and VB is not what the block lacks at ss. The attempts table of ``doc/extracted_startup.md`` gives VB's lowest value per attempt. The floor stays open (``review:doubler-floor``).
   * - R25
     - The start-up timeline's first event never happens at ss.
     - medium
     - The timeline prints when VB reaches 90 % of its own settled mean at that corner, with that mean, and when the pre-driver outputs first give the plate drivers a stated gate drive.
     - ``doc/runs/timeline/run.py`` with ``ginkgo_pump.timeline`` prints VB's 50 % and 90 % times of its settled mean at that corner, with the mean, and when AN and BN reach 0.66 V. At ss, where the block collapses, the probe starts up toward the collapsed level: VB passes 90 % of 0.738 V at 2.05 us, AN reaches 0.66 V at 2.77 us and BN never does (``doc/extracted_startup.md``). ``tests/test_timeline.py`` covers each time just either side of its level, the first of two crossings in both orders, a level never reached, a stalled start-up and a missing or garbled table.
   * - S1
     - The plan named no net for the deep n-well under the switch p-wells, and no simulated netlist carries the well junctions. Their vertical PNP has no model in the kit, and no bench sees it.
     - medium
     - The deep n-well of each switch is tied to its stage output, and one deep n-well on VIN holds the clock path's NMOS with a body of their own, the doubler's among them, in each group of its rows (``doc/layout.md``). The boosted NMOS switches of the chosen stage have their p-wells on the stage input, so the p-well to deep n-well junction sees the stage input less the stage output. Every bench now carries the junctions of the drawn wells (R21). The vertical PNP is left out, because the kit has no model of it.
     - ``doc/runs/well_bias.sp`` (ngspice 45, tt, 27 °C, ideal 0.45 V at VIN, all nodes at 0 V at the start) on the schematic of the chosen design. The junction is forward-biased at start-up, by up to 0.66 V in stage 2 at 0.65 us and 0.51 V in stage 1, above 0.3 V until 2.6 us and 0.8 us, and above 0 V until 8.2 us and 4.4 us. From 50 us to 60 us it is reverse-biased by at least 0.30 V and 0.40 V. The junctions' tests and runs are under R21.
   * - S2
     - The plan allows a start-up bank turned off by a VOUT threshold, so a preset start could reach another operating point than a start from 0 V.
     - medium
     - The chosen stage has no assist and holds no state but its node voltages. The rule stands for any later assist: its control starts in its start-up state in every bench, only capacitor voltages are preset, and the steady and mismatch figures are measured from that state.
     - A steady run from 0 V at tt (``--at start=0``, in ``doc/startup_study.md``) read VOUT 0.7 mV below the preset start and the efficiency 0.04 points above it, within the 1 mV and 0.5 points the case asks.
   * - S3
     - A run that started above its settled VOUT could pass the 0.5 mV/us drift limit while still falling and report a VOUT above the settled one.
     - high
     - The fix of R3, with the drift limit kept.
     - ``tests/test_benches.py::test_settles_from_below_after_a_start_above``, on a stand-in that settles at 0.894 V from 0.909 V. It checks that the figure is not above the settled value.
   * - S4
     - The plan fixed a floor of 10 % on each margin.
     - medium
     - Each row's margin starts from the median model error for that figure and corner in ``doc/accuracy.md``, and has no fixed floor. After each round's schematic-level ngspice check a missed row takes the error observed there, which raises its margin. When every row passes, a row with room takes its observed error too, which lowers its margin. The smallest sizing whose simulated figures meet every row is accepted, after at most three rounds.
     - ``tests/test_sizing.py::test_margin_raised_after_a_miss``, ``test_margin_lowered_after_a_pass_with_room``, ``test_rounds_raise_lower_and_accept_the_least_passing`` and ``test_least_area_pick_in_both_orders``. The 1.25 V request of this case (``tests/cases/requests/low_load_1v25.toml``) is sized in ``doc/sizing.md``.
   * - S5
     - A straight-line conductance law in VGS reaches zero near 0.35 V, inside the input range, and a domain error there would end the search.
     - medium
     - The switch law takes its overdrive as 2 n VT ln(1 + exp((VGS - VTH)/(2 n VT))), fitted from 0.25 V to 0.9 V for each body connection. A VGS below VTH is a valid point.
     - ``tests/test_devices.py::test_strong_inversion``, ``test_weak_inversion`` and ``test_threshold_continuous``.
   * - E1
     - Half of the clock path's wires swing against the doubler plate above them, because the channel and the PMOS row lie under CD1's and CD2's bottom plates (DB and DA on metal3). After the redraw A1 still couples 12 fF to DB and B1 12 fF to DA.
     - medium
     - Not fixed. Every inverter has an input and an output of opposite phase, so no order of columns or tracks puts only one phase under a plate, and no layer under the plate is free for a shield, which would add about 120 fF to ground on each plate. A later floorplan that moves the channel out from under the plates is the fix.
     - ``make wiring`` on the redrawn block (``doc/extracted_study.md``). Not covered yet (``review:clock-under-plates``).
   * - E2
     - At ss and 5 MHz the clock chain stalls on the extracted block with its well junctions, so the phases stop and VOUT falls: A0 rises only to 0.30 V and DA's driver never switches. Each gate-tied inverter's input carries the junctions of its p-well and n-well, several times its gate's capacitance in the chain's small inverters.
     - high
     - The taper's PMOS is now as wide as its NMOS (1.2 um), and the branch inverter T2, which feeds both chains, has a size of its own, 4 um by 4 um. The chain's rising edges had stalled it. A0 now swings from -0.01 V to 0.46 V at ss. The block still collapses at ss, for the reason of E3.
     - ``doc/runs/chain/swings.py`` on the extracted block at ss (``doc/extracted_study.md`` and ``doc/extracted_startup.md``). ``tests/test_design.py::test_own_doubler_drive_and_taper_reach_description`` checks the taper's and the branch inverter's sizes, and ``test_limits_just_past_and_at`` the branch table's limits.
   * - E3
     - With the chain swinging at ss, the extracted block still collapses there and does not start from 0 V. The wiring between the clock path's own nets (about 240 fF besides the doubler plates' capacitance to their own top plates) slows its edges at ss. The booster clocks then rise 15 ns to 23 ns before the phases they follow have fallen, and the two phases overlap by 27 ns (1 ns and 5 ns at tt), so the stage switches conduct back in every period.
     - high
     - Not fixed. In what-if runs the block holds its output at ss without that wiring, and nearly does with every inverter but the first twice as wide (0.987 V after 28 us, falling by 1.4 mV/us), and such a clock path does not fit the rows under the doubler band. Stronger stage switches, larger flying or booster capacitors, MOS capacitors under stage 2 and an ideal VB up to 0.90 V do not hold it. A floorplan with room for a stronger clock path, or with far less wiring between its nets, is the fix.
     - ``doc/runs/ss_whatif/run.py``, ``doc/runs/ss_whatif/edges.py`` and ``doc/runs/vb_floor/run.py`` on the extracted block at ss (``doc/extracted_startup.md``). ``signoff sim`` prints ``Collapsed:`` at ss (``pump2:spec:vout``, ``review:clock-wiring-at-ss``).
   * - E4
     - At tt the extracted block does not pump at 5 MHz with VIN of 0.40 V or 0.30 V.
     - high
     - Not fixed. Three sizing attempts failed, and VB sags under its extracted load.
     - ``signoff/crossings.toml`` (``crossing:tt-vin-0.40``, ``crossing:tt-vin-0.30``).
