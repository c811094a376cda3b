# Run times

These are wall-clock times of the main job and of CI on this machine (8 cores; CI was run on a clean clone pinned to two of them with `taskset -c 0,1`, so that `nproc` and `LIPOLE_JOBS` give 2). A cold run starts with an empty `build/`, so every ngspice deck runs; a warm run finds every deck in the cache and refits and recomposes every network. Each line names the commit whose code was timed.

## Main job

| commit | run | time | split |
| --- | --- | --- | --- |
| a483dde | warm `make` (drivers and report), 8 workers | 4 min 11 s | about 0.43 s a deck of pure-Tcl hashing of the included model card, found by timing the keys of 200 cached decks |
| 46a27f8 | warm `make`, 8 workers | 1 min 32 s | include files hashed once a process by `sha256sum` (about 5 ms a deck key), fits on the worker pool |
| 0a22c88 | cold `make`, 8 workers | 4 min 6 s | decks 98 s, device fits 51 s, composition and proof 63 s |
| 0a22c88 | warm `make`, 8 workers | 2 min 25 s | decks 6 s, device fits 49 s, composition and proof 72 s |
| 41a94c6 | warm `make` (drivers, report and nets), 8 workers | 2 min 43 s | decks 6 s, device fits 48 s, composition and proof 80 s, nets 11 s |
| ac3260a | warm `make`, 6 workers, with other runs beside it | 18 min 1 s | every fit, composition and integration done again |
| this change | `make` with every deck and the drivers' and tt delay jobs filed, 8 workers | 5 min 45 s | the Liberty's integrations 70.0 s, 73.0 s and 59.3 s, the delay jobs at ss and ff 40.8 s and 55.3 s |
| this change | warm `make`, 8 workers | 44 s | drivers 8.3 s, report 7.0 s, nets 6.6 s, liberty 3.8 s, unequal 4.4 s, delays 16.3 s, dcalc-report 0.4 s, each target timed alone after the whole run |
| 7aaaf7f | `lipole tables` (every table point at three corners) with an empty run cache, 6 workers on six cores beside a CI run pinned to the other two | 13 min 2 s | tt 236.5 s, ss 297.5 s, ff 247.9 s, for 640, 572 and 606 decks of 5126, 4736 and 4882 transients |

The nets stage alone (29 nets at three corners, with the pin capacitance decks and one OpenSTA run a net) took 16.6 s cold and 11.0 s warm on 8 workers, with the code of commit f633755.

The timing stage (`lipole liberty`, the electrical decks and the integration of every table at three corners) took, in `make check` on 8 workers:

| commit | tt | ss | ff | integrations (tt, ss, ff) |
| --- | --- | --- | --- | --- |
| 0c765cc | 81.1 s | 103.6 s | 78.6 s | 5662, 5530, 5462 |
| 94def82 | 93.8 s | 116.9 s | 101.2 s | 6278, 6722, 5822 |

At 94def82 the gate-ramp decks run at every load of the template, seven times as many as at 0c765cc, and refinement also checks the group without `when`. The 49 integrations of NAND2x2_ASAP7_75t_L `A->Y/B` falling at tt took 1.91 s in `tclsh` at 0c765cc (39 ms each).

The delay stage (`lipole delays`) times every net by lipole and, with `-reference`, runs the ladder references on the kit netlists:

| commit | run | time | split |
| --- | --- | --- | --- |
| 0e4323e | `lipole delays -every -reference`, 7 workers, the ladder runs of the sample already cached | 5 min 57 s | tt 77.9 s, ss 134.9 s, ff 143.9 s, of which the integrations took 52.1 s, 69.6 s and 70.8 s |
| 5b64bd3 | the same, 6 workers on six cores, every ladder run cached | 3 min 17 s | tt 55.1 s, ss 70.7 s, ff 70.4 s, of which the integrations took 37.2 s, 51.7 s and 53.0 s |

## Tcl stages

`tclsh bin/lipole bench-time -against TREE` times one unit of each Tcl stage on the fixed inputs of `tests/cases/time`, on this tree and on another tree's library in alternation, and keeps the fastest of three runs of each. The table gives one such run on this machine (8 cores, one unit at a time), with ac3260a checked out as the other tree. The units are one device fit (NAND2x2_ASAP7_75t_L's lower pull-down device at tt, with its three proofs), one composed network's proof (that device's pull-down stack), the 49 integrations of the falling output of NAND2x2_ASAP7_75t_L A->Y/B at tt over the kit's template, and one far-end integration of BUFx8_ASAP7_75t_SL into 300 um of M5 (309 nodes).

| unit | ac3260a (s) | this change (s) | ratio | largest change of its figures |
| --- | --- | --- | --- | --- |
| device fit | 1.045 | 0.462 | 0.442 | 0 |
| composed network's proof | 0.503 | 0.121 | 0.240 | 0 |
| 49 integrations of a stack arc | 2.221 | 0.894 | 0.402 | 0 |
| far end of a 300-segment line | 0.675 | 0.186 | 0.276 | 0 |

The work is the same and only its bookkeeping changed: the dipole's saturation point is found in one proc and kept for a drive, the bisection decides most of its steps on a shorter form of the slope that cannot change a decision, the fit evaluates each supply curve in one call, an element keeps its table and last saturation point, the integrator compiles the circuit into lists and looks the current tables up in line, a Newton step factors its Jacobian once for all its passes, and the far end keeps the elimination of its tree for each step length and set of pin pieces and walks a line without list traffic. Every model, fit record, error list, Liberty table, unequal-load result, delay result and report that the run of ac3260a and the run of this change wrote under `make` was compared number by number, and none moved (2,010,446 numbers in 725 files of `build/` and 164,165 in the 80 delay results, their run times left out). The far end's run times in `reports/dcalc.md` are the only figures that changed.

Every fit, composition and integration is filed in the run cache under the hash of its inputs and of its code (see the guide's Filed job results), so a warm `make` only gathers and writes. The rest of the warm run is kept short by hashing deck keys with one `sha256sum` call for every 400 decks, by keeping each element's device netlist for the process, by reading only the `.subckt` and `.ends` cards of the kit netlists word by word, and by an index of the kit Liberty files' cells and headers in the run cache.

## CI

| commit | `make check` on 2 cores | split |
| --- | --- | --- |
| a483dde | 523 s | as reported by CI for that landing |
| 46a27f8 | 702 s | tests 12 s, decks 153 s, network fits 196 s, then `signoff run` (spec 138 s, faults 175 s) |
| 01ee93c | 1338 s | tests 14 s, decks 283 s, device fits 243 s, composition and proof 236 s, then `signoff run` (spec 145 s, faults 391 s) |
| 4968525 | 1984 s | see below |

A CI run of 0c765cc on a clean clone, pinned to two cores, was stopped when 94def82 replaced it, after tests, decks 290 s, device fits 233 s, composition and proof 249 s and the Liberty of tt in 208.5 s.

A CI run of 0e4323e on a clean clone pinned to two cores with `taskset -c 0,1`, with the machine's other cores busy with the delay stage's runs for its first 15 minutes, ended with exit 0 and SIGNOFF OPEN after 3670 s of `make check` (61.2 minutes). Its split was tests 82.5 s, decks 510.3 s, device fits 258.6 s, composition and proof 477.3 s, the Liberty 401.0 s at tt, 450.3 s at ss and 393.3 s at ff, the delay stage 62.4 s at tt, 22.2 s at ss and 22.4 s at ff, and then `signoff run` (logic 214 s, spec 219 s and arcs 223 s side by side, faults 694 s). The same stages ran 1.5 to 1.9 times as long as in the CI run of 30c6b4c on this machine (decks 271 s, device fits 178 s, composition and proof 269 s, the Liberty 206.7 s, 239.0 s and 229.4 s), so the machine ran at about the speed of the slower machine of the plan's budget that day. The delay stage adds its 107 s, the nets bench inside the spec check, and the pi-swap fault, whose spec check took 12 s because the bench found the ladder runs of ss and ff in the copied cache and ran new ones only at tt, where its rebuilt net changed their length.

A CI run of 4968525 on a clean clone pinned to two cores with `taskset -c 0,1`, with small probes on the machine's other cores, ended with exit 0 and SIGNOFF OPEN after 1984 s of `make check` (33.1 minutes). Its split was tests 89.5 s, decks 394.4 s, device fits 139.2 s, composition and proof 152.5 s, the Liberty 201.5 s at tt, 191.2 s at ss and 159.8 s at ff, the delay stage 40.2 s at tt, 16.4 s at ss and 16.4 s at ff, and then `signoff run` (logic 204 s, spec 204 s and arcs 214 s side by side, faults 326 s). The fault builds found the results of every job that their patches do not touch in the copied cache, so the faults took less than half their time at 0e4323e.


A CI run of 98dcd2f on a clean clone pinned to two cores with `taskset -c 0,1`, with the machine's other six cores busy with the whole delay run of the same code for most of its time, stopped after 47.5 minutes from its start with SIGNOFF FAIL, because the planted fault `pullup_for_fall` no longer applied to the changed `lib/lipole/timing.tcl` (its patch is brought to the new code in the next commit). Every other check passed or stood open on listed rows only. Its split was tests 128.5 s, decks 503.1 s, device fits 254.9 s, composition and proof 215.1 s, the Liberty 203.0 s at tt, 249.9 s at ss and 230.4 s at ff, the delay stage 196.6 s at tt, 48.3 s at ss and 51.0 s at ff (the sample of 15, 5 and 5 nets integrated with the whole tree, and the driver's own error on one net a corner), and then `signoff run` (logic 230 s, spec 302 s and arcs 306 s side by side, faults 404 s for the two that applied). The delay stage took 296 s against 73 s at 4968525.

A CI run of 7aaaf7f on a clean clone with all 8 cores ended with exit 0 and SIGNOFF OPEN (liberty open on the four listed `present` rows only) after 1397 s of `make check`; its `signoff run` took 218 s for the spec check, whose tables bench ran the sample of that commit (640, 512 and 192 delays and as many slews at tt, ss and ff, one ngspice run at a time under signoff), and 339 s for the faults.

A CI run of 48dc0c3 on a clean clone pinned to two cores with `taskset -c 0,1`, with `lipole tables` at an empty cache on the other six cores for its first 13 minutes, ended with exit 0 and SIGNOFF OPEN after 3153 s of `make check` (52.6 minutes). Its split was tests 144.4 s, decks 503.2 s, device fits 252.7 s, composition and proof 173.9 s, the Liberty 244.1 s at tt, 238.6 s at ss and 224.4 s at ff, the delay stage 221.2 s at tt, 54.0 s at ss and 43.9 s at ff, and then `signoff run` (logic 377 s, spec 629 s and arcs 604 s side by side, faults 360 s). The spec and arcs checks took twice their time at 98dcd2f, the tables bench's sample beside them. The next commit cuts that sample to the fastest and the slowest slew in place of the two fastest and two slowest, from 192, 144 and 60 decks of 512, 384 and 160 transients to 128, 96 and 40 decks of 320, 240 and 100 transients at tt, ss and ff.

The budget is 60 minutes on two cores.
