lipole logic: @CELL@ at @CORNER@, one instance for each input vector
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
@INSTANCES@
.control
set wr_singlescale
op
wrdata logic.txt @PROBES@
quit
.endc
.end
