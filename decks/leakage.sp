lipole leakage: @CELL@ at @CORNER@, one instance for each input vector on a supply of its own
@HEADER@
.include @NETLIST@
* Tie every node to ground through 1e13 ohm, which gives a stack node between two
* off devices a DC path and draws 0.1 pA at 1 V, well below a cell's leakage. The
* 10 Gohm shunt of the other decks pulled such a node down and read
* XOR2xp5_ASAP7_75t_R at ff with both inputs high at 19.45 pW against 32.7 pW
* here; at 1e14 ohm the operating point of NAND2x2_ASAP7_75t_L at tt fails its
* gmin and source stepping.
.option rshunt=1e13
* Meter each instance where its current returns (vreturn).
@INSTANCES@
.control
set wr_singlescale
op
wrdata leakage.txt @PROBES@
quit
.endc
.end
