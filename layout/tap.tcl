# tap row between the VGND edges of two cells

set tap(h) 0.95
set ymid [expr {$tap(h) / 2.0}]

begin bitcell_tap

r nwell 0 0 0.86 [expr {$tap(h) + 0.20}]
r nwell 3.785 0 $cell(w) [expr {$tap(h) + 0.20}]

# substrate
r psd 1.20 [expr {$ymid - 0.145}] 3.45 [expr {$ymid + 0.145}]
r psc 1.33 [expr {$ymid - 0.085}] 3.32 [expr {$ymid + 0.085}]
r li 1.25 [expr {$ymid - 0.085}] 3.40 [expr {$ymid + 0.085}]
r mcon 1.40 [expr {$ymid - 0.085}] 3.25 [expr {$ymid + 0.085}]
r m1 1.30 [expr {$ymid - 0.13}] 3.35 [expr {$ymid + 0.13}]
sq via1 $xn2 $ymid 0.26

# n-wells, the left tap kept clear of the n-implant of MPD's source
r nsd 0.20 [expr {$ymid - 0.205}] 0.57 [expr {$ymid + 0.205}]
sq nsc 0.385 $ymid
r nsd [expr {$xp2 - 0.21}] [expr {$ymid - 0.145}] [expr {$xp2 + 0.21}] [expr {$ymid + 0.145}]
sq nsc $xp2 $ymid
foreach x [list $xp1 $xp2] {
    r li [expr {$x - 0.23}] 0 [expr {$x + 0.23}] $tap(h)
    r m1 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] $tap(h)
}
sq mcon $xp2 $ymid
sq via1 $xp2 $ymid 0.26
r m1 0 0 $cell(w) 0.15

foreach x [list $xp1 $xn1 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $tap(h)
}
