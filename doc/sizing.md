# Least-area sizing

`ginkgo-pump size REQUEST` finds the sizing of least area that meets every row of a request at tt, ss and ff, checks it in schematic-level ngspice at the same corners and writes it into a design file. The pump it sizes is the topology of `pump2`, which the start-up study chose (`doc/startup_study.md`). The connections and the starting sizes come from `ginkgo_pump/data/topology.toml`, and the search moves sizes only.

```
ginkgo-pump size tests/cases/requests/pump2.toml --design designs/pump2.toml --jobs 6
```

`make size` runs this command. Without `--design` the sizing goes to `build/sizing/NAME.toml`. No sizing meets every row of `pump2`'s request, so on that request the command exits with status 1 and writes nothing, and `make pump2` builds and signs off the committed sizing without sizing first.

## Requests

A request is a TOML file with one `[request]` table. A design file can serve as a request too, because its `[request]` table has the same keys.

| key | meaning |
|---|---|
| `kit` | process kit, `sky130` |
| `stages` | number of stages N, 2 |
| `vin` | open-circuit voltage of the photodiode source, V |
| `fclk` | clock frequency, Hz, which the search holds, or a range `[lowest, highest]` that the search chooses from |
| `iload`, `cload` | load current, A, and load capacitance, F |
| `vout_min` | lowest VOUT at every corner, V |
| `efficiency_min` | lowest efficiency at tt, % |
| `t90_max` | longest start-up time to 90 % of VOUT at every corner, us |
| `ripple_max` | largest peak-to-peak ripple at every corner, mV |
| `area_max` | largest area, um2 |
| `parasitics` | `extracted` (the default) solves the model with the extracted stage's wiring, as sign-off sees the block, and `schematic` without it |

The photocurrent is 50 uA, as in every bench. Each row holds at the request's own limit at every corner it binds, and no key of a request can hold a row to another limit.

The following requests are refused before any search, with one error line, exit status 2 and nothing written:

- a missing file, a file that is not TOML, a missing `[request]` table, an unknown key or a value of the wrong kind;
- a kit that is not on this machine (`tests/cases/requests/nokit.toml`);
- a `vout_min` at or above (N + 1) x `vin`, which no pump of N stages reaches (`tests/cases/requests/above_ideal_1v40.toml`);
- a stage count other than two, which the topology does not describe;
- a Dask scheduler given with `--scheduler` that cannot be reached.

## What the search moves

Each size is searched as the natural log of its total, so every step is relative. A width is split into fingers no wider than the starting sizing's finger (or 4 um where that is narrower), and a capacitor into a near-square array of units no larger than the starting unit (or 20 um a side where that is smaller). Every width and unit side lies on the 0.01 um grid.

| size | bounds | split into |
|---|---|---|
| NMOS switch width | 0.59 um to 40 um | fingers of up to 4 um |
| PMOS switch width | 4 um to 200 um | fingers of up to 15 um |
| flying capacitor, per capacitor | 16 um2 to 8,100 um2 | units of up to 25 um a side |
| booster NMOS width | 0.59 um to 20 um | fingers of up to 4 um |
| booster capacitor | 4 um2 to 900 um2 | units of up to 20 um a side |
| doubler NMOS and PMOS width, in their starting ratio | 0.42 um to 60 um | fingers of up to 8 um |
| doubler flying capacitor and reservoir, each | 4 um2 to 3,600 um2 | units of up to 20 um a side |
| buffer inverters second, middle, last, boost and doubler, each with its PMOS in the starting ratio | 0.42 um to 40, 100, 200, 60 and 60 um | fingers of up to 4, 16, 20, 8 and 8 um |
| clock, where the request gives a range | the range | |

The search holds every channel length at 0.35 um, the only length in the fit table. The first inverter, which loads the CLK pin, and the taper inverter keep their starting sizes. Both stages are instances of one `stage` cell, so they share one flying capacitance.

The area is that of the whole block by the layout generator's plan of every cell: the two stage cells, the doubler's band and the clock path under it (`doc/layout.md`). A point that the generator cannot draw, such as a doubler capacitor too wide for its place in the band, has no area, and the search counts it as failed.

## Margins

Each row holds the model's figure after its expected error is taken out: a figure F with expected error e is held as F / (1 + e) against the limit. The expected error of a figure at a corner starts as the median of the signed errors, (model - ngspice) / ngspice, over every case of `doc/accuracy.md` at that corner. A corner that the report does not compare (efficiency and ripple at ss and ff) takes the figure's median over the corners it does. Area takes no margin, because the model's area is the layout generator's own plan. There is no fixed floor.

The margin of a row is the expected error on the side that would pass a failing pump, so a positive margin tightens the row:

| row | tt | ss | ff |
|---|---|---|---|
| `vout_min` | +0.0 % | +5.1 % | +1.4 % |
| `efficiency_min` | +3.3 % | | |
| `t90_max` | +10.0 % | +38.5 % | +0.7 % |
| `ripple_max` | +1.4 % | +1.4 % | +1.4 % |

These are the starting margins from `doc/accuracy.md` at 501170d.

## Search and rounds

The starting sizing is checked in ngspice first, as round 0, so that it stands as a candidate and its own errors adjust the margins by the rule below. Each search round then runs scipy's COBYQA, which takes no derivatives, from the last round's point (the starting sizing in the first round). Its first step is 0.25 in the log of each size and its last 0.002, and a round evaluates at most 400 points. While a pass lowers the least area by more than 0.5 %, the search starts again from its least-area point. A point that the model cannot solve at some corner (unconverged within 200 iterations, collapsed or not started), or whose stage the layout generator cannot draw, fails every row. A model-domain error stops the command (exit 3).

scipy's success flag is printed but decides nothing. The least-area point that met every row is solved again at every corner and taken only if it still meets every row with its margin.

That point is then simulated with the accuracy deck (`ginkgo_pump/templates/accuracy.sp.j2`) at tt, ss and ff. When the request's parasitics are extracted, each ngspice figure is judged after the model's own step from schematic to extracted, because ngspice runs the schematic. A figure the check cannot measure stops the command (exit 1).

- A row that fails in ngspice takes the error observed there, which raises its margin, and the search runs again.
- When every row passes, a row whose observed error leaves room takes that error, which lowers its margin, and the search runs again for a smaller point.
- The search rounds stop after three, when the margins do not change, or when the model finds no point that meets every row.

The sizing accepted is the smallest whose simulated figures met every row, the starting sizing among them. The design file's header names the command, the commit and the round whose sizing it holds.

When no sizing met every row, the command prints the figures of the last round's point (or of the model's closest point, when the last search found none), then a table of every row that each round checked in ngspice missed, with the best figure that any round gave for it and that round. It exits with status 1 and writes nothing. Its last line names those rows with their best figures, for example:

```
ginkgo-pump: no sizing of pump2 met every row in ngspice after 1 search round; unmet in every round checked in ngspice: t90_max at ss, best 42.25 us (round 0) against 20 us; ...
```

## Running the checks on a cluster

With `--scheduler tcp://HOST:PORT` the ngspice checks run on the Dask cluster of that scheduler rather than on the local pool (`make size SCHEDULER=tcp://HOST:PORT`). The same executor serves `ginkgo-pump accuracy` and `ginkgo-pump fit`. The cluster's workers then set how many runs go at once, and `--jobs` sets only the model's corners. Each worker must have this package, ngspice and the kit, and must see the run folders under `--build` at the same path as you, because each run writes its deck and log there. The model's points are always solved on the local machine.

## Results

Each figure below comes from the run named above it. VOUT is the lowest VOUT over the accuracy deck's last window, and t90 the time to 90 % of the final mean VOUT.

### pump2

The run was `make size CORES=4` (`ginkgo-pump size tests/cases/requests/pump2.toml --design designs/pump2.toml --jobs 4`) on the tree of commit 110d201, with the start-up study's second choice (variant g7) as the starting sizing. It took 102 s of search, 402 model points and one search round after round 0. The request holds every row at the specification's limit, t90 at 20 us at every corner among them. The command exited with status 1 and wrote nothing, so `designs/pump2.toml` holds the starting sizing at 22,615 um2 by the area model. That area model added the undrawn clock path to two stage cells at the stage's ratio. The model now takes the plan of the whole block, and by it and by `signoff run` the committed sizing, with the fingers split for the layout, is 23,169 um2 (`doc/layout.md`); this run was not made again with it.

Round 0 checked the starting sizing in ngspice and found it short only of start-up at ss:

| row | corner | limit | ngspice, schematic |
|---|---|---|---|
| vout_min | tt, ss, ff | 0.9 V | 1.239, 1.215, 1.228 |
| efficiency_min | tt | 45 % | 53.11 |
| t90_max | tt, ss, ff | 20 us | 14.09, 28.91, 10.94 |
| ripple_max | tt, ss, ff | 20 mV | 2.175, 0.911, 2.632 |

The miss raised the margin of t90 at ss to 26.3 %. Round 1 then solved 402 points and found none that met every row in the model. Its closest point (25,330 um2) gives 15.11 us at ss in the model, which the margin holds at 2.5 % over the limit, 48.28 % efficiency at tt, 2.3 % short with its margin, and an area 1.3 % over 25,000 um2. The search stopped there, and the command's last line named the row with its best figure:

```
ginkgo-pump: no sizing of pump2 met every row in ngspice after 1 search round; unmet in every round checked in ngspice: t90_max at ss, best 28.91 us (round 0) against 20 us; the closest point of round 1 binds at t90_max at ss in the model
```

The accuracy report now holds one collapsed point (the 10 MHz case at ss, collapsed in both), from which the sizing takes no margin. The row stays open in `signoff/pending` (`pump2:spec:startup/schematic`).

An earlier run at 8f0d19f, on the first choice of the start-up study (d15), took 145 s and also exited with status 1, with 42.23 us at ss as its best figure and a closest point of 17,429 um2.

An earlier run at a46a20e, when `pump2`'s request held t90 at ss to 42.25 us, searched three rounds in 996 s. It found 13,663 um2 and 15,776 um2, and ngspice rejected both (t90 at ss of 55.94 us and 57.94 us, and 43.71 % efficiency at tt for the second). The search shrinks the pump where the model is most optimistic. Its error on t90 at ss grew from -39 % at the starting sizing to -53 % and -65 %, and at 13,663 um2 the model gave 1.10 V at ss where ngspice gave 0.908 V, so the pump neared the collapse at ss that the model does not see. A smaller `pump2` waits for a model whose start-up at ss holds over the sizes the search visits.

`signoff run signoff/pump2.toml` at 7b9e321 measured the first choice (d15) on the schematic with the sign-off benches:

| corner | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | row that binds |
|---|---|---|---|---|---|
| tt | 1.2248 | 49.27 | 17.57 | 2.19 | efficiency, 9.5 % of room |
| ss | 1.1451 | | 41.62 | 2.14 | t90, unmet against 20 us |
| ff | 1.2108 | | 12.95 | 2.30 | VOUT, 34.5 % of room |

The worst of the 20 mismatch runs gives 48.07 % at tt.

On the tree of commit c6544a7, `signoff run signoff/pump2.toml` measures the second choice (g7) on the schematic:

| corner | VOUT (V) | efficiency (%) | t90 (us) | ripple (mV) | row that binds |
|---|---|---|---|---|---|
| tt | 1.2382 | 53.36 | 14.07 | 2.57 | efficiency, 18.6 % of room |
| ss | 1.2116 | | 28.61 | 1.99 | t90, unmet against 20 us |
| ff | 1.2268 | | 10.85 | 3.03 | VOUT, 36.3 % of room |

The worst of its 20 mismatch runs gives 51.41 % at tt.

### 1.25 V at 0.2 uA from 0.45 V

`tests/cases/requests/low_load_1v25.toml` is the second review's case 4, which a pump can meet and which a fixed 10 % margin would refuse. The run `ginkgo-pump size tests/cases/requests/low_load_1v25.toml --jobs 3` at 2f25d15 took 252 s. The starting sizing met VOUT in round 0 at 2.236 MHz (its final mean VOUT was 1.309 V, 1.312 V and 1.284 V at tt, ss and ff), which lowered the margin at ss to -0.1 %. Round 1 found 13,325 um2 at 2.752 MHz, against 17,282 um2 for the starting sizing, and ngspice gave a lowest VOUT of 1.309 V, 1.286 V and 1.292 V. The check left every margin as it was, so the rounds stopped there. Note that the search stopped at its count of 400 points while it was still gaining, so a larger `--evaluations` can find a smaller pump. `tests/test_sizing.py::test_low_load_request_is_sized_and_met_in_ngspice` runs one round of 150 points of this request in `make test`.

### 1.40 V from 0.45 V

`tests/cases/requests/above_ideal_1v40.toml` is refused before the search:

```
ginkgo-pump: tests/cases/requests/above_ideal_1v40.toml: vout_min 1.4 V is at or above (N + 1) x vin = 1.35 V for N = 2 stages, so no such pump reaches it
```

## Limits

- The model's start-up at ss and its VOUT near the collapse at ss are the weakest parts of the search, as the `pump2` rounds show. The check in ngspice catches them, but three rounds may end where the search began.
- Mismatch is not modelled or simulated by the search. The efficiency row of the 20-run Monte Carlo is judged by `signoff` only.
- The ngspice check runs the schematic. Extraction reaches the search only through the model's wiring ratios of the extracted stage.
