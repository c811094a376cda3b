lipole gate net capacitance: @CELL@ @ARC@ at @CORNER@, gate net @GATE@ whole and its coupling to input @PIN@ and output @OUTPUT@ at the pull-down and pull-up vectors
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
@SOURCES@
vheld held 0 dc @HELD_LEVEL@
* Inject a unit AC current into the exposed gate net with no DC part, so that
* the first stage holds the net at its own level.
iinject 0 gate dc 0 ac 1
xdut @PORTS@ @SUBCKT@
.control
@ANALYSES@
echo "@VALUES@" > gatecap.txt
quit
.endc
.end
