Design review
=============

The plan was reviewed three times, once before any design work, once more against the requirements and once after the driver model was revised. Each finding came with a failing case. The tables give, for each finding, the case in short, its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A part that is not built yet is named by its row in ``signoff/pending``. The figures of the failing cases are those of the review, unless a row says otherwise.

Six runs are named below. The run at commit 0a22c88 is ``tclsh bin/lipole drivers; tclsh bin/lipole report`` at that commit, which composes every network from device dipoles. The same command at commit 41a94c6, whose stage code is unchanged, gave the same figures and made the committed ``reports/drivers.md``. The run at commit 798f1dd is the same command at that commit with uncommitted changes, with one dipole for each network, and its figures are kept where a row compares the two. The sign-off run is a ``signoff run signoff/lipole.toml`` at commit 0a22c88 with the delivered models of that commit. It ended with SIGNOFF PASS, with 6 of 6 spec rows met and 1 of 1 fault caught, and only that verdict is quoted here. The nets run is ``tclsh bin/lipole nets`` at commit 01ee93c with the nets code uncommitted, which is the code of commit f633755. It built every net of ``tests/cases/nets`` at tt, ss and ff, and the same command at commit 41a94c6 gave the same figures and made the committed ``reports/nets.md`` from tt. The delay run is ``tclsh bin/lipole delays -every -reference; tclsh bin/lipole dcalc-report`` at the commit that the committed ``reports/dcalc.md`` names, which timed every net whose driver is delivered at each corner by lipole and by an ngspice run of the whole net, and measured the driver's own error of every item.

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
     - The plan was changed again by DR26: ``lib/lipole/coupled.tcl`` integrates the fitted driver and the whole tree together, and no single load drives the far end. ``tests/dcalc.test`` holds a ramp behind a resistor into a two-segment tree within 0.05 ps of the circuit's closed form, and the driving point of the same stand-in driver into a pi model within 0.01 ps of a fine Runge-Kutta run. The net of the failing case is written as ``invx1_m3_100`` (INVx1_ASAP7_75t_R into 100 um of M3 and one INVx1_ASAP7_75t_R input) and is in the nets bench's sample at tt and ss. In the delay run its far-end slew came within 0.18% of ngspice at tt and 0.29% at ss, on both edges and every input slew, where the failing case's waveform from one capacitor missed by 38%. Its effective capacitances (8.1 to 10.0 fF to the middle threshold and 13.8 to 14.6 fF to the slew's second at tt, against 16.0 fF of wire and pin) are reported beside the cell delay of lipole's own table at them and drive nothing.
   * - DR2
     - Leaving a missed cell or arc out inside a run hides the planted faults. With theta flipped, INVx1's fit would not be written and the bench would crash, which signoff does not count as a catch.
     - high
     - Measurement is never filtered. The bench prints every cell's figure whatever ``signoff/pending`` says, a point outside the model's domain counts as a 100% miss instead of stopping the run, and delivery reads only ``signoff/pending``.
     - ``tests/model.test`` (a point outside the domain counts as 100%), ``tests/stack.test`` (a Newton solve that reaches its count counts as 100% in the composed proof), ``tests/flow.test`` (pending rows against the bound), and the driver bench, which prints the figures of all six cells at every corner, including INVx1_ASAP7_75t_R at ff, which ``signoff/pending`` leaves out. The sign-off run caught the fault ``tests/faults/flip_theta.patch`` and ended with PASS.
   * - DR3
     - Yosys cannot place every cell of a library in a mapped design, because ABC skips multi-output cells and inserts no buffers.
     - medium
     - The mapping test asks for a clean read and a netlist made only of the library's cells. FAx1 enters through ``extract_fa`` and a techmap.
     - Not built (``lipole-mapping``).
   * - DR4
     - The proof never saw the gate drives that the timing tables use. On a slow edge INVx1's output swings while its gate is between 0.36 and 0.44 V, and the plan validated only from 0.55 V.
     - high
     - The proof range starts at the nominal supply less 0.25 V, a near-threshold family is reported without a bound, and a gate family at the nominal supply checks the stage current of both dipoles. The bottom of the proof range is now the lower fit supply, so only its odd points are judged there.
     - ``tests/proof.test`` (the odd points of both fit supplies are judged, and the saturated point of a near-threshold supply is left out), ``tests/gate.test`` (gate levels from 0 V and the budget figure from the start drive), and ``reports/drivers.md`` of the run at commit 0a22c88. Its near-threshold columns give the composed networks on the supply family below the proof range (worst 16.62% at tt, 57.17% at ss and 3.64% at ff), and the bench prints the worst of them for every cell. Its Gate family section gives the stage current at every gate level, for INVx1_ASAP7_75t_R ``A->Y`` at tt 1.72% at 0.45 V, 2.50% at 0.40 V and 14.09% at 0.35 V (2.64%, 14.67% and 67.59% at commit 1c3d54e). No arc meets the 2% target on both edges from its start drive, and the gate family is reported without a bound (``lipole-gate-family``).
   * - DR5
     - FAx1's sum output SN is gated by its carry output CON, so its delay depends on CON's load (A to SN at tt took 37 ps unloaded and 118 ps with 11.5 fF on CON).
     - high
     - Arcs gated by another output are integrated together with that output at its actual load.
     - The stage of each arc, from a switch-level walk over the internal net levels of the logic run. The walk classes the six SN arcs of FAx1_ASAP7_75t_L on which the other two inputs differ as two-stage on CON, and ``tests/gate.test`` checks every arc of the six cells at tt against the hand list ``tests/cases/stages.txt``. In ``reports/drivers.md`` of the run at commit 0a22c88, the gate family forces CON for those arcs, with the composed networks, and their budget figures lie between 2.99% (tt, rising output) and 30.91% (ff, falling output). Their rising output is read on a second gate deck with the other inputs at the pull-up's vector, because the input has moved before CON switches the output stage. FAx1_ASAP7_75t_L is left out of the Liberty (DR12), and ``lipole unequal`` integrates SN at CON's actual load.
   * - DR6
     - The dipole had no cut-off region. Below Vt the resistive expression changes sign (-93 uA for a turning-off NMOS at Vg = 0 and Vd = 0.2 V), which roughly doubles the drive at the end of every edge.
     - medium
     - The smooth overdrive u = 2 n phiT ln(1 + exp((Vg - Vt)/(2 n phiT))) takes the place of Vg - Vt in every evaluator. It is positive at every gate voltage, and its limit at n = 0 is exactly the hard cut-off (Id = 0 and Rd infinite for abs(Vg) <= abs(Vt)). A drive below 1 pV counts as cut off.
     - ``tests/model.test`` (the cut-off at n = 0, the smooth overdrive against hand calculations, n = 0 and a small n against the thesis's current, and a drive under 1 pV). Every one of the 255 device dipoles of the run at commit 0a22c88 was also evaluated in ``tclsh``, through its Vdsat_sim table, at 21 gate voltages from 0 to its Vt and 20 drain voltages up to the nominal supply. None gave a negative current or a point outside the domain, and the INVx1_ASAP7_75t_R pull-down at tt carries 1.27 nA at Vg = 0 and Vd = 0.2 V (1.28 nA with the single dipole of the run at commit 798f1dd). The playback evaluator is not built (``lipole-playback``, which is to carry the smooth overdrive).
   * - DR7
     - The cache key left out the compiled device model, and decks with absolute include paths missed the cache in every copy of the project.
     - medium
     - The key hashes the deck with include paths replaced by content hashes, the ``.spiceinit`` text, the OSDI binary and the ngspice version line. Included files are hashed with ``sha256sum`` once a process and remembered by path, size and time of change.
     - ``tests/run.test`` (a changed OSDI file, the same include from two folders, a second runs folder that hits the first one's cache, the key after the memo is cleared, an include changed in size or rewritten with a new time of change, and a change inside a nested include).
   * - DR8
     - Without ``set num_threads=1`` ngspice runs two threads for every run, and two runs at once on two cores did not finish in 120 s.
     - high
     - Every run folder's ``.spiceinit`` holds ``set num_threads=1``.
     - ``tests/run.test`` (the run folder's ``.spiceinit``).
   * - DR9
     - A fit that only just meets 5% of Idsat uses the whole timing budget (a current shift of 5% of Idsat moved delay by 5.5% and slew by 8 to 10%).
     - high
     - An error budget gives each step a target, 2% of Idsat for the fit.
     - ``reports/drivers.md`` of the run at commit 0a22c88 gives the error of each device dipole and of each composed network at each supply, and the stage current at each gate level, to be read against their 2% targets. 88 of the 255 device dipoles and 87 of the 228 composed networks meet the fit target at every proof supply. The composed networks are judged on every point of the network's supply family, where the run at commit 798f1dd judged the validation points of one dipole for each network and counted 150 of 228 (55 at commit 1c3d54e). No arc meets the stage-current target on both edges from its start drive. Stacks reach at most 10.65% (NAND2x2_ASAP7_75t_L ``B->Y/A`` at ss, rising output), where one dipole for each network reached 121.44%, and two-stage arcs reach 30.91%. The Liberty's delays and slews are judged by signoff's arcs check within 5% or 2 ps of ngspice, and ``reports/timing.md`` gives the worst item of each cell and corner. Two arcs miss at ss and are left out (``lipole-arc:...``). The delay run reports the driving point against its 1% target (157 of 422 driving-point delays within it, median 1.33%) and the far-end step of ``invx1_m2_5`` against its 0.5% target (up to -2.21%), and both stand in ``signoff/pending`` (``lipole-budget-driving-point``, ``lipole-budget-far-end``).
   * - DR10
     - The pi-swap fault is not caught on the far-end row of a wire-dominated net (BUFx8 on 200 um of M2, -4.3% clean and +4.2% swapped, both inside the bound).
     - high
     - Each net gets a driving-point delay row, and the fault is planted on BUFx8 with 150 um of M2, where that row moves by 49%.
     - The net is written as ``bufx8_m2_150`` (BUFx8_ASAP7_75t_SL into 150 um of M2 and one INVx1_ASAP7_75t_R input). In the nets run its wire and its two vias hold 6.969 kohm and 27.681 fF, and its pi model is C1 4.660 fF, R 3.411 kohm and C2 23.637 fF. The nets bench holds the pi model's driving-point delay in the spec row ``nets_pi_driving_point_bufx8_m2_150`` at tt, ss and ff, because the driving point that lipole predicts now comes from the whole tree and takes no pi (DR26). The fault ``tests/faults/pi_swap.patch`` swaps C1 and C2 in ``lipole::reduce::pi``, rebuilds the net at tt and must fail that row. On a copy of the project with the code of the delay run and the fault applied, the pi's driving-point delay at tt moved from +0.86%, +0.39%, +1.24% and -0.91% (fall and rise at 10 and 80 ps) to +43.1%, +23.7%, +50.4% and +28.0% (shares 3.79 to 4.29), while the driving point and far end of the whole tree did not move.
   * - DR11
     - The 2 ps floor of a stage does not add up to the 10% path bound. On a 16.4 ps stage the 2 ps floor is 12%, and two stages that pass can fail the path.
     - medium
     - Paths in CI hold a net of real length in every stage and report each stage's delay. The bound is not changed.
     - The short net is written as ``invx1_m2_10`` (INVx1_ASAP7_75t_R into 10 um of M2 and one INVx1_ASAP7_75t_R input), with an Elmore delay of 0.76 ps in the nets run. The paths and their rows are not built (``lipole-paths``).

Findings of the later reviews
-----------------------------

DR12 to DR15 come from the second review, which read the plan against the requirements. DR16 to DR20 come from the review of the revised driver model, which worked the new fit supplies, the smooth overdrive, the beta term and one dipole per device of a stack through the rest of the plan. DR21 to DR25 come from the review of the delay, path, playback and next-release stages, and DR26 to DR30 from the review of the delay calculation's misses, with ngspice probes of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - SN tables of FAx1 made with both outputs at one load give the wrong delay when the loads differ. With 0.72 fF on SN and 11.5 fF on CON, OpenSTA looks up SN's own load and returns a delay near the 37 ps of a light CON, where ngspice gives about 118 ps. A ``related_output_pin`` with a ``related_out_total_output_net_capacitance`` axis does not help, because OpenSTA 3.1 reads it without a message but looks it up at 0 fF, and ABC aborts on such a template.
     - high
     - SN arcs written from the CON pin, as the kit writes them, follow CON's load in OpenSTA but draw warning 1212 on each, and signoff's liberty check failed the kit's own FAx1 on seven such warnings. FAx1 is therefore left out of lipole's Liberty at every corner with that reason listed, and SN's delay at unequal loads (0.72 fF on SN with 0 and 11.5 fF on CON) is checked against ngspice through lipole's own model.
     - ``signoff/pending`` rows ``lipole:liberty:FAx1_ASAP7_75t_L/CORNER/present``, and ``lipole unequal`` (``lib/lipole/cascade.tcl``, ``decks/cascade.sp``, ``tests/cascade.test``). The check integrates CON's arc ``A->CON/!B&CI`` at CON's load and replays CON's edge into SN's stage (``A->SN/!B&CI``), and ngspice runs the cell with both loads. In the ``make check`` run at commit 94def82 (``reports/timing.md``), SN's delay came within the arcs check's bound at every corner and load but one, for example 110.57 ps against 110.73 ps in ngspice at tt with 11.5 fF on CON and 25.88 ps against 24.66 ps with none, so the short and the long delay of the failing case are both reproduced in kind. The miss is ff with 11.5 fF on CON, rising, 69.89 ps against 73.93 ps (-5.5%), and six of the twelve slews miss, by up to 18.5%. The seven stand in ``signoff/pending`` as ``lipole-unequal:...``. CON's own arc, integrated at its load, is off ngspice's slew too (at tt with no load on CON, 12.6% fast on its rising edge).
   * - DR13
     - The far-end and path rows were held at tt only, so a miss at ss (0.63 V, nearer threshold) would ship with a green CI, although signoff calls every bench once for each corner.
     - high
     - The far-end and path rows hold at tt, ss and ff inside ``signoff run``, with fewer nets at ss and ff.
     - Every net is built and read by OpenSTA at tt, ss and ff, and in the nets run all 29 nets were read without a warning at the three corners. ``tests/netsta.test`` reads every net at tt and ``invx1_m2_10`` at ss and ff, and fails on any warning. The nets bench runs at every corner on a fixed sample (15 nets at 10 and 80 ps at tt, 5 at 20 ps at ss and at ff, both edges), and its spec rows ``nets_driving_point``, ``nets_far_delay`` and ``nets_far_slew`` hold the worst share of each kind at 1 or less at tt, ss and ff. The path rows come with the paths (``lipole-paths``).
   * - DR14
     - A stack's dipole fitted on the supply family cannot serve timing, because that family holds every gate of the stack at the supply, while in a transition only the switching gate moves. On the gate family at tt, NAND2x2_ASAP7_75t_L ``A->Y/B`` missed by 42%, AOI22x1_ASAP7_75t_SL ``B1->Y`` by 38% and FAx1_ASAP7_75t_L ``B->SN/A&CI`` by 57% at 0.45 V, against 2.6% for INVx1_ASAP7_75t_R, and a probe that fitted one dipole for each arc on the gate family itself still left 5 to 24%.
     - high
     - A network with devices in series becomes the series and parallel composition of one dipole for each device. Each is fitted by the thesis's protocol at the two fit supplies, on families that force the device's own drain and source nets, and the internal nodes are solved by Newton steps limited by count. The composed network is proved on its own supply family, which no device fit sees, and its stage current on the gate family.
     - ``lib/lipole/stack.tcl``, ``decks/device.sp`` and ``tests/stack.test`` (the trees of every arc of NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL and FAx1_ASAP7_75t_L against a hand list, series and parallel composition against hand values with resistors in place of the dipoles, and the deck and netlist copy of ``B:Y-5`` of NAND2x2_ASAP7_75t_L). In the run at commit 0a22c88, 255 distinct device dipoles were fitted at both fit supplies on their own families, and the composed networks meet 5% on every point of their own supply families at 17 of 18 cell-corners. The miss is the single device of the INVx1_ASAP7_75t_R pull-up at ff (5.06%). From the start drive, stack arcs reach at most 6.21% falling and 4.84% rising at tt, 9.41% and 10.65% at ss, and 8.30% and 9.39% at ff, where one dipole for each network reached 100.61% and 84.27%, 63.21% and 121.44%, and 118.71% and 102.24% in the run at commit 798f1dd. A probe with the project's own decks and fit first reproduced the plan's probe on NAND2x2_ASAP7_75t_L ``A->Y/B`` at tt. Its device dipoles came within 1.76% and 1.51% on their own families and the composed pull-down within 3.04% on the network's supply family. On the gate family it gave 2.32 to 2.82% from 0.35 V up (7.45% at 0.30 V), where one dipole for the network missed by 43.28% at 0.45 V and the plan's probe had given 2.3% from 0.45 V up. The gate family is still reported without a bound (``lipole-gate-family``).
   * - DR15
     - The stage-current target began at 0.45 V (tt), above the gate voltages at which slow inputs switch the output (0.36 to 0.44 V for INVx1 at 320 ps and 0.72 fF), and the hard cut-off at Vt left errors of 15 to 100% there. The gate family began at 0.30 V, so the pull-up's drives below 0.40 V (tt) were never measured.
     - high
     - A smooth overdrive through threshold, with its slope factor n from the subthreshold slope of the threshold family. The gate family runs from 0 V, and the target starts at the lowest drive reached during the output swing at the slowest table slew.
     - ``tests/model.test`` (the smooth overdrive), ``tests/fit.test`` (the point count and the pairing of the n step), ``tests/gate.test`` (gate levels from 0 V), and the run at commit 798f1dd. The n step does not give back the n of a dipole made by the evaluator (1.657 for 1.3), because the dipole's current below Vt rises at about r1/(2 n phiT) and not at the 1/(n phiT) that the step assumes, and that test stands in ``signoff/pending`` as ``lipole-test:fit-6.1``. The refinement recovers n within 0.1%. In that run the near-threshold worst fell from 71.79% at commit 1c3d54e to 11.49% at tt and from 99.85% to 36.03% at ss, and it was 2.54% at ff. The ss figure is far above the 13% of the plan's probe and lies at 0.28 V, below the threshold of that R-flavour output stage (about 0.30 V). With the composed networks of the run at commit 0a22c88, the near-threshold worst is 16.62% at tt, 57.17% at ss and 3.64% at ff. The ss figure is the XOR2xp5_ASAP7_75t_R ``A->Y/B`` pull-down, a stack of two R-flavour devices, at 0.28 V.
   * - DR16
     - Composed stacks make the Liberty integration too slow for CI, because each device evaluation finds Vdsat_sim again by bisection (about 3.5 hours on two cores for 11,172 integrations, against a line of 8 minutes). ngspice's B-sources of the playback cannot bisect at all.
     - high
     - Vdsat_sim is tabulated once for each device against the overdrive and interpolated, in Tcl and as a ``pwl()`` in the playback. The Liberty line of the budget is set from a timed integration of a stack arc.
     - Vdsat_sim of each device is tabulated once, at 161 points on a logarithmic grid of drives from 1 uV to 1.5 V, as the ratio Vdsat_sim/u interpolated linearly in log u. ``tests/stack.test`` holds the table within 2e-4 of the bisection off the grid and in its last interval, and a drive beyond the table fails. Timed in ``tclsh`` on a sweep of 1001 points at tt, one composed evaluation took 42 us for one device, 453 us for two (NAND2x2_ASAP7_75t_L ``A->Y/B`` pull-down) and 1.95 ms for three (FAx1_ASAP7_75t_L ``A->SN/B&CI`` pull-down). Every fitted device has r1 below 2, so its table holds Vdsat_sim = 0 at the smallest drives, the saturated-branch behaviour of the listed test miss ``fit-6.1``. The timing stage does not compose: it integrates every internal node as a state and reads each device from a table of its current against gate drive and drain voltage, 10 mV apart (``lipole::timing::table``). Timed in ``tclsh`` at commit 0c765cc, the 49 integrations of NAND2x2_ASAP7_75t_L ``A->Y/B`` falling at tt took 1.91 s (39 ms each). The timing stage of the ``make check`` run at commit 94def82 (``reports/timing.md``) took 93.8 s at tt, 116.9 s at ss and 101.2 s at ff on 8 workers, for 6278, 6722 and 5822 integrations, about two thirds of them at the centres that refinement checks and the points it adds, and ``reports/runtime.md`` gives its time on two cores. The ``pwl()`` table of the playback is not built (``lipole-playback``).
   * - DR17
     - A DC composition loses the charge of a stack's internal node. On NAND2x2_ASAP7_75t_L, A to Y falling with B high, the internal net holds about 0.42 fF, 0.19 fC at 0.45 V, which is 30% of the 0.63 fC that the output loses on its way to 50% at 1.44 fF.
     - high
     - Each internal node of a composed network gets its small-signal capacitance and is integrated as a state from the arc's DC solution, in Tcl and in the playback.
     - ``decks/capacitance.sp`` gives every internal node of a composed network its small-signal capacitance, from an AC run at 1 GHz with the node exposed, the network's vector on the inputs and the output at half the supply, and the model file holds it as ``capacitances_fF``. In the run at commit 0a22c88, net 5 of NAND2x2_ASAP7_75t_L holds 0.869 fF at tt, and a probe gave 0.859 fF with the output at the supply and 0.799 fF at 0 V. The 0.42 fF of the failing case counted the extracted wiring and the overlap capacitances only, while the small-signal value also holds the channel charge of the eight devices that are on. At tt the other internal nodes lie between 0.12 and 0.39 fF, except noxref_7 of the AOI22x1_ASAP7_75t_SL pull-up at 0.46 to 0.55 fF. The timing stage integrates each of these nodes as a state with its capacitance and its coupling to the stage's gate (``decks/outcap.sp`` holds each node at its DC level through 1 uF and meters that coupling), from the arc's DC state (``lib/lipole/timing.tcl``). A probe of NAND2x2_ASAP7_75t_L ``A->Y/B`` at tt against an ngspice transient, while the stage was built, read the delay 6.6% short without the nodes' couplings to the gate and 2.5% short with them (not a committed test). In the sign-off run at commit 94def82 (``reports/timing.md``) the worst delay item of NAND2x2_ASAP7_75t_L at tt was 1.26 ps (1.7%) short of ngspice. The playback is not built (``lipole-playback``).
   * - DR18
     - The refinement undoes a theta flip planted before it, so the fault would pass. A stack whose flipped theta stops a Newton solve at its count would stop the run instead of failing a value.
     - high
     - The fault flips theta where the model file is written, after the refinement, in every device dipole. A Newton solve that reaches its count is a 100% miss at that point.
     - ``tests/faults/flip_theta.patch``, which flips theta in every device dipole in ``lipole::driver::write``, and ``tests/stack.test`` (a Newton count of 1 gives no result, and the composed proof counts each such point as 100%). Note that the flip leaves a dipole whose theta is held at 0 unchanged. Every AOI22x1_ASAP7_75t_SL device at tt holds theta at 0, so that cell stays at 2.60% under the fault, and the fault now names the row ``driver_NAND2x2_ASAP7_75t_L``. In a probe of the flipped models at tt, NAND2x2_ASAP7_75t_L went to 59.41%, XOR2xp5_ASAP7_75t_R to 111.77%, FAx1_ASAP7_75t_L to 40.11% and INVx1_ASAP7_75t_R to 101.42%. The sign-off run caught the fault.
   * - DR19
     - The new step for n had no data on SLVT devices, whose sqrt(Id) line meets zero at 0.09 to 0.11 V, below the threshold family's start at 0.15 V.
     - medium
     - The threshold family starts at 0.05 V, with the drain held at the lower fit supply below 0.15 V, and the n step needs at least 4 points below Vt. With fewer it stops the fit with a message that names the network. Because the other network conducts backwards through the output while the drain is held apart from the gate, the current is read at the rail terminals of what is measured.
     - ``tests/fit.test`` (too few points below Vt, and no pair across the change of drain condition), ``tests/deck.test`` (the rail pin, the drain held below 0.15 V and the row counts of the network threshold deck, which the flow no longer builds), and the run at commit 0a22c88. Its device threshold families read the element's current at the meter on the element's own source terminals, with the other network's rail pin tied to the output, and the n step found enough points on all 255 device families.
   * - DR20
     - The target's start (0.36 V at tt) was taken from a rising input only. On a falling input the pull-up turns on, and the output swings at gate levels of 0.26 to 0.34 V.
     - medium
     - The start is the drive of the network that turns on (the level for the pull-down, the supply less the level for the pull-up), from one transient for each cell, corner and edge.
     - ``tests/proof.test`` (the start drive of both edges and of a following stage from transient rows), ``tests/gate.test`` (a drive just below the start is left out and one at the start counted), and the run at commit 0a22c88, whose report gives both start drives of every cell at every corner (INVx1_ASAP7_75t_R at tt 0.3597 V for the pull-down and 0.3652 V for the pull-up).
   * - DR21
     - The Gaussian's spectrum cannot stay within 3 dB of the transform of ngspice's supply current out to its -20 dB frequency, because a heavily loaded pulse is a plateau whose spectrum falls like a sinc (INVx1_ASAP7_75t_R at tt, 5.3 to 45.5 dB low there), and the Gaussian's own charge missed the pulse's by up to 12%.
     - high
     - The Gaussian is held to 3 dB up to the -10 dB frequency and its departure at -20 dB is reported. lipole's own supply-current waveform is held to 3 dB up to -20 dB, and the charge compared is the pulse's.
     - Not built (``lipole-switching-current``).
   * - DR22
     - A falling output draws almost no supply current through its channels, so 5% of its Icom is a few nA, and a rising output's input coupling into VDD was left out of the model's supply current (5.5% of the pulse's charge at 5 ps and 0.72 fF).
     - high
     - Each input's capacitance to the supply is measured and its current added, a falling output is judged by its charge, and Icom and tau_com are figures of rising outputs.
     - Not built (``lipole-switching-current``).
   * - DR23
     - A receiver pin taken as its charge over the whole swing adds 4 to 5% to the far-end delay of short nets (INVx1_ASAP7_75t_R into 5 um of M2 and one INVx1_ASAP7_75t_R), because up to its 50% point the pin takes only 0.43 to 0.47 fF of its 0.615 fF.
     - medium
     - Each receiver pin and edge gets two capacitances from lipole's own runs, one up to the 50% point and one from there to the slew's second threshold, and the far end switches at the pin's 50% crossing. The far-end error of ``invx1_m2_5`` is reported against the 0.5% target.
     - ``decks/receiver.sp`` measures both capacitances of every pin and edge at the kit's seven slews with 0.72 fF on the output (INVx1_ASAP7_75t_R A at tt, rising: 0.432 and 0.471 fF at 5 ps, 0.469 and 0.830 fF at 80 ps), and ``tests/reference.test`` holds them. ``tests/dcalc.test`` holds the switch at the crossing against the closed form of a step through a resistor into a pin of 1 and 3 fF, the delay of a pin of two capacitances equal to its low one and its slew between the two, and a near pin's switch slowing a far one. The coupled run cuts a step where a pin of two capacitances crosses its threshold, by secants on the step's length, and ``tests/dcalc.test`` holds a pin that cannot be placed without a cut. The pi model takes the pins at their low capacitance and its far node the rest past the threshold, because one value a pin put the driving point of ``invx1_fanout4_m2`` 12.5% late on a probe. A pin's two capacitances are read at the slews of ramps that cross its two parts of the swing in the same time. ``invx1_m2_5``, whose receiver is NAND2x2_ASAP7_75t_L A, shows the far end's own part of the error at up to -2.21% against the 0.5% target in the delay run, and its falling far-end slew misses the bound at tt and ss (``lipole-budget-far-end``, ``lipole-dcalc-miss:invx1_m2_5/...``), because that pin takes more charge past its 50% point in the ladder than a ramp of the same timing gives (DR27).
   * - DR24
     - The budget's measured column did not add up, the Liberty line fell from a measured 11.3 to a planned 10 minutes with nothing to save the time, and the far end had no line (node by node in Tcl, about 4 core-minutes for the sample, again in the fault's rebuild).
     - medium
     - The budget is set from CI runs measured on two cores, the Tcl lines are halved only through a speed issue, and the far end has its own line. Its steps are the driving-point waveform's time points, cut until halving them moves no far-end figure by more than 0.05 ps, which CI checks on one net a corner.
     - The driver and the whole tree are integrated together (DR26), and ``lipole::dcalc::settle`` halves the scale of the coupled run's step rule (2% of the supply on the pin and every sink, 10% of the input's move) until two halvings in a row each move no time of the pin or a sink by more than 0.025 ps. The delay stage halves once more on ``invx1_m3_100`` at tt, ``bufx8_m2_150`` at ss and ``nand2_m2m4_120`` at ff in CI, and on every net in ``make``, failing if a time moves by more than 0.05 ps. In the delay run the settled scale lay between 1/32 and 1/4, and one more halving moved no time by more than 0.0044 ps. With the first design's far end, one halving alone agreed by chance on ``bufx8_m2_150``, and the moves of ``bufx8_m3m5_250`` at ff were 0.029, 0.053 and 0.048 ps in a row, which failed the check once before the two-halving margin. ``tests/dcalc.test`` holds the coupled run against a closed form and its settled scale, the margin just inside and past it, a count of halvings that runs out and a count of steps just short and just enough. The nets bench reads the delay stage's figures and never integrates them again, and ``reports/runtime.md`` gives the stage's time.
   * - DR25
     - Scaling out could not list its decks up front, the cache key hashed the ``.spiceinit`` text with the absolute path of ``bsimcmg.osdi``, and two writers of one entry on a shared folder could leave a torn one.
     - medium
     - Decks are listed and run in rounds, one a stage. The key hashes the ``.spiceinit`` with the OSDI path replaced by the binary's content hash, and a cache entry is written under a temporary name and renamed.
     - A cache entry is written under a temporary name in the cache folder and renamed into place (``lipole::run::store``). The key and the rounds are not built (``lipole-scaling``).
   * - DR26
     - The pi model cannot give the driving point of branched or long resistive nets: the pi's pin slew was 9 to 34% fast on ``bufx8_spread4_m4m3``, whose near sink missed its far-end delay at every corner (share 1.24 at ss), three items of ``bufx8_trunk4_m4`` missed at ff, and the pi's driving-point delay was +12.9% into 400 um of M3.
     - high
     - The driver and the whole tree are integrated together, the tree reduced to its pins at every step. The pi's own driving point is still integrated and held on ``bufx8_m2_150``.
     - ``lib/lipole/coupled.tcl`` eliminates the tree's other nodes with each capacitor as its trapezoidal companion, keeps the elimination for each step length, and solves the dense system over the pins and the cell's states by Newton's passes. ``tests/dcalc.test`` holds the elimination of a four-sink tree against a dense solve of the whole tree, a tree of one capacitor against the timing stage's lumped load within 0.01 ps, a ramp behind a resistor into a two-segment tree against the closed form, and the pin's waveform as an ideal source at the root against the coupled sinks within 0.01 ps (``lipole::dcalc::far_end``, the first design's far end). ``tests/dcalcflow.test`` holds a SPEF whose tree leaves a receiver pin unconnected and a sink without a receiver capacitance. In the delay run ``bufx8_spread4_m4m3`` holds at every corner and joined the sample at tt, ss and ff, with ``bufx8_m3_400`` and ``invx1_m2_200`` at tt. The pi's driving-point delay on ``bufx8_m3_400`` is +6.7 to +15.0% at tt, where the whole tree gives -0.7 to -2.9%. ``bufx8_trunk4_m4`` still misses at ff, now at one sink alone (DR27, ``lipole-dcalc-miss:bufx8_trunk4_m4/ff``).
   * - DR27
     - A receiver as a capacitance cannot give the far-end slew of a short net: ``invx1_m2_5`` at ss, falling at 20 ps, took 2.162 fF past 50% at the NAND2x2_ASAP7_75t_L A pin in the ladder, and even that as a constant left the far-end slew 5.3% fast, because the Miller charge arrives late, where the driver is weak.
     - high
     - Each receiver is a dynamic model of its input stage, with its gate capacitances and the nets that its input devices switch integrated from the receiving cell's own networks.
     - Not built. The receivers keep their two capacitances, and the nets that miss at a receiver stand in ``signoff/pending`` as ``lipole-dcalc-miss:NET/CORNER``: ``invx1_m2_5`` at tt and ss, ``invx1_m2_10`` at ss, ``nand2_fanout1_m3`` at ss, the new fanout of two ``nand2_fanout2_m3`` at tt and ss, and ``bufx8_trunk4_m4`` at ff.
   * - DR28
     - The fitted BUFx8_ASAP7_75t_SL was 1.1 to 1.9 ps early into resistive loads against its transistor netlist into the same pi, because its internal net was replayed from gate-ramp decks into the lumped total capacitance, and the pi's own error masked it.
     - high
     - The driver's own error is measured apart, and a two-stage cell is integrated stage by stage, its first stage composed from device dipoles and its internal net a state.
     - For every item of the delay run, the fitted driver and the tree with every receiver as one fixed capacitance are integrated together, and ngspice runs the driver's netlist into the same load (``decks/ladder.sp`` with ``loads``). The worst own delay error was 4.53% at tt, 3.92% at ss and 5.65% at ff against the 1% target (``lipole-budget-driving-point``). A probe of BUFx8_ASAP7_75t_SL into the pi of ``bufx8_m2_150`` and ``bufx8_spread4_m4m3`` at tt and ss put 56 to 87% of its early error on the replayed net 4, which stalls under a resistive load while the pin falls fast. The first stage of every two-stage arc gated by an internal net is now walked, fitted and proved like any network (``tests/twostage.test``, BUFx8_ASAP7_75t_SL's first stage within 4.87% at tt), its net's capacitances come from ``decks/gatecap.sp``, and the delay stage integrates both stages together. ``tests/twostage.test`` holds a buffer of stand-in inverters against a Runge-Kutta run of its two coupled nodes, an input given as pairs against the same ramp, and BUFx8_ASAP7_75t_SL on a charging input against its netlist. BUFx8_ASAP7_75t_SL's driving-point delay on ``bufx8_m2_150`` at tt went from -7.4 to -9.6% with the replay into the whole tree to -0.7 to -2.9%. The Liberty's two-stage tables still replay the internal net, because with the integrated first stage two of signoff's 670 arc items missed their 2 ps allowance in a run of its arcs check on such a Liberty (BUFx8_ASAP7_75t_SL's rising slew between grid points at tt, 26.57 ps against 24.36 ps, and XOR2xp5_ASAP7_75t_R's rising delay of ``B->Y`` at ff, 40.11 ps against 37.94 ps).
   * - DR29
     - A receiver model chosen net by net against the ladder would give different figures in CI, the whole run and the command line, and could not be built for a pin that drives an internal net or for a cell not delivered at the corner.
     - high
     - A receiver model is fixed for each cell and pin from lipole's own decks; a pin that drives an internal net takes the first stage of DR28; a cell not delivered falls back to its two capacitances.
     - Not built (DR27). The first stages that such pins will take are built and proved.
   * - DR30
     - A two-slope receiver table would have cost about 14 times the receiver decks of the first design, putting CI near 45 to 50 minutes on two cores.
     - medium
     - No table: the dynamic receiver needs small-signal capacitances at DC points and the stages that lipole already fits.
     - Not built (DR27). No such table was built, and the receiver decks stay at one a cell and slew.
   * - DR31
     - Tables missed ngspice between the arcs check's points, at slow slews and on XOR2 at light loads.
     - high
     - Every grid point and cell centre is compared; missing arcs are left out.
     - ``lipole tables``, the tables bench.

Cases of the second review
--------------------------

The second review first raised its four cases as R1 to R4, which are DR12 to DR15 in that order. The reviewer simulated none of them at first. R3 and R4 were then held on probe runs of the kit netlist at tt with ngspice, which are not committed tests, and the gate family of ``reports/drivers.md`` now reports on both.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Status
   * - R1
     - FAx1's sum delay is taken at the wrong carry load when its Liberty tables are made at equal loads on both outputs.
     - Fixed as DR12 gives it. FAx1_ASAP7_75t_L is left out of the Liberty at every corner with its own row, so no table gives SN's delay at the wrong carry load, and ``lipole unequal`` checks SN at unequal loads against ngspice through lipole's own model. The delays meet 5% or 2 ps, and the slews that miss are listed.
   * - R2
     - The far-end and path rows would be gated at tt only.
     - Fixed for the nets as DR13 gives it: the nets bench's rows hold at tt, ss and ff inside ``signoff run``, with 12 nets at tt and 4 at ss and at ff. The path rows are not built yet and keep the same rule in ``lipole-paths``.
   * - R3
     - The dipole of a stack seen by the gate family differs from the one that the supply family proves, because a transition drives only the switching transistor of the stack.
     - Fixed by the composition of device dipoles (DR14). The NAND2x2_ASAP7_75t_L pull-down at tt, with the output at 0.56 V, A at 0.55 V and B and the supply at 0.70 V, carried 246 uA on a probe, against 173 uA at the saturated point of the 0.55 V supply curve (both gates at 0.55 V), so one dipole cannot match both. Each device dipole is now fitted at both fit supplies on its own families and judged on their unseen points, the composed network is held to 5% on every point of the network's own supply family, and the gate family is reported. In the run at commit 0a22c88 every arc is within 3.42% at the supply, and the stacks reach at most 10.65% from the start drive, where one dipole for each network reached 121.44%. The gate family has no bound yet (``lipole-gate-family``).
   * - R4
     - The stage-current target of the error budget starts at 0.45 V (tt), above the gate voltages that slow input edges reach while the output switches.
     - Fixed by the smooth overdrive, the gate family from 0 V and a start drive for each cell, corner and edge. On a probe of INVx1_ASAP7_75t_R at tt with 320 ps of input slew (a 400 ps linear ramp) into 0.72 fF, the falling output passed 90% and 10% of its swing while the gate was at 0.360 V and 0.442 V. The start transient of the run at commit 0a22c88 gives 0.3597 V for the same edge, and the stage current of that arc is 2.50% at 0.40 V and 14.09% at 0.35 V (14.67% and 67.59% at commit 1c3d54e). The target is met by no arc yet (``lipole-gate-family``).
