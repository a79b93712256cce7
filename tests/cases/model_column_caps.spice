* column with its wire capacitors, for the model bench's parser
.subckt column VDDP VDD VSS BLX Q
X0 bl WL0 xcell0_q VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1386 ps=1.21 w=0.42 l=0.8
Cw0 bl VSS 10f
Cw1 PCH_B bl 2.5e-15
Cw2 Q VSS 1.5f
Cw3 so bl 0.5f
.ends column
.subckt other BL VSS
Cw0 bl VSS 100f
.ends other
