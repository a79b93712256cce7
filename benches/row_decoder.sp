row decoder block bench

.include $ROOT/spice/row_decoder.spice

* supplies
* ngspice 45 renames a node called like a parameter (vdd) once it sits past
* about the 100th node of an instance line, so the always-on rail is VDD_RAIL
VVDD VDD_RAIL 0 {vdd}
VVSS VSS 0 0
VVDDP VDDP_SOURCE 0 PWL(0 0 2n 0 3n {vdd} 17n {vdd} 18n 0)
RVDDP VDDP_SOURCE VDDP 2

* address from the input latches: row 10, row 5, row 10
VA0 A0_SOURCE 0 PWL(0 0 8.5n 0 8.6n {vdd} 13n {vdd} 13.1n 0)
VA0B A0B_SOURCE 0 PWL(0 0 2n 0 3n {vdd} 8.5n {vdd} 8.6n 0 13n 0 13.1n {vdd} 17n {vdd} 18n 0)
VA1 A1_SOURCE 0 PWL(0 0 2n 0 3n {vdd} 8.5n {vdd} 8.6n 0 13n 0 13.1n {vdd} 17n {vdd} 18n 0)
VA1B A1B_SOURCE 0 PWL(0 0 8.5n 0 8.6n {vdd} 13n {vdd} 13.1n 0)
VA2 A2_SOURCE 0 PWL(0 0 8.5n 0 8.6n {vdd} 13n {vdd} 13.1n 0)
VA2B A2B_SOURCE 0 PWL(0 0 2n 0 3n {vdd} 8.5n {vdd} 8.6n 0 13n 0 13.1n {vdd} 17n {vdd} 18n 0)
VA3 A3_SOURCE 0 PWL(0 0 2n 0 3n {vdd} 8.5n {vdd} 8.6n 0 13n 0 13.1n {vdd} 17n {vdd} 18n 0)
VA3B A3B_SOURCE 0 PWL(0 0 8.5n 0 8.6n {vdd} 13n {vdd} 13.1n 0)
RA0 A0_SOURCE A0 3k
RA0B A0B_SOURCE A0B 3k
RA1 A1_SOURCE A1 3k
RA1B A1B_SOURCE A1B 3k
RA2 A2_SOURCE A2 3k
RA2B A2B_SOURCE A2B 3k
RA3 A3_SOURCE A3 3k
RA3B A3B_SOURCE A3B 3k

* enables from the timing block, with their 13 fF of line
* read of row 10, write of row 5, then a write of row 10 cut by ISO
VWLEN WLEN_SOURCE 0 PWL(0 0 5n 0 5.1n {vdd} 7.5n {vdd} 7.6n 0 9.5n 0 9.6n {vdd} 12n {vdd} 12.1n 0 14n 0 14.1n {vdd} 17n {vdd} 18n 0)
VVGEN VGEN_SOURCE 0 PWL(0 0 9.5n 0 9.6n {vdd} 10.7n {vdd} 10.8n 0 14n 0 14.1n {vdd} 17n {vdd} 18n 0)
RWLEN WLEN_SOURCE WLEN 500
RVGEN VGEN_SOURCE VGEN 500
CWLEN WLEN VSS 13f
CVGEN VGEN VSS 13f

* isolation on VDD: power-down, wake, then power-down in the middle of the second write
VISO ISO_SOURCE 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 14.7n 0 14.8n {vdd})
VISOB ISO_B_SOURCE 0 PWL(0 0 4n 0 4.1n {vdd} 14.7n {vdd} 14.8n 0)
RISO ISO_SOURCE ISO 1k
RISOB ISO_B_SOURCE ISO_B 1k

XDUT VDDP VDD_RAIL VSS A0 A0B A1 A1B A2 A2B A3 A3B WLEN VGEN ISO ISO_B
+ WL_0_0 WL_0_1 WL_0_2 WL_0_3 WL_0_4 WL_0_5 WL_0_6 WL_0_7 WL_0_8 WL_0_9 WL_0_10 WL_0_11 WL_0_12 WL_0_13 WL_0_14 WL_0_15
+ WL_1_0 WL_1_1 WL_1_2 WL_1_3 WL_1_4 WL_1_5 WL_1_6 WL_1_7 WL_1_8 WL_1_9 WL_1_10 WL_1_11 WL_1_12 WL_1_13 WL_1_14 WL_1_15
+ WL_2_0 WL_2_1 WL_2_2 WL_2_3 WL_2_4 WL_2_5 WL_2_6 WL_2_7 WL_2_8 WL_2_9 WL_2_10 WL_2_11 WL_2_12 WL_2_13 WL_2_14 WL_2_15
+ WL_3_0 WL_3_1 WL_3_2 WL_3_3 WL_3_4 WL_3_5 WL_3_6 WL_3_7 WL_3_8 WL_3_9 WL_3_10 WL_3_11 WL_3_12 WL_3_13 WL_3_14 WL_3_15
+ WL_4_0 WL_4_1 WL_4_2 WL_4_3 WL_4_4 WL_4_5 WL_4_6 WL_4_7 WL_4_8 WL_4_9 WL_4_10 WL_4_11 WL_4_12 WL_4_13 WL_4_14 WL_4_15
+ WL_5_0 WL_5_1 WL_5_2 WL_5_3 WL_5_4 WL_5_5 WL_5_6 WL_5_7 WL_5_8 WL_5_9 WL_5_10 WL_5_11 WL_5_12 WL_5_13 WL_5_14 WL_5_15
+ WL_6_0 WL_6_1 WL_6_2 WL_6_3 WL_6_4 WL_6_5 WL_6_6 WL_6_7 WL_6_8 WL_6_9 WL_6_10 WL_6_11 WL_6_12 WL_6_13 WL_6_14 WL_6_15
+ WL_7_0 WL_7_1 WL_7_2 WL_7_3 WL_7_4 WL_7_5 WL_7_6 WL_7_7 WL_7_8 WL_7_9 WL_7_10 WL_7_11 WL_7_12 WL_7_13 WL_7_14 WL_7_15
+ WL_8_0 WL_8_1 WL_8_2 WL_8_3 WL_8_4 WL_8_5 WL_8_6 WL_8_7 WL_8_8 WL_8_9 WL_8_10 WL_8_11 WL_8_12 WL_8_13 WL_8_14 WL_8_15
+ WL_9_0 WL_9_1 WL_9_2 WL_9_3 WL_9_4 WL_9_5 WL_9_6 WL_9_7 WL_9_8 WL_9_9 WL_9_10 WL_9_11 WL_9_12 WL_9_13 WL_9_14 WL_9_15
+ WL_10_0 WL_10_1 WL_10_2 WL_10_3 WL_10_4 WL_10_5 WL_10_6 WL_10_7 WL_10_8 WL_10_9 WL_10_10 WL_10_11 WL_10_12 WL_10_13 WL_10_14 WL_10_15
+ WL_11_0 WL_11_1 WL_11_2 WL_11_3 WL_11_4 WL_11_5 WL_11_6 WL_11_7 WL_11_8 WL_11_9 WL_11_10 WL_11_11 WL_11_12 WL_11_13 WL_11_14 WL_11_15
+ WL_12_0 WL_12_1 WL_12_2 WL_12_3 WL_12_4 WL_12_5 WL_12_6 WL_12_7 WL_12_8 WL_12_9 WL_12_10 WL_12_11 WL_12_12 WL_12_13 WL_12_14 WL_12_15
+ WL_13_0 WL_13_1 WL_13_2 WL_13_3 WL_13_4 WL_13_5 WL_13_6 WL_13_7 WL_13_8 WL_13_9 WL_13_10 WL_13_11 WL_13_12 WL_13_13 WL_13_14 WL_13_15
+ WL_14_0 WL_14_1 WL_14_2 WL_14_3 WL_14_4 WL_14_5 WL_14_6 WL_14_7 WL_14_8 WL_14_9 WL_14_10 WL_14_11 WL_14_12 WL_14_13 WL_14_14 WL_14_15
+ WL_15_0 WL_15_1 WL_15_2 WL_15_3 WL_15_4 WL_15_5 WL_15_6 WL_15_7 WL_15_8 WL_15_9 WL_15_10 WL_15_11 WL_15_12 WL_15_13 WL_15_14 WL_15_15
+ VGND_0_0 VGND_0_1 VGND_0_2 VGND_0_3 VGND_0_4 VGND_0_5 VGND_0_6 VGND_0_7 VGND_0_8 VGND_0_9 VGND_0_10 VGND_0_11 VGND_0_12 VGND_0_13 VGND_0_14 VGND_0_15
+ VGND_1_0 VGND_1_1 VGND_1_2 VGND_1_3 VGND_1_4 VGND_1_5 VGND_1_6 VGND_1_7 VGND_1_8 VGND_1_9 VGND_1_10 VGND_1_11 VGND_1_12 VGND_1_13 VGND_1_14 VGND_1_15
+ VGND_2_0 VGND_2_1 VGND_2_2 VGND_2_3 VGND_2_4 VGND_2_5 VGND_2_6 VGND_2_7 VGND_2_8 VGND_2_9 VGND_2_10 VGND_2_11 VGND_2_12 VGND_2_13 VGND_2_14 VGND_2_15
+ VGND_3_0 VGND_3_1 VGND_3_2 VGND_3_3 VGND_3_4 VGND_3_5 VGND_3_6 VGND_3_7 VGND_3_8 VGND_3_9 VGND_3_10 VGND_3_11 VGND_3_12 VGND_3_13 VGND_3_14 VGND_3_15
+ VGND_4_0 VGND_4_1 VGND_4_2 VGND_4_3 VGND_4_4 VGND_4_5 VGND_4_6 VGND_4_7 VGND_4_8 VGND_4_9 VGND_4_10 VGND_4_11 VGND_4_12 VGND_4_13 VGND_4_14 VGND_4_15
+ VGND_5_0 VGND_5_1 VGND_5_2 VGND_5_3 VGND_5_4 VGND_5_5 VGND_5_6 VGND_5_7 VGND_5_8 VGND_5_9 VGND_5_10 VGND_5_11 VGND_5_12 VGND_5_13 VGND_5_14 VGND_5_15
+ VGND_6_0 VGND_6_1 VGND_6_2 VGND_6_3 VGND_6_4 VGND_6_5 VGND_6_6 VGND_6_7 VGND_6_8 VGND_6_9 VGND_6_10 VGND_6_11 VGND_6_12 VGND_6_13 VGND_6_14 VGND_6_15
+ VGND_7_0 VGND_7_1 VGND_7_2 VGND_7_3 VGND_7_4 VGND_7_5 VGND_7_6 VGND_7_7 VGND_7_8 VGND_7_9 VGND_7_10 VGND_7_11 VGND_7_12 VGND_7_13 VGND_7_14 VGND_7_15
+ VGND_8_0 VGND_8_1 VGND_8_2 VGND_8_3 VGND_8_4 VGND_8_5 VGND_8_6 VGND_8_7 VGND_8_8 VGND_8_9 VGND_8_10 VGND_8_11 VGND_8_12 VGND_8_13 VGND_8_14 VGND_8_15
+ VGND_9_0 VGND_9_1 VGND_9_2 VGND_9_3 VGND_9_4 VGND_9_5 VGND_9_6 VGND_9_7 VGND_9_8 VGND_9_9 VGND_9_10 VGND_9_11 VGND_9_12 VGND_9_13 VGND_9_14 VGND_9_15
+ VGND_10_0 VGND_10_1 VGND_10_2 VGND_10_3 VGND_10_4 VGND_10_5 VGND_10_6 VGND_10_7 VGND_10_8 VGND_10_9 VGND_10_10 VGND_10_11 VGND_10_12 VGND_10_13 VGND_10_14 VGND_10_15
+ VGND_11_0 VGND_11_1 VGND_11_2 VGND_11_3 VGND_11_4 VGND_11_5 VGND_11_6 VGND_11_7 VGND_11_8 VGND_11_9 VGND_11_10 VGND_11_11 VGND_11_12 VGND_11_13 VGND_11_14 VGND_11_15
+ VGND_12_0 VGND_12_1 VGND_12_2 VGND_12_3 VGND_12_4 VGND_12_5 VGND_12_6 VGND_12_7 VGND_12_8 VGND_12_9 VGND_12_10 VGND_12_11 VGND_12_12 VGND_12_13 VGND_12_14 VGND_12_15
+ VGND_13_0 VGND_13_1 VGND_13_2 VGND_13_3 VGND_13_4 VGND_13_5 VGND_13_6 VGND_13_7 VGND_13_8 VGND_13_9 VGND_13_10 VGND_13_11 VGND_13_12 VGND_13_13 VGND_13_14 VGND_13_15
+ VGND_14_0 VGND_14_1 VGND_14_2 VGND_14_3 VGND_14_4 VGND_14_5 VGND_14_6 VGND_14_7 VGND_14_8 VGND_14_9 VGND_14_10 VGND_14_11 VGND_14_12 VGND_14_13 VGND_14_14 VGND_14_15
+ VGND_15_0 VGND_15_1 VGND_15_2 VGND_15_3 VGND_15_4 VGND_15_5 VGND_15_6 VGND_15_7 VGND_15_8 VGND_15_9 VGND_15_10 VGND_15_11 VGND_15_12 VGND_15_13 VGND_15_14 VGND_15_15
+ row_decoder


* bitlines at the precharge level, then zeros for the write of row 5 and ones for the write of row 10
* 1 kohm is about the write driver's, which holds a write-0 bitline near 50 mV
VBL BL_SOURCE 0 PWL(0 {vdd} 8.6n {vdd} 8.7n 0 12.6n 0 12.7n {vdd})
RBL0 BL_SOURCE BL_0 1k
RBL1 BL_SOURCE BL_1 1k
RBL2 BL_SOURCE BL_2 1k
RBL3 BL_SOURCE BL_3 1k
RBL4 BL_SOURCE BL_4 1k
RBL5 BL_SOURCE BL_5 1k
RBL6 BL_SOURCE BL_6 1k
RBL7 BL_SOURCE BL_7 1k
RBL8 BL_SOURCE BL_8 1k
RBL9 BL_SOURCE BL_9 1k
RBL10 BL_SOURCE BL_10 1k
RBL11 BL_SOURCE BL_11 1k
RBL12 BL_SOURCE BL_12 1k
RBL13 BL_SOURCE BL_13 1k
RBL14 BL_SOURCE BL_14 1k
RBL15 BL_SOURCE BL_15 1k
* bitline wire of the drawn column
CBL0 BL_0 VSS 18.5f
CBL1 BL_1 VSS 18.5f
CBL2 BL_2 VSS 18.5f
CBL3 BL_3 VSS 18.5f
CBL4 BL_4 VSS 18.5f
CBL5 BL_5 VSS 18.5f
CBL6 BL_6 VSS 18.5f
CBL7 BL_7 VSS 18.5f
CBL8 BL_8 VSS 18.5f
CBL9 BL_9 VSS 18.5f
CBL10 BL_10 VSS 18.5f
CBL11 BL_11 VSS 18.5f
CBL12 BL_12 VSS 18.5f
CBL13 BL_13 VSS 18.5f
CBL14 BL_14 VSS 18.5f
CBL15 BL_15 VSS 18.5f

* row wires of the drawn column, 1.32 fF of WL and 1.7 fF of VGND a cell
CWW10_0 WL_10_0 VSS 1.32f
CWV10_0 VGND_10_0 VSS 1.7f
CWW10_1 WL_10_1 VSS 1.32f
CWV10_1 VGND_10_1 VSS 1.7f
CWW10_2 WL_10_2 VSS 1.32f
CWV10_2 VGND_10_2 VSS 1.7f
CWW10_3 WL_10_3 VSS 1.32f
CWV10_3 VGND_10_3 VSS 1.7f
CWW10_4 WL_10_4 VSS 1.32f
CWV10_4 VGND_10_4 VSS 1.7f
CWW10_5 WL_10_5 VSS 1.32f
CWV10_5 VGND_10_5 VSS 1.7f
CWW10_6 WL_10_6 VSS 1.32f
CWV10_6 VGND_10_6 VSS 1.7f
CWW10_7 WL_10_7 VSS 1.32f
CWV10_7 VGND_10_7 VSS 1.7f
CWW10_8 WL_10_8 VSS 1.32f
CWV10_8 VGND_10_8 VSS 1.7f
CWW10_9 WL_10_9 VSS 1.32f
CWV10_9 VGND_10_9 VSS 1.7f
CWW10_10 WL_10_10 VSS 1.32f
CWV10_10 VGND_10_10 VSS 1.7f
CWW10_11 WL_10_11 VSS 1.32f
CWV10_11 VGND_10_11 VSS 1.7f
CWW10_12 WL_10_12 VSS 1.32f
CWV10_12 VGND_10_12 VSS 1.7f
CWW10_13 WL_10_13 VSS 1.32f
CWV10_13 VGND_10_13 VSS 1.7f
CWW10_14 WL_10_14 VSS 1.32f
CWV10_14 VGND_10_14 VSS 1.7f
CWW10_15 WL_10_15 VSS 1.32f
CWV10_15 VGND_10_15 VSS 1.7f
CWW5_0 WL_5_0 VSS 1.32f
CWV5_0 VGND_5_0 VSS 1.7f
CWW5_1 WL_5_1 VSS 1.32f
CWV5_1 VGND_5_1 VSS 1.7f
CWW5_2 WL_5_2 VSS 1.32f
CWV5_2 VGND_5_2 VSS 1.7f
CWW5_3 WL_5_3 VSS 1.32f
CWV5_3 VGND_5_3 VSS 1.7f
CWW5_4 WL_5_4 VSS 1.32f
CWV5_4 VGND_5_4 VSS 1.7f
CWW5_5 WL_5_5 VSS 1.32f
CWV5_5 VGND_5_5 VSS 1.7f
CWW5_6 WL_5_6 VSS 1.32f
CWV5_6 VGND_5_6 VSS 1.7f
CWW5_7 WL_5_7 VSS 1.32f
CWV5_7 VGND_5_7 VSS 1.7f
CWW5_8 WL_5_8 VSS 1.32f
CWV5_8 VGND_5_8 VSS 1.7f
CWW5_9 WL_5_9 VSS 1.32f
CWV5_9 VGND_5_9 VSS 1.7f
CWW5_10 WL_5_10 VSS 1.32f
CWV5_10 VGND_5_10 VSS 1.7f
CWW5_11 WL_5_11 VSS 1.32f
CWV5_11 VGND_5_11 VSS 1.7f
CWW5_12 WL_5_12 VSS 1.32f
CWV5_12 VGND_5_12 VSS 1.7f
CWW5_13 WL_5_13 VSS 1.32f
CWV5_13 VGND_5_13 VSS 1.7f
CWW5_14 WL_5_14 VSS 1.32f
CWV5_14 VGND_5_14 VSS 1.7f
CWW5_15 WL_5_15 VSS 1.32f
CWV5_15 VGND_5_15 VSS 1.7f

* rows 10 and 5 hold zeros, so every cell of row 10 draws read current and every cell of row 5 contends
XC10_0 BL_0 WL_10_0 VGND_10_0 VDD_RAIL VSS bitcell
XC10_1 BL_1 WL_10_1 VGND_10_1 VDD_RAIL VSS bitcell
XC10_2 BL_2 WL_10_2 VGND_10_2 VDD_RAIL VSS bitcell
XC10_3 BL_3 WL_10_3 VGND_10_3 VDD_RAIL VSS bitcell
XC10_4 BL_4 WL_10_4 VGND_10_4 VDD_RAIL VSS bitcell
XC10_5 BL_5 WL_10_5 VGND_10_5 VDD_RAIL VSS bitcell
XC10_6 BL_6 WL_10_6 VGND_10_6 VDD_RAIL VSS bitcell
XC10_7 BL_7 WL_10_7 VGND_10_7 VDD_RAIL VSS bitcell
XC10_8 BL_8 WL_10_8 VGND_10_8 VDD_RAIL VSS bitcell
XC10_9 BL_9 WL_10_9 VGND_10_9 VDD_RAIL VSS bitcell
XC10_10 BL_10 WL_10_10 VGND_10_10 VDD_RAIL VSS bitcell
XC10_11 BL_11 WL_10_11 VGND_10_11 VDD_RAIL VSS bitcell
XC10_12 BL_12 WL_10_12 VGND_10_12 VDD_RAIL VSS bitcell
XC10_13 BL_13 WL_10_13 VGND_10_13 VDD_RAIL VSS bitcell
XC10_14 BL_14 WL_10_14 VGND_10_14 VDD_RAIL VSS bitcell
XC10_15 BL_15 WL_10_15 VGND_10_15 VDD_RAIL VSS bitcell
XC5_0 BL_0 WL_5_0 VGND_5_0 VDD_RAIL VSS bitcell
XC5_1 BL_1 WL_5_1 VGND_5_1 VDD_RAIL VSS bitcell
XC5_2 BL_2 WL_5_2 VGND_5_2 VDD_RAIL VSS bitcell
XC5_3 BL_3 WL_5_3 VGND_5_3 VDD_RAIL VSS bitcell
XC5_4 BL_4 WL_5_4 VGND_5_4 VDD_RAIL VSS bitcell
XC5_5 BL_5 WL_5_5 VGND_5_5 VDD_RAIL VSS bitcell
XC5_6 BL_6 WL_5_6 VGND_5_6 VDD_RAIL VSS bitcell
XC5_7 BL_7 WL_5_7 VGND_5_7 VDD_RAIL VSS bitcell
XC5_8 BL_8 WL_5_8 VGND_5_8 VDD_RAIL VSS bitcell
XC5_9 BL_9 WL_5_9 VGND_5_9 VDD_RAIL VSS bitcell
XC5_10 BL_10 WL_5_10 VGND_5_10 VDD_RAIL VSS bitcell
XC5_11 BL_11 WL_5_11 VGND_5_11 VDD_RAIL VSS bitcell
XC5_12 BL_12 WL_5_12 VGND_5_12 VDD_RAIL VSS bitcell
XC5_13 BL_13 WL_5_13 VGND_5_13 VDD_RAIL VSS bitcell
XC5_14 BL_14 WL_5_14 VGND_5_14 VDD_RAIL VSS bitcell
XC5_15 BL_15 WL_5_15 VGND_5_15 VDD_RAIL VSS bitcell
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd} v(xc10_1.q)=0 v(xc10_1.qb)={vdd} v(xc10_2.q)=0 v(xc10_2.qb)={vdd}
+ v(xc10_3.q)=0 v(xc10_3.qb)={vdd} v(xc10_4.q)=0 v(xc10_4.qb)={vdd} v(xc10_5.q)=0 v(xc10_5.qb)={vdd}
+ v(xc10_6.q)=0 v(xc10_6.qb)={vdd} v(xc10_7.q)=0 v(xc10_7.qb)={vdd} v(xc10_8.q)=0 v(xc10_8.qb)={vdd}
+ v(xc10_9.q)=0 v(xc10_9.qb)={vdd} v(xc10_10.q)=0 v(xc10_10.qb)={vdd} v(xc10_11.q)=0 v(xc10_11.qb)={vdd}
+ v(xc10_12.q)=0 v(xc10_12.qb)={vdd} v(xc10_13.q)=0 v(xc10_13.qb)={vdd} v(xc10_14.q)=0 v(xc10_14.qb)={vdd}
+ v(xc10_15.q)=0 v(xc10_15.qb)={vdd}
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd} v(xc5_1.q)=0 v(xc5_1.qb)={vdd} v(xc5_2.q)=0 v(xc5_2.qb)={vdd} v(xc5_3.q)=0
+ v(xc5_3.qb)={vdd} v(xc5_4.q)=0 v(xc5_4.qb)={vdd} v(xc5_5.q)=0 v(xc5_5.qb)={vdd} v(xc5_6.q)=0
+ v(xc5_6.qb)={vdd} v(xc5_7.q)=0 v(xc5_7.qb)={vdd} v(xc5_8.q)=0 v(xc5_8.qb)={vdd} v(xc5_9.q)=0
+ v(xc5_9.qb)={vdd} v(xc5_10.q)=0 v(xc5_10.qb)={vdd} v(xc5_11.q)=0 v(xc5_11.qb)={vdd} v(xc5_12.q)=0
+ v(xc5_12.qb)={vdd} v(xc5_13.q)=0 v(xc5_13.qb)={vdd} v(xc5_14.q)=0 v(xc5_14.qb)={vdd} v(xc5_15.q)=0
+ v(xc5_15.qb)={vdd}

.control
set num_threads=1
save v(VDDP) v(WLEN) v(VGEN) i(VVDDP)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(WL_{$row}_15) v(VGND_{$row}_15)
end
tran 10p 19n
rusage time

meas tran vddp find v(VDDP) at=9n
let half = vddp/2
let low = vddp*0.1
let high = vddp*0.9

* decode, row 10 alone in the read and row 5 alone in the write
let read_access = (time ge 4.5n) & (time le 8.5n)
let write_access = (time ge 8.6n) & (time le 13n)
let decode_errors = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let read_wl = vecmax(v(WL_{$row}_15)*read_access)
  let read_vgnd = vecmax(v(VGND_{$row}_15)*read_access)
  let write_wl = vecmax(v(WL_{$row}_15)*write_access)
  let write_vgnd = vecmax(v(VGND_{$row}_15)*write_access)
  if $row eq 10
    let decode_errors = decode_errors + (read_wl lt high)
  else
    let decode_errors = decode_errors + (read_wl gt low)
  end
  let decode_errors = decode_errors + (read_vgnd gt low)
  if $row eq 5
    let decode_errors = decode_errors + (write_wl lt high) + (write_vgnd lt high)
  else
    let decode_errors = decode_errors + (write_wl gt low) + (write_vgnd gt low)
  end
end
echo "decode_errors = $&decode_errors"

* far VGND of the all-zero row 10 in the read
meas tran read_vgnd max v(VGND_10_15) from=5n to=8.5n
let read_vgnd_rise_mv = read_vgnd*1000
echo "read_vgnd_rise_mv = $&read_vgnd_rise_mv"

* far VGND of row 5 against 16 write-0 cells, at the end of the pulse
* The level is read as VGEN starts to fall, once every cell contends; its peak comes before that.
meas tran write_vgnd find v(VGND_5_15) at=10.65n
let write_vgnd_drop_mv = (vddp - write_vgnd)*1000
echo "write_vgnd_drop_mv = $&write_vgnd_drop_mv"

* edges at the far cell
meas tran wl_delay trig v(WLEN) val=half rise=1 targ v(WL_10_15) val=high rise=1
let wl_delay_ns = wl_delay*1e9
echo "wl_delay_ns = $&wl_delay_ns"
let vgnd_level = write_vgnd*0.9
meas tran vgnd_up trig v(VGEN) val=half rise=1 targ v(VGND_5_15) val=vgnd_level rise=1
let vgnd_up_ns = vgnd_up*1e9
echo "vgnd_up_ns = $&vgnd_up_ns"
meas tran vgnd_down trig v(VGEN) val=half fall=1 targ v(VGND_5_15) val=low fall=1
let vgnd_down_ns = vgnd_down*1e9
echo "vgnd_down_ns = $&vgnd_down_ns"

* charge drawn from VDDP by the write of row 5
meas tran write_charge integ i(VVDDP) from=9.4n to=12.9n
let write_energy_pj = -write_charge*vddp*1e12
echo "write_energy_pj = $&write_energy_pj"

* ISO in the middle of the write of row 10, the far VGND must fall first
meas tran iso_order trig v(VGND_10_15) val=half td=14.6n fall=1 targ v(WL_10_15) val=half td=14.6n fall=1
let iso_order_ns = iso_order*1e9
echo "iso_order_ns = $&iso_order_ns"
.endc

.end
