lipole device @FAMILY@ family: @CELL@ @ELEMENT@ of the @NETWORK@ at @CORNER@, forcing @FORCED@
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vfrac frac 0 0
vheld held 0 1
@FORCES@
xdut @PORTS@ @SUBCKT@
.control
set wr_singlescale
set appendwrite
@SWEEP@
quit
.endc
.end
