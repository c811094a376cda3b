lipole input pin capacitance: @CELL@ at @CORNER@, charge over swing of each input on both edges
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
@SOURCES@
@INSTANCES@
.control
tran @STEP@ @STOP@
@MEASURES@
echo "@VALUES@" > pincap.txt
quit
.endc
.end
