* column with an unreadable capacitor on its bitline
.subckt column VDDP VDD VSS Q
Cw0 bl VSS tenf
.ends column
