# lipole user guide

## Design

lipole reduces the output of a cell to two dipoles, the pull-up and the pull-down network, each seen from the output pin. Each dipole follows the model of the thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), with the seven parameters Vt, k, theta, alpha, delta, A1 and r1. For every arc of a cell, lipole holds the controlling input and the side inputs at the rails, forces the output voltage with a source and records the output current with ngspice. It fits each network's dipole by the thesis's protocol (section IV.1), refines it by least squares on the same points, proves it on points and supplies that the fit never read, and writes a model file for every cell and corner. The set of model files that is delivered leaves out the models that `signoff/pending` names.

The driver stage is the only part of the plan that is built. The error histograms, the timing model and Liberty, the nets and their reduction, the delay calculation, SPEF and SDF, timed paths, the playback subcircuit, the switching current and the holding resistance are not built yet, and each stands in `signoff/pending`.

### Data flow

The stages run in this order.

| stage | code | reads | writes |
| --- | --- | --- | --- |
| kit | `lib/lipole/kit.tcl` | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` | `build/netlists/CELL.sp` and the cell's pin topology |
| logic | `lib/lipole/logic.tcl`, `decks/logic.sp` | prepared netlist | truth table and arcs |
| decks | `lib/lipole/deck.tcl`, `decks/supply.sp`, `decks/threshold.sp` | prepared netlist, `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm` | one deck for each family, arc and network |
| runs | `lib/lipole/run.tcl` | decks | one cache entry for each deck in `build/cache` |
| fit and proof | `lib/lipole/fit.tcl`, `lib/lipole/proof.tcl`, `lib/lipole/model.tcl` | family results | `build/fit/CORNER/CELL.tcl` |
| delivery | `lib/lipole/flow.tcl` | `build/fit`, `signoff/pending` | `build/models/CORNER/CELL.tcl` |
| report | `lib/lipole/report.tcl` | `build/fit` | `reports/drivers.md` |

The kit stage copies the cell's subcircuit and its `PM_CELL%NET` parasitic subcircuits into `build/netlists/CELL.sp`. Device cards are renamed with an `N` prefix, because ngspice needs it for OSDI devices, and lose their `W=` value, because BSIM-CMG takes `nfin`. The device terminals of each pin and internal net are found from the `PM_` instances. A port other than VDD and VSS that reaches only gate terminals is an input, every other such port is an output, and the remaining nets are internal. A missing kit file or a cell that the netlist lacks stops the run with a message that names the file.

The logic stage runs one ngspice operating point that holds one instance of the cell for every input vector, and each output must settle within 10% of a rail. An arc is an output, an input and a state of the other inputs (its `when`) in which a change of that input changes the output. The arc `B->Y/A` of NAND2x2_ASAP7_75t_L runs from B to Y with A high, and `!A` would stand for A low. The arc's pull-up vector is the input state that drives the output high, and its pull-down vector is the one that drives it low.

## Commands

Run every command from the project's root.

| command | effect |
| --- | --- |
| `make` | `lipole drivers`, then `lipole report` |
| `make check` | `make test`, removes `build/fit` and `build/models`, then `lipole drivers`, `lipole check-pending` and `signoff run signoff/lipole.toml`, and prints `signoff/pending` |
| `make test` | `tclsh tests/all.tcl` |
| `make clean` | removes `build/`, the cache included |
| `tclsh bin/lipole drivers ?-cells CELLS? ?-corners CORNERS?` | runs, fits and proves every arc, writes every model file and delivers the models that `signoff/pending` does not leave out |
| `tclsh bin/lipole report ?-cells CELLS? ?-corners CORNERS?` | writes `reports/drivers.md` from `build/fit` |
| `tclsh bin/lipole check-pending ?-cells CELLS? ?-corners CORNERS?` | fails unless every model that misses the bound stands in `signoff/pending` and every such row still misses |
| `tclsh bin/lipole bench driver` | the sign-off bench, run by `signoff` at each corner |
| `tclsh bin/lipole kit CELL` | prepares one cell's netlist and prints its ports, inputs, outputs and internal nets |
| `tclsh bin/lipole current MODEL ARC NETWORK VG VD` | prints one current of a model file, in A |

The default cell list is INVx1_ASAP7_75t_R and NAND2x2_ASAP7_75t_L, and the default corners are tt, ss and ff. `make check` removes the old models first so that a model of an earlier run cannot be signed off. An arc name must be quoted in the shell, because `>` redirects:

```
tclsh bin/lipole current build/models/tt/INVx1_ASAP7_75t_R.tcl 'A->Y' pulldown 0.70 0.35
```

## Environment

| variable | default | effect |
| --- | --- | --- |
| `PDK_ROOT` | none (required) | folder that holds `asap7` |
| `LIPOLE_JOBS` | the core count | number of ngspice workers |
| `LIPOLE_BUILD` | `build` in the project | folder of every generated file |
| `LIPOLE_CACHE` | `cache` in the build folder | folder of the run cache |

Note that `make clean` and `make check` remove folders under the project's own `build/`, even when `LIPOLE_BUILD` points elsewhere. The Makefile variables `TCLSH` and `SIGNOFF` name the two commands it calls. `signoff` sets `SIGNOFF_CORNER`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` for the bench, which stops if one of them is missing.

## Corners and sweep families

| corner | device models | supply (V) | temperature (C) |
| --- | --- | --- | --- |
| tt | `7nm_TT.pm` | 0.70 | 25 |
| ss | `7nm_SS.pm` | 0.63 | 100 |
| ff | `7nm_FF.pm` | 0.77 | 0 |

The temperature is set in every deck, because ngspice defaults to 27 C. Each network of each arc has three families, and each family is one deck:

- The supply family steps the supply over the fit and validation supplies and, at each supply, forces the output from 0 to the supply in 1% steps (101 points). The inputs are tied to the rails by the arc's vector, so the gate voltage of the dipole is the supply voltage, as in the thesis.
- The threshold family sweeps the supply from 0.15 V to the lower fit supply in 10 mV steps, with the output held at the supply (pull-down) or at ground (pull-up). The conducting network is then saturated, as in the thesis's Idsat(Vg) curve (section IV.1.2).
- The near-threshold family is the supply family at the two supplies below the proof range.

| corner | fit supplies (V) | validation supplies (V) | near-threshold supplies (V) |
| --- | --- | --- | --- |
| tt | 0.50, 0.70 | 0.45, 0.55, 0.60, 0.65, 0.75, 0.80 | 0.35, 0.40 |
| ss | 0.43, 0.63 | 0.38, 0.48, 0.53, 0.58, 0.68, 0.73 | 0.28, 0.33 |
| ff | 0.57, 0.77 | 0.52, 0.62, 0.67, 0.72, 0.82, 0.87 | 0.42, 0.47 |

Because the supply family drives every input of a stack at the supply, both arcs of NAND2x2_ASAP7_75t_L sweep the same pull-down (both inputs high), and their pull-down rows in the report agree.

### Runs and the cache

A pool of workers, as many as `LIPOLE_JOBS` or the core count, runs the decks with `ngspice -b`, and each worker owns its folder (`build/runs/wN`). The folder's `.spiceinit` holds `set num_threads=1` beside the `osdi` line, because ngspice otherwise starts two threads for every run, and two runs at once on two cores then did not finish in two minutes. The cache key of a deck is the SHA-256 of the deck's text with every include path replaced by the hash of that file's content, the `.spiceinit` text, the hash of the OSDI binary and the ngspice version line. A changed netlist, model card or compiled model therefore makes a new key, and the same deck built in another folder finds its entry.

A run fails when ngspice exits non-zero, when its log or console holds an error line, or when an output file is missing, holds a value that is not a number or has the wrong number of rows. The error names the deck and its log, the run folder is kept under `build/failed/DECK`, and the run is never cached.

## Fitting

### The dipole

Every value is a magnitude measured from the network's own rail (|Vg|, |Vd| and |Id|). The pull-up's vt, k, theta and A1 are therefore stored positive, where the thesis writes them negative for the P channel.

| parameter | meaning | unit |
| --- | --- | --- |
| `vt` | threshold voltage | V |
| `k` | gain factor | A/V² |
| `theta` | mobility degradation | 1/V |
| `alpha` | carrier velocity saturation | 1/V |
| `delta` | curvature of the channel | none |
| `A1`, `r1` | slope of Rd in saturation, A1/(Vg - Vt)^r1 | ohm/V at 1 V of gate drive, none |

The regions are those of the thesis's section IV.1.1. For Vg <= Vt the channel is cut off (Id = 0, Rd infinite). Below Vdsat_sim the current is the resistive expression IV.1, and above it the current is expression IV.3, whose Rd grows linearly as in IV.4. Vdsat_sim is the drain voltage where the slope of the resistive Rd meets A1/(Vg - Vt)^r1, found by 60 bisection steps between 0 and the theoretical value IV.5. A point where a denominator of the model (1 + theta(Vg - Vt) + alpha Vd) or the argument of the logarithm is not positive lies outside the model's domain.

### Protocol

The fit reads only the threshold family and the even points (Vd in 2% steps of the supply) of the two fit-supply curves. The protocol is the thesis's, step for step:

1. Vt is where the least-squares line through sqrt(Idsat) against Vg crosses zero. The line is fitted over the strong-inversion part of the threshold family, the points whose Idsat is at least a quarter of its largest value (sqrt(Idsat) at least half).
2. k and theta come from Rd(0) at the two fit supplies, because Rd(0) = 1/(k(Vg - Vt)) + theta/k is a straight line in 1/(Vg - Vt). Rd(0) is taken by a second-order one-sided difference over the first three fit points.
3. alpha and delta come from the successive approximation of expressions IV.9 to IV.16, started at Vdsat = Vg - Vt. It stops when both saturation voltages move by less than 1%. Past 20 passes the fit stops with an error.
4. A1 and r1 come from the least-squares slope of Rd above the saturation voltage at each fit supply, with Rd by central differences over the fit points. The two slopes give a straight line in log-log axes against Vg - Vt (expression IV.17).

### Refinement

A Levenberg-Marquardt refinement of 200 passes at most follows the protocol, on the same fit points. Its residuals are the current error at each fit point as a share of the saturated current at that supply (Vd equal to the supply) and, at each inner fit point, log(Rd_model/Rd_measured), with both Rd taken by central differences over the fit points. Rd is in the objective because the thesis fits both characteristics, Id = f(Vd) and Rd = g(Vd) (sections IV.1 and IV.2.3). The refined set is written when it lowers that cost on the fit points, and otherwise the protocol set is written. The model file records which set was written and the errors of both.

This objective was chosen after three objectives were tried and compared on these same validation points: current only, current and Rd, and current and Rd with the strong-inversion part of the threshold family. The validation points were therefore not fully unseen for that one choice.

## Model files and the Tcl API

`lipole drivers` writes every fit as `build/fit/CORNER/CELL.tcl`. The delivered set, `build/models/CORNER/CELL.tcl`, is a copy of it that leaves out each model that `signoff/pending` names as `lipole-driver:CELL/CORNER`. A model file is a Tcl dict, written as indented text with one key a line:

| key | contents |
| --- | --- |
| `cell`, `corner`, `kit`, `flavour`, `supply`, `temp` | what was fitted, and the corner's nominal supply and temperature |
| `fit_supplies`, `validation_supplies`, `near_supplies` | the family supplies of the corner |
| `inputs`, `outputs`, `truth` | the pins and the truth table of the logic run |
| `arcs` | for each arc, its `pin`, `output`, `when`, `sense`, and a `pullup` and a `pulldown` record |
| `worst_pct`, `worst_at` | the model's proof figure and the arc, network, supply and Vd where it occurs |

A network record holds `parameters` (the written set), `written` (`refined` or `protocol`), both sets as `protocol` and `refined`, the pass counts, `fit_worst_pct` (the worst current error on the fit points for each set), the proof of the written set and of each set (`proof`, `protocol_proof`, `refined_proof`) and the input `vector` of the network.

The API is the ensemble command `lipole::driver` (each subcommand is also the procedure `lipole::driver::NAME`). VG and VD are magnitudes in V from the network's rail. For the pull-up, VG is VDD less the gate voltage and VD is VDD less the output voltage.

| command | returns |
| --- | --- |
| `lipole::driver load PATH` | the model dict, or an error if the file is not a driver model |
| `lipole::driver current MODEL ARC NETWORK VG VD` | the current in A, 0.0 in cut-off |
| `lipole::driver resistance MODEL ARC NETWORK VG VD` | Rd in ohm, `Inf` in cut-off |
| `lipole::driver path CORNER CELL ?SET?` | the file of the `fit` set (default) or the `models` set |

A point outside the model's domain raises an error that names the cell, the arc and the point. The same script runs in `tclsh` and in OpenSTA. Save these lines as `query.tcl` in the project's root:

```
lappend auto_path lib
package require lipole
set model [lipole::driver load build/models/tt/INVx1_ASAP7_75t_R.tcl]
puts [lipole::driver current $model A->Y pulldown 0.70 0.35]
puts [lipole::driver resistance $model A->Y pulldown 0.20 0.35]
```

`tclsh query.tcl` prints `9.552602736435324e-5` and `Inf` for the models of the current run (see Results). `sta -no_init -exit query.tcl` prints the same after OpenSTA's banner, and `tests/sta.test` checks that both shells give the same current. The lines can be typed at the `sta` prompt as well, next to a design that is being timed.

## Proof and the driver report

The validation points of a network are the odd points at the two fit supplies and every point at the validation supplies, except the saturated point (Vd equal to the supply) at a supply that the threshold family passes, because the fit saw it there. The figure of a network is the worst |I_model - I_ngspice| over its validation points, as a share of the ngspice saturated current at the same supply. The figure of a model is the worst over its arcs and networks, and it must not exceed 5% of Idsat. A validation point outside the model's domain counts as a miss of 100% and never stops the run. The near-threshold family is judged in the same way and reported without a bound, to show where the model of the thesis stops holding.

`reports/drivers.md` has one table for each corner and one row for each arc and network. The `written` column names the set in the model file, `worst` gives its figure and `protocol` gives the figure of the protocol set. The remaining columns give the worst error at each proof supply and at each near-threshold supply. The report ends with the cells and corners that miss the bound.

## Results

The figures below come from `tclsh bin/lipole drivers` at commit 070c1da, and `reports/drivers.md` holds the same tables. Each entry is the model's worst error on the validation points, in % of Idsat.

| cell | tt | ss | ff |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 4.28 | 11.56 | 4.90 |
| NAND2x2_ASAP7_75t_L | 5.46 | 3.67 | 5.84 |

Every miss is on a pull-up at an end of the validation range. INVx1_ASAP7_75t_R misses at ss at 0.38 V (Vd 0.376 V), and NAND2x2_ASAP7_75t_L misses on arc `B->Y/A` at 0.80 V (tt) and 0.87 V (ff), both at Vd equal to the supply. The refined set was written for every network, and the protocol set alone misses the bound on every network, with figures from 7.67% to 36.87%. Every network exceeds the 2% fit target of the plan's error budget at one supply or more, mostly at the highest or the lowest validation supply. Near threshold the model does not hold (the INVx1_ASAP7_75t_R pull-up misses by 67.26% at 0.35 V at tt, and both its networks by more than 99% at 0.28 V at ss).

With the three misses left out by `signoff/pending`, the delivered set is as follows.

| corner | delivered | left out |
| --- | --- | --- |
| tt | INVx1_ASAP7_75t_R | NAND2x2_ASAP7_75t_L |
| ss | NAND2x2_ASAP7_75t_L | INVx1_ASAP7_75t_R |
| ff | INVx1_ASAP7_75t_R | NAND2x2_ASAP7_75t_L |

## Sign-off and the pending list

The sign-off is the machine's `signoff` command, configured in `signoff/lipole.toml`. That file includes the locked `signoff/lipole.limits.toml` (kind `models`, kit `asap7` and the three corners) and sets `[models] no_liberty`, because the driver models are Tcl dicts and no Liberty is built yet. The logic, liberty, arcs and reference checks of `signoff` therefore have nothing to judge. The file defines the bench `driver` (`tclsh bin/lipole bench driver`), which signoff runs once for each corner. The bench builds the supply and near-threshold decks of every cell on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the netlist that signoff simulates, and judges the parameters in `build/fit` on them. It prints these lines whatever `signoff/pending` says:

| line | value |
| --- | --- |
| `worst_pct_CELL` | the cell's figure at the corner, for every cell |
| `near_threshold_pct_CELL` | the cell's worst near-threshold error, for every cell |
| `delivered_worst_pct` | the worst figure over the delivered models of the corner |

The one spec row, `driver_delivered`, holds `driver.delivered_worst_pct` within the bound at every corner. A spec row must hold at every corner, and each cell misses at one corner or more, so the configuration has no row for each cell. Each miss stands instead in `signoff/pending` as `lipole-driver:CELL/CORNER` with its error, and `lipole check-pending` fails when a miss lacks its row or a row no longer misses. The other rows of `signoff/pending` name the parts that are not built yet, the cells not yet configured and the faults not yet planted.

`signoff run signoff/lipole.toml` at commit 070c1da ended with SIGNOFF PASS. The bench's per-cell figures equal those of the results above, and `delivered_worst_pct` was 4.28 at tt, 3.67 at ss and 4.90 at ff. That pass covers the delivered driver models only.
