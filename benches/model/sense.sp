liven-bank model blocks: sense, latch and output on a bitline that one cell discharges

.include @HEADER@
.include @NETLIST@
.include bitline.spice

.param supply={vdd}
.csparam supply_c={vdd}
VDD VDD 0 {supply}

* a '0' read onto the model's bitline capacitance, precharge off and SAE open
* Q is loaded by its wire and a kit flop
VWL WL 0 PWL(0 0 1n 0 1.05n {supply})
XCELL BL WL 0 VDD 0 bitcell
CBL BL 0 {bitline_cap}
XPRE BL VDD SO VDD 0 precharge
XSENSE BL VDD 0 SO QLB VDD VDD 0 sense
XISO QLB 0 Q VDD 0 out_iso
CQ Q 0 10f

* wires of the column's extraction, lumped
CSO SO 0 {so_wire}
CQL XSENSE.QL 0 {ql_wire}
CQLB QLB 0 {qlb_wire}
CQWIRE Q 0 {q_wire}
XCAPTURE 0 Q 0 0 VDD VDD QCAP sky130_fd_sc_hd__dfxtp_1

.ic v(bl)={supply} v(xcell.q)=0 v(xcell.qb)={supply}

.control
set num_threads=1
option numdgt=7
let supply = supply_c
let half = 0.5 * supply
let trip = trip_c
save v(bl) v(qlb) v(q)
let tstop = tstop_c
tran 2p $&tstop
let sense_s = -1
let output_s = -1
meas tran sense_s trig v(bl) val=$&trip fall=1 targ v(qlb) val=$&half rise=1
meas tran output_s trig v(qlb) val=$&half rise=1 targ v(q) val=$&half fall=1
echo "sense_s = $&sense_s"
echo "output_s = $&output_s"
rusage time
.endc
.end
