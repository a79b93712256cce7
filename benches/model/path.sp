liven-bank model blocks: bitline load, clock path and wordline

.include @HEADER@
.include @NETLIST@

.param supply={vdd}
.csparam supply_c={vdd}
VDD VDD 0 {supply}

* bitline load without its wire: 16 cells, precharge, sense and write driver on a driven node
* the far cell holds '0' and the others '1', as in the read
VLOAD LOAD_SOURCE 0 PWL(0 {supply} 1n {supply} 3n 0 4n 0 6n {supply} 7n {supply})
VLOADI LOAD_SOURCE BL_LOAD 0
XLOAD0 BL_LOAD 0 0 VDD 0 bitcell
XLOAD1 BL_LOAD 0 0 VDD 0 bitcell
XLOAD2 BL_LOAD 0 0 VDD 0 bitcell
XLOAD3 BL_LOAD 0 0 VDD 0 bitcell
XLOAD4 BL_LOAD 0 0 VDD 0 bitcell
XLOAD5 BL_LOAD 0 0 VDD 0 bitcell
XLOAD6 BL_LOAD 0 0 VDD 0 bitcell
XLOAD7 BL_LOAD 0 0 VDD 0 bitcell
XLOAD8 BL_LOAD 0 0 VDD 0 bitcell
XLOAD9 BL_LOAD 0 0 VDD 0 bitcell
XLOAD10 BL_LOAD 0 0 VDD 0 bitcell
XLOAD11 BL_LOAD 0 0 VDD 0 bitcell
XLOAD12 BL_LOAD 0 0 VDD 0 bitcell
XLOAD13 BL_LOAD 0 0 VDD 0 bitcell
XLOAD14 BL_LOAD 0 0 VDD 0 bitcell
XLOAD15 BL_LOAD 0 0 VDD 0 bitcell
XLOADPRE BL_LOAD VDD SO_LOAD VDD 0 precharge
XLOADSENSE BL_LOAD VDD 0 SO_LOAD QLB_LOAD VDD VDD 0 sense
XLOADWRITE BL_LOAD 0 0 VDD VDD VDD 0 write_driver

* clock path: kit clock gate and line drivers, timing block with the column_read bench's line loads
VCLK CLK 0 PULSE(0 {supply} 1n 150p 150p 9.85n 20n)
XGATE CLK VDD 0 0 VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
XLEAD GCLK 0 0 VDD VDD GCLK_B sky130_fd_sc_hd__clkinv_1
XDRIVE GCLK_B 0 0 VDD VDD CLKP sky130_fd_sc_hd__clkinv_2
XINVERT GCLK 0 0 VDD VDD CLKP_B sky130_fd_sc_hd__clkinv_2
XTIMING CLKP VDD 0 VDD 0 VDD CK PCH_B WLEN VGEN WDEN SAE SAE_B VDD VDD 0 timing
CPCH_B PCH_B 0 37f
CWDEN WDEN 0 13f
CSAE SAE 0 24f
CSAE_B SAE_B 0 68f
CWLEN_OTHERS WLEN 0 15f

* row 15 driver, its drawn wires and 16 cells reading '0' onto held bitlines
VBLROW BL_ROW 0 {supply}
XROW VDD VDD WLEN VGEN 0 VDD WL_DRV VGND_DRV VDD VDD 0 row_driver
RWL_0 WL_DRV WL_0 2.2
CWL_0 WL_0 0 1.32f
RWL_1 WL_0 WL_1 2.2
CWL_1 WL_1 0 1.32f
RWL_2 WL_1 WL_2 2.2
CWL_2 WL_2 0 1.32f
RWL_3 WL_2 WL_3 2.2
CWL_3 WL_3 0 1.32f
RWL_4 WL_3 WL_4 2.2
CWL_4 WL_4 0 1.32f
RWL_5 WL_4 WL_5 2.2
CWL_5 WL_5 0 1.32f
RWL_6 WL_5 WL_6 2.2
CWL_6 WL_6 0 1.32f
RWL_7 WL_6 WL_7 2.2
CWL_7 WL_7 0 1.32f
RWL_8 WL_7 WL_8 2.2
CWL_8 WL_8 0 1.32f
RWL_9 WL_8 WL_9 2.2
CWL_9 WL_9 0 1.32f
RWL_10 WL_9 WL_10 2.2
CWL_10 WL_10 0 1.32f
RWL_11 WL_10 WL_11 2.2
CWL_11 WL_11 0 1.32f
RWL_12 WL_11 WL_12 2.2
CWL_12 WL_12 0 1.32f
RWL_13 WL_12 WL_13 2.2
CWL_13 WL_13 0 1.32f
RWL_14 WL_13 WL_14 2.2
CWL_14 WL_14 0 1.32f
RWL_15 WL_14 WL_15 2.2
CWL_15 WL_15 0 1.32f
RVGND_0 VGND_DRV VGND_0 0.83
CVGND_0 VGND_0 0 1.7f
RVGND_1 VGND_0 VGND_1 0.83
CVGND_1 VGND_1 0 1.7f
RVGND_2 VGND_1 VGND_2 0.83
CVGND_2 VGND_2 0 1.7f
RVGND_3 VGND_2 VGND_3 0.83
CVGND_3 VGND_3 0 1.7f
RVGND_4 VGND_3 VGND_4 0.83
CVGND_4 VGND_4 0 1.7f
RVGND_5 VGND_4 VGND_5 0.83
CVGND_5 VGND_5 0 1.7f
RVGND_6 VGND_5 VGND_6 0.83
CVGND_6 VGND_6 0 1.7f
RVGND_7 VGND_6 VGND_7 0.83
CVGND_7 VGND_7 0 1.7f
RVGND_8 VGND_7 VGND_8 0.83
CVGND_8 VGND_8 0 1.7f
RVGND_9 VGND_8 VGND_9 0.83
CVGND_9 VGND_9 0 1.7f
RVGND_10 VGND_9 VGND_10 0.83
CVGND_10 VGND_10 0 1.7f
RVGND_11 VGND_10 VGND_11 0.83
CVGND_11 VGND_11 0 1.7f
RVGND_12 VGND_11 VGND_12 0.83
CVGND_12 VGND_12 0 1.7f
RVGND_13 VGND_12 VGND_13 0.83
CVGND_13 VGND_13 0 1.7f
RVGND_14 VGND_13 VGND_14 0.83
CVGND_14 VGND_14 0 1.7f
RVGND_15 VGND_14 VGND_15 0.83
XROW0 BL_ROW WL_0 VGND_0 VDD 0 bitcell
XROW1 BL_ROW WL_1 VGND_1 VDD 0 bitcell
XROW2 BL_ROW WL_2 VGND_2 VDD 0 bitcell
XROW3 BL_ROW WL_3 VGND_3 VDD 0 bitcell
XROW4 BL_ROW WL_4 VGND_4 VDD 0 bitcell
XROW5 BL_ROW WL_5 VGND_5 VDD 0 bitcell
XROW6 BL_ROW WL_6 VGND_6 VDD 0 bitcell
XROW7 BL_ROW WL_7 VGND_7 VDD 0 bitcell
XROW8 BL_ROW WL_8 VGND_8 VDD 0 bitcell
XROW9 BL_ROW WL_9 VGND_9 VDD 0 bitcell
XROW10 BL_ROW WL_10 VGND_10 VDD 0 bitcell
XROW11 BL_ROW WL_11 VGND_11 VDD 0 bitcell
XROW12 BL_ROW WL_12 VGND_12 VDD 0 bitcell
XROW13 BL_ROW WL_13 VGND_13 VDD 0 bitcell
XROW14 BL_ROW WL_14 VGND_14 VDD 0 bitcell
XROW15 BL_ROW WL_15 VGND_15 VDD 0 bitcell

.ic v(xload0.q)={supply} v(xload0.qb)=0 v(xload1.q)={supply} v(xload1.qb)=0
.ic v(xload2.q)={supply} v(xload2.qb)=0 v(xload3.q)={supply} v(xload3.qb)=0
.ic v(xload4.q)={supply} v(xload4.qb)=0 v(xload5.q)={supply} v(xload5.qb)=0
.ic v(xload6.q)={supply} v(xload6.qb)=0 v(xload7.q)={supply} v(xload7.qb)=0
.ic v(xload8.q)={supply} v(xload8.qb)=0 v(xload9.q)={supply} v(xload9.qb)=0
.ic v(xload10.q)={supply} v(xload10.qb)=0 v(xload11.q)={supply} v(xload11.qb)=0
.ic v(xload12.q)={supply} v(xload12.qb)=0 v(xload13.q)={supply} v(xload13.qb)=0
.ic v(xload14.q)={supply} v(xload14.qb)=0 v(xload15.q)=0 v(xload15.qb)={supply}
.ic v(xrow0.q)=0 v(xrow0.qb)={supply} v(xrow1.q)=0 v(xrow1.qb)={supply}
.ic v(xrow2.q)=0 v(xrow2.qb)={supply} v(xrow3.q)=0 v(xrow3.qb)={supply}
.ic v(xrow4.q)=0 v(xrow4.qb)={supply} v(xrow5.q)=0 v(xrow5.qb)={supply}
.ic v(xrow6.q)=0 v(xrow6.qb)={supply} v(xrow7.q)=0 v(xrow7.qb)={supply}
.ic v(xrow8.q)=0 v(xrow8.qb)={supply} v(xrow9.q)=0 v(xrow9.qb)={supply}
.ic v(xrow10.q)=0 v(xrow10.qb)={supply} v(xrow11.q)=0 v(xrow11.qb)={supply}
.ic v(xrow12.q)=0 v(xrow12.qb)={supply} v(xrow13.q)=0 v(xrow13.qb)={supply}
.ic v(xrow14.q)=0 v(xrow14.qb)={supply} v(xrow15.q)=0 v(xrow15.qb)={supply}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = supply_c
let half = 0.5 * supply

save v(bl_load) i(vloadi) v(clk) v(clkp) v(wlen) v(wl_15)
tran 5p 8n
wrdata bitline_load.txt v(bl_load) i(vloadi)
let clock_gate_s = -1
let timing_wlen_s = -1
let wordline_s = -1
meas tran clock_gate_s trig v(clk) val=$&half rise=1 targ v(clkp) val=$&half rise=1
meas tran timing_wlen_s trig v(clkp) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran wordline_s trig v(wlen) val=$&half rise=1 targ v(wl_15) val=$&half rise=1
echo "clock_gate_s = $&clock_gate_s"
echo "timing_wlen_s = $&timing_wlen_s"
echo "wordline_s = $&wordline_s"
rusage time
.endc
.end
