# Review table

Each finding of the design review of the plan is listed with the test or run that covers it in this first cut, or with the reason it is not covered yet. A finding that is not covered also stands as a row in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | Start-up at ss and efficiency at tt cannot both be met with one clock amplitude of gate drive on plain NMOS. | The switches sit in isolated p-wells over deep n-well with body tied to gate (`tests/test_design.py::test_switch_nmos_sit_in_deep_nwell`, `test_body_choice_reaches_description`). The efficiency and startup rows run in `signoff run` on the `pump2` schematic. The buffers got bodies tied to gates too, because the plain-body chain did not switch at 0.45 V. | Partly covered. The printed loss budget needs the model, which is not built yet (`model:equations`). |
| R2 | A Ron fitted at small VDS overstates start-up current about six times. | Not covered. | Not built yet: the fits and the accuracy report (`model:fits`, `model:accuracy`). |
| R3 | The steady bench can read a falling VOUT as settled. | `benches/steady.sp` starts below the ideal state, extends window by window to 40 windows, accepts a window only when its mean VOUT has not fallen below the first window's and moved less than 0.5 mV/us, and restarts 10 % lower, up to four starts, when VOUT falls. An unsettled run prints an error and no figure. | Covered in the bench, and by `tests/test_benches.py`, which runs it on a stand-in block that settles from above and on constant drifts just either side of 0.5 mV/us. The swapped_gate_phases fault that must prove it on the pump is not built yet (`build:fault:swapped_gate_phases`). |
| R4 | ngspice ignores an `.ic` on a missing net, and a layout fault reaches only labelled nets. | `tests/test_netlist.py::test_benches_probe_only_described_nets` (every inner net a bench names is a probe of the description) and `tests/test_layout.py` (every port and probe is labelled on metal in the top cell). `signoff` voids a run that warns of an IC on a missing node. | Covered for `stage`. The `pump2` layout is not built yet. |
| R5 | The netlist and the layout were two descriptions. | `ginkgo_pump.design` is the one description that both `ginkgo_pump.netlist` and `ginkgo_pump.layout` read. | Covered. The fault that exercises it is not built yet. |
| R6 | One MIM contact can go without opening the plate. | The fault `open_top_plate_via` erases every top-plate contact of one flying capacitor, and must fail `lvs` in `signoff run`. | Covered. |
| R7 | At ss the on-block phases are slow and may overlap. | Not covered: no phase-edge figure yet. | Not built yet (`build:phase-edge`). |
| R8 | No defined outcome for a model-domain error, a scipy failure or an infeasible request. | A request at or above (N + 1) x VIN is refused by the design reader (`tests/test_design.py::test_limits_just_past_and_at`). | Partly covered. The model and the optimiser are not built yet. |
| R9 | The accuracy check could not tell a miss from a failed run. | Not covered. | Not built yet (`model:accuracy`). |
| R10 | A pending row keyed `pump2:accuracy:ss` stops `signoff`. | The project's own rows in `signoff/pending` use the prefixes `build:`, `model:`, `views:`, `later:` and `review:`, and `signoff run` reads the committed list in CI. | Covered. |
| R11 | The source diode's area spans 1400 times, the dark case and the failing operating point. | `tests/test_source.py` checks the source against the Shockley law at -20 °C, 27 °C, 85 °C and in the dark with the lit area. Every bench prints `voc_v` and fails beyond 2 mV. | Covered. |
| R12 | The CI budget assumed schematic-level speed. | `.ci/run` prints the time of each stage. The s/us of the extracted stage is given in the closing note of the first layout. | Partly covered. The `pump2` layout is not built yet. |
| R13 | VIN sags during start-up. | Every bench feeds the block from the photodiode source and prints the lowest VIN. | Partly covered. The model's start-up law is not built yet (`model:equations`). |
| R14 | Efficiency left out the energy of the load capacitor. | The steady bench measures POUT at the VOUT pin through a 0 V sense source. `tests/test_benches.py::test_figures_against_hand_calculation` compares its efficiency and its efficiency against the source's maximum power with a hand calculation on an ideal x3 stand-in, and the second agrees only when the charging of the 100 pF is counted. | Covered. |
| R15 | A fixed 5 % margin is below the model error. | Not covered. | Not built yet (`model:optimiser`). |
