# ginkgo-pump

ginkgo-pump sizes fully integrated charge pumps that raise the 0.3 V to 0.5 V of an on-chip photodiode, switched to solar-cell mode, to a usable supply rail. Its first block is `pump2`, a two-stage cross-coupled charge pump on SKY130 with its own clock buffers, powered from the harvester node. At tt and 27 °C the extracted `pump2` meets its VOUT, start-up and ripple rows with an input of 0.44 V or more, and settles down to 0.43 V. It fails at tt with VIN of 0.40 V and of 0.30 V, where it does not pump at 5 MHz (both benches print collapsed, VOUT falling from every start to 0.497 V and 0.343 V). `signoff/pending` lists both inputs (`crossing:tt-vin-0.40`, `crossing:tt-vin-0.30`), from `signoff sim` with the input-range commands in `signoff/crossings.toml`.

You get one description of the block, its schematic netlists, the layout of the whole block, the sign-off benches, the sign-off configuration, the start-up study that chose the stage, a model of the pump that predicts its figures at every corner in seconds, with its accuracy against ngspice, and a least-area optimiser that sizes the pump for a request and checks the result in ngspice. The hand-over views are not built yet, and each stands as a row in `signoff/pending`, as does every row of the specification that the extracted block misses.

## Set-up on a fresh machine

You need the tools of the `chip` machine on your PATH: ngspice 45, Magic, Netgen, KLayout, the SKY130A kit under `$PDK_ROOT`, the sign-off command `signoff`, and a `python3` of 3.11 or newer that can make a virtual environment (Debian's `python3-venv`). Then run these two commands from a clone:

```
make pump2
make test
```

The first target that needs Python makes the project's own virtual environment in `.venv` with `python3 -m venv` and installs the pinned packages and the project into it, so a system Python that refuses installs is never touched. Every target runs that environment's Python, and so do the builds that `signoff` starts for its planted faults. Run `. .venv/bin/activate` to put the `ginkgo-pump` command on your PATH.

`make pump2` writes the netlists and benches of the committed sizing in `designs/pump2.toml`, draws the layout of the stage and of the whole block and runs `signoff run signoff/pump2.toml`, whose last line is the verdict. No sizing meets every row of `pump2`'s request yet, because start-up at ss is out of reach, so the committed sizing is the start-up study's chosen variant and the verdict is SIGNOFF OPEN. `make size` runs the least-area sizing on that request, and it exits with status 1 and names t90 at ss with its best figure. `make test` runs the unit tests.

## The block

| pin | direction | description |
|---|---|---|
| VIN | power input | harvester node (photodiode anode), also the supply of the clock buffers |
| CLK | input | clock, 0 V to VIN, 5 MHz, 50 % duty |
| VOUT | power output | pumped rail |
| VSS | ground | substrate, photodiode cathode and load return |

Each stage holds two MIM flying capacitors driven in antiphase, an `nfet_01v8_lvt` pair that charges them from the stage input and a cross-coupled `pfet_01v8_lvt` pair that passes them to the stage output. The gate of each NMOS switch is a booster node (GA or GB), which a small MIM unit kicks with a clock of 0 V to VB and a narrow cross-coupled NMOS pair precharges to the stage input, so the switch sees about 0.9 V of gate drive. VB (about 2 x VIN) comes from a small cross-coupled doubler, and two inverters powered from VB turn the doubler's flying nodes into the booster clocks QA and QB. The NMOS switches sit in isolated p-wells over deep n-well tied to the stage output, with their bodies on the stage input. The CLK pin drives one minimum inverter, a taper of two inverters follows it, and two inverter chains powered from VIN drive the bottom plates. Two more inverters drive the doubler's plates, and the middle inverters of the chains take those plates as their inputs. Each last inverter (plate driver) has its PMOS gate on the VIN-level middle output and its NMOS gate on a pre-driver powered from VB, so its NMOS sees about 0.75 V of gate drive and is a tenth as wide as a VIN-gated one would be. The inverters on VB take doubler nodes as inputs and have their bodies on their sources. The doubler's NMOS switches and the other buffer transistors have their bodies tied to their gates, because at 0.45 V a plain-body NMOS of this kit cannot switch the chain within a half period. Ahead of the last inverters the buffer PMOS are half as wide as the NMOS, which keeps the phases even at ss, except in the taper and the branch inverter that feeds both chains, whose PMOS are as wide as their NMOS so that the chain keeps up at ss after extraction. `doc/startup_study.md` tells how this stage was chosen.

`designs/pump2.toml` holds the request and the sizing. Its sizing is the start-up study's chosen variant, the starting sizes in `ginkgo_pump/data/topology.toml`, because `ginkgo-pump size` finds no sizing that meets every row of the request. Change the request or the topology rather than editing it. `ginkgo_pump.design` turns it into one description of devices, terminals, nets and pin order, and both the netlist generator and the layout generator read that description.

## Layout

`ginkgo_pump.layout` draws the stage cell and `ginkgo_pump.pump_layout` draws `pump2` from the same description, through Magic and the kit's own device generators. Stage 2 stands on stage 1, mirrored, so that each phase drives the plates on one side of both; the doubler's capacitors and its reservoir lie in a band below stage 1, and the clock path lies under that band in two rows with a channel of tracks between them. VIN, the booster clocks and the wires between the stages run on metal5. Each generator refuses a size or a wiring it cannot draw, with one error line, before anything is drawn. `doc/layout.md` gives the floorplan, the area, the extracted block's figures and what its wiring costs, and `doc/extracted_study.md` gives the clock path's redraw for its wiring, attempt by attempt, with the figures of `signoff run` on the redrawn block. The channel's tracks are ordered so that no clock net on VIN lies beside a net of the other phase. A `[sizing.moscap]` table in a design file puts an NMOS capacitor under each MIM unit of stage 2's flying capacitors, in a stage cell of its own (`doc/layout.md`). `doc/extracted_startup.md` gives the start-up of the extracted block: its timeline from `doc/runs/timeline/run.py` (read by `ginkgo_pump.timeline`), the shortest start-up that the photodiode's power allows, the levers tried and why the block still collapses at ss.

## Commands

| command | what it does |
|---|---|
| `make pump2` | netlists and benches of the committed sizing, layout of the stage and of `pump2`, and `signoff run signoff/pump2.toml` |
| `make venv` | makes `.venv` and installs the pinned packages and the project into it; every other target does this first when needed |
| `make size` | the least-area sizing of `REQUEST` (default `tests/cases/requests/pump2.toml`) into `DESIGN`, with `SCHEDULER=ADDRESS` to run its ngspice checks on a Dask cluster |
| `make check` | the steady bench on the `pump2` schematic at `CORNER` (default tt) |
| `make netlist` | writes `build/netlist/*.spice` and `build/benches/*.sp` |
| `make benches` | copies the freshly written benches over the committed ones in `benches/` |
| `make layout` | writes the Magic scripts and draws `build/gds/stage.gds`, then `build/gds/pump2.gds`, which places two stage cells |
| `make test` | the unit tests, with one accuracy point (`pump2` at tt) in ngspice and in the model |
| `make solve` | the model's figures and loss budget of `pump2` at tt, ss and ff (`ginkgo-pump solve designs/pump2.toml`) |
| `make accuracy` | every accuracy case in ngspice and in the model, into `doc/accuracy.md`, the model misses of `signoff/pending` and `build/accuracy/accuracy.png` |
| `make fits` | the switch-law fits and the photodiode's figures by ngspice, into `ginkgo_pump/data/sky130_fits.toml` |
| `make -j4 study` | runs every variant of the start-up study through the benches, four at a time (`doc/startup_study/run.sh`) |
| `make signoff` | `signoff run signoff/pump2.toml` on what was just built |
| `make wiring` | draws and extracts `pump2`, then prints each net's wiring, device load, supply domain, swing and C·V²·f (`ginkgo-pump wiring designs/pump2.toml`, `doc/layout.md`) |
| `ginkgo-pump size REQUEST --design FILE` | sizes a pump for a request and writes the design file (`doc/sizing.md`) |
| `ginkgo-pump describe designs/pump2.toml` | prints the description of every cell |

## The model

`ginkgo-pump solve` predicts VOUT, efficiency, ripple, t90 and area at each corner from the design file, and prints the power drawn at VIN and CLK by what it pays for. It reads the switch-law fits that `ginkgo-pump fit` made by ngspice and committed in `ginkgo_pump/data/sky130_fits.toml`, and runs no simulator itself. A point whose fixed-point iteration does not settle within 200 iterations is printed as unconverged, never as a result. `doc/model.md` gives the equations, and `doc/accuracy.md` gives how far the model lies from ngspice over the accuracy cases in `tests/cases/accuracy/`.

## Sizing

`ginkgo-pump size` minimises the area of the pump over its switch, capacitor and buffer sizes, and over the clock where the request leaves it free. It solves the model at tt, ss and ff for every point it tries, and holds every row of the request with a margin that starts from the model's measured error in `doc/accuracy.md`. The point it finds is simulated in schematic-level ngspice at tt, ss and ff. Where a row fails there, its margin is raised and the search runs again, up to three rounds. A request that no pump of its stage count can reach, a missing or garbled request and a kit that is not on this machine are refused with one error line before any search, and nothing is written. `doc/sizing.md` describes the request file, the margins and the results for the requests in `tests/cases/requests/`.

Every ngspice run of the tool (the fits, the source checks, the accuracy runs and the optimiser's checks) goes through one runner, `ginkgo_pump.ngspice`. It writes the deck into a run folder of its own with the `.spiceinit` that `signoff` uses, asks for one thread on the command line, times the run and raises one error that names the deck and its log. No run is stopped after a number of seconds, because each deck's own counts of windows, periods and iterations bound it.

The ngspice checks of the optimiser, the accuracy runs and the fits go through one executor. It is a local process pool by default. With `--scheduler ADDRESS` the same jobs run on an existing Dask cluster, whose workers must share the run folders' storage with you and have ngspice, the kit and this package installed.

## Benches

The benches in `benches/` are plain ngspice decks. They are written by `ginkgo_pump.netlist` from templates in `ginkgo_pump/templates/` and committed. You can run one by hand from `benches/` after `make netlist` (`ngspice -b steady.sp` runs the typical corner at 27 °C).

| bench | figures |
|---|---|
| steady | `vout_v`, `efficiency_pct`, `ripple_mv`, `drift_mv_per_us` over a settled window of 20 clock periods, and `mpp_efficiency_pct` (POUT over the source's maximum power, reported only) |
| startup | `t90_us`, from clock start with every node but VIN at 0 V to 90 % of the settled VOUT of the same corner |
| leak | `reverse_na`, the largest current into VOUT held at 3 x VIN with the clock stopped, over CLK low and high and the source lit and dark |

Every bench feeds the block from a 50 uA photocurrent in parallel with the kit's `diode_pd2nw_05v5`, whose area is set in the run so that the source's open-circuit voltage equals VIN. Each bench prints `voc_v` and the lowest VIN it saw, and fails when `voc_v` lies more than 2 mV from VIN. The starting state and the search for the source's maximum power are set as fractions of the open-circuit voltage, so the benches run at any input from 0.3 V to 0.5 V (`signoff sim ... --at vdd=0.30`).

The steady and startup benches and the accuracy deck drive CLK from an ideal clock of 0 V to the source's open-circuit voltage (0.45 V at the specification's corners) with 5 ns edges, not from the VIN node, which sags below it under load. Their figures, ripple included, hold for that clock wherever this README and `doc/` give them.

Every bench also carries the junctions of the block's drawn wells, which Magic's extraction leaves out: each isolated p-well to its deep n-well, each deep n-well with its n-well ring to the substrate, and each n-well of its own to the substrate. `ginkgo_pump.wells` sizes them from the layout generator's plans, with the kit's parasitic diode models, so the extracted block and the schematic are judged with the same junctions. The kit has no model of the vertical PNP under an isolated p-well, so none is added.

The steady bench starts below the ideal state and extends its run window by window, each window 20 clock periods. A window passes when its mean VOUT moved less than 0.5 mV/us since the window before and VB rose above 1.3 x VIN in it. VOUT is settled at the end of five windows in a row that pass, over which its mean fell by less than 0.1 mV, so the top of a slow fall does not count. A start ends when VOUT falls below the mean of its first window, falls in 10 windows in a row, or when VB stays below 1.3 x VIN through three windows. The bench then restarts 10 % lower, up to four starts of 25 windows and 50 windows in all.

| outcome | steady bench | startup bench |
|---|---|---|
| settled | the figures over the last window | `t90_us` once VOUT reaches 90 % of the settled value, where the run ends |
| collapsed | every start ended falling: `Collapsed:`, `vout_collapsed_v`, and no figure | the settling run collapsed: `Collapsed:` and no start-up run |
| not reached | | VOUT rose by less than 2 % of its target over the last 100 periods, or fell short after 750 periods: `Not reached:`, `vout_stalled_v`, and no `t90_us` |
| error | no settled window within its windows, or any failed measure | the same |

Each limit is a count of windows or clock periods, so no run waits for the sign-off's time-out.

## Sign-off

The project needs the `signoff` command. `signoff/pump2.toml` configures it for `pump2` and its `stage` cell and includes the locked specification `signoff/pump2.limits.toml`. `make signoff` runs DRC (KLayout and Magic), LVS by Netgen, extraction, the benches at every corner, the Monte Carlo and the planted faults. Only the last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of every row and part of the specification not met or not built yet.

## Packages

The design names Jinja2 for the netlist templates, scipy for the model's fits, its Lambert W function and the optimiser's search, and Dask (`dask.distributed`) for running ngspice jobs on a cluster. The project uses those, NumPy, matplotlib for the accuracy plot and KLayout's Python module for reading the GDS that Magic draws, each pinned in `pyproject.toml` and installed into `.venv`. No package named by the design is missing from the registry.
