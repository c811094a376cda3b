# lipole

lipole models the output stage of an ASAP7 standard cell as two fitted nonlinear dipoles, the pull-up and the pull-down network seen from the output pin. The dipole and the protocol that fits its seven parameters come from the doctoral thesis *Phenomenological study and modelling of elementary TTL and CMOS logic functions under electromagnetically coupled disturbances* (B. Heddebaut, University of Lille, 1992), chapter IV. lipole adds a smooth gate overdrive, whose slope factor n carries the subthreshold current, and a gate-drive term beta, and each gives back the thesis's expression at its neutral value. It runs ngspice sweeps of the kit's transistor netlists, fits each dipole to them at the bottom of the proof range and at the nominal supply, proves it on supplies and points that the fit never read, and writes it as a Tcl model that can be queried in `tclsh` and in OpenSTA's `sta`. It also reports the current of the two dipoles together against ngspice while the stage's gate steps from 0 V to the supply, from the lowest drive that the slowest edge of the kit's delay tables reaches, and an error histogram for each flavour. A stack is still fitted as one dipole, and its composition from one dipole per device is not built yet. Neither are the timing model, Liberty, nets, delay calculation and timed paths of the plan. They stand in `signoff/pending`.

## Getting started

```
make
make check
```

`make` runs the main job on the embedded default set and writes `reports/drivers.md` with the histograms `reports/drivers_histogram_{R,L,SL}.svg`. The default set is six cells (INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_L and BUFx8_ASAP7_75t_SL) at the tt, ss and ff corners. `make check` runs the unit tests, rebuilds the driver models, checks `signoff/pending` against them, runs `signoff run signoff/lipole.toml` and prints `signoff/pending`.

## Tools

| tool | used for |
| --- | --- |
| `tclsh` and `make` | the package, the command line `bin/lipole` and the targets above |
| ngspice | every operating point and DC sweep, with the kit's BSIM-CMG model loaded through OSDI |
| OpenSTA (`sta`) | loading the package next to a timed design to query a driver model |
| Yosys | not used yet, but needed by the plan's mapping test (pending row `lipole-mapping`) |
| tcllib | `sha256` for the run cache and `math::linearalgebra` for the fit (`.ci/run` installs it from Debian) |
| `signoff` | the machine's sign-off command, run by `make check` |
| `$PDK_ROOT/asap7` | cell netlists, ngspice device models and the compiled `bsimcmg.osdi` |

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that open items remain, and that every check that failed stands in `signoff/pending`. At present `signoff/lipole.toml` judges the driver models only. It holds NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL and BUFx8_ASAP7_75t_SL within 5% of Idsat at every corner, holds the worst delivered model of each corner to the same bound, and must catch a planted fault that flips the sign of theta where the model file is written. The other three cells miss at one corner each and stand in `signoff/pending` with the errors of the run that made `reports/drivers.md`: XOR2xp5_ASAP7_75t_R at ss (6.44%), FAx1_ASAP7_75t_L at ss (5.02%) and INVx1_ASAP7_75t_R at ff (5.06%). A pass does not cover the parts that `signoff/pending` lists as not built.

The user guide is `doc/guide.md`, and the project's review of its plan is `doc/design_review.rst`.
