.subckt relax_osc vdda vddd vss iin pbias vh vl run cdrv csense out

* CURRENT STEERING AND PRECHARGE
Xdrive vdda vss iin run q qb vl cdrv osc_drive

* WINDOW COMPARATORS
Xhigh vdda vss pbias csense vh r run cmp
Xlow vdda vss pbias vl csense s run cmp

* LATCH AND LEVEL SHIFT
Xlatch vdda vss s r run q qb sr_latch
Xshift vdda vddd vss q out ls_down

* WIRE LOADS
Xload_s s vss cparasitic C=5f
Xload_r r vss cparasitic C=5f
Xload_q q vss cparasitic C=10f
Xload_qb qb vss cparasitic C=10f

.ends relax_osc
