lipole output capacitance: @CELL@ @ARC@ at @CORNER@, output @OUTPUT@ and its coupling to gate @GATE@ at the pull-down and pull-up vectors
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
@SOURCES@
vgate gate 0 dc @GATE_LEVEL@ ac 1
vheld held 0 dc @HELD_LEVEL@
* Inject a unit AC current into the free output, which leaves the operating
* point where the cell puts it; the output's admittance then holds its
* capacitance in its imaginary part.
iinject 0 out dc 0 ac 1
@HOLDS@
xoutput @OUTPUT_PORTS@ @SUBCKT@
xcoupling @COUPLING_PORTS@ @SUBCKT@
.control
@ANALYSES@
echo "@VALUES@" > outcap.txt
quit
.endc
.end
