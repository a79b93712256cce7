liven-bank bitcell bench: the macro's write pulse on row 15, far cell written '1' beside 15 cells written '0'

.include @HEADER@
.include @NETLIST@

.csparam supply_c={vdd}

* VDDP tied to VDD, no header
VDD VDD 0 {vdd}

* periphery clock, one rising edge
VCLKP CLKP_SOURCE 0 PULSE(0 {vdd} 1n 150p 150p 9.85n 20n)
RCLKP CLKP_SOURCE CLKP 500

* input latches and predecoders, settled for a write of row 15
VHIGH HIGH_SOURCE 0 {vdd}
RCE HIGH_SOURCE CE_L 1k
RWE HIGH_SOURCE WE_L 1k
RWEB 0 WE_LB 1k
RPA HIGH_SOURCE PA 1k
RPB HIGH_SOURCE PB 1k

* isolation released
RISO 0 ISO 1k
RISOB HIGH_SOURCE ISO_B 1k

XTIMING CLKP CE_L WE_L WE_LB ISO ISO_B CK PCH_B WLEN VGEN WDEN SAE SAE_B VDD VDD 0 timing

* lines across the 16 columns, estimated, and the gates on them
CPCH_B PCH_B 0 37f
CWDEN WDEN 0 13f
CSAE SAE 0 24f
CSAE_B SAE_B 0 68f
CWLEN_OTHERS WLEN 0 15f

XROW15 PA PB WLEN VGEN ISO ISO_B WL_DRV_15 VGND_DRV_15 VDD VDD 0 row_driver

* row 15 wires of the drawn widths, a cell on every tap
.subckt row_line DRIVE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 r=1 c=1f
R0 DRIVE T0 {r}
C0 T0 0 {c}
R1 T0 T1 {r}
C1 T1 0 {c}
R2 T1 T2 {r}
C2 T2 0 {c}
R3 T2 T3 {r}
C3 T3 0 {c}
R4 T3 T4 {r}
C4 T4 0 {c}
R5 T4 T5 {r}
C5 T5 0 {c}
R6 T5 T6 {r}
C6 T6 0 {c}
R7 T6 T7 {r}
C7 T7 0 {c}
R8 T7 T8 {r}
C8 T8 0 {c}
R9 T8 T9 {r}
C9 T9 0 {c}
R10 T9 T10 {r}
C10 T10 0 {c}
R11 T10 T11 {r}
C11 T11 0 {c}
R12 T11 T12 {r}
C12 T12 0 {c}
R13 T12 T13 {r}
C13 T13 0 {c}
R14 T13 T14 {r}
C14 T14 0 {c}
R15 T14 T15 {r}
C15 T15 0 {c}
.ends

XWL WL_DRV_15 WL_15_0 WL_15_1 WL_15_2 WL_15_3 WL_15_4 WL_15_5 WL_15_6 WL_15_7 WL_15_8 WL_15_9 WL_15_10 WL_15_11 WL_15_12 WL_15_13 WL_15_14 WL_15_15 row_line r=2.2 c=1.32f
XVGND VGND_DRV_15 VGND_15_0 VGND_15_1 VGND_15_2 VGND_15_3 VGND_15_4 VGND_15_5 VGND_15_6 VGND_15_7 VGND_15_8 VGND_15_9 VGND_15_10 VGND_15_11 VGND_15_12 VGND_15_13 VGND_15_14 VGND_15_15 row_line r=0.83 c=1.7f

* columns 0 to 14 write '0' through their write drivers, column 15 writes '1'
XCELL_0 BL_0 WL_15_0 VGND_15_0 VDD 0 bitcell
RBL_0 BL_0 0 1k
CBL_0 BL_0 0 69f
XCELL_1 BL_1 WL_15_1 VGND_15_1 VDD 0 bitcell
RBL_1 BL_1 0 1k
CBL_1 BL_1 0 69f
XCELL_2 BL_2 WL_15_2 VGND_15_2 VDD 0 bitcell
RBL_2 BL_2 0 1k
CBL_2 BL_2 0 69f
XCELL_3 BL_3 WL_15_3 VGND_15_3 VDD 0 bitcell
RBL_3 BL_3 0 1k
CBL_3 BL_3 0 69f
XCELL_4 BL_4 WL_15_4 VGND_15_4 VDD 0 bitcell
RBL_4 BL_4 0 1k
CBL_4 BL_4 0 69f
XCELL_5 BL_5 WL_15_5 VGND_15_5 VDD 0 bitcell
RBL_5 BL_5 0 1k
CBL_5 BL_5 0 69f
XCELL_6 BL_6 WL_15_6 VGND_15_6 VDD 0 bitcell
RBL_6 BL_6 0 1k
CBL_6 BL_6 0 69f
XCELL_7 BL_7 WL_15_7 VGND_15_7 VDD 0 bitcell
RBL_7 BL_7 0 1k
CBL_7 BL_7 0 69f
XCELL_8 BL_8 WL_15_8 VGND_15_8 VDD 0 bitcell
RBL_8 BL_8 0 1k
CBL_8 BL_8 0 69f
XCELL_9 BL_9 WL_15_9 VGND_15_9 VDD 0 bitcell
RBL_9 BL_9 0 1k
CBL_9 BL_9 0 69f
XCELL_10 BL_10 WL_15_10 VGND_15_10 VDD 0 bitcell
RBL_10 BL_10 0 1k
CBL_10 BL_10 0 69f
XCELL_11 BL_11 WL_15_11 VGND_15_11 VDD 0 bitcell
RBL_11 BL_11 0 1k
CBL_11 BL_11 0 69f
XCELL_12 BL_12 WL_15_12 VGND_15_12 VDD 0 bitcell
RBL_12 BL_12 0 1k
CBL_12 BL_12 0 69f
XCELL_13 BL_13 WL_15_13 VGND_15_13 VDD 0 bitcell
RBL_13 BL_13 0 1k
CBL_13 BL_13 0 69f
XCELL_14 BL_14 WL_15_14 VGND_15_14 VDD 0 bitcell
RBL_14 BL_14 0 1k
CBL_14 BL_14 0 69f
XCELL_15 BL_15 WL_15_15 VGND_15_15 VDD 0 bitcell
RBL_15 BL_15 VDD 1k
CBL_15 BL_15 0 69f

* every cell starts with the opposite value
.ic v(xcell_0.q)={vdd} v(xcell_0.qb)=0
.ic v(xcell_1.q)={vdd} v(xcell_1.qb)=0
.ic v(xcell_2.q)={vdd} v(xcell_2.qb)=0
.ic v(xcell_3.q)={vdd} v(xcell_3.qb)=0
.ic v(xcell_4.q)={vdd} v(xcell_4.qb)=0
.ic v(xcell_5.q)={vdd} v(xcell_5.qb)=0
.ic v(xcell_6.q)={vdd} v(xcell_6.qb)=0
.ic v(xcell_7.q)={vdd} v(xcell_7.qb)=0
.ic v(xcell_8.q)={vdd} v(xcell_8.qb)=0
.ic v(xcell_9.q)={vdd} v(xcell_9.qb)=0
.ic v(xcell_10.q)={vdd} v(xcell_10.qb)=0
.ic v(xcell_11.q)={vdd} v(xcell_11.qb)=0
.ic v(xcell_12.q)={vdd} v(xcell_12.qb)=0
.ic v(xcell_13.q)={vdd} v(xcell_13.qb)=0
.ic v(xcell_14.q)={vdd} v(xcell_14.qb)=0
.ic v(xcell_15.q)=0 v(xcell_15.qb)={vdd}

.control
set num_threads=1
save v(wl_15_15) v(vgnd_15_15) v(xcell_15.q) v(xcell_15.qb)
tran 20p 12n
let half = 0.5 * supply_c
let vgnd_rise = -1
let vgnd_fall = -1
let wl_rise = -1
let wl_fall = -1
meas tran vgnd_rise when v(vgnd_15_15)=half rise=1
meas tran vgnd_fall when v(vgnd_15_15)=half fall=1
meas tran wl_rise when v(wl_15_15)=half rise=1
meas tran wl_fall when v(wl_15_15)=half fall=1
let last = length(time) - 1
let far_written = v(xcell_15.q)[last] gt half and v(xcell_15.qb)[last] lt half
let vgnd_rise_s = vgnd_rise
let vgnd_fall_s = vgnd_fall
let wl_rise_s = wl_rise
let wl_fall_s = wl_fall
print vgnd_rise_s vgnd_fall_s wl_rise_s wl_fall_s far_written
rusage time
.endc
.end
