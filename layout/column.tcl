set here [file dirname [file normalize [info script]]]
set out [file normalize [file join $here .. build layout]]
file mkdir $out
cd $out

# every cell is drawn afresh, and none may come from the kit's libraries,
# which hold cells of the same names (write_driver)
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
path search .

proc um {value} {
    return [format %.3fum $value]
}

proc area {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc r {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc sq {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc polycontact {x y} {
    sq pc $x $y
}

# gate contact with its li pad laid along x
proc gate_pad {x y} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    polycontact $x $y
}

# li to met1
proc m1_pad {x y} {
    sq mcon $x $y
    r m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# li to met2 at one point
proc strap {x y} {
    sq mcon $x $y
    r m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    sq via1 $x $y 0.26
    r m2 [expr {$x - 0.16}] [expr {$y - 0.18}] [expr {$x + 0.16}] [expr {$y + 0.18}]
}

# one device cell from the kit's generator, without guard ring, gate
# contacts or vias, centred on its own origin
array set kind {
    nfet     sky130_fd_pr__nfet_01v8
    pfet     sky130_fd_pr__pfet_01v8
    pfet_hvt sky130_fd_pr__pfet_01v8_hvt
}
proc device {name type w l} {
    global kind
    set generator sky130::$kind($type)
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [${generator}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
    ${generator}_draw $parameters
}

proc begin {name} {
    global current
    set current $name
    load $name -silent
}

# a generated device, made when first used, flattened where it is placed
proc fet {type w l x y {orient 0}} {
    set name [string map {. p} "dev_${type}_${w}_${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        global current
        device $name $type $w $l
        load $current -silent
    }
    place_flat $name $x $y $orient
}

proc place {name x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name $orient child 0 0 parent [um $x] [um $y]
}

# a device is flattened where it is placed, so that neighbours can share
# a contact (Magic refuses contacts that partly overlap across cells)
proc place_flat {name x y {orient 0}} {
    place $name $x $y $orient
    flatten -doinplace
}

# a port is labelled on its own piece of metal in the top cell
proc label_port {name layer x y {size 0.2}} {
    sq $layer $x $y $size
    label $name c $layer
    port make
}

source [file join $here bitcell.tcl]
save bitcell
source [file join $here tap.tcl]
save bitcell_tap

# single cell with a tap row, for checks of the cell alone
begin cell_check
place bitcell 0 0
place bitcell_tap 0 $cell(h)
label_port BL m2 $xn1 1.0
label_port WL m1 2.5 0.43
label_port VGND m1 2.5 1.60
label_port VDD m2 $xp1 1.0
label_port VSS m2 $xn2 1.0
save cell_check

# array: taps at both ends and between rows 7 and 8, cells mirrored in
# pairs about their BL edge
set row_y {}
begin array
set y 0
place bitcell_tap 0 $y
set y [expr {$y + $tap(h)}]
for {set pair 0} {$pair < 8} {incr pair} {
    if {$pair == 4} {
        place bitcell_tap 0 $y
        set y [expr {$y + $tap(h)}]
    }
    set edge [expr {$y + $cell(h)}]
    place bitcell 0 $edge v
    place bitcell 0 $edge
    lappend row_y [list $edge -1] [list $edge 1]
    set y [expr {$y + 2 * $cell(h)}]
}
place bitcell_tap 0 $y
set array(h) [expr {$y + $tap(h)}]
save array

source [file join $here precharge.tcl]
save precharge
source [file join $here write_driver.tcl]
save write_driver
source [file join $here sense.tcl]
save sense
source [file join $here out_iso.tcl]
save out_iso

# column: periphery at the bottom, row 0 nearest to it
begin column
set y 0
place out_iso 0 $y
label_port Q m1 2.44 0.9
label_port ISO m1 2.22 1.85
set y [expr {$y + $oi(h)}]
place sense 0 $y
label_port SAE_B m1 0.1 [expr {$y + 3.0}] 0.18
label_port SAE m1 0.44 [expr {$y + 3.0}] 0.18
set y [expr {$y + $sense(h)}]
place write_driver 0 $y
label_port WDEN m1 2.7 [expr {$y + 0.11}]
label_port ISO_B m1 2.21 [expr {$y + 3.0}]
label_port D_L m1 0.78 [expr {$y + 3.0}]
label_port VDDP m2 1.0 [expr {$y + 2.0}]
set y [expr {$y + $wd(h)}]
place precharge 0 $y
set y [expr {$y + $pre(h)}]
place array 0 $y

set row 0
foreach edge $row_y {
    lassign $edge base side
    set base [expr {$base + $y}]
    label_port WL$row m1 2.49 [expr {$base + $side * 0.43}]
    label_port VG$row m1 2.49 [expr {$base + $side * 1.60}]
    incr row
}
label_port VDD m2 $xp1 [expr {$y + 1.0}]
label_port VSS m2 $xn2 [expr {$y + 1.0}]
label_port PCH_B m1 4.0 [expr {$y - $pre(h) + 0.125}]
save column
gds write column

quit -noprompt
