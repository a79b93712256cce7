liven-bank model reference: read access of the far '0' on the extracted column, CLK to Q

.include @HEADER@
.include @NETLIST@

.param supply={vdd}
.csparam supply_c={vdd}

* VDDP tied to VDD, no header
VDD VDD 0 {supply}
VBENCH VDD_BENCH 0 {supply}

* macro clock, one rising edge, through the sequencer's clock gate and line drivers with READY high
VCLK CLK 0 PULSE(0 {supply} 1n 150p 150p 9.85n 20n)
XGATE CLK VDD 0 0 VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
XLEAD GCLK 0 0 VDD VDD GCLK_B sky130_fd_sc_hd__clkinv_1
XDRIVE GCLK_B 0 0 VDD VDD CLKP sky130_fd_sc_hd__clkinv_2
XINVERT GCLK 0 0 VDD VDD CLKP_B sky130_fd_sc_hd__clkinv_2

* input latches and predecoders, settled for a read of row 15
VHIGH HIGH_SOURCE 0 {supply}
RCE HIGH_SOURCE CE_L 1k
RWE 0 WE_L 1k
RWEB HIGH_SOURCE WE_LB 1k
RPA HIGH_SOURCE PA 1k
RPB HIGH_SOURCE PB 1k
RD 0 D_L 1k

* isolation released
RISO 0 ISO 1k
RISOB HIGH_SOURCE ISO_B 1k

XTIMING CLKP CE_L WE_L WE_LB ISO ISO_B CK PCH_B WLEN VGEN WDEN SAE SAE_B VDD VDD 0 timing

* lines across the 16 columns, estimated
CPCH_B PCH_B 0 13f
CWDEN WDEN 0 13f
CSAE SAE 0 13f
CSAE_B SAE_B 0 13f
CISO ISO 0 13f
CISO_B ISO_B 0 13f

* gates of the 15 other precharges, sense latches and row drivers
* charge drawn on each edge at tt, closing edge for SAE and SAE_B
CPCH_OTHERS PCH_B 0 24f
CSAE_OTHERS SAE 0 11f
* SAE_B also reaches each sense header's gate, about 2.5 fF a column with its wire in the extraction
CSAE_B_OTHERS SAE_B 0 55f
CWLEN_OTHERS WLEN 0 15f

* row 15 selected
XROW15 PA PB WLEN VGEN ISO ISO_B WL_DRV_15 VGND_DRV_15 VDD VDD 0 row_driver

* row 15 wires of the drawn widths, this column on the far tap, whose own wire is in its extraction
RWL_15_0 WL_DRV_15 WL_15_0 2.2
CWL_15_0 WL_15_0 0 1.32f
RWL_15_1 WL_15_0 WL_15_1 2.2
CWL_15_1 WL_15_1 0 1.32f
RWL_15_2 WL_15_1 WL_15_2 2.2
CWL_15_2 WL_15_2 0 1.32f
RWL_15_3 WL_15_2 WL_15_3 2.2
CWL_15_3 WL_15_3 0 1.32f
RWL_15_4 WL_15_3 WL_15_4 2.2
CWL_15_4 WL_15_4 0 1.32f
RWL_15_5 WL_15_4 WL_15_5 2.2
CWL_15_5 WL_15_5 0 1.32f
RWL_15_6 WL_15_5 WL_15_6 2.2
CWL_15_6 WL_15_6 0 1.32f
RWL_15_7 WL_15_6 WL_15_7 2.2
CWL_15_7 WL_15_7 0 1.32f
RWL_15_8 WL_15_7 WL_15_8 2.2
CWL_15_8 WL_15_8 0 1.32f
RWL_15_9 WL_15_8 WL_15_9 2.2
CWL_15_9 WL_15_9 0 1.32f
RWL_15_10 WL_15_9 WL_15_10 2.2
CWL_15_10 WL_15_10 0 1.32f
RWL_15_11 WL_15_10 WL_15_11 2.2
CWL_15_11 WL_15_11 0 1.32f
RWL_15_12 WL_15_11 WL_15_12 2.2
CWL_15_12 WL_15_12 0 1.32f
RWL_15_13 WL_15_12 WL_15_13 2.2
CWL_15_13 WL_15_13 0 1.32f
RWL_15_14 WL_15_13 WL_15_14 2.2
CWL_15_14 WL_15_14 0 1.32f
RWL_15_15 WL_15_14 WL_15_15 2.2
RVGND_15_0 VGND_DRV_15 VGND_15_0 0.83
CVGND_15_0 VGND_15_0 0 1.7f
RVGND_15_1 VGND_15_0 VGND_15_1 0.83
CVGND_15_1 VGND_15_1 0 1.7f
RVGND_15_2 VGND_15_1 VGND_15_2 0.83
CVGND_15_2 VGND_15_2 0 1.7f
RVGND_15_3 VGND_15_2 VGND_15_3 0.83
CVGND_15_3 VGND_15_3 0 1.7f
RVGND_15_4 VGND_15_3 VGND_15_4 0.83
CVGND_15_4 VGND_15_4 0 1.7f
RVGND_15_5 VGND_15_4 VGND_15_5 0.83
CVGND_15_5 VGND_15_5 0 1.7f
RVGND_15_6 VGND_15_5 VGND_15_6 0.83
CVGND_15_6 VGND_15_6 0 1.7f
RVGND_15_7 VGND_15_6 VGND_15_7 0.83
CVGND_15_7 VGND_15_7 0 1.7f
RVGND_15_8 VGND_15_7 VGND_15_8 0.83
CVGND_15_8 VGND_15_8 0 1.7f
RVGND_15_9 VGND_15_8 VGND_15_9 0.83
CVGND_15_9 VGND_15_9 0 1.7f
RVGND_15_10 VGND_15_9 VGND_15_10 0.83
CVGND_15_10 VGND_15_10 0 1.7f
RVGND_15_11 VGND_15_10 VGND_15_11 0.83
CVGND_15_11 VGND_15_11 0 1.7f
RVGND_15_12 VGND_15_11 VGND_15_12 0.83
CVGND_15_12 VGND_15_12 0 1.7f
RVGND_15_13 VGND_15_12 VGND_15_13 0.83
CVGND_15_13 VGND_15_13 0 1.7f
RVGND_15_14 VGND_15_13 VGND_15_14 0.83
CVGND_15_14 VGND_15_14 0 1.7f
RVGND_15_15 VGND_15_14 VGND_15_15 0.83

* rows 0 to 14 held off
XCOLUMN VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL_15_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VGND_15_15
+ PCH_B WDEN SAE SAE_B ISO ISO_B D_L Q column

* the other 15 cells of row 15 read '0' into VGND
* each bitline starts precharged, 54 fF for its drawn wire and 15 unselected cells at tt
XCELL_0 BL_0 WL_15_0 VGND_15_0 VDD 0 bitcell
CBL_0 BL_0 0 54f
XCELL_1 BL_1 WL_15_1 VGND_15_1 VDD 0 bitcell
CBL_1 BL_1 0 54f
XCELL_2 BL_2 WL_15_2 VGND_15_2 VDD 0 bitcell
CBL_2 BL_2 0 54f
XCELL_3 BL_3 WL_15_3 VGND_15_3 VDD 0 bitcell
CBL_3 BL_3 0 54f
XCELL_4 BL_4 WL_15_4 VGND_15_4 VDD 0 bitcell
CBL_4 BL_4 0 54f
XCELL_5 BL_5 WL_15_5 VGND_15_5 VDD 0 bitcell
CBL_5 BL_5 0 54f
XCELL_6 BL_6 WL_15_6 VGND_15_6 VDD 0 bitcell
CBL_6 BL_6 0 54f
XCELL_7 BL_7 WL_15_7 VGND_15_7 VDD 0 bitcell
CBL_7 BL_7 0 54f
XCELL_8 BL_8 WL_15_8 VGND_15_8 VDD 0 bitcell
CBL_8 BL_8 0 54f
XCELL_9 BL_9 WL_15_9 VGND_15_9 VDD 0 bitcell
CBL_9 BL_9 0 54f
XCELL_10 BL_10 WL_15_10 VGND_15_10 VDD 0 bitcell
CBL_10 BL_10 0 54f
XCELL_11 BL_11 WL_15_11 VGND_15_11 VDD 0 bitcell
CBL_11 BL_11 0 54f
XCELL_12 BL_12 WL_15_12 VGND_15_12 VDD 0 bitcell
CBL_12 BL_12 0 54f
XCELL_13 BL_13 WL_15_13 VGND_15_13 VDD 0 bitcell
CBL_13 BL_13 0 54f
XCELL_14 BL_14 WL_15_14 VGND_15_14 VDD 0 bitcell
CBL_14 BL_14 0 54f

* output wire and a kit flop
CQ Q 0 10f
XCAPTURE CLK Q 0 0 VDD_BENCH VDD_BENCH QCAP sky130_fd_sc_hd__dfxtp_1

* stored pattern, the opposite value in the sense latch, the other bitlines precharged
.ic v(xcolumn.xcell0_q)={supply} v(xcolumn.xcell0_qb)=0
.ic v(xcolumn.xcell1_q)={supply} v(xcolumn.xcell1_qb)=0
.ic v(xcolumn.xcell2_q)={supply} v(xcolumn.xcell2_qb)=0
.ic v(xcolumn.xcell3_q)={supply} v(xcolumn.xcell3_qb)=0
.ic v(xcolumn.xcell4_q)={supply} v(xcolumn.xcell4_qb)=0
.ic v(xcolumn.xcell5_q)={supply} v(xcolumn.xcell5_qb)=0
.ic v(xcolumn.xcell6_q)={supply} v(xcolumn.xcell6_qb)=0
.ic v(xcolumn.xcell7_q)={supply} v(xcolumn.xcell7_qb)=0
.ic v(xcolumn.xcell8_q)={supply} v(xcolumn.xcell8_qb)=0
.ic v(xcolumn.xcell9_q)={supply} v(xcolumn.xcell9_qb)=0
.ic v(xcolumn.xcell10_q)={supply} v(xcolumn.xcell10_qb)=0
.ic v(xcolumn.xcell11_q)={supply} v(xcolumn.xcell11_qb)=0
.ic v(xcolumn.xcell12_q)={supply} v(xcolumn.xcell12_qb)=0
.ic v(xcolumn.xcell13_q)={supply} v(xcolumn.xcell13_qb)=0
.ic v(xcolumn.xcell14_q)={supply} v(xcolumn.xcell14_qb)=0
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={supply}
.ic v(xcolumn.xsense_ql)={supply} v(xcolumn.qlb)=0
.ic v(xcell_0.q)=0 v(xcell_0.qb)={supply} v(bl_0)={supply}
.ic v(xcell_1.q)=0 v(xcell_1.qb)={supply} v(bl_1)={supply}
.ic v(xcell_2.q)=0 v(xcell_2.qb)={supply} v(bl_2)={supply}
.ic v(xcell_3.q)=0 v(xcell_3.qb)={supply} v(bl_3)={supply}
.ic v(xcell_4.q)=0 v(xcell_4.qb)={supply} v(bl_4)={supply}
.ic v(xcell_5.q)=0 v(xcell_5.qb)={supply} v(bl_5)={supply}
.ic v(xcell_6.q)=0 v(xcell_6.qb)={supply} v(bl_6)={supply}
.ic v(xcell_7.q)=0 v(xcell_7.qb)={supply} v(bl_7)={supply}
.ic v(xcell_8.q)=0 v(xcell_8.qb)={supply} v(bl_8)={supply}
.ic v(xcell_9.q)=0 v(xcell_9.qb)={supply} v(bl_9)={supply}
.ic v(xcell_10.q)=0 v(xcell_10.qb)={supply} v(bl_10)={supply}
.ic v(xcell_11.q)=0 v(xcell_11.qb)={supply} v(bl_11)={supply}
.ic v(xcell_12.q)=0 v(xcell_12.qb)={supply} v(bl_12)={supply}
.ic v(xcell_13.q)=0 v(xcell_13.qb)={supply} v(bl_13)={supply}
.ic v(xcell_14.q)=0 v(xcell_14.qb)={supply} v(bl_14)={supply}

.control
set num_threads=1
save v(clk) v(wl_15_15) v(xcolumn.bl) v(xcolumn.qlb) v(q)
tran 5p 10n
let half = 0.5 * supply_c
let access_s = -1
meas tran access_s trig v(clk) val=$&half rise=1 targ v(q) val=$&half fall=1
let last = length(time) - 1
let read_errors = (v(xcolumn.qlb)[last] lt half) + (v(q)[last] gt half)
let read_errors = read_errors gt 0
echo "access_s = $&access_s"
echo "read_errors = $&read_errors"
rusage time
.endc
.end
