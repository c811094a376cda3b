lipole receiver capacitance: @CELL@ at @CORNER@, charge into each input up to its @SWITCH@ and on to its upper slew threshold, slews @SLEWS@ s, outputs loaded with @LOAD@ F
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
* Check branch currents to 10 pA: the input sources carry a few pA of gate
* leakage, which fails the default 1 pA check and costs some twenty Newton
* iterations on every step.
.option abstol=1e-11
* Factor with KLU: a deck holds dozens of instances, and KLU solves that
* matrix in about 70% of the time Sparse takes, to the same figures.
.option klu
vsup vdd 0 @SUPPLY@

* pin sources
@SOURCES@

* instances and their output loads
@INSTANCES@

.control
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
echo "@VALUES@" > receiver.txt
quit
.endc
.end
