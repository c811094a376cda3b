Design review
=============

The plan was reviewed before any design work, and each finding came with a failing case. The first table gives, for each finding, the case in short, its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A part that is not built yet is named by its row in ``signoff/pending``. The figures of the failing cases are those of the review, unless a row says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A driving-point waveform taken from the effective capacitance misses the far-end bound even behind a perfect driver (INVx1_ASAP7_75t_R at tt into 100 um of M3, far-end slew 38% low), because one capacitor has no shielded tail.
     - high
     - The fitted driver is integrated into the pi model, and that waveform drives the whole tree. The effective capacitance is still computed and reported beside OpenSTA's.
     - Not built (``lipole-dcalc``).
   * - DR2
     - Leaving a missed cell or arc out inside a run hides the planted faults. With theta flipped, INVx1's fit would not be written and the bench would crash, which signoff does not count as a catch.
     - high
     - Measurement is never filtered. The bench prints every cell's figure whatever ``signoff/pending`` says, a point outside the model's domain counts as a 100% miss instead of stopping the run, and delivery reads only ``signoff/pending``.
     - ``tests/model.test`` (a point outside the domain counts as 100%), ``tests/flow.test`` (pending rows against the bound), and ``signoff run signoff/lipole.toml`` at commit 726852a. In that run the driver bench printed the figures of all six cells at every corner, including the four cells that ``signoff/pending`` leaves out at one corner or more. The fault ``tests/faults/flip_theta.patch`` was caught on a value (spec row ``driver_AOI22x1_ASAP7_75t_SL`` at 702.29% of Idsat at tt), and the run ended with SIGNOFF PASS, with that row at 2.32 to 2.53%, ``driver_FAx1_ASAP7_75t_L`` at 2.64 to 4.62% and ``driver_delivered`` at 4.28 to 4.90%.
   * - DR3
     - Yosys cannot place every cell of a library in a mapped design, because ABC skips multi-output cells and inserts no buffers.
     - medium
     - The mapping test asks for a clean read and a netlist made only of the library's cells. FAx1 enters through ``extract_fa`` and a techmap.
     - Not built (``lipole-mapping``).
   * - DR4
     - The proof never saw the gate drives that the timing tables use. On a slow edge INVx1's output swings while its gate is between 0.36 and 0.44 V, and the plan validated only from 0.55 V.
     - high
     - The proof range starts at the nominal supply less 0.25 V, a near-threshold family is reported without a bound, and a gate family at the nominal supply checks the stage current of both dipoles.
     - ``tests/proof.test`` (the lowest validation supply at tt is judged), ``tests/gate.test`` (the budget range at tt begins at 0.45 V), and ``reports/drivers.md`` from ``tclsh bin/lipole drivers; tclsh bin/lipole report`` at commit 1c3d54e. Its near-threshold columns give the supply family below the proof range, and the bench prints the worst of them for every cell. Its Gate family section gives the stage current at every gate level, for INVx1_ASAP7_75t_R ``A->Y`` at tt 2.64% at 0.45 V, 14.67% at 0.40 V and 67.59% at 0.35 V. Only that arc and the two XOR2xp5_ASAP7_75t_R arcs on net 5 meet the 2% target in the budget range, and only at ff. The gate family is reported without a bound (``lipole-gate-family``).
   * - DR5
     - FAx1's sum output SN is gated by its carry output CON, so its delay depends on CON's load (A to SN at tt took 37 ps unloaded and 118 ps with 11.5 fF on CON).
     - high
     - Arcs gated by another output are integrated together with that output at its actual load.
     - The stage of each arc, from a switch-level walk over the internal net levels of the logic run. The walk classes the six SN arcs of FAx1_ASAP7_75t_L on which the other two inputs differ as two-stage on CON, and ``tests/gate.test`` checks every arc of the six cells at tt against the hand list ``tests/cases/stages.txt``. In ``reports/drivers.md`` at commit 1c3d54e, the gate family forces CON for those arcs, and their budget figures are 19.50 to 19.84% at 0.45 V (tt), 24.04 to 24.31% at 0.40 V (ss) and 11.63 to 11.93% at 0.55 V (ff). Integration at CON's actual load is not built (``lipole-liberty``).
   * - DR6
     - The dipole had no cut-off region. Below Vt the resistive expression changes sign (-93 uA for a turning-off NMOS at Vg = 0 and Vd = 0.2 V), which roughly doubles the drive at the end of every edge.
     - medium
     - Id = 0 and Rd infinite for abs(Vg) <= abs(Vt), in every evaluator.
     - ``tests/model.test`` (cut-off guard in the Tcl evaluator). The playback evaluator is not built (``lipole-playback``).
   * - DR7
     - The cache key left out the compiled device model, and decks with absolute include paths missed the cache in every copy of the project.
     - medium
     - The key hashes the deck with include paths replaced by content hashes, the ``.spiceinit`` text, the OSDI binary and the ngspice version line.
     - ``tests/run.test`` (a changed OSDI file, the same include from two folders)
   * - DR8
     - Without ``set num_threads=1`` ngspice runs two threads for every run, and two runs at once on two cores did not finish in 120 s.
     - high
     - Every run folder's ``.spiceinit`` holds ``set num_threads=1``.
     - ``tests/run.test`` (the run folder's ``.spiceinit``)
   * - DR9
     - A fit that only just meets 5% of Idsat uses the whole timing budget (a current shift of 5% of Idsat moved delay by 5.5% and slew by 8 to 10%).
     - high
     - An error budget gives each step a target, 2% of Idsat for the fit.
     - ``reports/drivers.md`` gives the dipole's error at each supply and the stage current at each gate level, to be read against their 2% targets. The fit of a stack's switching transistor on the gate family is not built (``lipole-gate-family``), and neither are the timing steps (``lipole-liberty``, ``lipole-dcalc``).
   * - DR10
     - The pi-swap fault is not caught on the far-end row of a wire-dominated net (BUFx8 on 200 um of M2, -4.3% clean and +4.2% swapped, both inside the bound).
     - high
     - Each net gets a driving-point delay row, and the fault is planted on BUFx8 with 150 um of M2, where that row moves by 49%.
     - Not built (``lipole-fault:pi_swap``, ``lipole-nets``).
   * - DR11
     - The 2 ps floor of a stage does not add up to the 10% path bound. On a 16.4 ps stage the 2 ps floor is 12%, and two stages that pass can fail the path.
     - medium
     - Paths in CI hold a net of real length in every stage and report each stage's delay. The bound is not changed.
     - Not built (``lipole-paths``).

Cases of the second review
--------------------------

A second review read the plan and raised four more cases. The reviewer simulated none of them. R3 and R4 were then held on probe runs of the kit netlist at tt with ngspice, which are not committed tests, and the gate family of ``reports/drivers.md`` now reports on both.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Status
   * - R1
     - FAx1's sum delay is taken at the wrong carry load when its Liberty tables are made at equal loads on both outputs.
     - Not built yet. The rule stands in ``lipole-liberty``. The SN arcs get a CON-load axis (``related_out_total_output_net_capacitance``) and are checked at unequal loads in OpenSTA and in ngspice, or they stay out with their own pending row.
   * - R2
     - The far-end and path rows would be gated at tt only.
     - Not built yet. The rule stands in ``lipole-nets`` and ``lipole-paths``. Those rows hold at tt, ss and ff inside ``signoff run``, with fewer nets at ss and ff if time is short, but never none.
   * - R3
     - The dipole of a stack seen by the gate family differs from the one that the supply family proves, because a transition drives only the switching transistor of the stack.
     - Held on a probe run, and shown by the gate family. The NAND2x2_ASAP7_75t_L pull-down at tt, with the output at 0.56 V, A at 0.55 V and B and the supply at 0.70 V, carries 246 uA, against 173 uA at the saturated point of the 0.55 V supply curve (both gates at 0.55 V), so one dipole cannot match both. In the tt table of the gate family at commit 1c3d54e, the arcs of NAND2x2_ASAP7_75t_L miss by 19.36% (``B->Y/A``) and 42.10% (``A->Y/B``) at 0.45 V, and those of AOI22x1_ASAP7_75t_SL by 14.81 to 14.85% (B2 and A2) and 38.09 to 38.10% (B1 and A1), while all of them are within 1.78% at the supply. Fitting the switching transistor on the gate family is not built. The rule stands in ``lipole-gate-family``. Such arcs run the gate family at both fit supplies and at the validation supplies, are fitted on the first two, and are held on the unseen points of the rest.
   * - R4
     - The stage-current target of the error budget starts at 0.45 V (tt), above the gate voltages that slow input edges reach while the output switches.
     - Still open and listed. On a probe run of INVx1_ASAP7_75t_R at tt with 320 ps of input slew (a 400 ps linear ramp) into 0.72 fF, the falling output passes 90% and 10% of its swing while the gate is at 0.360 V and 0.442 V (0.301 V to 0.462 V between 99% and 1%). The near-threshold columns of ``reports/drivers.md`` give the supply family's error at 0.40 V, and its gate family gives the stage current below the target's start as well (INVx1_ASAP7_75t_R ``A->Y`` at tt, 14.67% at 0.40 V and 67.59% at 0.35 V). The start of the target, the lowest gate voltage reached during the output swing at the slowest table slew of each corner, stands in ``lipole-gate-family``. A smooth gate overdrive near threshold would change the thesis's cut-off, which DR6 keeps in every evaluator, so it is not planned here and the case stays open.
