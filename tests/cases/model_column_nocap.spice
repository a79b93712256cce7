* column whose bitline has no capacitor
.subckt column VDDP VDD VSS Q
Cw0 Q VSS 1.5f
.ends column
.subckt other bl VSS
Cw0 bl VSS 100f
.ends other
