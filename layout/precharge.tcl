# precharge and keeper

set pre(h) 5.20
begin precharge

fet pfet 1.5 0.15 1.84 1.2
fet pfet 0.42 0.15 3.0 1.2

# the 4 um keeper resistor stands upright to fit the column pitch
fet pfet 0.42 4 4.0 2.6 90

area -1 -1 [expr {$cell(w) + 1}] [expr {$pre(h) + 1}]
erase nwell
r nwell 0 0 $cell(w) $pre(h)

# PCH_B
r poly 1.765 0.125 1.915 0.45
gate_pad 1.84 0.125
m1_pad 1.84 0.125
r m1 0 -0.035 $cell(w) 0.285

# SO to the keeper
r poly 2.925 1.41 3.075 1.80
gate_pad 3.0 1.80
sq mcon 3.0 1.80
r m1 2.12 1.67 3.145 1.93
sq via1 2.3 1.80 0.26
r m2 2.14 0 2.46 1.98

# keeper resistor gate to VSS
r poly 3.315 3.335 3.66 3.665
gate_pad 3.45 3.5
sq mcon 3.45 3.5
r m1 2.845 3.37 3.595 3.63
sq via1 $xn2 3.5 0.26

# KEEP
r li 3.135 0.37 3.305 1.2
r li 3.135 0.37 4.085 0.54

# BL
strap 1.62 0.9
sq mcon 4.0 4.745
r m1 1.44 4.615 4.145 4.875
sq via1 1.62 4.745 0.26

# VDD
m1_pad 2.06 1.345
m1_pad 2.78 1.345
r m1 0.265 1.215 2.925 1.475
r nsd 0.235 0.99 0.655 1.41
sq nsc $xp1 1.2
r li [expr {$xp1 - 0.085}] 1.035 [expr {$xp1 + 0.085}] 1.365
strap $xp1 1.2

foreach x [list $xp1 $xn1 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $pre(h)
}
