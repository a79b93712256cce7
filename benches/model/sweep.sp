liven-bank model blocks: read current, keeper current and sense trip against the bitline

.include @HEADER@
.include @NETLIST@

.param supply={vdd}
.csparam supply_c={vdd}
VDD VDD 0 {supply}

* a stored '0' read onto a held bitline, with the keeper against it
VSWEEP BL_SWEEP 0 {supply}
VCELL BL_SWEEP BL_CELL 0
XREAD BL_CELL VDD 0 VDD 0 bitcell
VKEEP BL_SWEEP BL_KEEP 0
XKEEP BL_KEEP VDD 0 VDD 0 precharge

* sense inverter, swept on its own so that its high gain cannot upset the cell's solution
VTRIP BL_TRIP 0 {supply}
XTRIP BL_TRIP VDD 0 SO_TRIP QLB_TRIP VDD VDD 0 sense
.nodeset v(xread.q)=0 v(xread.qb)={supply}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = supply_c
dc vsweep 0 $&supply 5m
wrdata read_sweep.txt i(vcell) i(vkeep) v(xread.qb)
destroy all
dc vtrip 0 $&supply 5m
wrdata trip_sweep.txt v(so_trip)
rusage time
.endc
.end
