# lipole

lipole models the output stage of an ASAP7 standard cell as two networks, the pull-up and the pull-down seen from the output pin, each composed from one fitted nonlinear dipole for each device element. The dipole and its seven-parameter fitting protocol come from the doctoral thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), chapter IV, with a smooth gate overdrive and a gate-drive term added. Every number comes from lipole's own ngspice runs on the kit's transistor netlists. The models drive an NLDM Liberty and a delay calculator that integrates the fitted driver and each net's whole RC tree together, which ngspice runs of the full nets confirm.

| stage | command | writes | built |
| --- | --- | --- | --- |
| drivers | `lipole drivers`, `lipole report` | driver models `build/models/CORNER/CELL.tcl`, `reports/drivers.md` | yes |
| nets | `lipole nets` | SPEF and Verilog of every net, moments, pi models and Elmore delays, `reports/nets.md` | yes |
| timing | `lipole liberty`, `lipole tables`, `lipole unequal` | `build/lib/lipole_CORNER.lib`, every table point against ngspice, FAx1 at unequal loads | yes, without internal power |
| delay calculation | `lipole delays`, `lipole dcalc`, `lipole dcalc-report` | driving-point and far-end delay and slew of the driver and whole tree together, the pi model's driving point, effective capacitances, the driver's own error, `reports/dcalc.md` | yes |
| OpenSTA peers and mapping | | each OpenSTA calculator beside lipole, a design mapped by Yosys | no (`lipole-peers`, `lipole-mapping`) |
| timed paths | | waveforms stage by stage, SDF | no (`lipole-paths`, `lipole-sdf`) |
| playback | | ngspice subcircuits of the models | no (`lipole-playback`) |
| switching current and holding resistance | | Icom, tcom, tau_com, spectra, holding resistances | no (`lipole-switching-current`, `lipole-holding-resistance`) |

A stage that is not built stands in `signoff/pending` under the row named in the table.

## Getting started

```
make
make check
```

`make` runs the main job on the embedded default set and writes `reports/drivers.md` with the histograms `reports/drivers_histogram_{R,L,SL}.svg`. It then builds every net at the three corners and writes `reports/nets.md`, writes the Liberty of each corner, compares every delay and slew of its tables at every grid point and grid-cell centre with ngspice, compares FAx1_ASAP7_75t_L's sum output at unequal loads on its two outputs with ngspice, and times every net at every corner by lipole's delay calculator and by an ngspice run of the whole net, which `reports/dcalc.md` compares. The default set is six cells (INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL) at the tt, ss and ff corners, and the nets are driven and received by the five of them other than FAx1_ASAP7_75t_L. `make check` runs the unit tests, which also build every net at tt and read it in OpenSTA, rebuilds the driver models, checks `signoff/pending` against them, rebuilds the Liberty of every corner and the unequal-load comparison, times the fixed sample of nets that the sign-off's nets bench judges, runs `signoff run signoff/lipole.toml` and prints `signoff/pending`. `tclsh bin/lipole timing-report` then writes `reports/timing.md` from that sign-off run.

Every ngspice run, fit, composition and integration is filed in the run cache (`build/cache`) under the hash of its inputs and of the code that computes it, so a second `make` runs only what a changed netlist, model card or source file touches. `tclsh bin/lipole bench-time -against TREE` times one unit of each Tcl stage on fixed inputs against another checkout of the project, and `reports/runtime.md` gives the figures.

## Tools

| tool | used for |
| --- | --- |
| `tclsh` and `make` | the package, the command line `bin/lipole` and the targets above |
| ngspice | every operating point, DC sweep, AC run and transient, with the kit's BSIM-CMG model loaded through OSDI |
| OpenSTA (`sta`) | reading every net's Verilog and SPEF with the kit Liberty, and loading the package next to a timed design to query a driver model or time a net with `lipole::dcalc` |
| Yosys | reading a written library in `tests/liberty.test`; `signoff` reads the Liberty with it too, and the plan's mapping test will need it (pending row `lipole-mapping`) |
| tcllib | `sha256` for the run cache and `math::linearalgebra` for the fit (`.ci/run` installs it from Debian) |
| `signoff` | the machine's sign-off command, run by `make check` |
| `$PDK_ROOT/asap7` | cell netlists, ngspice device models and the compiled `bsimcmg.osdi` |
| `$FLOW_HOME/platforms/asap7` | the layer RC of `setRC.tcl` and the kit Liberty that OpenSTA reads |

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that open items remain, and that every check that failed stands in `signoff/pending`. `signoff/lipole.toml` gives the Liberty of each corner, which signoff's liberty, logic, arcs and reference checks judge whole against ngspice and the kit's own tables, and it holds the composed networks of NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL within 5% of Idsat at every corner and the worst delivered model of each corner to the same bound. Its nets bench runs ngspice on the whole ladder of a fixed sample of nets at each corner (15 at tt, 5 at ss and 5 at ff) and holds lipole's driving-point delay and far-end delay and slew at every sink within 5% or 2 ps, whichever is larger, at tt, ss and ff with every receiver output at 0.72 fF, and the driving-point delay of the pi model of BUFx8_ASAP7_75t_SL driving 150 um of M2 to the same bound. Its tables bench runs every delivered delay and slew table on that netlist and holds each figure within 5% or 2 ps at tt, ss and ff, at the grid points of the fastest and slowest slew at the two lightest loads and the heaviest, and at the centres of the grid's corner cells, in `make check`; `make` compares every grid point and grid-cell centre of every arc. It must catch three planted faults: theta flipped in every device dipole where the model file is written, the pull-up's dipole used for a falling output in the timing stage, and the pi model's near and far capacitances swapped on that net. INVx1_ASAP7_75t_R misses the driver bound at ff and is left out of the delivered models and of the Liberty at that corner. FAx1_ASAP7_75t_L is left out of the Liberty at every corner, because OpenSTA cannot look its sum output up at its carry output's own load, and an own check compares that delay with ngspice instead. Arcs whose tables miss 5% or 2 ps at any grid point or grid-cell centre are left out of the Liberty: 4 side-state arcs at tt, 8 at ss and 14 at ff, among them INVx1_ASAP7_75t_R's only arc at tt and ss, both arcs of NAND2x2_ASAP7_75t_L at ss and every arc of AOI22x1_ASAP7_75t_SL at ff, so those cells keep no timing there and the tt and ss libraries hold no inverter. Each of these stands in `signoff/pending` with its measured error, and `reports/timing.md` gives the figures of the run that made it. A pass does not cover the parts that `signoff/pending` lists as not built.

The user guide is `doc/guide.md`, and the project's review of its plan is `doc/design_review.rst`.
