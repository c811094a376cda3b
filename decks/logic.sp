lipole logic: @CELL@ at @CORNER@, one instance for each input vector
@HEADER@
.include @NETLIST@
vsup vdd 0 @SUPPLY@
@INSTANCES@
.control
set wr_singlescale
op
wrdata logic.txt @PROBES@
quit
.endc
.end
