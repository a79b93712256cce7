# write driver, PMOS at the top in the precharge's well

set wd(h) 6.20
set yn 1.9
set yp 5.0
begin write_driver

# data inverter, DB on the left
fet pfet 0.84 0.15 0.57 $yp
fet nfet 0.42 0.15 0.57 $yn

# NAND(WDEN, ISO_B)
fet pfet 0.42 0.15 1.77 $yp
fet pfet 0.42 0.15 2.21 $yp
fet nfet 0.84 0.15 1.77 $yn
fet nfet 0.84 0.15 2.21 $yn

# BL pull-up and pull-down
fet pfet 1 0.15 3.27 $yp
fet pfet 1 0.15 3.71 $yp
fet nfet 3 0.15 3.27 $yn
fet nfet 3 0.15 3.71 $yn

area -1 -1 [expr {$cell(w) + 1}] [expr {$wd(h) + 1}]
erase nwell
r nwell 0 4.0 $cell(w) $wd(h)

# gates through the channel
r poly 0.495 2.11 0.645 4.58
r poly 1.695 0.11 1.845 4.79
r poly 2.135 2.32 2.285 4.79
r poly 3.195 3.4 3.345 4.5
r poly 3.635 4.12 3.785 4.5
r poly 3.635 0.11 3.785 0.4

# D_L
r poly 0.495 2.835 0.78 3.165
gate_pad 0.78 3.0
m1_pad 0.78 3.0

# ISO_B
gate_pad 2.21 3.0
m1_pad 2.21 3.0

# WDEN
gate_pad 1.77 0.11
gate_pad 3.71 0.11
sq mcon 1.77 0.11
sq mcon 3.71 0.11
r m1 0.2 -0.02 4.1 0.24

# DB
r li 0.265 $yn 0.435 $yp
r li 0.265 3.615 3.305 3.785
gate_pad 3.22 3.70

# PULL_B
gate_pad 3.76 4.12
sq mcon 3.76 4.12
sq mcon 1.55 $yn
sq mcon 1.99 4.86
r m1 1.405 1.74 1.695 4.975
r m1 1.405 4.745 2.135 4.975
r m1 1.405 3.99 3.905 4.25

# VSS
foreach x {0.79 2.43} {
    r li [expr {$x - 0.085}] 0.43 [expr {$x + 0.085}] $yn
}
r psd 2.215 0.44 2.635 0.76
sq psc 2.43 0.6
foreach x {0.79 2.43 3.05} {
    sq mcon $x 0.6
}
r m1 0.6 0.45 3.3 0.75
sq via1 $xn2 0.6 0.26

# BL
sq mcon 3.93 1.1
r m1 1.44 0.95 4.075 1.25
sq via1 $xn1 1.1 0.26
sq mcon 3.93 5.35
r m1 1.44 5.23 4.075 5.55
sq via1 $xn1 5.39 0.26

# VDD
foreach x {1.55 2.43 3.05} {
    r li [expr {$x - 0.085}] $yp [expr {$x + 0.085}] 6.0
    sq mcon $x 5.85
}
r m1 0.2 5.7 4.425 6.0
sq via1 $xp1 5.85 0.26
sq via1 $xp2 5.85 0.26

# VDDP
sq mcon 0.79 $yp
r m1 0.645 4.86 1.18 5.14
sq via1 1.0 $yp 0.26
r m2 0.84 0 1.16 [expr {$yp + 0.18}]

foreach x [list $xp1 $xn1 2.3 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $wd(h)
}
