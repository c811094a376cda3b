lipole threshold family: @CELL@ @ARC@ @NETWORK@ at @CORNER@, current read at the @RAIL@ pin
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
* Read the current at the network's own rail, because while the drain is held
* apart from the gate the other network conducts backwards through the output.
vrail @METER@ 0
* Select the held drain with a source rather than a comparison in the B-source,
* whose step stops the operating point of the extracted cells.
vheld held 0 1
bout out 0 V = v(held) * (@HELD_LOW@) + (1 - v(held)) * (@HELD@)
xdut @PORTS@ @CELL@
.control
set wr_singlescale
set appendwrite
dc vsup @START@ @LAST_HELD@ @STEP@
wrdata threshold.txt v(vdd) v(out) i(vrail)
alter vheld dc = 0
dc vsup @HOLD@ @STOP@ @STEP@
wrdata threshold.txt v(vdd) v(out) i(vrail)
quit
.endc
.end
