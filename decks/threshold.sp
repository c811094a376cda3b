lipole threshold family: @CELL@ @ARC@ @NETWORK@ at @CORNER@
@HEADER@
.include @NETLIST@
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
