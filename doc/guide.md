# lipole user guide

## Design

lipole reduces the output of a cell to two dipoles, the pull-up and the pull-down network, each seen from the output pin. Each dipole follows the model of the thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), with the seven parameters Vt, k, theta, alpha, delta, A1 and r1. For every arc of a cell, lipole holds the controlling input and the side inputs at the rails, forces the output voltage with a source and records the output current with ngspice. It fits each network's dipole by the thesis's protocol (section IV.1), refines it by least squares on the same points, proves it on points and supplies that the fit never read, and writes a model file for every cell and corner. It then checks the two dipoles of each arc together on a gate family, in which the gate of the output stage moves below the supply as it does during a transition. The set of model files that is delivered leaves out the models that `signoff/pending` names.

The driver stage, its gate-family check and the error histograms are the parts of the plan that are built. The gate family is reported without a bound, and fitting a stack's switching transistor on it is not built. The timing model and Liberty, the nets and their reduction, the delay calculation, SPEF and SDF, timed paths, the playback subcircuit, the switching current and the holding resistance are not built yet either. Each stands in `signoff/pending`.

### Data flow

The stages run in this order.

| stage | code | reads | writes |
| --- | --- | --- | --- |
| kit | `lib/lipole/kit.tcl` | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` | `build/netlists/CELL.sp` and the cell's pin topology |
| logic | `lib/lipole/logic.tcl`, `decks/logic.sp` | prepared netlist | truth table, levels of the internal nets, arcs and the stage of each arc |
| decks | `lib/lipole/deck.tcl`, `decks/supply.sp`, `decks/threshold.sp`, `decks/gate.sp` | prepared netlist, `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm` | one deck for each family, arc and network, and one gate-family deck for each arc |
| runs | `lib/lipole/run.tcl` | decks | one cache entry for each deck in `build/cache` |
| fit and proof | `lib/lipole/fit.tcl`, `lib/lipole/proof.tcl`, `lib/lipole/model.tcl` | family results | `build/fit/CORNER/CELL.tcl`, `build/errors/CORNER/CELL.txt` |
| delivery | `lib/lipole/flow.tcl` | `build/fit`, `signoff/pending` | `build/models/CORNER/CELL.tcl` |
| report | `lib/lipole/report.tcl`, `lib/lipole/histogram.tcl` | `build/fit`, `build/errors` | `reports/drivers.md`, `reports/drivers_histogram_{R,L,SL}.svg` |

The kit stage copies the cell's subcircuit and its `PM_CELL%NET` parasitic subcircuits into `build/netlists/CELL.sp`. Device cards are renamed with an `N` prefix, because ngspice needs it for OSDI devices, and lose their `W=` value, because BSIM-CMG takes `nfin`. The device terminals of each pin and internal net are found from the `PM_` instances. A port other than VDD and VSS that reaches only gate terminals is an input, every other such port is an output, and the remaining nets are internal. A missing kit file or a cell that the netlist lacks stops the run with a message that names the file. When a deck must force an internal net, `lipole::kit::expose` writes a copy of the prepared netlist whose subcircuit has that net as one more port, taken at the node of the net's first device terminal (`build/netlists/BUFx8_ASAP7_75t_SL_gate_4.sp` holds the subcircuit `BUFx8_ASAP7_75t_SL_gate_4`).

The logic stage runs one ngspice operating point that holds one instance of the cell for every input vector, and each output must settle within 10% of a rail. An arc is an output, an input and a state of the other inputs (its `when`) in which a change of that input changes the output. The arc `B->Y/A` of NAND2x2_ASAP7_75t_L runs from B to Y with A high, and `!A` would stand for A low. The arc's pull-up vector is the input state that drives the output high, and its pull-down vector is the one that drives it low.

A second operating point of the same instances probes every internal net. A net that settles within 10% of neither rail, such as a node between two devices that are off, is read as undefined. The stage of an arc then names the nets that switch its output. At each of the arc's two vectors, a switch-level walk starts at the output and follows the devices that are on (an NMOS whose gate is high, a PMOS whose gate is low). It keeps only the devices on a path from the output to the rail of the network that conducts. The gate nets of those devices whose level differs between the two vectors are the nets that switch the output, and they give the stage:

| stage | nets that switch the output | arcs of the default set |
| --- | --- | --- |
| single | the arc's input alone | every arc of INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L and AOI22x1_ASAP7_75t_SL, `A->Y/B` and `B->Y/A` of XOR2xp5_ASAP7_75t_R, every arc of FAx1_ASAP7_75t_L to CON, and its arcs to SN on which the other two inputs agree |
| two-stage | one net other than the input, internal or another output | `A->Y` of BUFx8_ASAP7_75t_SL on net 4, `A->Y/!B` and `B->Y/!A` of XOR2xp5_ASAP7_75t_R on net 5, and the six arcs of FAx1_ASAP7_75t_L to SN on which the other two inputs differ, on CON |
| gated | the arc's input together with other nets | none |

Any other outcome stops the run with an error that names the cell and the arc. The stage is recorded in the model file, and the gate family uses it to place its source.

## Commands

Run every command from the project's root.

| command | effect |
| --- | --- |
| `make` | `lipole drivers`, then `lipole report` |
| `make check` | `make test`, removes `build/fit` and `build/models`, then `lipole drivers`, `lipole check-pending` and `signoff run signoff/lipole.toml`, and prints `signoff/pending` |
| `make test` | `tclsh tests/all.tcl` |
| `make clean` | removes `build/`, the cache included |
| `tclsh bin/lipole drivers ?-cells CELLS? ?-corners CORNERS?` | runs, fits and proves every arc, runs its gate family, writes every model file and error list and delivers the models that `signoff/pending` does not leave out |
| `tclsh bin/lipole report ?-cells CELLS? ?-corners CORNERS?` | writes `reports/drivers.md` and the histogram of each flavour from `build/fit` and `build/errors` |
| `tclsh bin/lipole check-pending ?-cells CELLS? ?-corners CORNERS?` | fails unless every model that misses the bound stands in `signoff/pending` and every such row still misses |
| `tclsh bin/lipole bench driver` | the sign-off bench, run by `signoff` at each corner |
| `tclsh bin/lipole kit CELL` | prepares one cell's netlist and prints its ports, inputs, outputs and internal nets |
| `tclsh bin/lipole current MODEL ARC NETWORK VG VD` | prints one current of a model file, in A |

The default cell list is INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL, and the default corners are tt, ss and ff. `make check` removes the old models first so that a model of an earlier run cannot be signed off. An arc name must be quoted in the shell, because `>` redirects:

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

The temperature is set in every deck, because ngspice defaults to 27 C. Each network of each arc has three families, each arc has one gate family, and each family is one deck:

- The supply family steps the supply over the fit and validation supplies and, at each supply, forces the output from 0 to the supply in 1% steps (101 points). The inputs are tied to the rails by the arc's vector, so the gate voltage of the dipole is the supply voltage, as in the thesis.
- The threshold family sweeps the supply from 0.15 V to the lower fit supply in 10 mV steps, with the output held at the supply (pull-down) or at ground (pull-up). The conducting network is then saturated, as in the thesis's Idsat(Vg) curve (section IV.1.2).
- The near-threshold family is the supply family at the two supplies below the proof range.
- The gate family holds the supply at its nominal value. A source steps the stage's gate from 0.30 V in 50 mV steps and then to the supply, and at each gate level the output is forced from 0 to the supply in 1% steps. The source is placed on the arc's input for a single or gated arc, and on the other output or the exposed internal net for a two-stage arc. Every other input is tied to the rail that the arc's pull-down vector gives it.

| corner | fit supplies (V) | validation supplies (V) | near-threshold supplies (V) | gate levels (V) |
| --- | --- | --- | --- | --- |
| tt | 0.50, 0.70 | 0.45, 0.55, 0.60, 0.65, 0.75, 0.80 | 0.35, 0.40 | 0.30 to 0.65, 0.70 |
| ss | 0.43, 0.63 | 0.38, 0.48, 0.53, 0.58, 0.68, 0.73 | 0.28, 0.33 | 0.30 to 0.60, 0.63 |
| ff | 0.57, 0.77 | 0.52, 0.62, 0.67, 0.72, 0.82, 0.87 | 0.42, 0.47 | 0.30 to 0.75, 0.77 |

Because the supply family drives every input of a stack at the supply, both arcs of NAND2x2_ASAP7_75t_L sweep the same pull-down (both inputs high), and their pull-down rows in the report agree. The gate family moves only the gate of the switching transistor, as a transition does.

Every deck sets `.option rshunt=1e10`, which ties every node to ground through 10 Gohm. A stack node between two devices that are off has no other DC path in the OSDI model. Without the shunt, gmin and source stepping fail on many decks of FAx1_ASAP7_75t_L and ngspice falls back to a transient operating point. With the line removed from the cached FAx1 decks, 37 of 384 had not finished after 120 s, 34 of them at ff. The shunt adds less than 0.1 nA at any node.

### Runs and the cache

A pool of workers, as many as `LIPOLE_JOBS` or the core count, runs the decks with `ngspice -b`, and each worker owns its folder (`build/runs/wN`). The folder's `.spiceinit` holds `set num_threads=1` beside the `osdi` line, because ngspice otherwise starts two threads for every run, and two runs at once on two cores then did not finish in two minutes. ngspice is started under `sh -c`, which prints its exit status when it ends, because ngspice with `-o` closes its own output early and the pipe would end before the run does. The cache key of a deck is the SHA-256 of the deck's text with every include path replaced by the hash of that file's content, the `.spiceinit` text, the hash of the OSDI binary and the ngspice version line. A changed netlist, model card or compiled model therefore makes a new key, and the same deck built in another folder finds its entry.

A run fails when its exit status is missing or not zero, when its log or console holds an error line (such as an error, an abort, a timestep too small, a missing vector or no convergence), or when an output file is missing, holds a value that is not a number or has the wrong number of rows. Warnings of a singular matrix or of failed gmin or source stepping do not fail a run, because ngspice prints them on the way to an operating point that a later step reaches. A run that does not converge prints an error or stops short of its rows, and it still fails. The error names the deck and its log, the run folder is kept under `build/failed/DECK`, and the run is never cached.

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
3. alpha and delta come from the successive approximation of expressions IV.9 to IV.16, started at Vdsat = Vg - Vt. When a saturation voltage passes the supply, the current is read at the supply, where the sweep ends. The approximation stops when both saturation voltages move by less than 1%. Past 20 passes the fit stops with an error.
4. A1 and r1 come from the least-squares slope of Rd above the saturation voltage at each fit supply, with Rd by central differences over the inner fit points. When fewer than three of them lie above the saturation voltage, the last three are used instead. This happens on BUFx8_ASAP7_75t_SL, whose pull-up stays resistive almost to the supply (its saturation voltage reaches the supply at the upper fit supply of tt and at both fit supplies of ff). The two slopes give a straight line in log-log axes against Vg - Vt (expression IV.17).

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
| `arcs` | for each arc, its `pin`, `output`, `when`, `sense` and `stage`, a `pullup` and a `pulldown` record, and a `gate_family` record |
| `worst_pct`, `worst_at` | the model's proof figure and the arc, network, supply and Vd where it occurs |

A network record holds `parameters` (the written set), `written` (`refined` or `protocol`), both sets as `protocol` and `refined`, the pass counts, `fit_worst_pct` (the worst current error on the fit points for each set), the proof of the written set and of each set (`proof`, `protocol_proof`, `refined_proof`) and the input `vector` of the network. The `stage` of an arc holds its `kind`, the `gate` net that the gate family drives and, for a gated arc, the other nets as `with`. The `gate_family` record holds the error at each gate level (`errors`) and the worst of them in the budget range with its level (`budget_worst_pct`, `budget_worst_at`).

Beside each model, `lipole drivers` writes the error of every validation point of the written sets to `build/errors/CORNER/CELL.txt`, one line for each point with its arc, network, supply, Vd and error in % of Idsat. The histograms are made from these files.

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

### Stage current on the gate family

The gate family checks the two fitted dipoles of an arc together, as the thesis's chapter V.1 combines them into a stage. The model's stage current is the pull-up's current less the pull-down's. A stage that inverts its gate (a two-stage arc or a negative-unate arc) drives the pull-down with the gate level and the pull-up with the supply less it, and a stage that follows its gate gets the reverse. The error of a gate level is the worst |I_model - I_ngspice| over its 101 points, as a share of the larger saturated current of that level (the ngspice current with the output at 0 or at the supply). A point outside a dipole's domain counts as 100%.

The budget figure of an arc is the worst of its levels from the nominal supply less 0.25 V up, which begins at the first level at or above that voltage:

| corner | first level of the budget range (V) |
| --- | --- |
| tt | 0.45 |
| ss | 0.40 |
| ff | 0.55 |

It is reported against the 2% target that the plan's error budget sets for the stage current, and it gates nothing. Both dipoles still come from the supply family.

### The report

`reports/drivers.md` has one table for each corner and one row for each arc and network. The `written` column names the set in the model file, `worst` gives its figure and `protocol` gives the figure of the protocol set. The remaining columns give the worst error at each proof supply and at each near-threshold supply.

The error histograms follow, one for each flavour (R, L, SL) over every validation point of its cells at every corner. The bins are 0.25% of Idsat wide up to 5%, with one more bin for 5% and above, and a value on a bin edge is counted in the bin above. Each histogram gives its number of points, median and 95th percentile, and the same histogram is drawn in `reports/drivers_histogram_FLAVOUR.svg` with the overflow bin in red and the run that made it in the caption.

The Gate family section has one table for each corner, with the stage and gate of each arc, its budget figure and the error at every gate level. The report ends with the cells and corners that miss the bound.

## Results

The figures below come from `tclsh bin/lipole drivers; tclsh bin/lipole report` at commit 1c3d54e, the run that made `reports/drivers.md` and its three histograms. The proof figures and histograms of that run are the same as those of the run at commit 726852a, which `signoff run` judged (see Sign-off). Each entry is the model's worst error on the validation points, in % of Idsat.

| cell | tt | ss | ff |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 4.28 | 11.56 | 4.90 |
| NAND2x2_ASAP7_75t_L | 5.46 | 3.67 | 5.84 |
| AOI22x1_ASAP7_75t_SL | 2.32 | 2.53 | 2.39 |
| XOR2xp5_ASAP7_75t_R | 7.08 | 10.54 | 4.45 |
| FAx1_ASAP7_75t_L | 3.27 | 4.62 | 2.64 |
| BUFx8_ASAP7_75t_SL | 6.30 | 5.17 | 5.52 |

Every miss is on a pull-up at an end of the validation range. INVx1_ASAP7_75t_R misses at ss at 0.38 V, and XOR2xp5_ASAP7_75t_R misses on arc `A->Y/!B` at the lowest validation supply at tt (0.45 V) and ss (0.38 V). NAND2x2_ASAP7_75t_L misses on arc `B->Y/A` at 0.80 V (tt) and 0.87 V (ff), and BUFx8_ASAP7_75t_SL at the highest validation supply of every corner, each at Vd equal to the supply. The refined set was written for every network. The protocol set alone misses the bound on every network, with figures from 5.08% to 50.33%. At ss the protocol set of the XOR2xp5_ASAP7_75t_R pull-ups does better on the validation points (7.36%) than the refined set that was written (10.54%), because the refinement lowers the cost on the fit points only. Of the 228 networks, 55 meet the 2% fit target of the error budget at every supply, all of them in AOI22x1_ASAP7_75t_SL and, at ff, FAx1_ASAP7_75t_L. Near threshold the model does not hold. The INVx1_ASAP7_75t_R pull-up misses by 67.26% at 0.35 V at tt, and both cells of the R flavour miss by 99.85% at 0.28 V at ss.

The histograms of the same run are summarized below.

| flavour | cells | points | median (% of Idsat) | 95th percentile (% of Idsat) | points at 5% and above |
| --- | --- | --- | --- | --- | --- |
| R | INVx1_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R | 21150 | 0.79 | 4.04 | 668 |
| L | NAND2x2_ASAP7_75t_L, FAx1_ASAP7_75t_L | 84600 | 0.59 | 2.21 | 65 |
| SL | AOI22x1_ASAP7_75t_SL, BUFx8_ASAP7_75t_SL | 54990 | 0.55 | 1.80 | 40 |

With the eight misses left out by `signoff/pending`, the delivered set is as follows.

| corner | delivered | left out | worst delivered (% of Idsat) |
| --- | --- | --- | --- |
| tt | INVx1_ASAP7_75t_R, AOI22x1_ASAP7_75t_SL, FAx1_ASAP7_75t_L | NAND2x2_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R, BUFx8_ASAP7_75t_SL | 4.28 |
| ss | NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, FAx1_ASAP7_75t_L | INVx1_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R, BUFx8_ASAP7_75t_SL | 4.62 |
| ff | INVx1_ASAP7_75t_R, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L | NAND2x2_ASAP7_75t_L, BUFx8_ASAP7_75t_SL | 4.90 |

### Gate family

At the supply, where the gate family meets the supply family, the error of every arc lies between 0.92% and 2.23% of the saturated current. Below the supply it grows as the gate level falls. The table gives the budget figure of the same run, in % of the larger saturated current of the level.

| arcs | stage | tt | ss | ff |
| --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R `A->Y` | single | 2.64 | 6.93 | 1.41 |
| XOR2xp5_ASAP7_75t_R `A->Y/!B`, `B->Y/!A` | two-stage on net 5 | 2.41 | 6.48 | 1.80 |
| BUFx8_ASAP7_75t_SL `A->Y` | two-stage on net 4 | 11.62 | 4.91 | 14.40 |
| FAx1_ASAP7_75t_L, the six SN arcs on CON | two-stage on CON | 19.50 to 19.84 | 24.04 to 24.31 | 11.63 to 11.93 |
| NAND2x2_ASAP7_75t_L `B->Y/A` | single | 19.36 | 23.92 | 11.56 |
| NAND2x2_ASAP7_75t_L `A->Y/B` | single | 42.10 | 43.54 | 35.91 |
| AOI22x1_ASAP7_75t_SL, the six B2 and A2 arcs | single | 14.81 to 14.85 | 17.68 to 17.76 | 9.15 to 9.19 |
| AOI22x1_ASAP7_75t_SL, the six B1 and A1 arcs | single | 38.09 to 38.10 | 39.03 to 39.05 | 31.74 to 31.76 |
| FAx1_ASAP7_75t_L `B->SN/A&CI`, the worst single arc | single | 56.79 | 58.66 | 45.92 |

Only INVx1_ASAP7_75t_R and the two XOR2xp5_ASAP7_75t_R arcs on net 5 meet the 2% target, and only at ff. The arcs through a stack miss most, because their dipoles come from the supply family, which holds every gate of the stack at the supply, while the gate family moves one gate only. Fitting the switching transistor of a stack on the gate family, and a target that starts at the lowest gate voltage reached at the slowest table slew, stand in `signoff/pending` as `lipole-gate-family`.

## Sign-off and the pending list

The sign-off is the machine's `signoff` command, configured in `signoff/lipole.toml`. That file includes the locked `signoff/lipole.limits.toml` (kind `models`, kit `asap7` and the three corners), lists the six cells and sets `[models] no_liberty`, because the driver models are Tcl dicts and no Liberty is built yet. The logic, liberty, arcs and reference checks of `signoff` therefore have nothing to judge. The file defines the bench `driver` (`tclsh bin/lipole bench driver`), which signoff runs once for each corner. The bench builds the supply and near-threshold decks of every cell on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the netlist that signoff simulates, and judges the parameters in `build/fit` on them. It prints these lines for all six cells, whatever `signoff/pending` says:

| line | value |
| --- | --- |
| `worst_pct_CELL` | the cell's figure at the corner |
| `near_threshold_pct_CELL` | the cell's worst near-threshold error |
| `delivered_worst_pct` | the worst figure over the delivered models of the corner |

A spec row must hold at every corner, so a cell has a row of its own only when it meets the bound at all three. Each row holds its figure within 5% of Idsat:

| spec row | figure |
| --- | --- |
| `driver_AOI22x1_ASAP7_75t_SL` | `driver.worst_pct_AOI22x1_ASAP7_75t_SL` |
| `driver_FAx1_ASAP7_75t_L` | `driver.worst_pct_FAx1_ASAP7_75t_L` |
| `driver_delivered` | `driver.delivered_worst_pct` |

The other four cells miss at one corner or more. Each miss stands in `signoff/pending` as `lipole-driver:CELL/CORNER` with its error, and `lipole check-pending` fails when a miss lacks its row or a row no longer misses. The other rows of `signoff/pending` name the parts that are not built yet and the faults that cannot be planted before them.

The fault `flip_theta` (`tests/faults/flip_theta.patch`) flips the sign of theta in every dipole that is written, while the fit itself is unchanged. `signoff` applies it to a copy of the project, rebuilds the fit at tt with `tclsh bin/lipole drivers -corners tt`, and must see the spec row `driver_AOI22x1_ASAP7_75t_SL` fail.

`signoff run signoff/lipole.toml` at commit 726852a, on a machine with 8 cores, ended with SIGNOFF PASS. The bench's figures equal those of the results above at every corner, and the spec rows gave the following, in % of Idsat.

| spec row | tt | ss | ff |
| --- | --- | --- | --- |
| `driver_AOI22x1_ASAP7_75t_SL` | 2.32 | 2.53 | 2.39 |
| `driver_FAx1_ASAP7_75t_L` | 3.27 | 4.62 | 2.64 |
| `driver_delivered` | 4.28 | 4.62 | 4.90 |

The fault was caught on a value, with `driver_AOI22x1_ASAP7_75t_SL` at 702.29% of Idsat at tt. The spec check took 132 s and the fault 156 s. The stage walk changed after that run, at commit c3fc3ce, and neither the bench nor the fit reads the stage. That pass covers the driver models only.

## Tests

`make test` runs every file in `tests/` with `tcltest`, each in its own build and cache folders. The files that run ngspice need `PDK_ROOT`.

| file | checks |
| --- | --- |
| `tests/kit.test` | netlist preparation, pin topology and the errors for a missing kit, cell or flavour |
| `tests/logic.test` | rail levels, input vectors and arcs from hand-written tables |
| `tests/truth.test` | the truth tables of the six cells at tt against the hand-written tables in `tests/cases/truth`, a planted wrong level and a missing vector, and the arc lists of FAx1_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R against `tests/cases/arcs` |
| `tests/gate.test` | the stage of every arc of the six cells at tt against the hand list `tests/cases/stages.txt`, the switch-level walk on hand-made cells, the stage current against hand-made rows and a hand calculation, the budget range, gate-family files, gate levels and the exposed netlist |
| `tests/model.test` | the dipole against hand calculations, the cut-off guard, points outside the domain and the model file |
| `tests/fit.test` | the protocol and the refinement on curves made from a known dipole |
| `tests/proof.test` | the worst error and the choice of validation points |
| `tests/histogram.test` | bins with values on their edges in both orders, quantiles, error lists, the Markdown table and the SVG figure |
| `tests/flow.test` | the pending rows against the bound and the fit points |
| `tests/run.test` | output reading, failed runs, the cache key and the run folder's `.spiceinit` |
| `tests/sta.test` | the same driver current in `tclsh` and in OpenSTA |
