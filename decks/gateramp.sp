lipole gate ramp: @CELL@ @ARC@ at @CORNER@, gate net @GATE@ probed at shares @LEVELS@ of its swing, input slew @SLEW@ s, loads @LOADS@ F
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vin in 0 pwl(@RAMP@)
cload out 0 @LOAD@
xdut @PORTS@ @CELL@
.control
@TRANSIENTS@
echo "@VALUES@" > gateramp.txt
quit
.endc
.end
