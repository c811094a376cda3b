# lipole

lipole models the output stage of an ASAP7 standard cell as two networks, the pull-up and the pull-down seen from the output pin, each composed in series and parallel from one fitted nonlinear dipole for each device element. The dipole and the protocol that fits its seven parameters come from the doctoral thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), chapter IV. lipole adds a smooth gate overdrive, whose slope factor n carries the subthreshold current, and a gate-drive term beta, and each gives back the thesis's expression at its neutral value. It runs ngspice sweeps of the kit's transistor netlists, fits each device dipole on sweeps that force the device's own drain and source nets at the bottom of the proof range and at the nominal supply, and proves each composed network on its own supply family, which no device fit read. The models are written as Tcl dicts that can be queried in `tclsh` and in OpenSTA's `sta`, with the small-signal capacitance of every internal node of a stack. lipole also reports the stage current of the two composed networks against ngspice while the stage's gate steps from 0 V to the supply, from the lowest drive that the slowest edge of the kit's delay tables reaches, and an error histogram for each flavour. The nets stage is built as well. It builds the RC tree of each net of `tests/cases/nets` from the platform's layer values, writes it as SPEF with a Verilog netlist of its driver and receivers, reads the SPEF back, and gives each net its admittance moments, its pi model and the Elmore delay to every sink, with the receivers' input capacitances from lipole's own ngspice runs. OpenSTA reads every net at tt, ss and ff. The timing stage integrates each arc's two composed networks into a lumped load, with every internal node of a stack as a state of its own, on the kit's delay grid and the points where the table bends too fast for interpolation, and writes an NLDM Liberty for each corner (`build/lib/lipole_CORNER.lib`). The Liberty has no internal power yet. The delay calculation with its far-end waveforms, SDF, the mapping of a design and timed paths of the plan are not built yet. They stand in `signoff/pending`.

## Getting started

```
make
make check
```

`make` runs the main job on the embedded default set and writes `reports/drivers.md` with the histograms `reports/drivers_histogram_{R,L,SL}.svg`. It then builds every net at the three corners and writes `reports/nets.md`, writes the Liberty of each corner, and compares FAx1_ASAP7_75t_L's sum output at unequal loads on its two outputs with ngspice. The default set is six cells (INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL) at the tt, ss and ff corners, and the nets are driven and received by the five of them other than FAx1_ASAP7_75t_L. `make check` runs the unit tests, which also build every net at tt and read it in OpenSTA, rebuilds the driver models, checks `signoff/pending` against them, rebuilds the Liberty of every corner and the unequal-load comparison, runs `signoff run signoff/lipole.toml` and prints `signoff/pending`. `tclsh bin/lipole timing-report` then writes `reports/timing.md` from that sign-off run.

## Tools

| tool | used for |
| --- | --- |
| `tclsh` and `make` | the package, the command line `bin/lipole` and the targets above |
| ngspice | every operating point, DC sweep, AC run and transient, with the kit's BSIM-CMG model loaded through OSDI |
| OpenSTA (`sta`) | reading every net's Verilog and SPEF with the kit Liberty, and loading the package next to a timed design to query a driver model |
| Yosys | reading a written library in `tests/liberty.test`; `signoff` reads the Liberty with it too, and the plan's mapping test will need it (pending row `lipole-mapping`) |
| tcllib | `sha256` for the run cache and `math::linearalgebra` for the fit (`.ci/run` installs it from Debian) |
| `signoff` | the machine's sign-off command, run by `make check` |
| `$PDK_ROOT/asap7` | cell netlists, ngspice device models and the compiled `bsimcmg.osdi` |
| `$FLOW_HOME/platforms/asap7` | the layer RC of `setRC.tcl` and the kit Liberty that OpenSTA reads |

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that open items remain, and that every check that failed stands in `signoff/pending`. `signoff/lipole.toml` gives the Liberty of each corner, which signoff's liberty, logic, arcs and reference checks judge whole against ngspice and the kit's own tables, and it holds the composed networks of NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL within 5% of Idsat at every corner and the worst delivered model of each corner to the same bound. It must catch two planted faults: theta flipped in every device dipole where the model file is written, and the pull-up's dipole used for a falling output in the timing stage. INVx1_ASAP7_75t_R misses the driver bound at ff and is left out of the delivered models and of the Liberty at that corner. FAx1_ASAP7_75t_L is left out of the Liberty at every corner, because OpenSTA cannot look its sum output up at its carry output's own load, and an own check compares that delay with ngspice instead. Arcs whose tables miss 5% or 2 ps are left out of the Liberty. Each of these stands in `signoff/pending` with its measured error, and `reports/timing.md` gives the figures of the run that made it. A pass does not cover the parts that `signoff/pending` lists as not built.

The user guide is `doc/guide.md`, and the project's review of its plan is `doc/design_review.rst`.
