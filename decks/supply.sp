lipole @FAMILY@ family: @CELL@ @ARC@ @NETWORK@ at @CORNER@
@HEADER@
.include @NETLIST@
vsup vdd 0 @SUPPLY@
vfrac frac 0 0
bout @OUTPUT@ 0 V = v(frac)*v(vdd)
xdut @PORTS@ @CELL@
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
