lipole ladder: net @NET@ at @CORNER@, @DRIVER@ @PIN@->@OUTPUT@ on the @EDGE@ edge of its output into @SINKS@, input slew @SLEW@ s
@HEADER@
@INCLUDES@
* Tie every node to ground through 10 Gohm: a stack node between two off devices
* has no other DC path in the OSDI model, and the operating point fails without one.
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vin in 0 pwl(@RAMP@)

* driver
xdriver @DRIVER_PORTS@ @DRIVER@

@RECEIVERS@

* wire resistors, in ohms
@RESISTORS@

* wire capacitances to ground, in farads
@CAPACITORS@

* The rusage keyword totalcputime prints the wall time since ngspice started,
* as "Total elapsed time (seconds)", which is read as the run's own time.
.control
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
echo "@VALUES@" > ladder.txt
rusage totalcputime
quit
.endc
.end
