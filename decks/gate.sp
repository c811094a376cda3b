lipole gate family: @CELL@ @ARC@ at @CORNER@, gate on @GATE@, other inputs at the @HELD@ vector
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vgate gate 0 0
vfrac frac 0 0
bout out 0 V = v(frac)*v(vdd)
xdut @PORTS@ @SUBCKT@
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level @GATES@
  alter vgate dc = $level
  dc vfrac 0 1 0.01
  wrdata gate.txt v(gate) v(out) i(bout)
end
quit
.endc
.end
