lipole threshold family: @CELL@ @ARC@ @NETWORK@ at @CORNER@
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
bout @OUTPUT@ 0 V = @HELD@
xdut @PORTS@ @CELL@
.control
set wr_singlescale
dc vsup @START@ @STOP@ @STEP@
wrdata threshold.txt v(vdd) i(bout)
quit
.endc
.end
