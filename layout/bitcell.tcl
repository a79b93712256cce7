# bitcell, BL edge at the bottom and VGND edge at the top; cells are
# mirrored in pairs about both edges

set cell(w) 4.625
set cell(h) 2.12

set xp1 0.445
set xn1 1.62
set xn2 3.025
set xp2 4.175

# MCUT, narrower than the column, kept towards its gate contact
set xcut [expr {$xn2 - 0.10}]

device bitcell_ma   nfet     0.42 0.8
device bitcell_mpd  nfet     0.84 0.3
device bitcell_mpu  pfet_hvt 0.42 0.6
device bitcell_mpub pfet     0.42 0.35
device bitcell_mpdb nfet     0.84 0.3
device bitcell_mcut nfet     0.45 0.3

begin bitcell

# devices
place_flat bitcell_ma   $xn1 0.545 90
place_flat bitcell_mpd  $xn1 1.465 90
place_flat bitcell_mpu  $xp1 1.465 90
place_flat bitcell_mcut $xcut 0.295 90
place_flat bitcell_mpdb $xn2 0.925 90
place_flat bitcell_mpub $xp2 0.925 90

# X has no contact. Its diffusion steps out to the MPDB width 0.08 um above
# the MCUT gate, clear of the MCUT end caps (poly.4), and 0.25 um below the
# MPDB gate (poly.7), which sets the 0.33 um between the two gates
area [expr {$xn2 - 0.45}] 0.445 [expr {$xn2 + 0.45}] 0.775
erase ndiffc
erase ndiff
erase li
r ndiff [expr {$xcut - 0.225}] 0.445 [expr {$xcut + 0.225}] 0.525
r ndiff [expr {$xn2 - 0.42}] 0.525 [expr {$xn2 + 0.42}] 0.775

# the generator's n-wells cover the gate ends and reach into the n-diffusion
# spacing, so they are replaced by one well on each side
area -1 -1 [expr {$cell(w) + 1}] [expr {$cell(h) + 1}]
erase nwell
r nwell 0 0 0.86 $cell(h)
r nwell 3.785 0 $cell(w) $cell(h)

# MPU's source joins the cell mirrored above
r pdiff [expr {$xp1 - 0.21}] 1.995 [expr {$xp1 + 0.21}] $cell(h)

# word line contact
set xwl [expr {$xn1 - 0.50}]
r poly [expr {$xwl - 0.135}] 0.265 [expr {$xn1 - 0.30}] 0.595
polycontact $xwl 0.43
r li [expr {$xwl - 0.085}] 0.265 [expr {$xwl + 0.085}] 0.595
sq mcon $xwl 0.43

# gate contacts of MCUT, MPDB and MPD, stacked between the NMOS
set xg [expr {$xn1 + 0.71}]

# MCUT gate to BL
r poly [expr {$xg - 0.135}] 0.135 [expr {$xg + 0.135}] 0.465
r poly $xg 0.145 [expr {$xn2 - 0.45}] 0.445
polycontact $xg 0.30
r li [expr {$xg - 0.085}] -0.085 [expr {$xg + 0.085}] 0.465
r li $xn1 -0.085 [expr {$xg + 0.085}] 0.085

# Q: MA, MPD, MPU drains to the MPDB and MPUB gates, over met1 to clear QB
r poly [expr {$xg - 0.135}] 0.675 [expr {$xg + 0.135}] 1.005
r poly $xg 0.775 [expr {$xn2 - 0.45}] 1.005
r poly [expr {$xn2 + 0.45}] 0.775 [expr {$xp2 - 0.25}] 1.075
polycontact $xg 0.84
r li [expr {$xg - 0.085}] 0.675 [expr {$xg + 0.085}] 1.005
sq mcon $xg 0.84
r li $xp1 0.935 $xn1 1.175
r li $xn1 1.005 [expr {$xn1 + 0.44}] 1.255
sq mcon [expr {$xn1 + 0.25}] 1.095
r m1 [expr {$xn1 + 0.105}] 0.98 [expr {$xg + 0.145}] 1.21
r m1 [expr {$xg - 0.145}] 0.71 [expr {$xg + 0.145}] 1.21

# QB: MPDB and MPUB drains to the MPD and MPU gates
r poly [expr {$xg - 0.135}] 1.335 [expr {$xg + 0.135}] 1.665
r poly [expr {$xn1 + 0.45}] 1.335 $xg 1.615
r poly [expr {$xp1 + 0.25}] 1.315 [expr {$xn1 - 0.45}] 1.615
polycontact $xg 1.50
r li [expr {$xg - 0.085}] 1.175 [expr {$xg + 0.085}] 1.665
r li [expr {$xg - 0.085}] 1.175 $xp2 1.345

# VGND
r li [expr {$xn1 - 0.30}] 1.43 [expr {$xn1 + 0.30}] 1.845
sq mcon [expr {$xn1 - 0.18}] 1.60
sq mcon [expr {$xn1 + 0.18}] 1.60

# VDD, BL and VSS down to the shared edges
r li [expr {$xp1 - 0.23}] 1.825 [expr {$xp1 + 0.23}] [expr {$cell(h) + 0.085}]
r li [expr {$xp2 - 0.23}] -0.085 [expr {$xp2 + 0.23}] 0.65
foreach {x y} [list $xp1 $cell(h) $xp2 0 $xn1 0 $xn2 0] {
    strap $x $y
}

# rows and columns
r m1 0 0.30 $cell(w) 0.56
r m1 0 1.35 $cell(w) 1.85

# VGND widened to 0.75 um wherever the Q wire and the VDD pad leave room,
# so that its ladder stays near 1 ohm a cell
r m1 0 1.23 [expr {$xn1 - 0.035}] 1.35
r m1 [expr {$xg + 0.285}] 1.23 $cell(w) 1.35
r m1 [expr {$xp1 + 0.32}] 1.85 $cell(w) 1.98
foreach x [list $xp1 $xn1 $xn2 $xp2] {
    r m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $cell(h)
}
