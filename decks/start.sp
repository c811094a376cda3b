lipole slowest edge: @CELL@ @ARC@ at @CORNER@, @EDGE@ output, gate @GATE@ probed
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vin in 0 pwl(0 @FROM@ @BEGIN@ @FROM@ @END@ @TO@)
cload out 0 @LOAD@
xdut @PORTS@ @CELL@
.control
set wr_singlescale
tran @STEP@ @STOP@ 0 @STEP@
linearize v(in) @PROBE@ v(out)
wrdata start.txt v(in) @PROBE@ v(out)
quit
.endc
.end
