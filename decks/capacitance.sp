lipole node capacitance: @CELL@ @ARC@ @NETWORK@ at @CORNER@, net @NET@ with the output at @OUTPUT_LEVEL@ V
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vout out 0 @OUTPUT_LEVEL@
* Inject a unit AC current, which leaves the operating point where the cell
* puts it; the node's admittance then holds its capacitance in its imaginary part.
iinject 0 node dc 0 ac 1
xdut @PORTS@ @SUBCKT@
.control
set wr_singlescale
ac lin 1 @FREQUENCY@ @FREQUENCY@
let capacitance = imag(1/v(node))/(2*pi*@FREQUENCY@)
wrdata capacitance.txt capacitance
quit
.endc
.end
