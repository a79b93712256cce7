# output isolation, PMOS at the top

set oi(h) 4.95
set yn 0.9
set yp 3.25
begin out_iso

fet pfet 2 0.15 2.22 $yp
fet pfet 2 0.15 2.66 $yp
fet nfet 1 0.15 2.22 $yn
fet nfet 1 0.15 2.66 $yn

area -1 -1 [expr {$cell(w) + 1}] [expr {$oi(h) + 1}]
erase nwell
r nwell 0 1.95 $cell(w) $oi(h)

# ISO
r poly 2.145 1.4 2.295 2.25
r poly 2.585 1.4 2.735 2.25
gate_pad 2.22 1.85
m1_pad 2.22 1.85

# QLB from the sense latch above
r poly 2.585 4.25 2.735 4.57
gate_pad 2.66 4.57
sq mcon 2.66 4.57
r m1 2.515 4.44 3.78 4.70
sq via1 3.6 4.57 0.26
r m2 3.44 4.39 3.76 $oi(h)

# Q
sq mcon 2.0 $yn
sq mcon 2.88 $yn
r m1 1.855 0.74 3.025 1.06
r li 2.795 $yn 2.965 $yp

# VSS
r li 2.355 0.0 2.525 $yn
r psd 3.79 0.69 4.21 1.11
sq psc 4.0 0.9
r li 3.915 0.0 4.085 1.11
foreach x {2.44 4.0} {
    sq mcon $x 0.1
}
r m1 2.2 -0.05 4.3 0.25
sq via1 $xn2 0.1 0.26

# VDD
r li 0.36 [expr {$yp - 0.085}] 2.085 [expr {$yp + 0.085}]
r nsd 0.59 3.04 1.01 3.46
sq nsc 0.8 $yp
strap $xp1 $yp

foreach x [list $xp1 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] -0.1 [expr {$x + 0.16}] $oi(h)
}
