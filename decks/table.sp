lipole table points: @CELL@ @ARC@ at @CORNER@, @EDGE@ output, input slew @SLEW@ s, lumped loads @LOADS@ F
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
* Check branch currents to 10 pA: the input source carries a few pA of gate
* leakage, which fails the default 1 pA check; without it NAND2x2_ASAP7_75t_L
* at tt took steps near 0.05 ps and minutes a deck, to the same figures.
.option abstol=1e-11
vsup vdd 0 @SUPPLY@
vin in 0 pwl(@RAMP@)
cload out 0 @LOAD@
xdut @PORTS@ @CELL@
.control
@TRANSIENTS@
echo "@VALUES@" > table.txt
quit
.endc
.end
