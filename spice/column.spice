* one bit column of the array

.subckt column VDDP VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCH_B WDEN SAE SAE_B ISO ISO_B D_L Q

* cells, row 0 nearest the periphery
XCELL0 BL WL0 VG0 VDD VSS bitcell
XCELL1 BL WL1 VG1 VDD VSS bitcell
XCELL2 BL WL2 VG2 VDD VSS bitcell
XCELL3 BL WL3 VG3 VDD VSS bitcell
XCELL4 BL WL4 VG4 VDD VSS bitcell
XCELL5 BL WL5 VG5 VDD VSS bitcell
XCELL6 BL WL6 VG6 VDD VSS bitcell
XCELL7 BL WL7 VG7 VDD VSS bitcell
XCELL8 BL WL8 VG8 VDD VSS bitcell
XCELL9 BL WL9 VG9 VDD VSS bitcell
XCELL10 BL WL10 VG10 VDD VSS bitcell
XCELL11 BL WL11 VG11 VDD VSS bitcell
XCELL12 BL WL12 VG12 VDD VSS bitcell
XCELL13 BL WL13 VG13 VDD VSS bitcell
XCELL14 BL WL14 VG14 VDD VSS bitcell
XCELL15 BL WL15 VG15 VDD VSS bitcell

* bitline wire, estimated at 0.6 fF a cell until the column is drawn
CBL BL VSS 9.6f

* periphery
XPRE BL PCH_B SO VDD VSS precharge
XSENSE BL SAE SAE_B SO QLB VDDP VDD VSS sense
XISO QLB ISO Q VDD VSS out_iso
XWRITE BL D_L WDEN ISO_B VDDP VDD VSS write_driver
.ends column
