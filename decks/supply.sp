lipole @FAMILY@ family: @CELL@ @ARC@ @NETWORK@ at @CORNER@
@HEADER@
.include @NETLIST@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vfrac frac 0 0
bout @OUTPUT@ 0 V = v(frac)*v(vdd)
xdut @PORTS@ @SUBCKT@
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach supply @SUPPLIES@
  alter vsup dc = $supply
  dc vfrac 0 1 0.01
  wrdata sweep.txt v(vdd) v(@OUTPUT@) i(bout)
end
quit
.endc
.end
