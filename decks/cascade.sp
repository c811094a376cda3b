lipole cascade: @CELL@ @ARC@ at @CORNER@, output @OUTPUT@ into @LOAD@ F while its gate @GATE@, an output of its own, drives @GATE_LOAD@ F, input slew @SLEW@ s
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vin in 0 pwl(@RAMP@)
cload out 0 @LOAD@
cgate gate 0 @GATE_LOAD@
xdut @PORTS@ @CELL@
.control
@TRANSIENTS@
echo "@VALUES@" > cascade.txt
quit
.endc
.end
