# sense: latch at the bottom, first stage at the top

set sense(h) 11.40
set yp 1.9
set yn 3.9
begin sense

# latch: clocked inverter and clocked feedback, QL in the middle
fet pfet 0.42 0.15 1.12 $yp
fet pfet 0.42 0.15 1.56 $yp
fet pfet 0.42 0.15 2.60 $yp
fet pfet 0.42 0.15 3.04 $yp
fet nfet 0.84 0.15 1.12 $yn
fet nfet 0.84 0.15 1.56 $yn
fet nfet 0.42 0.15 2.60 $yn
fet nfet 0.42 0.15 3.04 $yn

# output inverter, QLB on the left
fet pfet 2 0.15 4.04 $yp
fet nfet 0.42 0.15 4.04 $yn

# MNLIMIT upright beside the first stage
fet nfet 0.42 4 3.9 6.67 90
fet nfet 0.42 0.15 2.60 8.8
fet pfet 1.5 0.15 2.60 10.36

# header MPSENSEE upright on its right, SO at the bottom
fet pfet 0.42 0.15 3.55 10.30 90

area -1 -1 [expr {$cell(w) + 1}] [expr {$sense(h) + 1}]
erase nwell
r nwell 0 0 $cell(w) 3.11
r nwell 0 9.35 $cell(w) $sense(h)

# shared gates of the latch
r poly 1.045 2.11 1.195 3.48
r poly 2.965 2.11 3.115 3.69
r poly 3.965 2.9 4.115 3.69

# SO, through the free BL track
gate_pad 1.12 2.55
sq mcon 1.12 2.55
r m1 0.975 2.42 1.80 2.68
sq via1 $xn1 2.55 0.26
r m2 1.46 2.37 1.78 6.16
r m2 1.46 5.84 2.46 6.16
r m2 2.14 5.84 2.46 $sense(h)

# QL
r li 1.695 $yp 1.865 $yn
r li 2.295 $yp 2.465 $yn
r li 1.695 3.165 2.465 3.335
sq mcon 2.38 3.25
r poly 3.965 3.085 4.395 3.415
gate_pad 4.26 3.25
sq mcon 4.26 3.25
r m1 2.235 3.12 4.405 3.38

# QLB, to the output isolation below
gate_pad 3.04 2.55
r li 2.875 2.465 3.905 2.635
r li 3.735 $yp 3.905 $yn
sq mcon 3.6 2.55
r m1 3.42 2.42 3.78 2.68
sq via1 3.6 2.55 0.26
r m2 3.44 0 3.76 2.73

# SAE and SAE_B swap places between the PMOS and NMOS of the latch, so
# each runs below its PMOS gate and above its NMOS gate, joined at the left

# SAE_B: MPPASSE below the PMOS, MNHOLDE above the NMOS
r poly 1.485 0.75 1.635 1.69
gate_pad 1.56 0.75
sq mcon 1.56 0.75
r m1 0.0 0.62 1.705 0.88
r poly 2.525 4.11 2.675 5.15
gate_pad 2.60 5.15
sq mcon 2.60 5.15
r m1 0.0 5.02 3.78 5.28
r m1 0.0 0.62 0.2 5.28

# SAE: MPHOLDE below the PMOS, MNPASSE above the NMOS
r poly 2.525 1.25 2.675 1.69
gate_pad 2.60 1.25
sq mcon 2.60 1.25
r m1 0.34 1.12 2.745 1.38
r poly 1.485 4.32 1.635 4.65
gate_pad 1.56 4.65
sq mcon 1.56 4.65
r m1 0.34 4.52 1.705 4.78
r m1 0.34 1.12 0.54 4.78

# VDDP rail under the latch
foreach x {0.9 3.26 4.26} {
    r li [expr {$x - 0.085}] 0.115 [expr {$x + 0.085}] $yp
    sq mcon $x 0.2
}
r m1 0.5 0.05 4.425 0.35
sq via1 1.0 0.2 0.26

# VSS rail over the latch, with MNLIMIT's source
foreach x {0.9 3.26 4.26} {
    r li [expr {$x - 0.085}] $yn [expr {$x + 0.085}] 5.685
    sq mcon $x 5.6
}
r li 3.67 4.44 4.345 4.61
r m1 0.5 5.45 4.425 5.75
sq via1 $xn2 5.6 0.26

# MNLIMIT gate to VDDP, drain to SENSE_N
r poly 3.215 6.275 3.56 6.605
gate_pad 3.35 6.44
sq mcon 3.35 6.44
r m1 0.82 6.31 3.495 6.57
sq via1 1.0 6.44 0.26
r li 2.735 8.715 3.985 8.885

# BL into the first stage, below its NMOS
r poly 2.525 9.01 2.675 9.61
gate_pad 2.60 8.30
sq mcon 2.60 8.30
r m1 1.44 8.17 2.745 8.43
sq via1 $xn1 8.30 0.26
r m2 1.46 8.12 1.78 $sense(h)

# SAE_B up the free track, round the header to its gate
sq via1 3.6 5.15 0.26
r m2 3.44 4.97 3.76 9.78
sq via1 3.6 9.60 0.26
r m1 3.42 9.47 4.265 9.73
r m1 3.935 9.47 4.265 10.445
r poly 3.85 10.225 4.0 10.375
gate_pad 4.12 10.30
sq mcon 4.12 10.30

# SENSE_P between MPSENSE and the header
r li 2.735 10.435 3.70 10.605

# SO from the first stage's NMOS and from the header
sq mcon 2.38 8.8
r m1 2.12 8.67 2.525 8.93
sq via1 2.3 8.8 0.26
sq mcon 3.55 10.08
r m1 2.12 9.89 3.70 10.21
sq via1 2.3 10.05 0.26

# VDDP to MPSENSE
sq mcon 2.38 10.8
r m1 0.82 10.67 2.525 10.93
sq via1 1.0 10.8 0.26

# taps
r psd 1.69 7.39 2.11 7.81
sq psc 1.9 7.6
r li 1.815 7.435 1.985 7.765
sq mcon 1.9 7.6
r m1 1.75 7.47 3.205 7.73
sq via1 $xn2 7.6 0.26
r nsd 0.235 9.74 0.655 10.16
sq nsc $xp1 9.95
r li 0.36 9.785 0.53 10.115
sq mcon $xp1 9.95
r m1 0.265 9.82 0.625 10.08
sq via1 $xp1 9.95 0.26

foreach x [list $xp1 1.0 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $sense(h)
}
