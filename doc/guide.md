# lipole user guide

## Design

lipole reduces the output of a cell to two networks, the pull-up and the pull-down, each seen from the output pin. A network is built from device dipoles. The devices that conduct between the same two nets form one element, each element has one dipole, and the network's current is the series and parallel composition of its elements' dipoles. A network of one element is that element's dipole. Each dipole follows the model of the thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), with its seven parameters Vt, k, theta, alpha, delta, A1 and r1. Two extensions are added, and each gives back the thesis's expression exactly at its neutral value. A smooth gate overdrive with a slope factor n carries the subthreshold current, and a term beta lets the drive saturate at high gate voltages.

For every arc of a cell, lipole finds the devices that conduct under each network's input vector and reduces them to a tree of elements. Each element's dipole is fitted by the thesis's protocol (section IV.1), with one step added for n, on families of its own that force the element's drain and source nets. It is refined by bounded least squares on the same points and judged on the points of those families that the fit never read. Each network is then composed from its dipoles and proved on the network's supply family, which no device fit read, and a model file is written for every cell and corner. The two composed networks of each arc are also checked together on a gate family, in which the gate of the output stage steps from 0 V to the supply as it does during a transition. That check starts at the lowest drive that the slowest edge of the kit's delay tables reaches while the output swings. The set of model files that is delivered leaves out the models that `signoff/pending` names.

A net joins the output of one cell to the inputs of others through wire segments. For every net of `tests/cases/nets`, lipole builds an RC tree from the layer values of the platform's `setRC.tcl`, writes it as SPEF with a Verilog netlist of the driver and the receivers, and reads the SPEF back. Every figure of the net is computed from the tree that was read back, and OpenSTA reads the same file. The receivers load the tree with their input capacitances from lipole's own ngspice runs. The reduction gives the first three moments of the driving-point admittance, the pi model of O'Brien and Savarino and the Elmore delay to every sink, and OpenSTA's wire delay on the same files is reported beside the Elmore delay (see Nets).

lipole times a net by integrating the composed networks of its driver's arc and the whole RC tree together, with the tree reduced to its pins at every step, so that the driving point and every sink come from one run. A two-stage arc is integrated stage by stage, its first stage composed from device dipoles like any network. Each receiver pin takes one capacitance up to its input threshold and another beyond it, both from lipole's own ngspice runs. The driver into the net's pi model and the effective capacitance are computed beside these figures and reported, but they drive nothing. The delays and slews at the driver pin and at every sink are compared with one ngspice transient of the whole net, in which the driver and the receivers are their transistor netlists, and the driver's own error is measured apart, with every receiver as one fixed capacitance (see Delay calculation).

The driver stage is built, with stacks composed from device dipoles, the gate-family check, the small-signal capacitance of every internal node and the error histograms. The gate family is reported without a bound (`lipole-gate-family`). The timing stage is built: it integrates each arc's composed networks into a lumped load, with every internal node of a stack as a state of its own, and writes an NLDM Liberty for each corner, which `signoff` judges whole (see Timing model and Liberty). The nets stage is built as well, with the net descriptions, the RC trees, their SPEF and Verilog, the receivers' pin capacitances, the moments, pi models and Elmore delays and the OpenSTA reading of every net. The delay calculation is built, with the driver and the whole tree integrated together, the pi model's driving point, the effective capacitance, the ladder references in ngspice, the driver's own error and the nets bench that `signoff` runs at each corner. Internal power, OpenSTA's delay calculators as peers beside lipole's, SDF, timed paths, the mapping of a design onto the Liberty, the playback subcircuit, the switching current and the holding resistance are not built. Each stands in `signoff/pending`.

### Data flow

The stages run in this order.

| stage | code | reads | writes |
| --- | --- | --- | --- |
| kit | `lib/lipole/kit.tcl` | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` | `build/netlists/CELL.sp` and the cell's pin topology |
| logic | `lib/lipole/logic.tcl`, `decks/logic.sp` | prepared netlist | truth table, levels of the internal nets, arcs, and the stage and structure of each arc |
| stacks | `lib/lipole/stack.tcl` | pin topology, net levels | the tree of elements of each network, and a netlist copy `build/netlists/CELL_device_ELEMENT.sp` for each element |
| decks | `lib/lipole/deck.tcl`, `decks/supply.sp`, `decks/device.sp`, `decks/capacitance.sp`, `decks/gate.sp`, `decks/start.sp` | prepared netlist and its copies, `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm` | a supply and a near-threshold deck for each arc and network, a supply and a threshold deck for each element, a capacitance deck for each internal node, one gate-family deck for each arc (two for a two-stage arc), and one start transient for each cell, corner and edge |
| runs | `lib/lipole/run.tcl` | decks | one cache entry for each distinct deck in `build/cache` |
| device fit | `lib/lipole/fit.tcl`, `lib/lipole/proof.tcl`, `lib/lipole/flow.tcl` (`fit-device`) | device family results | `build/fit/devices/CORNER/KEY.txt`, one for each distinct device family |
| composition and proof | `lib/lipole/stack.tcl`, `lib/lipole/proof.tcl`, `lib/lipole/flow.tcl` (`prove-arc`) | device fits, network families, gate families, capacitance results | `build/fit/arcs/CORNER/CELL/ARC-result.txt`, then `build/fit/CORNER/CELL.tcl` and `build/errors/CORNER/CELL.txt` |
| delivery | `lib/lipole/flow.tcl` | `build/fit`, `signoff/pending` | `build/models/CORNER/CELL.tcl` |
| report | `lib/lipole/report.tcl`, `lib/lipole/histogram.tcl` | `build/fit`, `build/errors` | `reports/drivers.md`, `reports/drivers_histogram_{R,L,SL}.svg` |
| layer RC | `lib/lipole/nets.tcl` | `$FLOW_HOME/platforms/asap7/setRC.tcl` | the resistance and capacitance of each metal and the resistance of each via |
| pin capacitance | `lib/lipole/pins.tcl`, `decks/pincap.sp` | prepared netlists, the cells' arcs | the rise and fall capacitance of every input of the net cells, from one cached deck for each cell and corner |
| nets | `lib/lipole/nets.tcl`, `lib/lipole/netflow.tcl` | `tests/cases/nets/NAME.tcl`, layer RC, the cells' arcs | `build/spef/CORNER/NAME.spef`, `build/spef/CORNER/NAME.v` |
| reduction | `lib/lipole/reduce.tcl` | the SPEF read back, pin capacitances | moments, pi model and Elmore delays of each net |
| OpenSTA | `sta/read_net.tcl`, `lib/lipole/kitlib.tcl` | kit Liberty of `$FLOW_HOME/platforms/asap7/lib/NLDM`, Verilog, SPEF | trimmed copies of the kit Liberty in `LIPOLE_KITLIB`, `build/spef/CORNER/NAME.sta.log`, and then `build/nets/CORNER.tcl` with every net's results |
| nets report | `lib/lipole/report.tcl` | `build/nets/tt.tcl` | `reports/nets.md` |
| kit header | `lib/lipole/liberty.tcl` | the kit Liberty of `$FLOW_HOME/platforms/asap7/lib/NLDM` that holds the cell at the corner, and `$FLOW_HOME/platforms/asap7/lef` | thresholds, units, the delay template's index, the cell's area |
| electrical | `lib/lipole/electrical.tcl`, `decks/outcap.sp`, `decks/gateramp.sp`, `decks/leakage.sp` | prepared netlists, the driver models | each arc's output capacitance and couplings, a two-stage arc's internal ramp, each cell's leakage at every input vector |
| timing | `lib/lipole/timing.tcl`, `lib/lipole/libflow.tcl` (`timing-arc`) | driver models, electrical results, kit header | `build/liberty/CORNER/CELL/PIN->OUTPUT-tables.txt` |
| Liberty | `lib/lipole/liberty.tcl`, `lib/lipole/libflow.tcl` | tables, truth tables, pin capacitances, leakage, `signoff/pending` | `build/lib/lipole_CORNER.lib`, `build/lib/lipole_CORNER.time`, `build/lib/sample_tt_NAND2x2.lib` |
| unequal loads | `lib/lipole/cascade.tcl`, `decks/cascade.sp` | FAx1_ASAP7_75t_L's driver model | `build/cascade/CORNER.txt` |
| timing report | `lib/lipole/report.tcl` | `build/signoff/lipole/report.json`, `build/cascade`, `build/lib` | `reports/timing.md`, `reports/lipole_tt_NAND2x2.lib` |
| receiver capacitance | `lib/lipole/reference.tcl`, `decks/receiver.sp` | prepared netlists, the side inputs of the nets' Verilog, the slews of the kit's delay template | the low and the high capacitance of every input pin of the nets' cells at each slew and edge, in `build/dcalc/CORNER/receivers.tcl` |
| delays | `lib/lipole/dcalc.tcl`, `lib/lipole/dcalcflow.tcl` (`delay-net`) | `tests/cases/nets`, layer RC, driver models, electrical results, the Liberty stage's tables, receiver capacitances | `build/spef/CORNER/NAME.spef`, `build/dcalc/CORNER/NAME.job`, `build/dcalc/CORNER/NAME.tcl` |
| ladder references | `lib/lipole/reference.tcl`, `decks/ladder.sp` | the SPEF read back, prepared netlists, side inputs, the delay results | the ngspice delay and slew of the driving point and every sink, and the run's time, added to `build/dcalc/CORNER/NAME.tcl` |
| delay report | `lib/lipole/report.tcl` | `build/dcalc` of every corner | `reports/dcalc.md` |

The kit stage copies the cell's subcircuit and its `PM_CELL%NET` parasitic subcircuits into `build/netlists/CELL.sp`. Device cards are renamed with an `N` prefix, because ngspice needs it for OSDI devices, and lose their `W=` value, because BSIM-CMG takes `nfin`. The device terminals of each pin and internal net are found from the `PM_` instances. A port other than VDD and VSS that reaches only gate terminals is an input, every other such port is an output, and the remaining nets are internal. A missing kit file or a cell that the netlist lacks stops the run with a message that names the file. When a deck must force an internal net, `lipole::kit::expose` writes a copy of the prepared netlist whose subcircuit has that net as one more port, taken at the node of the net's first device terminal (`build/netlists/BUFx8_ASAP7_75t_SL_gate_4.sp` holds the subcircuit `BUFx8_ASAP7_75t_SL_gate_4`).

The logic stage runs one ngspice operating point that holds one instance of the cell for every input vector, and each output must settle within 10% of a rail. An arc is an output, an input and a state of the other inputs (its `when`) in which a change of that input changes the output. The arc `B->Y/A` of NAND2x2_ASAP7_75t_L runs from B to Y with A high, and `!A` would stand for A low. The arc's pull-up vector is the input state that drives the output high, and its pull-down vector is the one that drives it low. In deck and file names a negated pin keeps its mark (`!B` is written `not_B`). Without it `A->Y/!B` and `A->Y/B` share a file and one network's fit overwrites the other's, which once made the figures of XOR2xp5_ASAP7_75t_R and FAx1_ASAP7_75t_L wrong.

A second operating point of the same instances probes every internal net. A net that settles within 10% of neither rail, such as a node between two devices that are off, is read as undefined. The stage of an arc then names the nets that switch its output. At each of the arc's two vectors, a switch-level walk starts at the output and follows the devices that are on (an NMOS whose gate is high, a PMOS whose gate is low). It keeps only the devices on a simple path of such devices from the output to the rail of the network that conducts, a path that passes no net twice and no other supply. The gate nets of those devices whose level differs between the two vectors are the nets that switch the output, and they give the stage:

| stage | nets that switch the output | arcs of the default set |
| --- | --- | --- |
| single | the arc's input alone | every arc of INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L and AOI22x1_ASAP7_75t_SL, `A->Y/B` and `B->Y/A` of XOR2xp5_ASAP7_75t_R, every arc of FAx1_ASAP7_75t_L to CON, and its arcs to SN on which the other two inputs agree |
| two-stage | one net other than the input, internal or another output | `A->Y` of BUFx8_ASAP7_75t_SL on net 4, `A->Y/!B` and `B->Y/!A` of XOR2xp5_ASAP7_75t_R on net 5, and the six arcs of FAx1_ASAP7_75t_L to SN on which the other two inputs differ, on CON |
| gated | the arc's input together with other nets | none |

Any other outcome stops the run with an error that names the cell and the arc. The stage is recorded in the model file, and the gate family uses it to place its source. The devices that the walk keeps are also the devices of each network, from which the stacks stage builds the network's tree (see Stacks). An arc's `structure` marks a network as a stack when one of those devices has a terminal on a net other than the output and the rail, and as a single device otherwise. The report sorts the arcs of the gate family by it into single device, stack and two-stage.

## Commands

Run every command from the project's root.

| command | effect |
| --- | --- |
| `make` | `lipole drivers`, then `lipole report`, `lipole nets`, `lipole liberty`, `lipole tables`, `lipole unequal`, `lipole delays -every -reference` and `lipole dcalc-report` |
| `make check` | `make test`, removes `build/fit`, `build/models`, `build/lib`, `build/liberty`, `build/cascade` and `build/dcalc`, then `lipole drivers`, `lipole check-pending`, `lipole liberty`, `lipole unequal`, `lipole delays` and `signoff run signoff/lipole.toml` with `LIPOLE_TABLE_POINTS=sample`, and prints `signoff/pending` |
| `make liberty` | `lipole liberty` |
| `make tables` | `lipole tables` |
| `make unequal` | `lipole unequal` |
| `make nets` | `lipole nets` |
| `make delays` | `lipole delays -every -reference` |
| `make dcalc-report` | `lipole dcalc-report` |
| `make test` | `tclsh tests/all.tcl` |
| `make clean` | removes `build/`, the cache included |
| `tclsh bin/lipole drivers ?-cells CELLS? ?-corners CORNERS?` | runs every deck, fits every distinct device family, composes and proves every network, checks every arc on its gate family, writes every model file and error list and delivers the models that `signoff/pending` does not leave out |
| `tclsh bin/lipole report ?-cells CELLS? ?-corners CORNERS?` | writes `reports/drivers.md` and the histogram of each flavour from `build/fit` and `build/errors` |
| `tclsh bin/lipole nets ?-corners CORNERS?` | builds every net of `tests/cases/nets` at each corner, reads it in OpenSTA, writes its files under `build/spef/CORNER` and the results under `build/nets`, and writes `reports/nets.md` from the tt results |
| `tclsh bin/lipole check-pending ?-cells CELLS? ?-corners CORNERS?` | fails unless every model that misses the bound stands in `signoff/pending` and every such row still misses |
| `tclsh bin/lipole liberty ?-cells CELLS? ?-corners CORNERS?` | runs the electrical decks of every delivered model, integrates the tables of every input pin and output on the worker pool and writes `build/lib/lipole_CORNER.lib` with the given cells that the corner's library holds |
| `tclsh bin/lipole unequal ?-corners CORNERS?` | compares FAx1_ASAP7_75t_L's SN at unequal loads with ngspice, writes `build/cascade/CORNER.txt`, and fails unless every miss stands in `signoff/pending` and every such row still misses |
| `tclsh bin/lipole tables ?-corners CORNERS?` | runs every table point of every arc of the corner's cells against ngspice, writes `build/tables/CORNER.tcl`, and fails unless every arc whose tables miss stands in `signoff/pending` and every such row still misses |
| `tclsh bin/lipole timing-report` | writes `reports/timing.md` from the last `signoff run` and the build, and copies the NAND2x2_ASAP7_75t_L sample library to `reports/lipole_tt_NAND2x2.lib` |
| `tclsh bin/lipole timing-arc JOB OUT` | integrates the tables of one input pin and output, every side state and both edges, from a job file that `lipole liberty` writes |
| `tclsh bin/lipole delays ?-corners CORNERS? ?-nets NETS? ?-every? ?-reference?` | builds the sign-off's sample of nets at each corner (every net with `-every`, or the nets that `-nets` names), measures their receivers, times every net on the worker pool and writes `build/dcalc/CORNER`, and with `-reference` runs the ladder of every item and adds its figures |
| `tclsh bin/lipole delay-net JOB OUT` | times every edge and slew of one net from a job file that `lipole delays` writes |
| `tclsh bin/lipole dcalc SPEF MODEL ?-net NAME? ?-slew PS? ?-edge EDGE? ?-arc ID? ?-receivers FILE?` | prints the pi model, the driving-point delay and slew, both effective capacitances and every sink's delay and slew of the SPEF's net, driven by the model |
| `tclsh bin/lipole dcalc-report` | writes `reports/dcalc.md` from `build/dcalc` of every corner, which must hold the reference runs |
| `tclsh bin/lipole bench driver` | the driver bench, run by `signoff` at each corner |
| `tclsh bin/lipole bench nets` | the nets bench, run by `signoff` at each corner |
| `tclsh bin/lipole bench tables` | the tables bench, run by `signoff` at each corner, at every point or, with `LIPOLE_TABLE_POINTS=sample`, at the sample |
| `tclsh bin/lipole bench-time ?-against TREE? ?-repeats N? ?-rounds N?` | times one device fit, one composed network's proof, one stack arc's 49 integrations and one coupled run of BUFx8_ASAP7_75t_SL and a 300-segment line on the inputs in `tests/cases/time`, and with `-against` the same units on another tree's library, in alternation, with the ratio of each and the largest change of its figures |
| `tclsh bin/lipole fit-device CORNER NETWORK SUPPLY_RUN THRESHOLD_RUN OUT` | fits and judges one device dipole from the cache entries of its supply and threshold families and writes the fit record to OUT |
| `tclsh bin/lipole prove-arc JOB OUT` | composes both networks of one arc from the device fits that the job file names, proves them and the stage current on the gate family, and writes the arc's record and proof points to OUT |
| `tclsh bin/lipole kit CELL` | prepares one cell's netlist and prints its ports, inputs, outputs and internal nets |
| `tclsh bin/lipole current MODEL ARC NETWORK VG VD` | prints one current of a model file, in A, with every gate of the network at VG |

The default cell list is INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL, and the default corners are tt, ss and ff. `make check` removes the old models first so that a model of an earlier run cannot be signed off. `lipole drivers` starts `fit-device` and `prove-arc` itself on the worker pool, one process for each device family and each arc, so you need them only to repeat one fit or one arc. The job file of an arc is `build/fit/arcs/CORNER/CELL/ARC-job.txt`. In the same way `lipole delays` starts one `delay-net` for each net, from `build/dcalc/CORNER/NAME.job`. An arc name must be quoted in the shell, because `>` redirects:

```
tclsh bin/lipole current build/models/tt/INVx1_ASAP7_75t_R.tcl 'A->Y' pulldown 0.70 0.35
```

The run times of `make`, of the delay stage and of CI are given in `reports/runtime.md`.

## Environment

| variable | default | effect |
| --- | --- | --- |
| `PDK_ROOT` | none (required) | folder that holds `asap7` |
| `FLOW_HOME` | none (required by the nets and delay stages and their tests) | flow folder whose `platforms/asap7` holds `setRC.tcl`, `config.mk` and the kit Liberty |
| `LIPOLE_JOBS` | the core count | number of ngspice workers, of fit and proof workers, of OpenSTA runs and of the delay stage's `delay-net` workers |
| `LIPOLE_BUILD` | `build` in the project | folder of every generated file |
| `LIPOLE_CACHE` | `cache` in the build folder | folder of the run cache |
| `LIPOLE_TABLE_POINTS` | `every` | points of the tables bench: `every`, or `sample` for the sample that `make check` runs |
| `LIPOLE_KITLIB` | `lipole-kitlib` in `$TMPDIR`, or in `/tmp` | folder of the trimmed copies of the kit Liberty that OpenSTA reads |

Note that `make clean` and `make check` remove folders under the project's own `build/`, even when `LIPOLE_BUILD` points elsewhere. The Makefile variables `TCLSH` and `SIGNOFF` name the two commands it calls. `signoff` sets `SIGNOFF_CORNER`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` for the bench, which stops if one of them is missing.

## Corners and sweep families

| corner | device models | supply (V) | temperature (C) |
| --- | --- | --- | --- |
| tt | `7nm_TT.pm` | 0.70 | 25 |
| ss | `7nm_SS.pm` | 0.63 | 100 |
| ff | `7nm_FF.pm` | 0.77 | 0 |

The temperature is set in every deck, because ngspice defaults to 27 C. Each network of each arc has a supply and a near-threshold family, each element has a supply and a threshold family of its own, and each arc has one gate family (two for a two-stage arc). Each family is one deck:

- The network's supply family steps the supply over the fit and validation supplies and, at each supply, forces the output from 0 to the supply in 1% steps (101 points). The inputs are tied to the rails by the arc's vector, so the gate drive of every device of the network is the supply voltage, as in the thesis. No fit reads this family, and the composed network is proved on it.
- The near-threshold family is the network's supply family at the two supplies below the proof range.
- The element's supply family forces the element's drain from 0 to the supply in 1% steps at the same supplies, with the element's gates at the supply and its source at the rail (see Stacks).
- The element's threshold family sweeps the supply from 0.05 V to the lower fit supply in 10 mV steps, with the element's gates at the supply. From 0.15 V up, the drain is held at the supply (pull-down) or at ground (pull-up), so the drain is at the gate and the element is saturated, as in the thesis's Idsat(Vg) curve (section IV.1.2). Below 0.15 V the drain is held at the lower fit supply instead, so that the SLVT devices, whose threshold lies near 0.1 V, have points below Vt for the n step.
- The gate family holds the supply at its nominal value. A source steps the stage's gate from 0 V in 50 mV steps and then to the supply, and at each gate level the output is forced from 0 to the supply in 1% steps. The source is placed on the arc's input for a single or gated arc, and on the other output or the exposed internal net for a two-stage arc. Every other input is tied to the rail that the arc's pull-down vector gives it. A two-stage arc has a second gate deck with the other inputs at the pull-up's vector, on which its rising output is read (see Stage current on the gate family).

| corner | fit supplies (V) | validation supplies (V) | near-threshold supplies (V) | threshold family (V) | gate levels (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.45, 0.70 | 0.50, 0.55, 0.60, 0.65, 0.75, 0.80 | 0.35, 0.40 | 0.05 to 0.45 (41 points) | 0 to 0.65, 0.70 (15 levels) |
| ss | 0.38, 0.63 | 0.43, 0.48, 0.53, 0.58, 0.68, 0.73 | 0.28, 0.33 | 0.05 to 0.38 (34 points) | 0 to 0.60, 0.63 (14 levels) |
| ff | 0.52, 0.77 | 0.57, 0.62, 0.67, 0.72, 0.82, 0.87 | 0.42, 0.47 | 0.05 to 0.52 (48 points) | 0 to 0.75, 0.77 (17 levels) |

The proof range runs from the nominal supply less 0.25 V to the nominal supply plus 0.10 V. The fit supplies are its bottom and the nominal supply, as the thesis fitted at 2 V and 5 V, the bottom of its parts' operating range and their usual supply, and validated at 3, 4 and 6 V (sections IV.2.2 and IV.2.3).

Because the network's supply family drives every input of a stack at the supply, both arcs of NAND2x2_ASAP7_75t_L sweep the same pull-down (both inputs high), and their pull-down rows in the report agree. The gate family moves only the stage's gate, as a transition does, and the composition follows it by setting that one gate net to the level.

Two details of the device decks are not what you might expect. The rail pin of the other network is tied to the output, so no current of the other network runs through the output wiring or into the meter. A deck that reads the output instead does not see the network's current while the drain is held apart from the gate, because the other network then conducts backwards through the output. On a probe of INVx1_ASAP7_75t_R at tt (pull-down, gate at 0.05 V, drain at 0.45 V), the output carried 11.1 uA and the VSS pin 0.17 nA. The held drain of the threshold family is chosen by a selector source (`vheld`) that the deck switches between its two DC sweeps, because a comparison inside the B-source stopped the operating point of the SN pull-down decks of FAx1_ASAP7_75t_L at 0.31 V.

One transient for each cell, corner and edge (`decks/start.sp`) finds where the stage-current target begins. It drives the cell's first arc with the slowest edge of the kit's delay template, a linear input ramp of 400 ps from rail to rail (320 ps between 10% and 90%) into 0.72 fF, with the other inputs tied by the vector of the network that turns on. ngspice runs it in 1 ps steps, the results are linearized on that grid, and the stage's gate is probed (the input, another output or the internal net). The start drive of the edge is the lowest drive of the network that turns on while the output swings between 10% and 90% of the supply. That drive is the gate level for the pull-down and the supply less the level for the pull-up, for an inverting stage, and the reverse for a following one. The start drives of a cell hold for every arc of the cell.

Every deck sets `.option rshunt=1e10`, which ties every node to ground through 10 Gohm. A stack node between two devices that are off has no other DC path in the OSDI model. Without the shunt, gmin and source stepping fail on many decks of FAx1_ASAP7_75t_L and ngspice falls back to a transient operating point. With the line removed from the cached FAx1 decks, 37 of 384 had not finished after 120 s, 34 of them at ff. The shunt adds less than 0.1 nA at any node.

### Runs and the cache

A pool of workers, as many as `LIPOLE_JOBS` or the core count, runs the decks with `ngspice -b`, and each worker owns its folder (`build/runs/wN`). The folder's `.spiceinit` holds `set num_threads=1` beside the `osdi` line, because ngspice otherwise starts two threads for every run, and two runs at once on two cores then did not finish in two minutes. ngspice is started under `sh -c`, which prints its exit status when it ends, because ngspice with `-o` closes its own output early and the pipe would end before the run does.

The cache key of a deck is the SHA-256 of the deck's text with every include path replaced by the hash of that file, the `.spiceinit` text, the hash of the OSDI binary and the ngspice version line. A file that includes others is hashed by its text with those includes replaced in the same way. A changed netlist, model card or compiled model therefore makes a new key, and the same deck built in another folder finds its entry. Included files are hashed with `sha256sum` once a process and remembered by path, size and time of change, because the pure-Tcl hash of the model card is slow and every deck includes one. Note that a file rewritten with the same size within the same second keeps its old hash until the process ends. Where `sha256sum` is missing, tcllib's `sha256` hashes the file.

A run fails when its exit status is missing or not zero, when its log or console holds an error line (such as an error, an abort, a timestep too small, a missing vector or no convergence), or when an output file is missing, holds a value that is not a number or has the wrong number of rows. Warnings of a singular matrix or of failed gmin or source stepping do not fail a run, because ngspice prints them on the way to an operating point that a later step reaches. A run that does not converge prints an error or stops short of its rows, and it still fails. The error names the deck and its log, the run folder is kept under `build/failed/DECK`, and the run is never cached.

The cache keys of a run's decks are hashed by one `sha256sum` call for every 400 decks, from their texts written to `build/hashes`, because the pure-Tcl hash takes about 5 ms a deck and a warm run of the main job keys about two thousand decks.

### Filed job results

Every fit (`fit-device`), composition (`prove-arc`) and integration (`timing-arc`, `delay-net`) runs as a job on the worker pool, and its result is filed in the `jobs` folder of the run cache under a key of its own (`lib/lipole/jobs.tcl`). The key is the SHA-256 of the kind of job, the content hash of every source file of the code that the kind runs, and its arguments. A run folder of the cache is taken by its name, which is its deck's own key. A file, such as a job file that the parent writes, is taken by its text, in which every path of a file or run folder that it names is replaced by that file's content hash or that folder's name. The key therefore does not depend on where the project or the cache lies, and the copy of the project that `signoff` builds for a fault finds the results of the jobs that its patch does not touch. A job whose key is filed is not run, and its result is copied to the file where the job would have written it.

| kind | source files besides `bin/lipole` and `lipole.tcl` |
| --- | --- |
| `fit-device` | `flow.tcl`, `fit.tcl`, `model.tcl`, `proof.tcl`, `run.tcl` |
| `prove-arc` | `flow.tcl`, `model.tcl`, `proof.tcl`, `stack.tcl`, `fit.tcl`, `deck.tcl`, `run.tcl` |
| `timing-arc` | `libflow.tcl`, `timing.tcl`, `stack.tcl`, `model.tcl`, `electrical.tcl`, `flow.tcl` |
| `delay-net` | `dcalcflow.tcl`, `dcalc.tcl`, `libflow.tcl`, `timing.tcl`, `stack.tcl`, `model.tcl`, `electrical.tcl`, `reduce.tcl`, `flow.tcl` |

`tests/jobs.test` runs a job of each kind with every proc and namespace variable of the project traced, and fails when one of them is defined in a file that the table does not list for that kind, or when the job reads a file that neither its arguments nor its job file name. Note that a traced job of INVx1_ASAP7_75t_R does not reach every file that a kind may run (a two-stage arc reads the internal net's levels from `electrical.tcl`), so the lists also hold files that the test does not see used. When you move code between files, update the lists in `lib/lipole/jobs.tcl` and that test tells you whether they still hold.

A result is written under a temporary name in the `jobs` folder and renamed into place, with a first line that names its kind and key and a second that gives its length and CRC-32. A result whose lines do not match it is torn or garbled. It is reported with the job's name, deleted and computed again, and it is never read as a result. A job that fails files nothing. `make check` still removes the models, the Liberty and the delay results and writes them again, from filed results where their keys match. On a clean clone the cache is empty, so every job runs.

Once every deck has run, `lipole drivers` works in two more rounds on the same number of workers. The same element appears in several arcs, and device decks with the same text share one cache entry, so each distinct device family is fitted once. In the first round, `tclsh bin/lipole fit-device` fits each of them and writes `build/fit/devices/CORNER/KEY.txt`, where KEY names the cache entry of the element's supply family. In the second round, `tclsh bin/lipole prove-arc` composes and proves each arc from those fits and writes `build/fit/arcs/CORNER/CELL/ARC-result.txt`. The parent then gathers the arcs of each cell into its model file. A worker that exits non-zero stops the run with its command and its output.

## Fitting

### The dipole

Every value is a magnitude measured from the element's rail-side net (|Vgs|, |Vds| and |Id|). The pull-up's vt, k, theta and A1 are therefore stored positive, where the thesis writes them negative for the P channel.

| parameter | meaning | unit |
| --- | --- | --- |
| `vt` | threshold voltage | V |
| `k` | gain factor | A/V² |
| `theta` | mobility degradation | 1/V |
| `alpha` | carrier velocity saturation | 1/V |
| `delta` | curvature of the channel | none |
| `A1`, `r1` | slope of Rd in saturation, A1/u^r1 | ohm/V at 1 V of gate drive, none |
| `n` | slope factor of the smooth overdrive | none |
| `beta` | saturation of the gate drive | 1/V² |
| `phit` | thermal voltage kT/q at the corner's temperature (not fitted) | V |

The thesis's gate overdrive Vg - Vt is replaced everywhere by the smooth overdrive

u = 2 n phiT ln(1 + exp((Vg - Vt)/(2 n phiT)))

with phiT = kT/q at the corner's temperature (25.69 mV at tt, 32.16 mV at ss, 23.54 mV at ff). Well above threshold u approaches Vg - Vt, and below it u falls exponentially. At n = 0, u is exactly Vg - Vt above threshold and 0 below it, which is the hard cut-off of the thesis. The gate factor g = 1 + theta u + beta u² replaces 1 + theta (Vg - Vt) in the denominators, so beta = 0 gives the thesis's expression.

The regions are those of the thesis's section IV.1.1. A drive u below 1 pV counts as cut off (Id = 0, Rd infinite), because it carries less than 1e-24 A and its saturation slope would overflow. Below Vdsat_sim the current is the resistive expression IV.1 with the denominator g + alpha Vd, and above it the current is expression IV.3, whose Rd grows linearly as in IV.4 with the slope A1/u^r1. Vdsat_sim is the drain voltage where the slope of the resistive Rd meets A1/u^r1. The fit finds it by 40 bisection steps between 0 and the theoretical value g u/((1 + delta) g + alpha u), which is IV.5 with g in place of 1 + theta (Vg - Vt), and the composition reads it from a table of the dipole (see Stacks). A point where k, g, g + alpha Vd or the argument of the logarithm is not positive lies outside the model's domain.

### Protocol

The fit of an element reads only its threshold family and the even points (Vd in 2% steps of the supply) of the two fit-supply curves of its supply family. The protocol is the thesis's, step for step, with step 2 added for n:

1. Vt is where the least-squares line through sqrt(Idsat) against Vg crosses zero. The line is fitted over the strong-inversion part of the threshold family, the points whose Idsat is at least a quarter of its largest value (sqrt(Idsat) at least half).
2. n = 1/(phiT S), where S is the steepest slope of ln Id against Vg between neighbouring points of the threshold family below Vt. Two neighbours are paired only when both hold the drain at the gate or both hold it apart, because the drain condition changes at 0.15 V. At least 4 points must lie below Vt. With fewer, the fit stops with a message that names the cache entry of the element's supply family and the corner, and the title line of that entry's `deck.sp` names the cell, the element and the network.
3. k and theta come from Rd(0) at the two fit supplies, because Rd(0) = 1/(k u) + theta/k is a straight line in 1/u. Rd(0) is taken by a second-order one-sided difference over the first three fit points.
4. alpha and delta come from the successive approximation of expressions IV.9 to IV.16, with u in place of Vg - Vt, started at Vdsat = u. When a saturation voltage passes the supply, the current is read at the supply, where the sweep ends. The approximation stops when both saturation voltages move by less than 1%. Past 20 passes the fit stops with an error.
5. A1 and r1 come from the least-squares slope of Rd above the saturation voltage at each fit supply, with Rd by central differences over the inner fit points. When fewer than three of them lie above the saturation voltage, the last three are used instead. This happens on BUFx8_ASAP7_75t_SL, whose output stays resistive almost to the supply (in the protocol sets of the run at commit 798f1dd, the pull-up's saturation voltage reached the supply at the upper fit supply of tt and at both fit supplies of ff). The two slopes give a straight line in log-log axes against u (expression IV.17).

The protocol sets beta to 0 and bounds nothing, so its n can lie below 1 and its theta below 0.

Two steps of the protocol do not give back the parameters of a dipole with the smooth overdrive, and `tests/fit.test` shows both on a threshold family made by the evaluator with n = 1.3. The sqrt(Idsat) line of step 1 bends through moderate inversion, so Vt came out 71 mV below the generating 0.28 V, and the protocol's curves missed by 5.23% of Isat. Step 2 assumes that ln Id rises at 1/(n phiT) below Vt, as in a transistor. In the dipole, with the drain above Vdsat_sim, the saturated branch ln(1 + S (Vd - Vdsat)/Rdsat)/S with S = A1/u^r1 dominates there and rises as u^r1, so ln Id rises at about r1/(2 n phiT), and the step gave n = 1.657. The refinement then recovers every parameter of that dipole within 0.1%, n included, and its curves within 0.01% of Isat. The three cases stand in `signoff/pending` as `lipole-test:fit-2.1`, `lipole-test:fit-2.2` and `lipole-test:fit-6.1`.

### Refinement

A Levenberg-Marquardt refinement of 200 passes at most follows the protocol, on the same fit points, and stops early once a pass gains less than 1e-10 of the cost. Its residuals are of three kinds:

- the current error at each fit point, as a share of the saturated current at that supply (Vd equal to the supply)
- log(Rd_model/Rd_measured) at each inner fit point, with both Rd taken by central differences over the fit points
- the error of every current of the threshold family, as a share of the saturated current at the lower fit supply

Rd is in the objective because the thesis fits both characteristics, Id(Vd) and Rd(Vd) (sections IV.1 and IV.2.3). The threshold family is in it because it holds the only fit points with the gate below the lower fit supply.

The refinement starts from the protocol set with beta at 0, moved into its bounds. n is kept within 1 to 2, and theta and beta at 0 or above. A bounded parameter that sits on its bound is held for a pass while the descent points past that bound, and every trial step is projected into the bounds. The refined set is written when it lowers the cost on the fit points, and otherwise the protocol set is written. The fit record holds which set was written, the errors of both and the bounds that the refined set sits on (`n at 1.0`, `theta held at 0`, `beta held at 0`).

The bound on theta is the project's own. The thesis states that Vt, k and theta are always positive for an N-channel device and negative for a P-channel one (section IV.2.2, "Parameter values of the components studied"), and every value here is a magnitude. The bound was added after a probe in which theta was free, on the single network dipoles that preceded the composition. There the refinement drove theta negative and beta large together, as a knob on the shape of the curve. On the INVx1_ASAP7_75t_R pull-down at ss it gave theta -5.32/V and beta 12.19/V² with a worst error of 22.17% of Idsat, and with theta held at 0 or above the worst was 4.36%. At tt the same pull-down went from 5.30% to 1.53%, and with the bound the XOR2xp5_ASAP7_75t_R `A->Y/!B` pull-down at ss gave 4.37% and the NAND2x2_ASAP7_75t_L `B->Y/A` pull-down at ss 3.62%. Those figures are taken on validation points, so the validation points were not fully unseen for that one choice.

Before the smooth overdrive, the objective of current and Rd was chosen in the same way, after three objectives were tried and compared on these same validation points (current only, current and Rd, and current and Rd with the strong-inversion part of the threshold family). The validation points were therefore not fully unseen for that choice either.

## Stacks

### Structure

At each of an arc's two vectors, the devices that the switch-level walk keeps for the conducting network are grouped by the pair of nets they join. Parallel devices that are both on are one element, so the pull-up element `A1+A2:Y-noxref_7` of AOI22x1_ASAP7_75t_SL holds four PMOS (M12 to M15). The elements are reduced by parallel and series merges into a tree oriented from the output to the rail. An element is named by its gate nets and the two nets it joins, from the output side (GATES:FROM-TO), so the pull-down of NAND2x2_ASAP7_75t_L is `B:Y-5` in series with `A:5-VSS`. A set of elements that forms no series and parallel structure stops the run with a message that names the two ends. Chains of up to three elements occur in the default set, on the SN networks of FAx1_ASAP7_75t_L whose other two inputs are equal (`CI:SN-14 + A:14-13 + B:13-VSS`). The report writes a series with `+` and a parallel part with `|`, and a nested part in parentheses.

### Device families

Each element has a supply and a threshold family, described in Corners and sweep families. Both run on a copy of the prepared netlist (`build/netlists/NAND2x2_ASAP7_75t_L_device_B_Y_5.sp` for `B:Y-5`) in which each internal net that the element joins loses its `PM_` wiring. The element's own terminals on that net become the port `m_NET`, and every other terminal and wiring node of the net becomes the port `o_NET`. Separate sources force the two ports to the same voltage, so only the first carries the element's current. The wiring is dropped because an internal net of the extracted netlist is itself a small network (five diffusion nodes, vias and about 100 ohm of M1 on net 5 of NAND2x2_ASAP7_75t_L), and forcing one of its nodes put 1 to 4.7% of error into the composed current. The network's supply family keeps the wiring. Where the element ends on a rail, its own terminals there become the port `m_RAIL`. An internal gate net of the element is exposed as a port.

| source | node | value |
| --- | --- | --- |
| `bdrain` | the output pin, or `m_NET` when the element does not touch the output | the drain voltage of the family |
| `bothers` | `o_NET` of the drain net, when that net is internal | the same voltage as `bdrain` |
| `vmeter` | `m_NET` or `m_RAIL` of the source net, to the rail | 0 V, and the element's current is read here |
| `vothers` | `o_NET` of the source net, when that net is internal | 0 V from the rail |

The element's gates are held at the supply (ground for a pull-up), the other inputs follow the network's vector, and the rail pin of the other network is tied to the output. The title line of each deck names the element and the two nets it forces. ngspice's default tolerances are kept. A deck for a net that the netlist lacks stops with a message that names the cell, the net and the element.

### Composition

A network's current at given gate drives and Vd is the composition of its device dipoles, in the network's own magnitudes. An element's gate drive is its gate net's level less the potential of its rail-side node. The currents of parallel parts add. In a series chain, the node between the first part and the rest is solved by Newton steps on the secant of the last two points, with a difference step on the first. The steps are kept inside a bracket [low, high] that always holds the root, because the part above the node passes less current and the part below it more as the node rises. A step that would leave the bracket halves it instead. The solve ends when the node moves by less than 1 nV or the bracket is narrower than that, and after 60 steps it stops without a result. A solve that reaches its count is a miss of 100% at that point, never a stop. Each solve starts from the last solution at the same depth of nesting, which a sweep moves little. Note that results can therefore differ in the last nanovolt with the order of calls. A negative Vd reverses a device.

Vdsat_sim of each device dipole is tabulated once, at 161 points on a logarithmic grid of drives from 1 uV to 1.5 V, as the ratio Vdsat_sim/u, and interpolated linearly in log u. Off the grid and in its last interval the table agrees with the bisection within 2e-4 in the tests. A drive below the grid takes the first ratio, and a drive beyond it is an error. For a dipole whose r1 is below 2, Vdsat_sim is 0 at the smallest drives, because the resistive slope of Rd at Vd = 0 already exceeds A1/u^r1 there. The dipole is then on its saturated branch from Vd = 0, which is the behaviour behind the listed test miss `fit-6.1`. Every device dipole of the run at commit 0a22c88 has r1 below 2.

Timed in `tclsh` on a sweep of 1001 points at tt, one composed evaluation took the following.

| network | elements | time of one evaluation |
| --- | --- | --- |
| INVx1_ASAP7_75t_R `A->Y` pull-down | 1 | 42 us |
| NAND2x2_ASAP7_75t_L `A->Y/B` pull-down | 2 | 453 us |
| FAx1_ASAP7_75t_L `A->SN/B&CI` pull-down | 3 | 1.95 ms |

The dipole has no body term, because stacked devices showed no body effect in a probe (0.02% at the same Vgs and Vds with the source raised by 0.25 V).

A probe with the project's own decks and fit first reproduced the composition on NAND2x2_ASAP7_75t_L `A->Y/B` at tt. The device dipoles `B:Y-5` and `A:5-VSS` came within 1.76% and 1.51% of Idsat on their own families, and the composed pull-down within 3.04% on the network's supply family (at 0.60 V). On the gate family it gave 2.32 to 2.82% from 0.35 V up (7.45% at 0.30 V), where one dipole for the whole network had missed by 43.28% at 0.45 V.

### The first stage of a two-stage arc

An arc whose output stage is gated by an internal net (net 4 of BUFx8_ASAP7_75t_SL, net 5 of XOR2xp5_ASAP7_75t_R on `A->Y/!B` and `B->Y/!A`) also has a first stage: the networks that drive that net from the arc's input pin. The switch-level walk runs from the internal net to the rails at the arc's two vectors. The first stage's pull-down conducts at the vector that holds the net low and its pull-up at the other, and its model file entry is `ARC/first` (`first` in the arc's record, with its gate, its output net, the held levels and both networks). On BUFx8_ASAP7_75t_SL the first stage is `A:4-VSS` (NM0 and NM1) and `A:4-VDD` (NM10 and NM11). On XOR2xp5_ASAP7_75t_R `A->Y/!B` it is `A:5-VSS` (NM0) and the stack `B:5-9 + A:9-VDD` (NM6 and NM5), whose node 9 gets its capacitance like any internal node. An arc whose first stage is not driven by its input pin alone stops the run with a message that names the net.

The first stage's networks are built, fitted, composed and proved like every network. Their supply and near-threshold families force the internal net through an extra port of a copy of the netlist (`build/netlists/CELL_gate_NET.sp`), and their device families take the cell's output as the element's output, so that the drain is forced at the merged net. Each network is proved on all the points of its own supply family, which no device fit read, with the same 5% bound, and the cell's figure is the worst over its arcs and their first stages. In the run that made `reports/drivers.md`, BUFx8_ASAP7_75t_SL's worst point is on its first stage at every corner (4.87% at tt, 4.21% at ss and 4.49% at ff, each on the pull-up at the top validation supply). The first stage has no gate family. The delay calculation integrates both stages together (see Two-stage drivers), with the internal net's capacitance and its coupling to the input pin from `decks/gatecap.sp` (a unit AC current into the exposed net at 1 GHz, with every input and the output held, at the arc's two vectors), and its coupling to the output from the output capacitance deck. The Liberty's two-stage tables still replay the internal net from the gate-ramp decks.

### Internal node capacitance

Every internal node of a composed network gets one AC run (`decks/capacitance.sp`). The node is exposed as a port, the inputs follow the network's vector, the output is held at half the supply, and a unit AC current is injected into the node at 1 GHz. The capacitance is C = Im(1/V)/(2 pi f), and it is written into the model file as `capacitances_fF`. In the run at commit 0a22c88, net 5 of NAND2x2_ASAP7_75t_L holds 0.869 fF at tt. In a probe it held 0.859 fF with the output at the supply and 0.799 fF at 0 V. The small-signal value holds the channel charge of the eight devices that are on besides the extracted wiring and the overlap capacitances. At tt the other internal nodes of the six cells lie between 0.12 and 0.39 fF, except noxref_7 of the AOI22x1_ASAP7_75t_SL pull-up, which holds 0.46 to 0.55 fF depending on the arc's vector. The timing stage integrates these nodes as states (see Timing model and Liberty).

## Model files and the Tcl API

`lipole drivers` writes every fit as `build/fit/CORNER/CELL.tcl`. The delivered set, `build/models/CORNER/CELL.tcl`, is a copy of it that leaves out each model that `signoff/pending` names as `lipole-driver:CELL/CORNER`. A model file is a Tcl dict, written as indented text with one key a line:

| key | contents |
| --- | --- |
| `cell`, `corner`, `kit`, `flavour`, `supply`, `temp` | what was fitted, and the corner's nominal supply and temperature |
| `fit_supplies`, `validation_supplies`, `near_supplies` | the family supplies of the corner |
| `inputs`, `outputs`, `truth` | the pins and the truth table of the logic run |
| `start` | the `arc` of the start transients and the start drive of each edge in V, `fall` (the pull-down's, for a falling output) and `rise` (the pull-up's, for a rising output) |
| `arcs` | for each arc, its `pin`, `output`, `when`, `sense`, `stage`, `structure` and `held`, a `pulldown` and a `pullup` record, and a `gate_family` record |
| `worst_pct`, `worst_at` | the model's proof figure and the arc, network, supply and Vd where it occurs |

The `stage` of an arc holds its `kind`, the `gate` net that the gate family drives and, for a gated arc, the other nets as `with`. Its `structure` gives 1 for each network that is a stack and 0 for a single device. `held` gives, for the vector of each network, the logic level (0 or 1) of every gate net of either tree, at which the gate family holds the nets other than the stage's gate. Each network record holds these keys:

| key | contents |
| --- | --- |
| `vector` | the input vector of the network |
| `structure` | the oriented tree, a dict of `kind` (`element`, `series` or `parallel`), `from` and `to`, with the `gates`, `devices` and `name` of an element or the `parts` of a series or parallel, from the output side |
| `capacitances_fF` | the capacitance of each internal node, in fF |
| `devices` | for each element name, its fit record |
| `proof` | the composed network's figures: `worst_pct`, `worst_at` (supply and Vd), `supplies` (the worst at each proof supply) and `near_pct` (the worst at each near-threshold supply) |

A fit record holds `parameters` (the written set), `written` (`refined` or `protocol`), both sets as `protocol` and `refined`, `limits` (the bounds that the refined set sits on), the pass counts, `fit_worst_pct` (the worst current error on the fit points for each set), the figures of the written set and of each set on the element's own family (`proof`, `protocol_proof`, `refined_proof`), and `key`, the cache entry of the element's supply family. Each parameter set holds `vt`, `k`, `theta`, `alpha`, `delta`, `A1`, `r1`, `n`, `beta` and `phit`. A file in which an element of a tree has no written set, or whose written set lacks one of them, is not loaded.

The `gate_family` record holds `errors` and `budget`:

| key | contents |
| --- | --- |
| `errors` | for each gate level, a dict of `pct` (the worst error in % of the larger saturated current of the level), `fall` and `rise` (the same error in % of the pull-down's and of the pull-up's own saturated current, empty where that current is zero), and `down` and `up` (the drives of the pull-down and the pull-up at that level, in V) |
| `budget` | `fall {pct level}` and `rise {pct level}`, the worst error of each edge over the levels at or above its start drive, and the level where it occurs |

Beside each model, `lipole drivers` writes the error of every proof point of the composed networks to `build/errors/CORNER/CELL.txt`, one line for each point with its arc, network, supply, Vd and error in % of Idsat. The histograms are made from these files.

The API is the ensemble command `lipole::driver` (each subcommand is also the procedure `lipole::driver::NAME`), and the procedure `lipole::driver::network`. VG and VD are magnitudes in V from the network's rail. For the pull-up, VG is VDD less the gate voltage and VD is VDD less the output voltage.

| command | returns |
| --- | --- |
| `lipole::driver load PATH` | the model dict, or an error if the file is not a driver model |
| `lipole::driver current MODEL ARC NETWORK VG VD ?LEVELS?` | the composed current in A, 0.0 in cut-off, with every gate net at VG unless the dict LEVELS gives it a drive of its own |
| `lipole::driver resistance MODEL ARC NETWORK VG VD ?LEVELS?` | Rd in ohm by central differences of 0.1 mV, `Inf` where the current does not rise |
| `lipole::driver path CORNER CELL ?SET?` | the file of the `fit` set (default) or the `models` set |
| `lipole::driver::network MODEL ARC NETWORK` | the network's tree and a dict of element name to parameter set |

LEVELS lets you move one gate as a transition does. For example `{A 0.40}` on the pull-down of NAND2x2_ASAP7_75t_L `A->Y/B` holds B at VG and A at 0.40 V. A point outside the model's domain, or a composition that did not converge, raises an error that names the cell, the arc and the point. The same script runs in `tclsh` and in OpenSTA. Save these lines as `query.tcl` in the project's root:

```
lappend auto_path lib
package require lipole
set model [lipole::driver load build/models/tt/INVx1_ASAP7_75t_R.tcl]
puts [lipole::driver current $model A->Y pulldown 0.70 0.35]
puts [lipole::driver resistance $model A->Y pulldown 0.20 0.35]
```

For the models of the run at commit 0a22c88, the same lines print `9.553619061714609e-5` and `10477744.343536224` in `tclsh`, and `sta -no_init -exit` prints the same after OpenSTA's banner. The gate at 0.20 V lies below Vt (0.317 V), and the smooth overdrive gives the pull-down an Rd of about 10.5 Mohm there instead of the infinite Rd of the thesis's cut-off. `tests/sta.test` checks that both shells give the same current. The lines can be typed at the `sta` prompt as well, next to a design that is being timed.

## Proof and the driver report

A device dipole is judged on its own supply family, on the odd points at the two fit supplies and every point at the validation supplies, as a share of the element's saturated current at the same supply (Vd equal to the supply). The device figures are reported and gate nothing.

A composed network is judged on all 101 points of every proof supply of the network's supply family, which no device fit read, as a share of the ngspice saturated current of the network at the same supply. The figure of a model is the worst over its arcs and networks, and it must not exceed 5% of Idsat. A point outside a dipole's domain, or one whose solve reached its count, counts as a miss of 100% and never stops the run. The near-threshold family is judged in the same way and reported without a bound, to show where the model stops holding.

### Stage current on the gate family

The gate family checks the two composed networks of an arc together, as the thesis's chapter V.1 combines two dipoles into a stage. The model's stage current is the pull-up's current less the pull-down's. Only the stage's gate net is set to the gate level. Every other gate net of either tree is held at its logic level at the pull-down's vector, as the deck holds it, and the pull-up's drives are the supply less those voltages. A point outside a dipole's domain counts as 100%.

A two-stage arc needs a second deck. Its input has moved before the output stage switches, so on a rising output the other inputs already stand at the pull-up's vector. The rising output is therefore read on a second gate deck with the other inputs at that vector, and the composition holds the gate nets at its levels. At the pull-down's vector, the pull-up of XOR2xp5_ASAP7_75t_R `A->Y/!B` had its A device in parallel and carried 37% more current than the composed network, a 27% error at full drive. For a two-stage arc the `pct` and `fall` shares of each level come from the first deck and the `rise` share from the second.

At each gate level the worst |I_model - I_ngspice| over the 101 points is taken as a share of three currents of ngspice at that level:

| share | current |
| --- | --- |
| `pct` | the larger of the two saturated currents below |
| `fall` | the pull-down's saturated current, with the output at the supply |
| `rise` | the pull-up's saturated current, with the output at 0 V |

The budget figure of each edge is the worst `fall` (falling output) or `rise` (rising output) share over the levels whose turning-on network has at least the edge's start drive. The turning-on network is the pull-down for a falling output and the pull-up for a rising one. Below the start drive that network is nearly off, so its own saturated current is small and its share grows far beyond 100%. The budget figures are reported against the 2% target that the plan's error budget sets for the stage current, and they gate nothing. No fit reads the gate family.

### The report

`reports/drivers.md` has two tables for each corner. The first gives each composed network, one row for each arc and network, with its tree, its figure and its worst error at each proof supply and at each near-threshold supply. The second gives each distinct device dipole once, with the arcs that use it, the set written, the refined n and beta, the bounds that the set sits on (`on a bound`), its figure, the protocol's figure and its worst error at each proof supply.

The error histograms follow, one for each flavour (R, L, SL) over every proof point of the composed networks of its cells at every corner. The bins are 0.25% of Idsat wide up to 5%, with one more bin for 5% and above, and a value on a bin edge is counted in the bin above. Each histogram gives its number of points, median and 95th percentile, and the same histogram is drawn in `reports/drivers_histogram_FLAVOUR.svg` with the overflow bin in red and the run that made it in the caption.

The Gate family section has three tables for each corner. The first gives the start drives of each cell and the arc of its transients. The second gives the worst budget figure of each kind of arc (single device, stack, two-stage) for each edge, with its arc and level. The third gives, for each arc, its kind, stage and gate, the budget figure of each edge and the `pct` share at every gate level. The report ends with the cells and corners that miss the bound, each with the network, supply, Vd and, for a single device, the region of its worst point.

## Results

The figures below come from `tclsh bin/lipole drivers; tclsh bin/lipole report` at commit 0a22c88. The same command at commit 41a94c6, whose stage code is unchanged, gave the same figures and made the committed `reports/drivers.md` and its three histograms. Each entry is the worst error of the cell's composed networks, in % of Idsat. The figure in parentheses is that of one dipole for each network, from the run at commit 798f1dd with uncommitted changes, which judged the validation points only.

| cell | tt | ss | ff |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 3.91 (3.90) | 4.36 (4.36) | 5.06 (5.06) |
| NAND2x2_ASAP7_75t_L | 4.35 (4.35) | 3.00 (3.62) | 3.26 (2.82) |
| AOI22x1_ASAP7_75t_SL | 2.60 (2.53) | 2.60 (2.19) | 2.75 (1.82) |
| XOR2xp5_ASAP7_75t_R | 2.35 (2.61) | 4.87 (6.44) | 2.59 (1.89) |
| FAx1_ASAP7_75t_L | 3.20 (2.63) | 3.06 (5.02) | 3.75 (2.26) |
| BUFx8_ASAP7_75t_SL | 2.52 (2.52) | 2.67 (2.61) | 2.05 (1.89) |

17 of the 18 cell-corners meet the bound, against 15 before. The one miss is INVx1_ASAP7_75t_R at ff, at 5.06%, on the pull-up of `A->Y` (one device) at the 0.87 V supply and Vd 0.87 V, in the saturated region. A network of one device is its device's dipole. Its figure moves only because the device family splits the device's rail terminals from the rail wiring and ties the other rail to the output, and because every point of the network's supply family is now judged. INVx1_ASAP7_75t_R moved by 0.01% at most.

The refined set was written for all 255 device dipoles. The protocol set alone misses 5% on every device, with figures from 5.26% to 19.36%. On their own families, 88 of the 255 devices meet the 2% fit target of the error budget at every proof supply, and the worst is 5.12%, on the pull-up devices `B:noxref_6-VDD` and `A:noxref_6-VDD` of XOR2xp5_ASAP7_75t_R at ff, whose composed pull-ups come within 1.51%. 87 of the 228 composed networks meet the 2% target at every proof supply. The refined sets sit on n = 1 in 190 devices and never on n = 2. theta is held at 0 in 202 devices and beta in 32, never both, and 17 devices, all at tt, sit on no bound. Near threshold, the worst error is 16.62% at tt and 57.17% at ss, both on the XOR2xp5_ASAP7_75t_R `A->Y/B` pull-down (and that of `B->Y/A`) at the lower near-threshold supply, and 3.64% at ff. One dipole for each network gave 11.49%, 36.03% and 2.54%.

The histograms of the same run are summarized below, with the figures of the run at commit 798f1dd in parentheses. The composed networks are judged on every point of every proof supply, so each flavour has more points than before.

| flavour | cells | points | median (% of Idsat) | 95th percentile (% of Idsat) | points at 5% and above |
| --- | --- | --- | --- | --- | --- |
| R | INVx1_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R | 24240 (21180) | 0.49 (0.48) | 3.35 (3.27) | 3 (43) |
| L | NAND2x2_ASAP7_75t_L, FAx1_ASAP7_75t_L | 96960 (84720) | 0.66 (0.48) | 2.25 (1.87) | 0 (9) |
| SL | AOI22x1_ASAP7_75t_SL, BUFx8_ASAP7_75t_SL | 63024 (55068) | 0.46 (0.37) | 1.92 (1.44) | 0 (0) |

With the miss left out by `signoff/pending`, the delivered set is as follows.

| corner | delivered | left out | worst delivered (% of Idsat) |
| --- | --- | --- | --- |
| tt | all six cells | none | 4.35 |
| ss | all six cells | none | 4.87 |
| ff | NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L, BUFx8_ASAP7_75t_SL | INVx1_ASAP7_75t_R | 3.75 |

### Gate family

The start transients of the same run gave these drives, in V. The falling output gives the pull-down's drive and the rising output the pull-up's.

| cell | tt falling | tt rising | ss falling | ss rising | ff falling | ff rising |
| --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 0.3597 | 0.3652 | 0.3379 | 0.3238 | 0.3758 | 0.3952 |
| NAND2x2_ASAP7_75t_L | 0.3009 | 0.3671 | 0.2723 | 0.3257 | 0.3197 | 0.3965 |
| AOI22x1_ASAP7_75t_SL | 0.2938 | 0.3057 | 0.2626 | 0.2667 | 0.3141 | 0.3220 |
| XOR2xp5_ASAP7_75t_R | 0.4389 | 0.5018 | 0.4164 | 0.4667 | 0.4490 | 0.5130 |
| FAx1_ASAP7_75t_L | 0.3274 | 0.3578 | 0.3056 | 0.3167 | 0.3388 | 0.3801 |
| BUFx8_ASAP7_75t_SL | 0.2835 | 0.3318 | 0.2560 | 0.2922 | 0.2968 | 0.3520 |

At the supply, where the gate family meets the supply family, the error of every arc lies between 0.84% and 3.42% of the larger saturated current. Below the supply it grows as the drive falls. The table gives the worst budget figure of each kind of arc, falling and rising output, in % of the turning-on network's own saturated current. The figures in parentheses are those of one dipole for each network, from the run at commit 798f1dd.

| kind | tt | ss | ff |
| --- | --- | --- | --- |
| single device | 2.50 / 7.77 (2.50 / 7.77) | 6.39 / 12.07 (6.38 / 12.06) | 6.71 / 7.01 (6.71 / 7.01) |
| stack | 6.21 / 4.84 (100.61 / 84.27) | 9.41 / 10.65 (63.21 / 121.44) | 8.30 / 9.39 (118.71 / 102.24) |
| two-stage | 16.29 / 5.31 (45.59 / 46.24) | 10.31 / 4.94 (30.92 / 46.89) | 30.91 / 10.24 (80.59 / 47.17) |

The worst figures sit at the lowest levels of the budget, where the stage current is the difference of two networks that both conduct. The only single-device arc is INVx1_ASAP7_75t_R `A->Y`. At tt its error is 1.72% at 0.45 V, 2.50% at 0.40 V and 14.09% at 0.35 V. No arc meets the 2% target on both edges from its start drive. The gate family stands in `signoff/pending` as `lipole-gate-family`.

## Timing model and Liberty

`lipole liberty` turns every delivered driver model into the delay and slew tables of an NLDM Liberty, one library for each corner, and `signoff run` reads it, simulates it again on the kit netlist and compares it with the kit's own tables.

### Kit header and cell parameters

For each cell and corner, lipole reads the header and templates of the kit Liberty that holds the cell at that corner: the delay and slew thresholds (`input_threshold_pct_*`, `output_threshold_pct_*`, `slew_lower_threshold_pct_*`, `slew_upper_threshold_pct_*`, `slew_derate_from_library`), the units, and the index of the 7 x 7 delay template. No table value is read. A missing file, a header without thresholds or a template without an index stops the run with a message naming the file. The cells of one library must agree in units and thresholds, and each cell's tables take its own file's index, since the templates differ between flavours (at ff the R flavour's loads run from 1.44 fF to 92.16 fF). The area is the `SIZE` of the cell's macro in the kit's LEF.

Each arc gets an AC run at 1 GHz (`decks/outcap.sp`) at its pull-down vector and again at its pull-up vector. A unit current injected into the free output gives the output capacitance, the held output's current gives the coupling from the stage's gate to the output, and every internal node of both networks is held at its DC level through 1 uF with a meter, which gives the node's coupling to the gate. The timing model takes the mean of the two vectors' values. A two-stage arc, whose stage is driven by an internal net, gets one deck for each slew of the template (`decks/gateramp.sp`), with one transient for each load of the template and each edge, which measures the times at which the internal net passes 5%, 10%, 20% and so on to 90% and 95% of its swing, from the input's 50% point. Input pin capacitance is the pins stage's charge over swing, and leakage is one operating point that holds one instance for every input vector (`decks/leakage.sp`), metered where each instance's current returns, with every node tied to ground through 1e13 ohm.

### Integration

The output node's charge equation holds the turning-on network's current less the turning-off network's, each at its instantaneous gate drive, the output and coupling capacitances and the lumped load. Each internal node of a composed stack is a state with its own small-signal capacitance and its coupling to the gate, and the elements' currents meet at it by Kirchhoff's law, so the DC composition of the driver models is not used here. Each device's dipole is read from a table of its current against gate drive and drain voltage, 10 mV apart, bilinear between points, because an edge evaluates each device a few thousand times. The gate that moves is the input, as a straight ramp that spans the slew divided by the difference of the slew thresholds, or for a two-stage arc the internal net, as a piecewise-linear waveform through its measured times at the table point's slew and load, carried on to the rails by its first and last segments (bilinear between the template's slews and loads for a point that refinement adds). Every other gate holds its level of the edge's final vector.

The start is the arc's DC state at the first vector, settled by backward-Euler steps. Each step is trapezoidal, solved by Newton iterations with a difference Jacobian from the first iteration (at most 30). A step that moves the output by more than 2% of the supply, or that does not converge, is halved. While the gate moves, a step is at most 10% of the time it takes, because the output's change alone let a step grow across the turn-on, and steps land on the corners of the gate's waveform. An edge stops at 20000 steps with an error. Delay runs from the input's 50% point to the output's, and slew from 10% to 90% (or the reverse), multiplied by the derate, by the kit's thresholds.

The step limits were probed on INVx1_ASAP7_75t_R `A->Y` at tt, rising output into 11.52 fF at input slews of 5 to 10 ps (`tclsh` on the job file of that run, not a committed test). Without the limit on the ramp, the delay jumped by up to 1.8 ps between neighbouring slews at the 2% output limit and by 0.8 ps at 1%. With the ramp limit at 5%, 10% or 20% of the ramp and the 2% output limit, the delays rose smoothly with the slew and agreed within 0.09 ps, and 10% took about 10 ms for each point.

The internal net's waveform was probed on XOR2xp5_ASAP7_75t_R `A->Y/!B` at ss, falling output, 10 ps of input slew into 0.72 fF, where ngspice gives 32.10 ps of delay and 17.07 ps of slew (probe decks and `tclsh` on the job file, not committed tests). A straight ramp through net 5's delay and slew measured at 5.76 fF, as the first build of this stage did, gave 30.88 ps and 13.33 ps, and one measured at 0.72 fF gave 33.41 ps and 15.04 ps. The net's own waveform from ngspice gave 32.80 ps and 17.54 ps at 0.72 fF, and 31.97 ps and 15.56 ps when taken at 5.76 fF. The shape matters most, and the load the net sees through the output's coupling next, so the waveform is measured at every load.

### Tables

Every arc and side state of the driver models is integrated at every point of the kit's grid, on both edges. The side states of one input pin and output share one index. At the centre of every cell of the grid, the model is integrated again and compared with the bilinear reading of the table, for each side state and for the slowest of them, whose table bends where the slowest state changes (on XOR2xp5_ASAP7_75t_R `B->Y` at ss, falling, it read 57.1 ps at 15 ps and 4.32 fF where both states give about 53.8 ps, in signoff's arcs check of a build made before that check was added, and ngspice 53.5 ps). Where they differ by more than 2.5% or 1 ps (half of the arcs check's bound, which leaves the other half to the model), the midpoints of both intervals join the index. Two such rounds are made, with at most 13 values on each axis. On INVx1_ASAP7_75t_R at tt the readings between the kit's grid points at 120 ps and 240 ps of slew came 2.6 to 2.9% below the model, because the delay bends with the slew there, and refinement added those slews (a probe in `tclsh` on that arc's job file while the stage was built, not a committed test).

Each side state's timing group carries its `when` and `sdf_cond`. For an input pin and output with more than one side state, a timing group without `when` takes, entry by entry, the greatest delay and the greatest slew over its states' tables, so that it gives the slowest state. An arc that `signoff/pending` lists under `lipole-arc:CELL/CORNER/ARC` is left out of the Liberty, and so is the group without `when` of its pin and output.

### What the Liberty holds

`build/lib/lipole_CORNER.lib` has the kit's units and thresholds, the corner's operating conditions, and each cell's area, pins, directions, functions from the logic runs, pin capacitances, leakage and timing. FAx1_ASAP7_75t_L is left out at every corner (`lipole:liberty:FAx1_ASAP7_75t_L/CORNER/present`, DR12). Its sum output SN is gated by its carry output CON, so SN's delay follows CON's load, and no Liberty form gives SN's delay at CON's own load without a warning in OpenSTA 3.1. INVx1_ASAP7_75t_R is left out at ff, where its driver model is not delivered.

Every arc whose tables miss 5% or 2 ps at a grid point or grid-cell centre (see Every table point against ngspice) is left out by its row in `signoff/pending`. In the run of `tclsh bin/lipole tables` that `reports/timing.md` reports, 6666, 7300 and 6526 delays and as many slews were compared at tt, ss and ff, with median errors of 0.76%, 0.90% and 0.93% on delay and 1.64%, 1.54% and 1.88% on slew. These arcs missed and are left out:

| corner | arcs left out | worst share | where |
| --- | --- | --- | --- |
| tt | INVx1_ASAP7_75t_R `A->Y`; AOI22x1_ASAP7_75t_SL `B2->Y` at `B1&!A2&!A1` and `B1&A2&!A1`; XOR2xp5_ASAP7_75t_R `B->Y/!A` | 1.636 | INVx1 `cell_rise` at 320 ps into 0.72 fF, 43.48 ps against 40.19 ps |
| ss | INVx1_ASAP7_75t_R `A->Y`; both arcs of NAND2x2_ASAP7_75t_L; AOI22x1_ASAP7_75t_SL `B2->Y` at `B1&!A2&!A1`, `B1&!A2&A1` and `B1&A2&!A1`; XOR2xp5_ASAP7_75t_R `B->Y/!A` and `B->Y/A` | 1.979 | XOR2xp5 `B->Y/!A` `rise_transition` at 40 ps into 0.72 fF, 32.72 ps against 36.68 ps |
| ff | NAND2x2_ASAP7_75t_L `B->Y/A`; all twelve arcs of AOI22x1_ASAP7_75t_SL; XOR2xp5_ASAP7_75t_R `B->Y/!A` | 1.608 | AOI22x1 `B2->Y/B1&A2&!A1` `cell_fall` at 320 ps into 0.72 fF, 14.72 ps against 17.94 ps |

Two causes account for them. On slow input edges (160 to 320 ps) the output switches while the input is part of the way, where the composed networks carry a partial gate drive, and there the device dipoles pass too much current near threshold: the INVx1_ASAP7_75t_R pull-down at tt gives 38% too much at 0.30 V and 118% at 0.25 V on its own threshold family, and the AOI22x1_ASAP7_75t_SL pull-down at ff 8 to 26% too much with B2 at 0.25 to 0.40 V (DC probes of the kit netlist against `lipole::driver::current`, not committed tests). 202 of the 273 device dipoles sit on the refinement's lower bound of n (1.0). On XOR2xp5_ASAP7_75t_R `B->Y`, the output stage, driven by net 5's waveform as ngspice measures it, gives a rising slew 5 to 11% fast at fast input slews into light loads. A cell whose every arc is left out (INVx1_ASAP7_75t_R at tt and ss, NAND2x2_ASAP7_75t_L at ss, AOI22x1_ASAP7_75t_SL at ff) keeps its pins, function, capacitances and leakage but has no timing group, so a timer finds no arc through it, and the tt and ss libraries hold no inverter. The Liberty carries no internal power (`lipole-internal-power`). signoff compares no energy while the Liberty has none, and it refuses a `[models] differs` entry for energy that meets nothing, so that entry is not written.

### Every table point against ngspice

`lipole tables` compares every delay and slew that the timing model gives a table, at every point of the table's index and at the centre of every grid cell, with a transient of the kit's netlist (`decks/table.sp`). It covers every arc and side state of the corner's cells, those that `signoff/pending` leaves out of the library too, and the group without `when` of each input pin and output. The related pin gets a straight ramp whose slew thresholds lie the index slew apart, so it runs rail to rail in the slew divided by 0.8 under the kit's thresholds and derate of 1. The side pins sit at the state's levels, and the output drives a lumped capacitor of the index load. Delay runs from the input's threshold to the output's, and slew between the slew thresholds, multiplied by the derate. At a grid point the figure is the table's entry, and at a centre it is the table read bilinearly between the four entries around it, as a Liberty reader reads it. A group without `when` is compared, point by point, with the greatest figure of its states' runs, as its table takes the greatest entry. The share of a figure is its error over 5% of ngspice or 2 ps, whichever is larger, the arcs check's bound, and a delay may be negative, because on a slow input edge into a light load the output can pass its threshold before the input does.

One deck runs one side state, edge and input slew, with one transient for each load. The step is the smaller of 1 ps and a tenth of the slew, and each transient ends half a step past a whole number of steps with its longest step at 0.999 of the step, because XOR2xp5_ASAP7_75t_R runs of 3 ns and more at ss and ff otherwise stopped at their last point with "timestep too small". The deck sets `.option abstol=1e-11`, as the receiver decks do: without it a NAND2x2_ASAP7_75t_L deck at tt took steps near 0.05 ps and 7.5 minutes instead of 1.2 s, and its figures moved by less than 0.01 ps. The transient runs on after the ramp for 100 ps times the least power of 2 that covers 100 ps plus 1.5 times the table's delay and slew at that point, so a table that moves a little keeps its decks in the cache. A deck whose measures do not resolve, or that ngspice stops, runs again twice as long, at most twice, and then stops the stage with the deck's name. The stage writes every figure, its commit and its time to `build/tables/CORNER.tcl`, logs the worst share, worst error and median error of each kind, and fails unless every arc whose tables miss stands in `signoff/pending` under `lipole-arc:CELL/CORNER/ARC` and every such row of the corner still misses. A group without `when` that misses needs a row of its own, `lipole-arc:CELL/CORNER/PIN->OUTPUT`, only while none of its states has one, since it is left out with any of them.

The tables bench (`lipole bench tables`) makes the same comparison on the library that signoff judges, read back from `build/lib/lipole_CORNER.lib`, and on signoff's netlist, and prints `delay_share`, `slew_share`, the worst and median error and the count of each kind. Its spec rows `tables_delay` and `tables_slew` hold both shares at 1 or less at tt, ss and ff. With `LIPOLE_TABLE_POINTS=sample`, which `make check` sets, it runs the sample of each table instead of every point: the grid points of the fastest and the slowest slew at the two lightest loads and the heaviest, and the centres of the first and last slew interval in the first and last load interval. The library reader accepts the Liberty that lipole writes: times in ps, loads in fF, every group's `when` a conjunction of pins that gives every other input a level, and each side state `positive_unate` or `negative_unate`. Anything else stops the bench with the file, cell and group named.

### FAx1 at unequal loads

`lipole unequal` is the own check that stands in for FAx1's absence. On `A->SN/!B&CI`, a two-stage arc whose stage is driven by CON, with 0.72 fF on SN and 0 and 11.5 fF on CON at an input slew of 20 ps, it integrates CON's arc `A->CON/!B&CI` at CON's load, reads the times at which CON passes the same levels as the gate-ramp decks, and drives SN's stage with that waveform. ngspice runs the same cell with both loads (`decks/cascade.sp`). Each delay and slew must come within 5% or 2 ps, the arcs check's bound. A miss must stand in `signoff/pending` as `lipole-unequal:...`, and a row there must still miss. `reports/timing.md` gives the figures.

### Sign-off

`signoff/lipole.toml` gives each corner's `lib`. signoff's liberty, logic, arcs and reference checks judge each library whole: OpenSTA and Yosys read it, the functions are simulated, every table is compared with ngspice at one grid point and one point between grid points, pin capacitance and leakage within a factor of 1.35, and the median error against the kit's tables of the corner must stay within 25%. The fault `pullup_for_fall` (`tests/faults/pullup_for_fall.patch`) makes the timing stage integrate a falling output with the dipole of the pull-up's first device in place of every pull-down device. XOR2xp5_ASAP7_75t_R's two networks differ most: on `A->Y/!B` at tt its pull-down gives 107.6 uA and its pull-up 46.4 uA at full drive and full drain voltage, 2.32 times apart. Its fault entry rebuilds that cell's Liberty at tt (`tclsh bin/lipole liberty -corners tt -cells XOR2xp5_ASAP7_75t_R`) and must fail the arcs item `XOR2xp5_ASAP7_75t_R/tt/delay/A-Y@!B/fall`, the falling delay of that arc.

## Nets

A net runs from the output pin of one driver cell to the input pins of its receivers, through wire segments on the metal layers of the platform. lipole builds the net's RC tree, writes the tree as SPEF with a small Verilog netlist of the driver and the receivers, and reads its own SPEF back. Every figure of the net is computed from the tree that was read back, and OpenSTA reads the same two files, so lipole and OpenSTA work on one description of the wire. The tree is loaded at each receiver with the pin capacitance that lipole measures with ngspice. The reduction then gives the moments of the driving-point admittance, the pi model and the Elmore delay to every sink. The delay calculation drives the same tree with the fitted driver (see Delay calculation).

### Layer RC

`lipole::nets::layer_rc` reads every `set_layer_rc` line of `$FLOW_HOME/platforms/asap7/setRC.tcl`, and no layer value is held in the code. The metal lines give M1 to M7, each with its resistance in kohm/um and its capacitance in fF/um, and the via lines give the resistance of V1 to V8 in kohm. Via Vn joins Mn and Mn+1. Other lines of the file, such as `set_wire_rc`, are skipped. M1 is refused with its reason, because its capacitance in that file is a placeholder of 1e-10 fF/um.

A missing file, or a layer or via that a net needs and the file lacks, stops the run with a message that names the file. A line that does not parse, a value that is not a positive number and a layer or via given twice stop it with the file and the line. `FLOW_HOME` must be set, and `.ci/run` stops early when its `setRC.tcl` is missing.

### Net descriptions

Each net is described in `tests/cases/nets/NAME.tcl`. The file name gives the net's name, which must be a plain Verilog name. The file begins with a title line, and the rest is a Tcl dict with these keys:

| key | contents |
| --- | --- |
| `topology` | `line`, `trunk` or `fanout` |
| `driver` | `{cell CELL pin PIN}`, where PIN is the cell's output |
| `segments` | a list of `{from POINT to POINT layer Mn length UM}`, each oriented away from the point `driver` |
| `receivers` | for each point that holds a receiver, `{cell CELL pin PIN}`, where PIN is an input of the cell |

A point is a word of letters, digits and underscores, and the point `driver` stands for the driver's pin. `tests/cases/nets/invx1_m2_10.tcl` reads:

```
# INVx1_ASAP7_75t_R driving 10 um of M2 into one INVx1_ASAP7_75t_R input
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M2 length 10}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
```

The driver and the receivers are INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R and BUFx8_ASAP7_75t_SL. FAx1_ASAP7_75t_L is refused, because the kit's Liberty of FAx1 makes OpenSTA warn 1212 and every net must read without a warning. lipole's own Liberty leaves FAx1 out as well (see What the Liberty holds).

The segments must form a tree with the driver at its root. Every point has one parent, every segment is reached from `driver`, every receiver sits on a point that a segment reaches, and every branch ends in a receiver. A description that breaks one of these rules, leaves out a key, or names a cell or pin that is not allowed stops the run with a message that names the file and, where there is one, the point, segment or receiver at fault. A receiver without its pin is named by its point. The cases of `tests/cases/nets_bad/` fail in these ways.

The sample holds 32 nets:

| topology | nets | shape |
| --- | --- | --- |
| line | 16 | one receiver at 5 to 400 um on M2 to M5, with three lines that change layer on the way |
| trunk | 7 | 2 to 4 branches of unequal length from one split point, or, in xor2_trunk3_m3, from a trunk that splits twice |
| fanout | 9 | 1 to 4 receivers at one point (5 nets), two receivers 25 and 40 um from one hub (nand2_fanout2_m3), or 2 to 4 receivers spread along a trunk (3 nets) |

The receivers of a net differ in cell and pin. Three nets come from the design review. bufx8_m2_150 (BUFx8_ASAP7_75t_SL into 150 um of M2 and one INVx1_ASAP7_75t_R input) is the net of the pi-swap fault, invx1_m2_10 is the short net of the path floor, and invx1_m3_100 (INVx1_ASAP7_75t_R into 100 um of M3 and one INVx1_ASAP7_75t_R input) has the driver, wire and receiver of the case in which a waveform taken from the effective capacitance alone missed the far-end slew.

### The RC tree

`lipole::nets::tree` cuts each segment into equal pieces of at most 1 um, so a 2.5 um segment becomes three pieces of 0.833 um. Each piece is a pi section, a resistor with half of the piece's capacitance at each end. Vias are resistors without capacitance. The driver and receiver pins sit on M1, so a via stack joins the driver pin to the first segment's layer and each receiver pin to the layer of the segment that ends at its point. Where two layers meet at a point, the stack between them is placed there (V2 and V3 between M2 and M4). bufx8_m2_150 therefore holds 150 pieces of M2 and one V1 at each end, 6.969 kohm and 27.681 fF of wire in all.

The driver is the instance `drv`, and its pin is the node `drv:Y`. The receivers are the instances `r1`, `r2` and so on, in the order of a depth-first walk of the segments as the file lists them, and their pins are nodes such as `r1:A`. The internal nodes are `NET:1`, `NET:2` and so on. Every value is rounded to 12 significant digits, the precision that the SPEF holds, so the tree read back equals the tree that was written.

### SPEF and Verilog

Each net is written at each corner to `build/spef/CORNER/NAME.spef` in IEEE 1481 form, one net a file:

| section | contents |
| --- | --- |
| header | `*T_UNIT 1 PS`, `*C_UNIT 1 FF`, `*R_UNIT 1 KOHM`, with `/` as divider and `:` as delimiter |
| `*NAME_MAP` | `*1` for the net, `*2` for the driver and `*3` on for the receivers |
| `*D_NET` | the total capacitance of the wire |
| `*CONN` | the driver pin (`O`) and every receiver pin (`I`), each with its cell, and the receiver's point as a comment on its line (`// point far`) |
| `*CAP` | the capacitance to ground of every node |
| `*RES` | every resistor |

The comment on each receiver's `*I` line keeps its point, so a read gives back the same tree. `lipole::nets::read_spef` reads the form that lipole writes: one net a file, capacitance in FF or PF, resistance in OHM or KOHM, instance pins only, and no coupling capacitance. It checks that the `*D_NET` total is the sum of `*CAP` and that the resistors form one tree from the driver pin. A garbled file stops the run with the file and the line. The cases `tests/cases/spef_*.spef` hold a missing `*END`, a resistor node that is unknown, one that is not connected to the driver's tree, a bad number and an unknown section. Note that `.gitignore` hides `*.spef` and `*.log`, so a new SPEF case or OpenSTA log case must be added with `git add -f`.

`build/spef/CORNER/NAME.v` holds a module named after the net, with the driver and the receivers. The driver's first input is the port `in`, and each receiver's output is an output port of its own (`r1_Y`). Every other input is tied to the level (`1'b0` or `1'b1`) that lets that pin's first arc through, as the cell's logic run at the corner gives it, so a path runs from `in` through every sink. For aoi22_fanout4_m3 the driver is written as `AOI22x1_ASAP7_75t_SL drv (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(aoi22_fanout4_m3));`.

### Receiver pin capacitance

The capacitance of each input pin is charge over swing, from lipole's own ngspice runs (`lib/lipole/pins.tcl`, `decks/pincap.sp`). One deck for each cell and corner holds one instance of the cell for each input pin, and it is cached as every other deck is. Each pin has its own source, which rises in 10 ps and falls in 10 ps, 200 ps later. The other inputs of that instance hold the side state of the pin's first arc, so the output switches, and the output is left open. The charge that the source delivers from each edge to the next edge or to the end of the run, divided by the supply, gives the pin's rise and fall capacitance. A second run of INVx1_ASAP7_75t_R at tt with 40 ps edges agrees within 10% (`tests/pins.test`). The reduction adds the mean of the rise and the fall capacitance at each receiver pin. The SPEF holds no pin capacitance, so OpenSTA takes the pins from the Liberty. The delay calculation gives each pin two capacitances of its own instead (see Receiver pins).

The capacitances at tt, in fF, are these:

| cell | pin | rise | fall |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | A | 0.616 | 0.614 |
| NAND2x2_ASAP7_75t_L | A | 1.948 | 1.918 |
| NAND2x2_ASAP7_75t_L | B | 2.071 | 2.072 |
| AOI22x1_ASAP7_75t_SL | A1 | 1.148 | 1.140 |
| AOI22x1_ASAP7_75t_SL | A2 | 1.277 | 1.279 |
| AOI22x1_ASAP7_75t_SL | B1 | 1.064 | 1.060 |
| AOI22x1_ASAP7_75t_SL | B2 | 1.195 | 1.193 |
| XOR2xp5_ASAP7_75t_R | A | 0.965 | 0.955 |
| XOR2xp5_ASAP7_75t_R | B | 0.808 | 0.817 |
| BUFx8_ASAP7_75t_SL | A | 0.900 | 0.900 |

### Reduction

`lib/lipole/reduce.tcl` orients the tree from the driver pin and traces its moments along every path. Each node carries its wire capacitance to ground, and each receiver pin adds its pin capacitance. With R in kohm and C in fF, times come out in ps.

| quantity | definition |
| --- | --- |
| voltage moment m1 of a node | minus the sum, over the resistors on the node's path from the driver, of R times the capacitance downstream of that resistor |
| voltage moment m2 of a node | the same sum with each node's capacitance weighted by its m1 |
| admittance moments | y1 = sum of C, y2 = sum of C m1 and y3 = sum of C m2 over every node (fF, fF ps and fF ps²) |
| pi model | C2 = y2²/y3, C1 = y1 - C2 and R = -y3²/y2³ (O'Brien and Savarino), with C1 at the driver |
| Elmore delay of a sink | -m1 at the sink's pin node |

The nearest and the farthest sink are those of the smallest and the largest Elmore delay, and the first receiver wins a tie. A loop, a node that the driver does not reach and a resistance that is not positive stop the reduction, and the pi model needs y2 below 0 and y3 above 0. `tests/reduce.test` checks a two-segment net against hand values to 0.1%, and a uniform line of 100 sections against the moments of the distributed line within 1%.

### OpenSTA

`lipole nets` starts one `sta -no_init -exit sta/read_net.tcl` for each net and corner on the worker pool, with the inputs in the environment (`LIPOLE_LIBERTY`, `LIPOLE_VERILOG`, `LIPOLE_SPEF`, `LIPOLE_TOP`, `LIPOLE_NET`, `LIPOLE_SINKS`, `LIPOLE_CALCULATOR` and `LIPOLE_SLEW`). The script reads the Liberty, the Verilog and the SPEF, links the net's module and uses the delay calculator `dmp_ceff_elmore`. A virtual clock times the path from `in` to every output port, with a 20 ps transition on `in`. The script prints `report_net` and, for each sink, `report_checks -through` that sink with the field `input_pins`. Its output is kept in `build/spef/CORNER/NAME.sta.log`.

lipole takes the wire delay of a sink from the increment on the sink pin's line of the path through it. A line that begins with `Warning` or `Error`, or a log that stops before the script's last line, is a problem. `lipole nets` prints every problem with its net and corner and counts them in its progress line, but it does not stop on them. `tests/netsta.test` fails on them.

OpenSTA reads copies of the kit Liberty files and not the files themselves. For each cell and corner lipole takes the NLDM file that the platform's `config.mk` names for the cell's flavour and corner (`asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz` for INVx1_ASAP7_75t_R at tt), and exactly one such file must hold the cell. The names come from `config.mk` and not from the folder, because `lib/NLDM` also holds later versions of some files that the flow does not read, such as a SIMPLE_RVT_FF file dated 250407. Each copy holds the library's header and only the cells that the nets use, because the kit's SIMPLE_LVT file draws warning 1212 on its FAx1 whatever the design uses. The copies are written at every run to `LIPOLE_KITLIB/CORNER/CELLS/`, outside the project.

### The nets report

`reports/nets.md` gives one row for each net at tt, computed from the SPEF read back:

| column | contents |
| --- | --- |
| wire R (kohm), wire C (fF) | the sum of every resistor of the tree, vias included, and of every capacitance to ground, without the pins |
| pi C1 (fF), pi R (kohm), pi C2 (fF) | the pi model |
| y1, y2, y3 | the admittance moments |
| nearest sink, farthest sink | the sink of the smallest and of the largest Elmore delay, with its Elmore delay and OpenSTA's wire delay, in ps |
| largest difference (%) | the largest difference of OpenSTA's wire delay from the Elmore delay over every sink of the net, as a share of the Elmore delay |

The report ends with the net of the largest difference. OpenSTA's wire delay is a peer and not a pass mark. `dmp_ceff_elmore` loads the tree with the kit's pin capacitances and not with lipole's (0.45 to 0.62 fF for INVx1_ASAP7_75t_R A, where lipole measured 0.615 fF).

### Results

The figures below come from `tclsh bin/lipole nets` at commit 01ee93c with the nets code uncommitted, the code of commit f633755. The same command at commit 41a94c6 gave the same figures and made the committed `reports/nets.md`. In both runs all 29 nets were read by OpenSTA without an error or a warning at tt, ss and ff. The three nets of the design review gave these figures at tt:

| net | wire R (kohm) | wire C (fF) | pi C1 (fF) | pi R (kohm) | pi C2 (fF) | Elmore (ps) | OpenSTA (ps) | difference (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bufx8_m2_150 | 6.969 | 27.681 | 4.660 | 3.411 | 23.637 | 100.743 | 73.923 | -26.6 |
| invx1_m3_100 | 3.701 | 15.395 | 2.551 | 1.830 | 13.459 | 30.769 | 28.561 | -7.2 |
| invx1_m2_10 | 0.497 | 1.845 | 0.354 | 0.301 | 2.106 | 0.764 | 0.763 | -0.1 |

OpenSTA's wire delay lies within 3.3% of the Elmore delay on 12 of the 29 nets, most of them short, and below it on the long resistive nets. The largest difference of each net falls in these ranges for each driver:

| driver | nets | largest difference (%) |
| --- | --- | --- |
| INVx1_ASAP7_75t_R | 7 | +3.3 to -7.2 |
| NAND2x2_ASAP7_75t_L | 6 | -1.2 to -10.6 |
| AOI22x1_ASAP7_75t_SL | 4 | -1.5 to -9.5 |
| XOR2xp5_ASAP7_75t_R | 4 | +0.9 to -2.7 |
| BUFx8_ASAP7_75t_SL | 8 | -19.3 (bufx8_fanout3_m4) to -26.6 (bufx8_m2_150) |

### Running the nets stage

`make` runs `tclsh bin/lipole nets` after the driver stage, and `make nets` runs it alone. It builds every net at each corner that `-corners` names (tt, ss and ff by default) and writes these files:

| file | contents |
| --- | --- |
| `build/spef/CORNER/NAME.spef` | the net's SPEF |
| `build/spef/CORNER/NAME.v` | the Verilog of its driver and receivers |
| `build/spef/CORNER/NAME.sta.log` | OpenSTA's output |
| `build/nets/CORNER.tcl` | a Tcl dict of every net's description, pin capacitances, totals, moments, pi model, Elmore delays and OpenSTA's wire delays |
| `reports/nets.md` | the report, from the tt results |

Note that the report is written from `build/nets/tt.tcl` whatever `-corners` names, so a run without tt reports the tt results of an earlier run, or stops when there are none. The stage needs `FLOW_HOME` and `sta` on the path besides `PDK_ROOT`. `LIPOLE_KITLIB` moves the trimmed Liberty copies, which go to `lipole-kitlib` in the system's temporary folder by default. `make clean` leaves them in place, and every run writes them again. `make check` does not run the nets stage, but its tests build every net at tt and read it in OpenSTA. The run times are given in `reports/runtime.md`.

The same procedures run in `tclsh` and in `sta`:

| command | returns |
| --- | --- |
| `lipole::nets::layer_rc ?PATH?` | the layer table of `setRC.tcl`, by default the one under `FLOW_HOME` |
| `lipole::nets::read_net PATH` | a checked net description |
| `lipole::nets::tree DESCRIPTION TABLE` | the RC tree, with its driver, receivers, node capacitances and resistors |
| `lipole::nets::write_spef TREE PATH` | writes the tree as SPEF |
| `lipole::nets::read_spef PATH` | the tree that a SPEF file holds |
| `lipole::reduce::moments TREE ?PIN_CAPS?` | `{y1 y2 y3}` |
| `lipole::reduce::pi MOMENTS` | `{C1 R C2}` |
| `lipole::reduce::elmore TREE ?PIN_CAPS?` | the Elmore delay of each receiver instance, in ps |
| `lipole::reduce::nearest ELMORES`, `lipole::reduce::farthest ELMORES` | `{INSTANCE delay}` |
| `lipole::reduce::totals TREE` | `{R C}` of the wire, without the pins |
| `lipole::pins::capacitances CELLS CORNER` | the `rise` and `fall` capacitance of every input pin of each cell, in fF, from ngspice runs |

PIN_CAPS is a dict of receiver instance to capacitance in fF. After `lipole nets`, these lines, run in the project's root, print the pi model and the Elmore delay of bufx8_m2_150 at tt. The value 0.61515 fF is the mean pin capacitance that the stage gave the INVx1_ASAP7_75t_R receiver.

```
lappend auto_path lib
package require lipole
set net [lipole::nets::read_spef build/spef/tt/bufx8_m2_150.spef]
puts [lipole::reduce::pi [lipole::reduce::moments $net {r1 0.61515}]]
puts [lipole::reduce::elmore $net {r1 0.61515}]
```

Both `tclsh` and `sta -no_init -exit` print `4.659761402541015 3.4110080269060004 23.636688597459038` and `r1 100.74340982700022`, the figures of the report's row.

The nets stage gates nothing itself. Its nets are timed and judged by the delay calculation, described next.

## Delay calculation

The delay calculation times a net from its driver's input to the driver pin and to every sink. The fitted driver and the whole RC tree read back from the SPEF are integrated together, so the driving point and every sink come from one run, and each receiver pin takes two capacitances that follow the slew that reaches it. The driver into the net's pi model is integrated beside it and reported, because the pi is the reduction that an STA uses and the effective capacitance is taken against it, but it drives nothing. Each net, edge and input slew is an item, and every item can be compared with one ngspice transient of the whole net.

### Driver and tree together

The integration is the timing stage's (see Integration): the arc's composed networks, every internal node of a stack as a state, trapezoidal steps solved by Newton passes with a difference Jacobian taken on the first pass (at most 30), and the same start from the arc's DC state. The load is the whole tree. The tree's nodes are its pins (the driver's pin and every receiver's pin, each node once) and the nodes between them. At every step each capacitor of the tree is its trapezoidal companion, and the nodes that are not pins are eliminated from the leaves towards the pins. That leaves a dense system over the pins, whose rows hold the tree's reduced conductances and right sides, and the cell's own states beside them. Newton's passes solve that system, with the driver's current and the cell's output capacitance and coupling on the driver's pin and each receiver's charge on its own pin, and one pass back gives every other node. The elimination depends only on the step's length, so it is kept for each length (at most 64 lengths at once). A tree that is one node gives back the timing stage's lumped-load integration.

A receiver pin takes its low capacitance up to its input threshold and its high capacitance beyond it. A step in which a pin of two different capacitances crosses its threshold is cut where it crosses. The cut is found by secants on the step's length, started from the step's start, within 1e-6 of the swing and in at most 8 cuts, past which the item fails. The pin bends within the step, so a straight cut alone approaches the crossing slowly from one side (invx1_m2_5 at tt, rising at 10 ps, did not place its NAND2x2_ASAP7_75t_L receiver's switch within 8 straight cuts).

### The step rule

The step limits the change of the driver's pin and of every sink to 2% of the supply, and while the input moves a step is at most 10% of the time it takes, each times a scale. A step that moves a pin by more than its limit, or that does not converge, is halved, and a step that moves the pins by less than a quarter of the limit lets the next one grow by half. Steps land on the corners of the input's waveform. A run stops at 200000 steps with an error. The scale starts at 1 and is halved until two halvings in a row each move no pin's time at any mark by more than 0.025 ps, at most 12 times, past which the item fails (DR24). A pin's marks are the slew's first threshold, the middle threshold and the slew's second threshold.

One halving alone is not enough, because coarse steps can agree by chance, and the moves do not shrink steadily either (bufx8_m3m5_250 at ff, rising at 80 ps, moved by 0.029, 0.053 and 0.048 ps on three halvings in a row in the first design's far end). The limit of 0.025 ps, half of 0.05 ps, leaves room for one more halving to hold within 0.05 ps, and the stage checks that on some nets (see Running the delay stage). In the run that made `reports/dcalc.md` the settled scale lay between 1/32 and 1/4, and one more halving moved no time of any item by more than 0.0044 ps.

### Two-stage drivers

The output stage of BUFx8_ASAP7_75t_SL is gated by its internal net 4, and two arcs of XOR2xp5_ASAP7_75t_R by net 5. The delay calculation integrates such an arc stage by stage. The first stage (the networks that drive the internal net from the input pin, see The first stage of a two-stage arc) drives the internal net, which is a state with its own capacitance, its coupling to the input pin and its coupling to the output, and the output stage's gates follow that state. A waveform given at the input pin therefore drives the first stage as it is given.

The Liberty's two-stage tables still replay the internal net from the gate-ramp decks, which ngspice runs into lumped loads (see Integration). Into a resistive net that replay made the fitted BUFx8_ASAP7_75t_SL early (DR28). A probe on bufx8_m2_150 and bufx8_spread4_m4m3 at tt and ss (input slews of 10 and 80 ps, both edges, every pin as one fixed capacitor, BUFx8_ASAP7_75t_SL's netlist into the same pi in ngspice, not a committed test) found the pi's driving-point delay 1.12 to 2.42 ps early with the replayed net 4, and 0.23 to 0.59 ps early when lipole's output stage was driven by ngspice's own net 4 of the same run. Up to its 50% point the replay follows ngspice's net 4 into a lumped load within 0.05 ps. Beyond it, net 4 under the pi stalls while the pin falls fast and the output stage's coupling holds it back (tt, bufx8_m2_150, falling at 10 ps: net 4 reached 70% of its swing 3.9 ps later than the replay). The output stage's capacitances and dipoles moved the figures by -0.28 to +0.19 ps, alike into both loads. Integrated stage by stage, the fitted BUFx8_ASAP7_75t_SL is 0.7 to 2.9% early at the driving point of bufx8_m2_150 at tt in the run that made `reports/dcalc.md`, where the replay into the whole tree had made it 7.4 to 9.6% early.

### The pi model's driving point

The pi model (O'Brien and Savarino, see Reduction) is made with every receiver pin at its low capacitance, the charge that the pin takes up to its own 50% point. The driver is integrated into it with C1 at the pin together with the cell's own output capacitance, and the far node behind R holds C2 and is one more state. Once the far node passes the receivers' input threshold, it takes in addition the sum of the pins' increases (high less low capacitance), and the charge stays continuous across the threshold. A single capacitance for each pin, its charge up to 90% of the swing, made the pi's driving point of invx1_fanout4_m2 at tt 12.5% late (falling output, 10 ps) in a probe of the first design (not a committed test).

The pi cannot follow branched or long resistive nets (DR26). In the run that made `reports/dcalc.md`, its driving-point delay on bufx8_m3_400 (400 um of M3) is +6.7 to +15.0% at tt, where the driver and the whole tree together give -0.7 to -2.9%. The nets bench holds the pi's driving point on bufx8_m2_150 alone, where the pi-swap fault moves it (see The pi-swap fault).

### Receiver pins

Each input pin of the nets' cells has two capacitances for each arriving edge, from lipole's own ngspice runs (`decks/receiver.sp`, DR23). The receivers' own output load is not modelled. Their capacitances, and every far-end figure in this guide, hold for receivers whose outputs carry 0.72 fF, as in the reference runs, and a more heavily loaded receiver takes less Miller charge. One deck for each cell and slew holds one instance for each input pin and edge. Each instance has its own ideal ramp on the pin, its other inputs tied as the net's Verilog ties them (the side state of the pin's first arc), and every output loaded with 0.72 fF. The charge into the pin up to its input threshold, over the voltage moved, is the low capacitance. The charge from there to the slew's last threshold, over the voltage moved on that part, is the high capacitance. The levels are those of the kit's Liberty header for the pin's edge (50% and 90% of the swing in ASAP7), and the ramp of a Liberty slew crosses the edge's two slew thresholds in the slew divided by `slew_derate_from_library`. The capacitances are tabulated at the seven slews of the kit's delay template (5 to 320 ps), read linearly between them and held beyond the ends. INVx1_ASAP7_75t_R A at tt gave these values in the run that made `reports/dcalc.md`, in fF:

| slew (ps) | rising low | rising high | falling low | falling high |
| --- | --- | --- | --- | --- |
| 5 | 0.432 | 0.471 | 0.437 | 0.458 |
| 20 | 0.451 | 0.625 | 0.455 | 0.583 |
| 80 | 0.469 | 0.830 | 0.469 | 0.823 |
| 320 | 0.488 | 0.809 | 0.482 | 0.814 |

The deck sets `.option abstol=1e-11`. The input sources carry about 5 pA of gate leakage, which fails ngspice's default current tolerance of 1 pA and costs Newton iterations on every step, and a NAND2x2_ASAP7_75t_L deck without the option ran for 14 minutes. It also sets `.option klu`, which solves the matrix of a deck of many instances in about 70% of the time that the default solver takes, to the same figures.

An edge at the far end is no ramp, and its tail from the middle up lasts longer than that of a ramp of the same 10% to 90% slew. Each pin's low capacitance is therefore read at the slew of a straight ramp that crosses 10% to 50% in the same time as the pin, and its high capacitance at the slew of a ramp that crosses 50% to 90% in the same time. The first run takes every pin at the input's slew (20 ps for an input given as a waveform), at the step rule's first scale. The driver and the tree are then integrated again with the capacitances that the sinks' own edges give, until no capacitance moves by more than 0.1%, then with the step rule settled, which starts from the last run at the first scale, and again until a settled run moves no capacitance by more than 0.1%, in at most 8 runs in all. In the run that made `reports/dcalc.md`, 271 items took 3 runs, 175 took 4, 14 took 5 and 4 took 6. The pi model takes the capacitances of the last run.

### Effective capacitance

The effective capacitance is found against the fitted driver into a lumped load. It starts at C1 + C2. Each pass integrates the driver into the present value, takes the charge that the pi load takes under that waveform up to the time the waveform passes the middle threshold, and divides it by the voltage moved. The far node follows R exactly along each straight piece of the waveform and takes the receivers' extra capacitance past their threshold. The value is settled when a pass moves it by 0.1% or less, and a value that has not settled after 30 passes is reported as a miss. A second value is taken in the same way up to the slew's second threshold, starting from the first.

The cell delay of lipole's own tables (the Liberty stage's tables of the arc) is read at the input slew and the first value, and the table's slew at the second value, on the edge cell's extension where a value lies outside the index. These figures are reported only. On invx1_m3_100 at tt (falling, 10 ps), the run that made `reports/dcalc.md` gives 8.128 fF and 13.792 fF, and the table gives 33.15 ps at the first value, where the driving point is 41.22 ps and ngspice 41.06 ps.

### Reference runs

The reference of an item is one ngspice transient of the whole net (`decks/ladder.sp`):

- The driver is its transistor netlist. Its arc's input is a straight ramp that crosses the slew thresholds of its own edge in the item's slew divided by `slew_derate_from_library`, and its other inputs are tied by the vector of the network that turns on.
- The wire is every resistor and capacitance of the SPEF read back, each node with its own name.
- Each receiver is its own transistor netlist, with its other inputs tied as the net's Verilog ties them and every output loaded with 0.72 fF.
- The step is at most 0.25 ps. Halving it to 0.125 ps moved delays by at most 0.003 ps and slews by at most 0.009 ps on invx1_m2_10 and bufx8_m2_150 at tt, 20 ps (a probe, not a committed test).
- After the ramp, the run lasts 800 ps plus 8 times the largest Elmore delay of the net with 1 fF on every pin. When the delay calculator's result is given as a hint, it lasts 200 ps plus 1.5 times the latest delay plus slew of the driving point or any sink instead. A run that fails within its hinted length is run again with the hint doubled, at most three times, because a hint that came out too early would otherwise end the run before its measures. A run that still fails, or one without a hint, fails with the deck's name.

The deck measures the delay from the input's crossing of its input threshold to each pin's crossing of its output threshold, and the slew between the pin's slew thresholds multiplied by `slew_derate_from_library`. Every level is taken from the kit's Liberty header, for the input's own edge and for the pin's edge, and the item passes it as `thresholds`. ASAP7 gives 50%, 50%, 10% to 90% and a derate of 1. Its last line, `rusage totalcputime`, makes ngspice print `Total elapsed time (seconds)` into `run.log`, which is read as the run's own wall time. An item's error is (lipole - ngspice) / ngspice, and its share is the absolute error over the larger of 5% of ngspice and 2 ps.

Two more kinds of run separate the driver's own error from that of the wire and the receivers. An item with `loads` gives every receiver instance a positive capacitance in F, and its deck places one capacitor to ground at each receiver node in place of the receiver's cell. The driver's netlist is still included and every sink is measured as before, in the same order. Its deck name ends in `_fixed`. A network without receivers, such as the one that `lipole::reference::lumped_network` gives, holds the driver into the capacitance at its own node, and the deck measures the driving point alone. On invx1_m2_10 at tt (falling, 20 ps), 0.455 fF in place of r1 moved the delays by less than 0.1%, and the driver into the lumped 2.30 fF of wire and pin gave 16.14 ps, against 16.43 ps at the ladder's far end.

### The driver's own error

The error budget gives the driving point 1% of delay and slew, measured with the tree and the receivers taken out of the comparison (DR28). For each item the stage integrates the fitted driver together with the same tree in which every receiver is one fixed capacitance, its low capacitance from the item's last run, with the same step rule. ngspice runs the driver's netlist into the same tree and capacitances (a fixed-load ladder, see Reference runs). The difference of the two driving points is the driver's own error into a resistive net. Beside it, the fitted driver and its netlist drive one capacitor of the tree's total, wire and fixed pins together, which gives the lumped-load error of the same arc. `lipole delays -every -reference` measures both on every item, and `lipole delays` alone on one net a corner of the sample (invx1_m3_100 at tt, bufx8_m2_150 at ss and nand2_m2m4_120 at ff), where it logs each item's figures.

### Results

The figures below come from the run that made `reports/dcalc.md`, which names its command and commit. Every net of `tests/cases/nets` was timed at 10 and 80 ps, and at ss and ff also at 20 ps, on both edges, against the ladder runs of the kit netlists. The seven INVx1_ASAP7_75t_R nets were left out at ff, where that driver is not delivered. The errors are in % of ngspice, and the time is that of every coupled run of an item against its ladder's, lipole with six runs at once on six cores and ngspice with seven at once when its run filled the cache.

| corner | items | driving-point delay worst | driving-point slew worst | pi model's driving point worst | far-end delay worst | far-end delay median | far-end slew worst | far-end slew median | worst share (driving-point delay, slew, far-end delay, slew) | time, median (range) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 128 | 4.73 | 10.47 | 14.97 | 4.00 | 0.98 | 11.84 | 0.62 | 0.903, 1.568, 0.800, 1.436 | 1.50 (0.35 to 8.15) |
| ss | 192 | 4.05 | 10.00 | 15.98 | 3.65 | 0.81 | 11.10 | 0.78 | 0.810, 1.708, 0.730, 1.927 | 1.02 (0.36 to 6.17) |
| ff | 144 | 6.00 | 9.54 | 11.65 | 5.79 | 1.68 | 11.31 | 0.66 | 0.977, 1.908, 1.158, 0.905 | 1.09 (0.15 to 5.88) |

No driving-point delay exceeds its allowance. The sample's driving-point delays and far-end delays and slews stay within their allowance against the kit netlists, with worst shares of 0.690, 0.745 and 0.917 at tt (driving point of xor2_spread3_m2, far-end delay of bufx8_trunk4_m4 at r2, far-end slew of nand2_m3_25), 0.518, 0.458 and 0.650 at ss and 0.706, 0.895 and 0.708 at ff. The driving point's slew does not: falling edges into branched nets are fast, by up to 7.8% on nand2_trunk3_m3 at tt (10 ps, share 1.568) and 10.5% over the whole run, where the far-end slews of the same items hold (-3.1% at r1 on that item). The driver's own slew error into the same tree with fixed pins is most of it (-6.5% on that item, against -3.8% into one capacitor), so it lies in the fitted driver's tail current, and it stands in `signoff/pending` as `lipole-dcalc-driving-point-slew`. Thirteen items exceed their allowance, all on nets outside the corner's sample: ten far-end slews and three far-end delays, each at a receiver whose two capacitances do not follow its input stage (see What the delay calculation does not do).

The driver's own error, against its 1% target:

| corner | items | delay worst | delay median | slew worst | slew median | items within 1% (delay, slew) | lumped-load delay worst | lumped-load slew worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 128 | 4.53 | 1.40 | 7.20 | 1.19 | 60, 54 | 4.28 | 5.51 |
| ss | 192 | 3.92 | 0.92 | 7.52 | 1.56 | 104, 74 | 3.76 | 4.08 |
| ff | 144 | 5.65 | 3.55 | 8.10 | 1.91 | 23, 38 | 5.35 | 6.89 |

The largest own delay errors are those of XOR2xp5_ASAP7_75t_R `A->Y/!B`, a two-stage arc integrated stage by stage (+4.5% at tt on xor2_m3_15, falling at 10 ps), and NAND2x2_ASAP7_75t_L `A->Y/B` at ff (-5.6% on nand2_trunk3_m3, rising at 10 ps). The largest own slew errors lie on falling edges of BUFx8_ASAP7_75t_SL and NAND2x2_ASAP7_75t_L into branched nets. The own error of an item is close to the lumped-load error of its arc, so it is the fitted driver's and not the tree's.

The three nets of the design review gave these figures at tt with a 10 ps input, lipole against ngspice in ps:

| net | edge | driving-point delay | far-end delay | far-end slew |
| --- | --- | --- | --- | --- |
| bufx8_m2_150 | fall | 17.52 / 18.02 (-2.73%) | 97.76 / 98.68 (-0.93%) | 196.72 / 196.39 (+0.17%) |
| bufx8_m2_150 | rise | 16.54 / 17.03 (-2.90%) | 98.40 / 99.38 (-0.98%) | 200.89 / 200.48 (+0.20%) |
| invx1_m3_100 | fall | 41.22 / 41.06 (+0.38%) | 73.17 / 73.07 (+0.13%) | 143.92 / 144.13 (-0.14%) |
| invx1_m3_100 | rise | 53.73 / 53.49 (+0.45%) | 85.78 / 85.72 (+0.08%) | 177.92 / 177.60 (+0.18%) |
| invx1_m2_10 | fall | 12.81 / 12.64 (+1.37%) | 13.50 / 13.34 (+1.22%) | 19.14 / 19.90 (-3.80%) |
| invx1_m2_10 | rise | 14.73 / 14.48 (+1.71%) | 15.42 / 15.18 (+1.55%) | 25.24 / 26.40 (-4.38%) |

The far-end slew of invx1_m3_100, which a waveform from the effective capacitance alone missed by 38% (DR1), comes within 0.18%. Both effective capacitances settled on every item.

### The nets bench

`signoff` runs the bench `nets` (`tclsh bin/lipole bench nets`) once for each corner. The bench does not integrate again. It reads lipole's figures of the corner's sample from `build/dcalc`, which `lipole delays` of `make check` writes, builds the ladder deck of every item on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and compares. Each ladder takes lipole's figures of its item as the hint for its length. The sample is fixed in `lipole::dcalcflow::sample`, with fewer nets at ss and ff (DR13), and every net at every slew is taken on both edges:

| corner | input slews (ps) | nets |
| --- | --- | --- |
| tt | 10, 80 | invx1_m2_10, invx1_m3_100, bufx8_m2_150, invx1_fanout4_m2, nand2_m3_25, nand2_trunk3_m3, aoi22_m2_50, aoi22_fanout4_m3, xor2_m4_40, xor2_spread3_m2, bufx8_trunk4_m4, bufx8_m5_300, bufx8_spread4_m4m3, bufx8_m3_400, invx1_m2_200 |
| ss | 20 | bufx8_m2_150, invx1_m3_100, nand2_trunk3_m3, xor2_spread3_m2, bufx8_spread4_m4m3 |
| ff | 20 | bufx8_m2_150, nand2_m2m4_120, aoi22_trunk2_m2m3, xor2_m3_15, bufx8_spread4_m4m3 |

bufx8_m3_400 (BUFx8_ASAP7_75t_SL into 400 um of M3 and one INVx1_ASAP7_75t_R input) and invx1_m2_200 (INVx1_ASAP7_75t_R into 200 um of M2 and one INVx1_ASAP7_75t_R input) are lines whose pi model missed its driving point, and bufx8_spread4_m4m3 missed its near sink's far-end delay while the pi gave its driving point. A net joins the sample at a corner once it holds there in the whole run, and every net that still misses at a corner stands in `signoff/pending` (see What the delay calculation does not do).

The bench prints these lines:

| line | value |
| --- | --- |
| `dp_share`, `dp_slew_share`, `far_delay_share`, `far_slew_share` | the worst share of the driving-point delays and slews, of the far-end delays at every sink and of the far-end slews at every sink |
| `dp_worst_pct`, `dp_slew_worst_pct`, `far_delay_worst_pct`, `far_slew_worst_pct` | the worst absolute error of each kind, in % of ngspice |
| `dp_median_pct`, `dp_slew_median_pct`, `far_delay_median_pct`, `far_slew_median_pct` | the median absolute error of each kind |
| `pi_dp_share_bufx8_m2_150` | the worst share of the pi model's driving-point delay on bufx8_m2_150 |
| `items` | the number of items |

Each spec row holds its figure at 1 or less, at tt, ss and ff:

| spec row | figure |
| --- | --- |
| `nets_driving_point` | `nets.dp_share` |
| `nets_far_delay` | `nets.far_delay_share` |
| `nets_far_slew` | `nets.far_slew_share` |
| `nets_pi_driving_point_bufx8_m2_150` | `nets.pi_dp_share_bufx8_m2_150` |

The driving point's slew has no spec row yet, because it misses its allowance on the sample at every corner (`lipole-dcalc-driving-point-slew`). The bench stops with the file's name when a result of the sample is missing, so you must run `lipole delays` at the corner first. Note that under `signoff` the bench's ladder runs go one at a time, and its run folder shows one worker.

### The pi-swap fault

The fault `pi_swap` (`tests/faults/pi_swap.patch`) swaps C1 and C2 where `lipole::reduce::pi` makes the pi model, so the driver sees C2 at its pin and C1 behind R (DR10). `signoff` builds the patched copy with `tclsh bin/lipole delays -corners tt -nets bufx8_m2_150`, and it must fail the spec row `nets_pi_driving_point_bufx8_m2_150`. The driving point and the far end of the driver and the whole tree take no pi, so the fault moves only the pi's driving point and the effective capacitances. `tclsh bin/lipole delays -corners tt -nets bufx8_m2_150 -reference` on a copy patched in this way, with the code of the run that made `reports/dcalc.md`, gave these errors of the pi's driving-point delay on bufx8_m2_150 at tt, beside those of that run:

| edge | input slew (ps) | swapped | clean |
| --- | --- | --- | --- |
| fall | 10 | +43.1% (share 3.88) | +0.86% |
| fall | 80 | +23.7% (share 3.79) | +0.39% |
| rise | 10 | +50.4% (share 4.29) | +1.24% |
| rise | 80 | +28.0% (share 3.89) | -0.91% |

The driving point and the far end of the coupled run were the same to the hundredth of a percent in both.

### Running the delay stage

`make` runs `tclsh bin/lipole delays -every -reference` and then `tclsh bin/lipole dcalc-report`, and `make delays` and `make dcalc-report` run them alone. `make check` removes `build/dcalc` and runs `tclsh bin/lipole delays`, which times the sign-off's sample without ladder runs. The stage needs the driver models, the tables of `lipole liberty`, `FLOW_HOME` and `PDK_ROOT`. At each corner that `-corners` names (tt, ss and ff by default), it works in these steps:

1. It builds each net's SPEF and reads it back. Without `-every` these are the nets of the sample. `-every` takes every net of `tests/cases/nets` at 10 and 80 ps, and at ss and ff also at 20 ps, and leaves out, with a log line, each net whose driver is not delivered at the corner. `-nets` replaces either set with the nets it names.
2. It measures the receivers of every cell of those nets at the template's slews.
3. It writes one job for each net and runs `lipole delay-net` on the worker pool. The driver switches its first input, with the other inputs at the side state of that pin's first arc, and every item is taken on both edges. On one net of each corner of the sample (invx1_m3_100 at tt, bufx8_m2_150 at ss and nand2_m2m4_120 at ff), and on every net with `-every`, the coupled run is taken once more at half the settled scale, and the stage fails if a time moves by more than 0.05 ps. The same nets, and with `-reference` every net, also take the driver's own error.
4. With `-reference`, it runs the ladder of every item on the kit netlists, with lipole's figures as the hint, and the fixed-load and lumped runs of the driver's own error, and adds the figures to the results. Without `-reference`, it runs the last two for the nets of step 3 alone and logs their errors.

| file | contents |
| --- | --- |
| `build/spef/CORNER/NAME.spef` | the net's SPEF |
| `build/dcalc/CORNER/receivers.tcl` | the side inputs (`sides`) and the capacitances (`receivers`, each cell, pin and edge with `{slew low high}` in s and F) of the corner's cells |
| `build/dcalc/CORNER/NAME.job` | the job of one net, with its tree, the driver's arc, the side inputs, the arc's electrical results and tables, the receivers' tables and the items |
| `build/dcalc/CORNER/NAME.tcl` | a Tcl dict of the net, its tree, the driver's arc, side inputs and thresholds, and one entry for each item |
| `reports/dcalc.md` | the report, from every corner's results |

The entry of an item holds these keys, with times in ps, capacitances in fF and resistances in kohm:

| key | contents |
| --- | --- |
| `key` | `{edge slew}` |
| `dp` | the driving point's `{delay slew}`, from the driver and the whole tree together |
| `sinks` | each sink's `{delay slew}` |
| `pi` | `{C1 R C2 extra}`, with every pin at its low capacitance, and the sum of the pins' increases |
| `pi_dp` | the pi model's driving point, `{delay slew}` |
| `moments`, `elmore` | the moments and each sink's Elmore delay, with every pin at its low capacitance |
| `caps` | each sink's `{low high}` |
| `passes` | the coupled runs over the receivers' capacitances |
| `scale`, `move` | the step rule's settled scale and the larger of its last two moves |
| `check_move` | the move of one more halving, where the stage checked it |
| `effective` | `{first second}`, each `{value passes converged}` |
| `nldm` | the delay of lipole's table at the first value and its slew at the second |
| `own` | where the stage takes the driver's own error, the fixed `loads`, `lumped_fF`, and lipole's `dp`, `sinks` and `lumped_dp` |
| `tree_seconds`, `seconds` | the time of every coupled run of the item, and of the whole item, in s |
| `reference` | with `-reference`, the ladder's `dp`, `sinks` and `seconds` |
| `own_reference` | the ngspice runs of the driver's own error, `fixed` and `lumped`, each with `dp` |

Note that `lipole delays` deletes a net's old result before it integrates, and without `-reference` it writes no ladder figures, so `lipole dcalc-report` stops after `make check` until `lipole delays -every -reference` has run again. The stage adds the cells of the nets it runs to `receivers.tcl` and keeps the cells that the file already holds. With `-every -reference` it then holds every net's items over their allowance against the rows `lipole-dcalc-miss:NET/CORNER` of `signoff/pending`, and fails when a miss has no row or a row of a corner that ran no longer misses. The stage logs the nets it integrates and the decks it runs at each corner, with the workers and the times.

`reports/dcalc.md` gives the worst and median errors and the worst shares of each corner with the time of lipole's coupled runs against ngspice's as a ratio, the far-end aims, the driver's own error, the far end of invx1_m2_5, and a row for every net, edge, slew and sink with the pi model's and the driver's own errors, the effective capacitances, the table delay at the first of them, and both times. `lipole dcalc-report` stops on a result that `-every` did not make or that holds no ladder or own-error runs.

### The dcalc command and the Tcl procedures

`tclsh bin/lipole dcalc SPEF MODEL` times the net of a SPEF file from a driver model file, and prints the result:

```
tclsh bin/lipole dcalc build/spef/tt/bufx8_m2_150.spef build/models/tt/BUFx8_ASAP7_75t_SL.tcl -slew 20
```

| option | default | effect |
| --- | --- | --- |
| `-net NAME` | none | the net that the SPEF must hold |
| `-slew PS` | 20 | the input's Liberty slew, in ps |
| `-edge EDGE` | `both` | `fall`, `rise` or `both`, the edge of the driver's output |
| `-arc ID` | the arc of the driver's first input at its side state | the model's arc |
| `-receivers FILE` | `build/dcalc/CORNER/receivers.tcl` of the model's corner | the receivers' side inputs and capacitances |

The first line names the net, the corner, the driver, its arc and the input slew. For each edge the command then prints the pi model with the extra capacitance that the far node takes past the receivers' input threshold, the driving-point delay and slew of the driver and the whole tree, the pi model's driving point, both effective capacitances (a value that did not settle is marked as a miss), and one line with the delay and slew of each sink:

```
net NAME at CORNER: driver CELL ARC, input slew S ps
EDGE: pi C1 ... fF, R ... kohm, C2 ... fF, and ... fF more on C2 past the receivers' input threshold
EDGE: driving point delay ... ps, slew ... ps
EDGE: pi model's driving point delay ... ps, slew ... ps
EDGE: effective capacitance ... fF to the middle threshold, ... fF to the slew's second
EDGE: sink INSTANCE/PIN delay ... ps, slew ... ps
```

The command fails with the file and the net on a net that the SPEF does not hold, a driver cell that lipole does not know or that is not the model's cell, a SPEF that does not parse (a receiver pin that no resistor reaches among them, named with its line) and a missing or garbled receivers file, and with the sink on a sink without a receiver capacitance. It runs the arc's output-capacitance deck, and for a two-stage arc its gate-net capacitance deck, through the run cache, so it needs `PDK_ROOT` and `FLOW_HOME`. The same text comes from `lipole::dcalc` in `tclsh` or at the `sta` prompt, after `lappend auto_path lib` and `package require lipole` in the project's root.

These procedures run in `tclsh` and in `sta`:

| command | returns |
| --- | --- |
| `lipole::dcalc SPEF MODEL ?-net NAME? ?-slew PS? ?-edge EDGE? ?-arc ID? ?-receivers FILE?` | the command's text |
| `lipole::dcalc::ladder NETWORK` | the tree of a network that `lipole::nets::read_spef` gives, ordered from the driver pin out |
| `lipole::dcalc::evaluate CONTEXT ID EDGE INPUT NETWORK LADDER TABLES` | one item, a dict with `dp`, `sinks`, `pi`, `pi_dp`, `moments`, `elmore`, `caps`, `passes`, `scale`, `move`, `seconds`, `input_mid`, `marks`, `switch` and the settled coupled run as `run` |
| `lipole::dcalc::coupled CONTEXT ID EDGE INPUT LADDER CAPS MARKS SWITCH SCALE` | one coupled run of the driver and the whole tree: `input_mid`, the driver pin's times at MARKS as `pin`, each sink's as `sinks`, `steps` and the pin's waveform as `wave` (`{t v}` in ps and V) |
| `lipole::dcalc::settle RUN ?FIRST?` | `{result scale move}`, the coupled run that the command prefix RUN gives at the settled scale, that scale and the larger of its last two moves (ps); FIRST is a run at scale 1 already taken, which is not taken again |
| `lipole::dcalc::drive CONTEXT ID EDGE INPUT PI ?LEVELS?` | the driving point into PI `{C1 R C2 ?extra?}` (F, ohm, F, F), a dict of `input_mid` (s), `wave` (`{t v}` in s and V), `delay` and `slew` (ps), integrated until the pin has also passed the shares LEVELS of its swing |
| `lipole::dcalc::far_end LADDER CAPS SOURCE LONGEST FROM TO SWITCH MARKS ?RECORD?` | each sink's times (ps) at MARKS with the pin's waveform SOURCE as an ideal source at the root, at one longest step, and with RECORD 1 also each pin's waveform |
| `lipole::dcalc::effective CONTEXT ID EDGE INPUT PI` | `{first second}` for PI `{C1 R C2 extra}` (fF, kohm, fF, fF), each `{value_fF passes converged}` |
| `lipole::dcalc::ceff PI DRIVE LEVEL ?START?` | `{value passes converged}` in F, against a driver that DRIVE gives |
| `lipole::reference::receivers TARGET CELLS SIDES SLEWS THRESHOLDS` | each cell, pin and edge with `{slew low high}` for each slew, in s and F |
| `lipole::deck::receiver TARGET TOPOLOGY SIDES SLEWS THRESHOLDS` | the receiver deck of one cell, for `lipole::run::batch` |
| `lipole::deck::ladder TARGET NETWORK SIDES ARC EDGE SLEW THRESHOLDS ?HINT? ?LOADS?` | the ladder deck of one item, for `lipole::run::batch` |
| `lipole::reference::ladders TARGET ITEMS` | runs ladder decks and gives each one's `name`, `dp`, `sinks` (delays and slews in s) and `seconds` |
| `lipole::reference::lumped_network NETWORK FF` | a network named after NETWORK with `-lumped` added, whose driver drives FF fF at its own node alone |

CONTEXT is the timing context of the Liberty stage, which `lipole::dcalc` builds with `lipole::libflow::context` from `lipole::dcalcflow::arc_state`, and ID is the model's arc. INPUT is `{slew_ps S}` or `{wave {{t v} ...}}` in s and V at the input pin. TABLES gives each sink's `{slew_ps low_fF high_fF}` rows of the arriving edge, and CAPS each sink's `{low high}` in fF. MARKS are the ascending marks and SWITCH the input threshold, both as shares of the swing, and SCALE scales the step rule's limits. SOURCE is a driving point's waveform as `{t v}` in ps and V, FROM and TO are its rails in V, and LONGEST is in ps. DRIVE is a command prefix that, given a lumped load in F, returns the driver's waveform into it, and LEVEL is in V. TARGET is `lipole::deck::kit_target CORNER`, or `lipole::deck::signoff_target` for signoff's netlist, SIDES gives each cell's pins with the levels of their other inputs (`lipole::netflow::sides`), ARC is the driver's arc as `lipole::libflow::arc_of` gives it, and SLEW and HINT are in s. THRESHOLDS is the `thresholds` dict of `lipole::liberty::header CELL CORNER`, and for `lipole::reference::receivers` a dict of each cell's own. LOADS gives every receiver instance its fixed capacitance in F. ITEMS is a list of dicts of `network`, `sides`, `arc`, `edge`, `slew` and `thresholds`, and optionally `hint` and `loads`.

### What the delay calculation does not do

A receiver pin is two capacitances, and no capacitance gives the far-end slew of a short net or the late Miller charge that a receiver's input stage takes (DR27). The far-end figures hold for receivers whose outputs carry 0.72 fF; the receivers' own output load is not modelled. The receiver NAND2x2_ASAP7_75t_L A takes more charge past its 50% point in the ladder than its capacitance from a ramp gives: in a probe at ss, falling at 20 ps (not a committed test), 2.16 fF in the ladder against 1.93 fF from a ramp of the same 50% to 90% time. In the run that made `reports/dcalc.md`, these nets miss outside the sample, each at a receiver:

| net | corner | items over the allowance | worst item |
| --- | --- | --- | --- |
| invx1_m2_5 | tt | 1 | far-end slew at r1 (NAND2x2_ASAP7_75t_L A), falling at 10 ps, -11.9% (share 1.436) |
| invx1_m2_5 | ss | 3 | far-end slew at r1, falling at 20 ps, -11.1% (share 1.927) |
| invx1_m2_10 | ss | 1 | far-end slew at r1 (INVx1_ASAP7_75t_R A), rising at 20 ps, -5.0% (share 1.002) |
| nand2_fanout1_m3 | ss | 2 | far-end slew at r1 (XOR2xp5_ASAP7_75t_R A), falling at 20 ps, -5.1% (share 1.014) |
| nand2_fanout2_m3 | tt | 1 | far-end slew at r2 (BUFx8_ASAP7_75t_SL A), falling at 10 ps, -5.2% (share 1.045) |
| nand2_fanout2_m3 | ss | 2 | far-end slew at r2, falling at 10 ps, -5.5% (share 1.093) |
| bufx8_trunk4_m4 | ff | 3 | far-end delay at r2 (NAND2x2_ASAP7_75t_L A), rising at 10 ps, -5.8% (share 1.158), where the other three sinks are within -2.7% |

nand2_fanout2_m3 is NAND2x2_ASAP7_75t_L into 30 um of M3 that splits into 25 um to an INVx1_ASAP7_75t_R input and 40 um to a BUFx8_ASAP7_75t_SL input. On invx1_m2_5 the far end's own part of the delay error (the far-end error less the driving point's) reaches -2.21% at tt and -1.45% at ss (rising, 10 ps), where its budget is 0.5%.

The driver's own error meets its 1% target on 60 of 128 items at tt, 104 of 192 at ss and 23 of 144 at ff (see Results). The far end aims at 4% on delay and 6% on slew, and it reaches 4.00% and 11.84% at tt, 3.65% and 11.10% at ss and 5.79% and 11.31% at ff. The integration of the driver and the whole tree also aims at a hundredth of the time of the net's ngspice run, and it took 0.15 to 8.2 times that time (median 1.50 at tt, 1.02 at ss and 1.09 at ff) over every run of an item. The Liberty's two-stage tables still replay the internal net (see Two-stage drivers), and the first stage's integrated internal net is not yet checked against the gate-ramp decks. Each of these misses stands in `signoff/pending` (see Sign-off and the pending list). OpenSTA's calculators are not yet run beside lipole's (`lipole-peers`).

## Sign-off and the pending list

The sign-off is the machine's `signoff` command, configured in `signoff/lipole.toml`. That file includes the locked `signoff/lipole.limits.toml` (kind `models`, kit `asap7` and the three corners), gives each corner's `lib` and lists the six cells. The logic, liberty, arcs and reference checks of `signoff` judge the Liberty (see Timing model and Liberty). The file also defines the bench `driver` (`tclsh bin/lipole bench driver`), which signoff runs once for each corner. The bench builds the supply and near-threshold decks of every network on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the netlist that signoff simulates, and proves the composed networks of `build/fit` on them. The device families are not run again on that netlist. The bench prints these lines for all six cells, whatever `signoff/pending` says:

| line | value |
| --- | --- |
| `worst_pct_CELL` | the cell's figure at the corner |
| `near_threshold_pct_CELL` | the cell's worst near-threshold error |
| `delivered_worst_pct` | the worst figure over the delivered models of the corner |

A spec row must hold at every corner, so a cell has a row of its own only when it meets the bound at all three. Each row holds its figure within 5% of Idsat:

| spec row | figure |
| --- | --- |
| `driver_NAND2x2_ASAP7_75t_L` | `driver.worst_pct_NAND2x2_ASAP7_75t_L` |
| `driver_AOI22x1_ASAP7_75t_SL` | `driver.worst_pct_AOI22x1_ASAP7_75t_SL` |
| `driver_XOR2xp5_ASAP7_75t_R` | `driver.worst_pct_XOR2xp5_ASAP7_75t_R` |
| `driver_FAx1_ASAP7_75t_L` | `driver.worst_pct_FAx1_ASAP7_75t_L` |
| `driver_BUFx8_ASAP7_75t_SL` | `driver.worst_pct_BUFx8_ASAP7_75t_SL` |
| `driver_delivered` | `driver.delivered_worst_pct` |

The file also defines the bench `nets` (`tclsh bin/lipole bench nets`), which judges lipole's delays on the sign-off's sample of nets against ladder runs of signoff's netlist. Its lines and its four spec rows, `nets_driving_point`, `nets_far_delay`, `nets_far_slew` and `nets_pi_driving_point_bufx8_m2_150`, are given in The nets bench. The bench `tables` (`tclsh bin/lipole bench tables`) and its spec rows `tables_delay` and `tables_slew` are given in Every table point against ngspice.

INVx1_ASAP7_75t_R misses at ff and stands in `signoff/pending` as `lipole-driver:INVx1_ASAP7_75t_R/ff` with its error, and as `lipole:liberty:INVx1_ASAP7_75t_R/ff/present`, signoff's own key for a cell left out of a corner's library. The arcs left out of the Liberty stand there as `lipole-arc:CELL/CORNER/ARC`, each with its measured error, and the misses of the unequal-load check as `lipole-unequal:...`. signoff does not see the `lipole-arc` rows, since the arc is no longer in the library. `lipole tables` (part of `make`, not of `make check`) fails when an arc whose tables miss lacks its row or such a row no longer misses. `lipole check-pending` fails when a miss lacks its row or a row no longer misses. The delay calculation's misses stand there too. Each net outside a corner's sample that misses its allowance at that corner has a row `lipole-dcalc-miss:NET/CORNER` with its number of items over the allowance and its worst item. `lipole delays -every -reference` fails when such a miss has no row or such a row no longer misses. `lipole-dcalc-aim`, `lipole-dcalc-speed`, `lipole-budget-driving-point` and `lipole-budget-far-end` give the far end's aims, the speed aim and the error budget's targets for the driving point and the far-end step, each with its figures, and nothing checks that these four still miss. The other rows of `signoff/pending` name the parts that are not built yet and the unit tests that fail for a known reason (`lipole-test:NAME`), and `lipole-scaling` notes that the run cache does not carry over to a machine whose kit lies at another path (DR25). The row `lipole-gate-family` gives the worst budget figure of each kind of arc over the three corners.

The fault `flip_theta` (`tests/faults/flip_theta.patch`) flips the sign of theta in every device dipole in `lipole::driver::write`, where the model file is written, after the protocol and the refinement, so the fits themselves are unchanged. `signoff` applies it to a copy of the project, rebuilds the fit at tt with `tclsh bin/lipole drivers -corners tt`, and must see the spec row `driver_NAND2x2_ASAP7_75t_L` fail. Note that the flip leaves a dipole whose theta is held at 0 unchanged. Every AOI22x1_ASAP7_75t_SL device at tt holds theta at 0, so that cell stays at 2.60% under the fault and its row cannot catch it. The stacked pull-down devices of NAND2x2_ASAP7_75t_L hold theta at 0 as well, but its single-device pull-ups do not. In a probe of the flipped models at tt, NAND2x2_ASAP7_75t_L went to 59.41%, XOR2xp5_ASAP7_75t_R to 111.77%, FAx1_ASAP7_75t_L to 40.11% and INVx1_ASAP7_75t_R to 101.42%.

The fault `pi_swap` swaps the pi model's two capacitances and is described in The pi-swap fault.

A `signoff run signoff/lipole.toml` at commit 0a22c88, with the delivered models of that commit, ended with SIGNOFF PASS, with 6 of 6 spec rows met and 1 of 1 fault caught. Its bench figures are not quoted here. That pass covered the driver models only, before the Liberty was built. The figures of the Liberty's sign-off are in `reports/timing.md`, which names its run.

## Tests

`make test` runs every file in `tests/` with `tcltest`, each in its own build and cache folders. The files that run ngspice need `PDK_ROOT`. `tests/nets.test`, `tests/pins.test`, `tests/netsta.test`, `tests/reference.test` and `tests/dcalcflow.test` also need `FLOW_HOME`, and `tests/pins.test`, `tests/netsta.test` and `tests/dcalcflow.test` run `sta`. A test that `signoff/pending` lists as `lipole-test:NAME` still fails in its own file, but it does not fail the run, and `tests/all.tcl` prints its reason. A listed test that passes or does not run fails the run, so the list stays true. At present the list holds `fit-2.1`, `fit-2.2` and `fit-6.1` (see Protocol).

| file | checks |
| --- | --- |
| `tests/kit.test` | netlist preparation, pin topology and the errors for a missing kit, cell or flavour |
| `tests/logic.test` | rail levels, input vectors and arcs from hand-written tables |
| `tests/truth.test` | the truth tables of the six cells at tt against the hand-written tables in `tests/cases/truth`, a planted wrong level and a missing vector, and the arc lists of FAx1_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R against `tests/cases/arcs` |
| `tests/gate.test` | the stage of every arc of the six cells at tt against the hand list `tests/cases/stages.txt`, the switch-level walk on hand-made cells, the stack marks of the networks of INVx1_ASAP7_75t_R and NAND2x2_ASAP7_75t_L, the stage current of two single dipoles (`lipole::proof::stage`) and its shares of each network's saturated current against hand-made rows and a hand calculation, the budget figure from the start drive, gate-family files, gate levels from 0 V and the exposed netlist |
| `tests/stack.test` | the trees of every arc of NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL and FAx1_ASAP7_75t_L at tt against the hand list `tests/cases/structures.txt` (written from the netlists and the cells' functions) and the four-device element of AOI22x1, the Vdsat_sim table against the bisection off the grid and in its last interval and a drive beyond it, series and parallel composition with linear resistors standing in for the dipoles against hand values, a Newton count of 1 giving an empty result and a 100% miss in the proof, a pair of dipoles at Vd = 0 and with one device off, a device deck on a net that the netlist lacks, and the deck, netlist copy and ngspice run of `B:Y-5` of NAND2x2_ASAP7_75t_L |
| `tests/model.test` | the dipole against hand calculations, the cut-off at n = 0, the smooth overdrive and the beta term against hand calculations and their neutral values, a drive under 1 pV, the regions, points outside the domain, the parameter check, `lipole::driver::current` with and without levels, and the model file with its structure and device parameters |
| `tests/fit.test` | the protocol and the refinement on curves made from a known dipole with n = 1.3 and beta = 0.5, the n step (a known n, too few points below Vt and a pair across the change of drain condition), and the bounds (projection, held parameters and the bounds recorded) |
| `tests/deck.test` | the network threshold deck `decks/threshold.sp` (the current read at the rail pin, the drain held at the lower fit supply below 0.15 V and the row count of each corner), which `lipole drivers` no longer builds, the start deck of both edges, and ngspice runs of both |
| `tests/proof.test` | the worst error, the choice of validation points, and the start drive from transient rows of both edges and of a following stage, with the errors for rows that stop short, start past the swing or are garbled |
| `tests/histogram.test` | bins with values on their edges in both orders, quantiles, error lists, the Markdown table and the SVG figure |
| `tests/flow.test` | the pending rows against the bound and the fit points |
| `tests/jobs.test` | job keys that do not depend on where the project or a job file lies, that change with one byte more in an input file, in a file that a job file names, in a run folder's name or in a source file of the kind (and only for the kinds that run it), an unknown kind and a folder outside the cache, filed results read back, torn, garbled, mislabelled, with garbled sizes, without a header or missing, a job computed once and then found, a garbled result reported with the job's name and computed again, a result left under its temporary name, a failed job that files nothing, a warm rerun of INVx1_ASAP7_75t_R and BUFx8_ASAP7_75t_SL at tt that finds every job, a rerun after INVx1_ASAP7_75t_R's netlist is touched that computes that cell's jobs alone, and the traced source files and file reads of a job of each kind against its list and its arguments |
| `tests/benchtime.test` | a unit's output read good, garbled, short, with a figure that is no number or a negative time, the largest change of figures just under and just past its limit in both orders, figures of unequal count, the unit of the driver and the whole tree run on this tree, a tree without a library, an unknown unit and a missing input |
| `tests/run.test` | output reading, the threshold table, failed runs, the cache key (OSDI binary, include paths, the memo of include hashes by size and time of change, nested includes), the run folder's `.spiceinit` and commands on the worker pool |
| `tests/sta.test` | the same composed driver current in `tclsh` and in OpenSTA |
| `tests/nets.test` | the layer table of the platform's `setRC.tcl`, scratch copies of it with a changed, a garbled, a negative and a zero value, M1 refused with its reason, a layer that the file lacks and a missing file, via stacks up and down, a two-segment tree on `tests/cases/setrc_round.tcl` against hand counts and totals, the failing descriptions of `tests/cases/nets_bad`, the SPEF of two nets written, read back and written again unchanged, its header and connections, the garbled cases `tests/cases/spef_*.spef`, the tied inputs of the Verilog, and every net of the sample built, written and read back |
| `tests/reduce.test` | the moments, pi model and Elmore delay of a two-segment net against hand values within 0.1%, unequal branches in both orders and a tie, a uniform line of 100 sections against the moments of the distributed line within 1%, and the errors for loops, nodes off the tree and resistances that are not positive |
| `tests/pins.test` | the input capacitances of INVx1_ASAP7_75t_R and NAND2x2_ASAP7_75t_L at tt, the inverter's again with 40 ps edges within 10%, garbled pin capacitance rows, the kit Liberty file of a cell, a cell group cut at its closing brace, a trimmed NAND2x2 file that OpenSTA reads without a warning, and the OpenSTA logs of `tests/cases/sta_logs` |
| `tests/timing.test` | the integrator with linear resistors standing in for both dipoles (from `tests/helpers.tcl`) into a capacitor, a step and a 40 ps ramp against the closed form within 0.1% on both edges, the same ramp given as a three-point waveform with the output's crossing times, the waveform's reading and its errors, an edge that needs more steps than the limit, and the fitted INVx1_ASAP7_75t_R against an ngspice transient within 5% |
| `tests/electrical.test` | the outcap, gateramp and gate-net capacitance decks (titles, sources, analyses, loads, levels, exposed nets), their output files made up, garbled, short, missing, not positive or not ascending, and ngspice runs of INVx1_ASAP7_75t_R and BUFx8_ASAP7_75t_SL at tt |
| `tests/liberty.test` | the header of the tt kit file against the thresholds, units and index read by hand, a header without thresholds, a template without index_2, a missing file, the LEF area, functions from truth tables, SDF conditions, the leakage deck and its output, and a written library of two made-up cells read by OpenSTA and Yosys |
| `tests/libflow.test` | bilinear interpolation on a table whose entries all differ, off the grid in both axes and in the last interval, points just outside the index, the slowest side state in both orders, the refinement limit just inside and past both of its bounds, the internal net's times off the grid in both axes, in the last interval and on an axis of one value, the waveform carried on to the rails, the grouping of arcs by pin, the timing groups with a listed arc, a missing and a garbled tables file, and one round of refinement on two made-up planes whose slowest bends, against a hand count |
| `tests/cascade.test` | the unequal-load bound just inside and past both limits, the pending rows of its misses, the gate output's arc, the cascade deck's loads and ties, and its output made up, short, garbled, missing and negative |
| `tests/netsta.test` | every net built and read by OpenSTA at tt, failing on any error or warning line and on a sink without a wire delay, invx1_m2_10 read at ss and ff, and the moments taken from the SPEF that OpenSTA read |
| `tests/dcalc.test` | the far end of a given source (`lipole::dcalc::far_end`) against the closed form of one RC segment on both edges and of a step into a pin that switches capacitance, a pin of two capacitances between the pins of either one and a near pin's switch slowing a far one, a source that never brings the far end to its last mark and receivers without or with a garbled capacitance, the pi model and Elmore delay of a two-segment net and its effective capacitance against hand calculations, a pure capacitor, a load that does not settle in 30 passes and one that settles on the 30th, the far node's extra capacitance on both edges, a driver that never reaches the level, the driving point with the stand-in resistors into a pi against a fine Runge-Kutta run (also with extra capacitance past the threshold on both edges), a pi of 1 ohm against a lumped load, an input waveform against the same ramp given by its slew, a pi whose resistance is not positive, table and receiver interpolation inside and outside the index, the share, worst and median, the far end's kept pivots, and the driver and the whole tree together: a ramp behind a resistor into a two-segment tree against the circuit's closed form, a tree of one capacitor against the timing stage's lumped load within 0.01 ps on both edges, the pin's waveform as an ideal source at the root against the coupled sinks within 0.01 ps, the elimination of a four-sink tree against a dense solve of the whole tree, halvings just past and just inside the margin, a run at scale 1 given to the rule and not taken again, a count of halvings that runs out, the largest move at the pin or a sink in either order, receivers without or with a garbled capacitance and a scale that is not positive, a count of steps just short and just enough, and a switch that cannot be placed without a cut |
| `tests/reference.test` | the ladder deck of a hand-written line (name, includes, every resistor and capacitance, tied and loaded cells, step and length, measures of both edges, a receiver that the side inputs leave out, node names that differ in case or punctuation, and signoff's single netlist), the same line with fixed loads and as a lumped load and loads that miss a receiver, are not positive or name another instance, both decks at made-up thresholds that differ on every count and edge (ramp, levels and derate) and thresholds that lack a key or hold a non-number, the receiver deck's instances and charge measures and a cell that the side inputs leave out, the ladder and receiver outputs read good, short, garbled, failed, negative or missing and a log without its run time, ngspice ladder runs of invx1_m2_10 at tt on both edges, a measure that does not resolve, a run too short for its hint run again doubled and one that runs out of rounds, its falling run with a fixed load within 10% of the ladder and into its lumped total faster than the far end, and the receiver capacitances of INVx1_ASAP7_75t_R A at tt at 5 and 80 ps within 5% of the probe's values |
| `tests/dcalcflow.test` | the `lipole dcalc` errors (a net that the SPEF does not hold, an unknown driver cell, a SPEF that does not parse, a SPEF whose tree leaves a receiver pin unconnected, a sink without a receiver capacitance, a missing and a garbled receivers file, a driver that is not the model's, and bad options), the command on invx1_m2_10 at tt on both edges with the pi model's driving point, its sink within 5% or 2 ps of the ladder run, the same text in `sta`, the arc of a pin by its side inputs in either order, the ladder's hint, the sample against the delivered drivers, the misses against `signoff/pending` both ways, a share just past 1 and one at 1, a receivers file that keeps the cells of an earlier run, the driver's own errors of an item and an item without their runs, the fixed-load and lumped ladder items and an unknown kind, and the nets bench without the stage's results |
| `tests/twostage.test` | the first stages of BUFx8_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_R at tt walked from the kit netlists (the devices of each network, written from the netlists), a buffer of two stand-in inverters integrated stage by stage against a Runge-Kutta run of its two coupled nodes on both edges, an input given as pairs that trace a ramp against the ramp within 0.01 ps, a two-stage circuit without its gate net's coupling to the input, a first-stage family missing or garbled failing with its deck's title, and BUFx8_ASAP7_75t_SL fitted at tt and driven by a charging input against its netlist within 5% or 2 ps |

The stage current of the composed networks (`lipole::proof::stage_composed`), the capacitance deck and the second gate deck of a two-stage arc have no unit test of their own. They are exercised only by `lipole drivers`. Likewise the nets report (`lipole::report::nets`) and the results files of `build/nets` are exercised only by `lipole nets`. The delay stage itself (`lipole::dcalcflow::delays` and `net_job`), the delay report and the bench's ladder runs are exercised only by `lipole delays`, `lipole dcalc-report` and `signoff run`. `lipole::dcalc::evaluate`, `effective` and `pin_caps`, which reads each pin's capacitances at the slews of its own edge, have no test of their own and run in `tests/dcalcflow.test` through the command.
