# cp charge pump layout

# Steering switches and their drivers, W and L in um
# The steering cells below take every size from here and space their devices to suit.
array set size {
    up_to_out            {8 0.15}
    up_to_dum            {8 0.15}
    dn_to_out            {4 0.15}
    dn_to_dum            {4 0.15}
    up_out_pulldown      {1 0.15}
    up_out_pulldown_test {0.42 0.15}
    up_out_pullup        {2 0.15}
    up_out_pullup_test   {2 0.15}
    up_dum_pulldown      {2 0.15}
    up_dum_pulldown_test {2 0.15}
    up_dum_pullup        {1.5 0.15}
    up_dum_pullup_test   {0.42 0.15}
    test_up_pulldown     {0.42 0.15}
    test_up_pullup       {0.84 0.15}
    dn_out_pullup        {3 0.15}
    dn_out_pullup_test   {0.42 0.15}
    dn_out_pulldown      {0.42 0.35}
    dn_out_pulldown_test {0.42 0.35}
    dn_dum_pullup        {6 0.15}
    dn_dum_pullup_test   {6 0.15}
    dn_dum_pulldown      {1 0.35}
    dn_dum_pulldown_test {0.42 0.15}
    test_dn_pulldown     {0.42 0.15}
    test_dn_pullup       {0.84 0.15}
}

# Snap um to the 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

# Paint one box
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Draw wires centred on a line
proc hwire {layer y x0 x1 {width 0.3}} { rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}] }
proc vwire {layer x y0 y1 {width 0.3}} { rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1 }

# Drop a via1 with its pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Strap a terminal to a track
proc drop {x y0 y1} {
    vwire m1 $x $y0 $y1
    via1 $x $y1
}

# Place a transistor by its diffusion's corner
# The gate contacts go on one side only, below the channel unless asked otherwise, so that
# source and drain straps can leave past the other side.
proc fet {type name x y w l {nf 1} {contact bottom}} {
    if {$contact eq "top"} {
        set dx [expr {$type eq "p" ? -0.18 : 0.0}]
        set dy [expr {$type eq "p" ? -0.31 : -0.13}]
        set options {topc 1 botc 0}
    } else {
        set dx [expr {$type eq "p" ? -0.18 : 0.0}]
        set dy [expr {$type eq "p" ? -0.5 : -0.44}]
        set options {topc 0}
    }
    box [um [expr {$x + $dx}]] [um [expr {$y + $dy}]] [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 0 {*}$options
}

# Locate strips, gates and gate contacts
proc strip {x l k} { return [expr {$x + 0.145 + $k * ($l + 0.29)}] }
proc gate {x l j} { return [expr {$x + 0.29 + $l / 2.0 + $j * ($l + 0.29)}] }
proc padn {y} { return [expr {$y - 0.275}] }
proc padp {y} { return [expr {$y - 0.32}] }

# Draw a tap strip, up to metal1 unless told otherwise
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    if {$metal} { strap_tap $x0 $y0 $x1 $y1 }
}

# Cover part of a tap strip with metal1
proc strap_tap {x0 y0 x1 y1} {
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Draw a horizontal p-tap bar with metal1 except over the open spans
proc tap_bar {x0 y0 x1 y1 open} {
    tap p $x0 $y0 $x1 $y1 0
    set from $x0
    foreach {a b} [concat $open [list $x1 $x1]] {
        if {$a - $from > 0.8} { strap_tap $from $y0 $a $y1 }
        set from $b
    }
}

# Close a p-tap ring, metal1 on the sides and on the bars outside the open spans
proc ring {x0 y0 x1 y1 {bottom_open {}} {top_open {}}} {
    tap_bar $x0 $y0 $x1 [expr {$y0 + 0.6}] $bottom_open
    tap_bar $x0 [expr {$y1 - 0.6}] $x1 $y1 $top_open
    tap p $x0 $y0 [expr {$x0 + 0.6}] $y1
    tap p [expr {$x1 - 0.6}] $y0 $x1 $y1
}

# Contact poly up to metal1
proc polytap {x0 y0 x1 y1} {
    rect pc $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect m1 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
}

# Note where a track must reach
proc attach {slot net x} { lappend ::reach($slot,$net) $x }

# Place and strap a device row
proc row {type y sd_of gate_of devices} {
    set pad [expr {$type eq "p" ? [padp $y] : [padn $y]}]
    foreach {name x w l source g drain} $devices {
        fet $type $name $x $y $w $l
        foreach k {0 1} net [list $source $drain] {
            set slot [dict get $sd_of $net]
            set sx [strip $x $l $k]
            vwire m1 $sx [expr {$y + $w - 0.1}] $::level($slot) 0.23
            via1 $sx $::level($slot)
            attach $slot $net $sx
        }
        set slot [dict get $gate_of $g]
        set gx [gate $x $l 0]
        vwire m1 $gx $pad $::level($slot) 0.23
        via1 $gx $::level($slot)
        attach $slot $g $gx
    }
}

# Join one net across channels
proc jumper {net x args} {
    set ys {}
    foreach slot $args {
        via1 $x $::level($slot)
        attach $slot $net $x
        lappend ys $::level($slot)
    }
    vwire m1 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Draw every noted track
proc tracks {} {
    foreach key [array names ::reach] {
        set slot [lindex [split $key ,] 0]
        set xs [lsort -real $::reach($key)]
        hwire m2 $::level($slot) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
    array unset ::reach
}

# Drop via2 and via3 with pads
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Label a net on metal
proc name {text layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c $layer
}

# Draw one steering cell
# The switch pair sits in the middle with a VSS line between its gates. The drivers of the
# OUT switch stand to its left and those of the DUM switch to its right, each bay in its own
# well or substrate strip with its own tap. Both gate lines run on one track on the side away
# from OUT and DUM, so they meet only across the VSS line. A dir of 1 puts OUT, DUM, the
# drain and the inputs above the devices and -1 puts them below. A device is listed as
# {name type inner outer gate}, inner being the strip nearer the switches.
proc steering {prefix dir cy sx switch_kind switches left right sd_of gate_of} {
    set sw 0.0
    foreach device $switches { set sw [expr {max($sw, [lindex $::size([lindex $device 0]) 0])}] }
    set hd 0.0
    foreach bay [concat $left $right] {
        foreach device [lrange $bay 1 end] { set hd [expr {max($hd, [lindex $::size([lindex $device 0]) 0])}] }
    }
    foreach {slot offset} [list near -0.45 g -1.0 vss -1.7 vdd -2.4 drain [expr {$sw + 0.8}] \
            i0 [expr {$hd + 0.95}] i1 [expr {$hd + 1.65}] i2 [expr {$hd + 2.35}]] {
        set ::level($prefix$slot) [expr {$cy + $dir * $offset}]
    }
    set tap_y [expr {$cy - $dir * 3.25}]
    set well_out [expr {$cy - $dir * 3.75}]

    # Place the switches either side of the VSS line
    set bays {}
    set out [lindex $switches 0]
    set dum [lindex $switches 1]
    set xo [expr {$sx - 0.8 - [lindex $::size([lindex $out 0]) 1] - 0.58}]
    set xd [expr {$sx + 0.8}]
    lappend bays [list $switch_kind $xo [expr {$xd + [lindex $::size([lindex $dum 0]) 1] + 0.58}] $sw]
    set placed [list [list $out $xo 1 switch] [list $dum $xd 0 switch]]

    # Step out through the driver bays
    foreach side {-1 1} bay_list [list $left $right] {
        set edge [expr {$side < 0 ? $xo - 1.6 : $xd + [lindex $::size([lindex $dum 0]) 1] + 0.58 + 1.6}]
        foreach bay $bay_list {
            set kind [lindex $bay 0]
            set x0 $edge
            set x1 $edge
            set tallest 0.0
            foreach device [lrange $bay 1 end] {
                lassign $::size([lindex $device 0]) w l
                set width [expr {$l + 0.58}]
                if {$side < 0} {
                    set x [expr {$edge - $width}]
                    set x0 $x
                    set edge [expr {$x - 0.8}]
                    lappend placed [list $device $x 1 driver]
                } else {
                    set x $edge
                    set x1 [expr {$x + $width}]
                    set edge [expr {$x1 + 0.8}]
                    lappend placed [list $device $x 0 driver]
                }
                set tallest [expr {max($tallest, $w)}]
            }
            lappend bays [list $kind $x0 $x1 $tallest]
            set edge [expr {$side < 0 ? $x0 - 1.6 : $x1 + 1.6}]
        }
        set far($side) [expr {$side < 0 ? $edge + 0.8 : $edge - 0.8}]
    }

    # Draw the devices and their straps
    foreach item $placed {
        lassign $item device x inner_right role
        lassign $device name type inner outer gate_net
        lassign $::size($name) w l
        set y [expr {$dir > 0 ? $cy : $cy - $w}]
        set plus_top [expr {$dir > 0}]
        if {$role eq "switch"} { set top [expr {!$plus_top}] } else { set top $plus_top }
        fet $type $name $x $y $w $l 1 [expr {$top ? "top" : "bottom"}]
        set lift [expr {$type eq "p" ? 0.32 : 0.275}]
        set pad_y [expr {$top ? $y + $w + $lift : $y - $lift}]
        set gate_x [gate $x $l 0]
        set gate_slot [dict get $gate_of $gate_net]
        vwire m1 $gate_x $pad_y $::level($prefix$gate_slot) 0.23
        via1 $gate_x $::level($prefix$gate_slot)
        attach $prefix$gate_slot $gate_net $gate_x

        # Leave the strips on the side away from the gate contact
        set from [expr {$top ? $y + 0.1 : $y + $w - 0.1}]
        foreach k {0 1} {
            set net [expr {($k == 1) == $inner_right ? $inner : $outer}]
            set slot [dict get $sd_of $net]
            set xk [strip $x $l $k]
            if {$slot eq "riser"} {
                lappend ::riser($net) [list $xk $from]
                continue
            }
            vwire m1 $xk $from $::level($prefix$slot) 0.23
            via1 $xk $::level($prefix$slot)
            attach $prefix$slot $net $xk
        }
    }

    # Run VSS between the two gates
    vwire m1 $sx [expr {$cy + $dir * $sw}] $::level(${prefix}vss)
    via1 $sx $::level(${prefix}vss)
    attach ${prefix}vss VSS $sx

    # Give every bay its well and tap
    foreach bay $bays {
        lassign $bay kind x0 x1 tallest
        if {$kind eq "p"} {
            set y0 $well_out
            set y1 [expr {$cy + $dir * ($tallest + 0.6)}]
            rect nwell [expr {$x0 - 0.8}] [expr {min($y0, $y1)}] [expr {$x1 + 0.8}] [expr {max($y0, $y1)}]
            set tap_kind n
            set supply vdd
            set supply_net VDD
        } else {
            set tap_kind p
            set supply vss
            set supply_net VSS
        }
        tap $tap_kind [expr {$x0 - 0.5}] [expr {$tap_y - 0.3}] [expr {$x1 + 0.2}] [expr {$tap_y + 0.3}]
        vwire m1 [expr {$x0 - 0.35}] [expr {min($tap_y, $::level($prefix$supply))}] [expr {max($tap_y, $::level($prefix$supply))}]
        via1 [expr {$x0 - 0.35}] $::level($prefix$supply)
        attach $prefix$supply $supply_net [expr {$x0 - 0.35}]
    }
    set ::far(${prefix}left) $far(-1)
    set ::far(${prefix}right) $far(1)
}

# Join the switch drains of the two cells
proc risers {net} {
    lassign [lsort -real -index 1 $::riser($net)] low high
    lassign $low x0 y0
    lassign $high x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    vwire m1 $x0 $y0 $middle 0.23
    rect m1 [expr {min($x0, $x1) - 0.115}] [expr {$middle - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$middle + 0.115}]
    vwire m1 $x1 $middle $y1 0.23
    return [list $x0 $middle]
}

load cp_draft

# Set the plate grid
# Every plate is 30 um square and the matched arrays are spaced so that each of their units
# lies wholly under one plate. Rows 0 and 1 hold the UP filter, rows 2 and 3 the DN filter.
set mim_x0 4.5
set mim_dx 33.06
set mim_rows {1.0 32.6 64.2 102.4}
proc plate_x {col} { return [expr {$::mim_x0 + 15.93 + $col * $::mim_dx}] }
proc plate_y {row} { return [expr {[lindex $::mim_rows $row] + 15.2}] }
proc capm_left {col} { return [expr {$::mim_x0 + 0.2 + $col * $::mim_dx}] }
proc capm_bottom {row} { return [expr {[lindex $::mim_rows $row] + 0.2}] }
set up_plates {0 0 1 0 2 0 3 0 4 0 5 0 0 1 1 1 2 1 3 1 4 1}
set dn_plates {0 2 1 2 2 2 3 2 4 2 5 2 0 3 1 3 2 3 3 3 4 3}

# Draw the gate filter resistors
# The twenty 200 um segments lie side by side along the bottom edge. Segments 0 to 9 form
# the UP filter and 10 to 19 the DN filter, each string joined end to end in metal1 so that
# both of its ends come out on the left.
set bank_x 3.0
set bank_y 2.0
set pitch_r 0.83
box [um $bank_x] [um $bank_y] [um $bank_x] [um $bank_y]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 filter_r l 200 nx 20 guard 0
select cell filter_r
rotate 90
select clear
set bank_x1 [expr {$bank_x + 204.16}]
proc segment_y {i} { return [expr {$::bank_y + 0.175 + $i * $::pitch_r}] }

# Join each filter's segments
for {set i 0} {$i < 19} {incr i} {
    if {$i == 9} continue
    set x [expr {$i % 2 == 0 ? $bank_x1 - 0.7 : $bank_x + 0.7}]
    vwire m1 $x [expr {[segment_y $i] - 0.1}] [expr {[segment_y [expr {$i + 1}]] + 0.1}] 0.3
}

# Bring the filter ends up the left edge
# dn_gate, VBN and pmos_gate climb in metal3 outside the plates, up_gate in metal4.
set dn_gate_riser 0.7
set vbn_riser 1.5
set pmos_gate_riser 2.3
set up_gate_riser 3.1
foreach {x i} [list $dn_gate_riser 10 $vbn_riser 19 $pmos_gate_riser 9 $up_gate_riser 0] {
    set y [segment_y $i]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.125}] 3.4 [expr {$y + 0.125}]
    via1 $x $y
    via2 $x $y
}
via3 $up_gate_riser [segment_y 0]

# Place the pMOS array
# D is a reference diode unit, E an UP source unit and X a dummy. Five units share a plate.
set pmos_pattern XEEEDEEEEDEEEX
set px0 [expr {[capm_left 0] + 0.236}]
set pdx [expr {$mim_dx / 5}]
set py0 41.0
set px1 [expr {$px0 + ([string length $pmos_pattern] - 1) * $pdx + 3.08}]
set vdd_y [expr {$py0 + 1.0}]
set pmos_foot_y [expr {$py0 + 1.7}]
set up_foot_y [expr {$py0 + 2.4}]
set pmos_gate_y [expr {$py0 + 3.1}]
set pmos_gate_track [expr {$py0 - 1.0}]
set up_gate_track [expr {$py0 - 1.7}]
set vbpc_track [expr {$py0 - 2.4}]
set col 0
foreach letter [split $pmos_pattern ""] {
    set x [expr {$px0 + $col * $pdx}]
    fet p pmos_$col $x $py0 20 2.5
    via1 [strip $x 2.5 0] $vdd_y
    set g [gate $x 2.5 0]
    switch $letter {
        X {
            via1 [strip $x 2.5 1] $vdd_y
            rect m1 [expr {$x + 0.03}] [expr {$py0 - 0.435}] [expr {$x + 0.6}] [expr {$py0 + 0.3}]
        }
        D { via1 [strip $x 2.5 1] $pmos_foot_y; drop $g [padp $py0] $pmos_gate_track }
        E { via1 [strip $x 2.5 1] $up_foot_y; drop $g [padp $py0] $up_gate_track }
    }
    incr col
}

# Place the reference cascode beside the array
set pmos_jumper [expr {$px1 + 1.0}]
set pmos_cascode_x [expr {$px1 + 2.2}]
fet p pmos_cascode $pmos_cascode_x $py0 8 0.5 2
foreach k {0 1 2} {
    via1 [strip $pmos_cascode_x 0.5 $k] [expr {$k % 2 ? $pmos_gate_y : $pmos_foot_y}]
}
via1 $pmos_jumper $pmos_gate_track
via1 $pmos_jumper $pmos_gate_y
vwire m1 $pmos_jumper $pmos_gate_track $pmos_gate_y
hwire m2 $pmos_gate_y [expr {$pmos_jumper - 0.16}] [expr {[strip $pmos_cascode_x 0.5 1] + 0.16}]
rect m1 [expr {[gate $pmos_cascode_x 0.5 0] - 0.23}] [expr {[padp $py0] - 0.115}] [expr {[gate $pmos_cascode_x 0.5 1] + 0.23}] [expr {[padp $py0] + 0.115}]
drop [gate $pmos_cascode_x 0.5 0] [padp $py0] $vbpc_track

# Tap the array's n-well above and below
set well_x1 [expr {$pmos_cascode_x + 2.6}]
rect nwell [expr {$px0 - 1.6}] [expr {$py0 - 3.0}] $well_x1 [expr {$py0 + 22.5}]
tap n [expr {$px0 - 1.3}] [expr {$py0 - 2.7}] [expr {$px1 + 0.4}] [expr {$py0 - 2.1}]
tap n [expr {$px0 - 1.3}] [expr {$py0 + 21.3}] [expr {$well_x1 - 0.4}] [expr {$py0 + 21.9}]
vwire m1 [expr {$px0 - 1.0}] [expr {$py0 - 2.7}] [expr {$py0 + 21.9}]
via1 [expr {$px0 - 1.0}] $vdd_y

# Tie VDD to the UP bottom plates in the seam after the array
set vdd_tie_x [expr {[plate_x 2] + 14.8}]
via2 $vdd_tie_x $vdd_y
hwire m2 $vdd_y [expr {$px0 - 1.16}] $vdd_tie_x
hwire m2 $pmos_foot_y [expr {$px0 + 0.2}] [expr {[strip $pmos_cascode_x 0.5 2] + 0.16}]
hwire m2 $up_gate_track [expr {$up_gate_riser - 0.2}] [expr {[gate [expr {$px0 + 12 * $pdx}] 2.5 0] + 0.16}]
via2 $up_gate_riser $up_gate_track
via3 $up_gate_riser $up_gate_track
vwire m4 $up_gate_riser [segment_y 0] $up_gate_track 0.5
via2 $pmos_gate_riser $pmos_gate_track
vwire m3 $pmos_gate_riser [segment_y 9] $pmos_gate_track

# Place the nMOS array
# The rows are listed top first. A is an IREF diode unit, B a pMOS reference sink unit,
# C a DN base unit and X a dummy. Three columns share a plate.
set nmos_pattern {
    XXXXXXXXXXXXX
    XCCACCCBCACCX
    XCBCBCACCCBCX
    XCCACCCBCACCX
    XXXXXXXXXXXXX
}
set nx0 [expr {[capm_left 0] + 0.69}]
set ny0 66.7
set ndx [expr {$mim_dx / 3}]
set ndy 5.6
set ncols 13
set nrows 5
set nx1 [expr {$nx0 + ($ncols - 1) * $ndx + 6.58}]
set vss_trunk [expr {$nx1 + 0.8}]
set vbn_trunk [expr {$nx1 + 1.6}]
set iref_foot_trunk [expr {$nx1 + 2.4}]
set sink_foot_trunk [expr {$nx1 + 3.2}]
set dn_foot_trunk [expr {$nx1 + 4.0}]

# Strap the units to their row tracks
set row 0
foreach line [lreverse $nmos_pattern] {
    set y [expr {$ny0 + $row * $ndy}]
    set col 0
    set first {}
    set last_c 0
    foreach letter [split $line ""] {
        set x [expr {$nx0 + $col * $ndx}]
        fet n nmos_${row}_$col $x $y 3 6
        via1 [strip $x 6 0] [expr {$y + 0.45}]
        set g [gate $x 6 0]
        switch $letter {
            X {
                via1 [strip $x 6 1] [expr {$y + 0.45}]
                rect m1 [expr {$x + 0.03}] [expr {$y - 0.39}] [expr {$x + 0.6}] [expr {$y + 0.3}]
            }
            A { via1 [strip $x 6 1] [expr {$y + 1.15}]; drop $g [padn $y] [expr {$y - 0.95}] }
            B { via1 [strip $x 6 1] [expr {$y + 1.85}]; drop $g [padn $y] [expr {$y - 0.95}] }
            C { via1 [strip $x 6 1] [expr {$y + 2.55}]; drop $g [padn $y] [expr {$y - 1.65}]; set last_c $g }
        }
        if {$letter ne "X" && ![dict exists $first $letter]} { dict set first $letter [strip $x 6 1] }
        incr col
    }

    # Run the row tracks out to the trunks
    hwire m2 [expr {$y + 0.45}] [expr {$nx0 - 0.2}] [expr {$vss_trunk + 0.16}]
    via1 $vss_trunk [expr {$y + 0.45}]
    if {[string match *C* $line]} {
        foreach letter {A B C} offset {1.15 1.85 2.55} trunk [list $iref_foot_trunk $sink_foot_trunk $dn_foot_trunk] {
            hwire m2 [expr {$y + $offset}] [expr {[dict get $first $letter] - 0.16}] [expr {$trunk + 0.16}]
            via1 $trunk [expr {$y + $offset}]
        }
        hwire m2 [expr {$y - 0.95}] [expr {$vbn_riser - 0.2}] [expr {$vbn_trunk + 0.16}]
        via2 $vbn_riser [expr {$y - 0.95}]
        via1 $vbn_trunk [expr {$y - 0.95}]
        hwire m2 [expr {$y - 1.65}] [expr {$dn_gate_riser - 0.2}] [expr {$last_c + 0.16}]
        via2 $dn_gate_riser [expr {$y - 1.65}]
    }
    incr row
}
set ny1 [expr {$ny0 + ($nrows - 1) * $ndy + 3}]
set top_row [expr {$ny0 + 3 * $ndy}]
vwire m3 $vbn_riser [segment_y 19] [expr {$top_row - 0.95}]

# Close the p-tap ring round the array
# The ring's lower bar carries no metal1 where the trunks leave for the cascodes.
set ring_x0 [expr {$nx0 - 1.8}]
set ring_x1 [expr {$dn_foot_trunk + 1.4}]
set ring_y0 [expr {$ny0 - 2.2}]
set ring_y1 [expr {$ny1 + 1.6}]
ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 [list [expr {$vbn_trunk - 0.45}] [expr {$dn_foot_trunk + 0.45}]]
vwire m1 $vss_trunk $ring_y0 $ring_y1
hwire m2 [expr {$ny0 + 0.45}] $vss_trunk [expr {$ring_x1 - 0.3}]
via1 [expr {$ring_x1 - 0.3}] [expr {$ny0 + 0.45}]

# Tie VSS to the DN bottom plates in the seam after the ring
set vss_tie_x [expr {[plate_x 4] + 14.8}]
hwire m2 [expr {$ny0 + 2 * $ndy + 0.45}] $vss_trunk $vss_tie_x
via2 $vss_tie_x [expr {$ny0 + 2 * $ndy + 0.45}]

# Place the nMOS cascodes below the ring
set cascode_y 57.0
set iref_cascode_x 136.0
set sink_cascode_x 139.5
set dn_cascode_x 152.0
set dn_cascode_y 48.4
set vbnc_track 47.5
set vbnc_x 134.8
fet n iref_cascode $iref_cascode_x $cascode_y 2.5 0.5
fet n sink_cascode $sink_cascode_x $cascode_y 2.5 0.5
fet n dn_cascode $dn_cascode_x $dn_cascode_y 2.5 0.5 5

# Bring the feet down from the array
set iref_foot_y [expr {$cascode_y + 1.15}]
set sink_foot_y [expr {$cascode_y + 1.85}]
set sink_drain_y [expr {$cascode_y + 0.45}]
set dn_foot_y [expr {$dn_cascode_y + 0.6}]
set top_row_foot [expr {$top_row + 2.55}]
vwire m1 $iref_foot_trunk $iref_foot_y [expr {$top_row + 1.15}]
vwire m1 $sink_foot_trunk $sink_foot_y [expr {$top_row + 1.85}]
vwire m1 $dn_foot_trunk $dn_foot_y $top_row_foot
hwire m2 $iref_foot_y [expr {[strip $iref_cascode_x 0.5 0] - 0.16}] [expr {$iref_foot_trunk + 0.16}]
hwire m2 $sink_foot_y [expr {[strip $sink_cascode_x 0.5 0] - 0.16}] [expr {$sink_foot_trunk + 0.16}]
hwire m2 $dn_foot_y [expr {$dn_foot_trunk - 0.16}] [expr {[strip $dn_cascode_x 0.5 4] + 0.16}]
foreach {x y} [list $iref_foot_trunk $iref_foot_y $sink_foot_trunk $sink_foot_y $dn_foot_trunk $dn_foot_y \
        [strip $iref_cascode_x 0.5 0] $iref_foot_y [strip $sink_cascode_x 0.5 0] $sink_foot_y \
        [strip $sink_cascode_x 0.5 1] $sink_drain_y] {
    via1 $x $y
}
foreach k {0 2 4} { via1 [strip $dn_cascode_x 0.5 $k] $dn_foot_y }

# Take the sink cascode's drain down to pmos_gate
set pmos_gate_drop [expr {$sink_cascode_x + 2.1}]
hwire m2 $sink_drain_y [expr {[strip $sink_cascode_x 0.5 1] - 0.16}] [expr {$pmos_gate_drop + 0.16}]
drop $pmos_gate_drop $pmos_gate_track $sink_drain_y
via1 $pmos_gate_drop $pmos_gate_track
hwire m2 $pmos_gate_track [expr {$pmos_gate_riser - 0.2}] [expr {$pmos_gate_drop + 0.16}]

# Tie the cascode gates to VBNC
rect m1 [expr {$vbnc_x - 0.15}] [expr {[padn $cascode_y] - 0.115}] [expr {[gate $sink_cascode_x 0.5 0] + 0.23}] [expr {[padn $cascode_y] + 0.115}]
vwire m1 $vbnc_x $vbnc_track [padn $cascode_y]
via1 $vbnc_x $vbnc_track
rect m1 [expr {[gate $dn_cascode_x 0.5 0] - 0.23}] [expr {[padn $dn_cascode_y] - 0.115}] [expr {[gate $dn_cascode_x 0.5 4] + 0.23}] [expr {[padn $dn_cascode_y] + 0.115}]
drop [gate $dn_cascode_x 0.5 0] [padn $dn_cascode_y] $vbnc_track

# Tap the substrate beside the DN cascode
tap p [expr {$ring_x1 - 0.6}] [expr {$dn_cascode_y + 3.2}] [expr {$dn_cascode_x + 5.0}] [expr {$dn_cascode_y + 3.8}]
vwire m1 [expr {$ring_x1 - 0.3}] [expr {$dn_cascode_y + 3.2}] [expr {$ring_y0 + 0.3}]

# Link IREF to VBN through one square of poly
# The link is painted because the generator draws no res_generic_po shorter than 1.65 um.
set link_y 61.5
set link_x [expr {[strip $iref_cascode_x 0.5 1] - 0.3}]
rect poly $link_x [expr {$link_y - 0.5}] [expr {$link_x + 4.4}] [expr {$link_y + 0.5}]
rect npres [expr {$link_x + 1.7}] [expr {$link_y - 0.5}] [expr {$link_x + 2.7}] [expr {$link_y + 0.5}]
polytap [expr {$link_x + 0.1}] [expr {$link_y - 0.4}] [expr {$link_x + 0.6}] [expr {$link_y + 0.4}]
polytap [expr {$link_x + 3.8}] [expr {$link_y - 0.4}] [expr {$link_x + 4.3}] [expr {$link_y + 0.4}]
set iref_leg [expr {[strip $iref_cascode_x 0.5 1] - 0.115}]
rect m1 $iref_leg [expr {$cascode_y + 2.3}] [expr {$iref_leg + 0.35}] [expr {$link_y + 0.4}]
rect m1 [expr {$link_x + 3.8}] [expr {$link_y - 0.15}] [expr {$vbn_trunk + 0.15}] [expr {$link_y + 0.15}]
vwire m1 $vbn_trunk [expr {$link_y - 0.15}] [expr {$top_row - 0.95}]

# Place the UP cascode in its own n-well
set up_cascode_x 159.0
fet p up_cascode $up_cascode_x $py0 10 0.5 8
rect nwell [expr {$up_cascode_x - 1.7}] [expr {$py0 - 2.4}] [expr {$up_cascode_x + 7.1}] [expr {$py0 + 10.5}]
tap n [expr {$up_cascode_x - 1.4}] $py0 [expr {$up_cascode_x - 0.8}] [expr {$py0 + 10.0}]
foreach k {0 2 4 6 8} { via1 [strip $up_cascode_x 0.5 $k] $up_foot_y }
hwire m2 $up_foot_y [expr {$px0 + 0.2}] [expr {[strip $up_cascode_x 0.5 8] + 0.16}]
rect m1 [expr {[gate $up_cascode_x 0.5 0] - 0.23}] [expr {[padp $py0] - 0.115}] [expr {[gate $up_cascode_x 0.5 7] + 0.23}] [expr {[padp $py0] + 0.115}]
drop [gate $up_cascode_x 0.5 0] [padp $py0] $vbpc_track
hwire m2 $vbpc_track [expr {[gate $pmos_cascode_x 0.5 0] - 0.16}] [expr {[gate $up_cascode_x 0.5 0] + 0.16}]

# Draw the steering cells
# The UP cell sits below the DN cell, so OUT and DUM run straight up from one switch pair
# to the other and both drain tracks face the gap between the cells. About 5 um is left free
# at either end of the cells, so the drivers can grow or gain a device.
set switch_x 186.5
set up_cell_y 36.0
set dn_cell_y 54.5
set up_sd {
    up_out_gate g up_dum_gate g VSS vss VDD vdd up_out_stack near up_dum_stack near test_up_b near
    up_drain drain OUT riser DUM riser
}
set up_gates {up_out_gate g up_dum_gate g UP i0 UPB i0 TEST_UP i1 test_up_b i2}
set dn_sd {
    dn_out_gate g dn_dum_gate g VSS vss VDD vdd dn_out_stack near dn_dum_stack near test_dn_b near
    dn_drain drain OUT riser DUM riser
}
set dn_gates {dn_out_gate g dn_dum_gate g DNB i0 DN i0 TEST_DN i1 test_dn_b i2}
steering u 1 $up_cell_y $switch_x p \
    {{up_to_out p up_drain OUT up_out_gate} {up_to_dum p up_drain DUM up_dum_gate}} \
    {{n {up_out_pulldown n up_out_gate VSS UP} {up_out_pulldown_test n up_out_gate VSS TEST_UP}}
     {p {up_out_pullup p up_out_gate up_out_stack UP} {up_out_pullup_test p up_out_stack VDD TEST_UP}}} \
    {{n {up_dum_pulldown n up_dum_gate up_dum_stack UPB} {up_dum_pulldown_test n up_dum_stack VSS test_up_b}}
     {p {up_dum_pullup p up_dum_gate VDD UPB} {up_dum_pullup_test p up_dum_gate VDD test_up_b} {test_up_pullup p VDD test_up_b TEST_UP}}
     {n {test_up_pulldown n VSS test_up_b TEST_UP}}} \
    $up_sd $up_gates
steering d -1 $dn_cell_y $switch_x n \
    {{dn_to_out n dn_drain OUT dn_out_gate} {dn_to_dum n dn_drain DUM dn_dum_gate}} \
    {{p {dn_out_pullup p dn_out_gate VDD DNB} {dn_out_pullup_test p dn_out_gate VDD test_dn_b}}
     {n {dn_out_pulldown n dn_out_gate dn_out_stack DNB} {dn_out_pulldown_test n dn_out_stack VSS test_dn_b} {test_dn_pulldown n VSS test_dn_b TEST_DN}}
     {p {test_dn_pullup p VDD test_dn_b TEST_DN}}} \
    {{p {dn_dum_pullup p dn_dum_gate dn_dum_stack DN} {dn_dum_pullup_test p dn_dum_stack VDD TEST_DN}}
     {n {dn_dum_pulldown n dn_dum_gate VSS DN} {dn_dum_pulldown_test n dn_dum_gate VSS TEST_DN}}} \
    $dn_sd $dn_gates

# Carry each inverted test bit round the end of its cell
jumper test_up_b $far(uright) unear ui2
jumper test_dn_b $far(dleft) dnear di2

# Join OUT and DUM, and the cascodes to the switch drains
set out_mid [risers OUT]
set dum_mid [risers DUM]
foreach k {1 3 5 7} { via1 [strip $up_cascode_x 0.5 $k] $level(udrain); attach udrain up_drain [strip $up_cascode_x 0.5 $k] }
foreach k {1 3 5} { via1 [strip $dn_cascode_x 0.5 $k] $level(ddrain); attach ddrain dn_drain [strip $dn_cascode_x 0.5 $k] }

# Tap the UP cascode's well from the UP cell's VDD track
vwire m1 [expr {$up_cascode_x - 1.1}] $level(uvdd) [expr {$py0 + 0.5}]
via1 [expr {$up_cascode_x - 1.1}] $level(uvdd)
attach uvdd VDD [expr {$up_cascode_x - 1.1}]

# Place the trim DAC units
# The rows are listed top first. Each digit is the slice of one unit and X a dummy. Two
# columns share a plate and the centre column has one to itself, so the units stay clear of
# the plate seams and the array keeps its mirror symmetry. The slice tracks leave to the
# right, where jumpers climb to the trim switches.
set dac_pattern {
    XXXXXXXXX
    XX42424XX
    X4343434X
    X4310134X
    X4343434X
    XX42424XX
    XXXXXXXXX
}
set dac_columns {}
foreach col {0 1 3 4} {
    lappend dac_columns [expr {[capm_left $col] + 0.16}] [expr {[capm_left $col] + 15.26}]
}
set dac_columns [lsort -real [concat $dac_columns [expr {[capm_left 2] + 7.71}]]]
set dac_x0 [lindex $dac_columns 0]
set dac_x1 [expr {[lindex $dac_columns end] + 14.58}]
set dac_y0 97.6
set dac_dy 6.2
set dac_spine [expr {$dac_x0 - 0.8}]
set dac_ring_x1 [expr {$dac_x1 + 5.0}]
set row 0
foreach line [lreverse $dac_pattern] {
    set y [expr {$dac_y0 + $row * $dac_dy}]
    set level(dac${row}v) [expr {$y + 0.45}]
    set level(dac${row}g) [expr {$y - 0.95}]
    for {set k 0} {$k < 5} {incr k} { set level(dac${row}s$k) [expr {$y + 1.15 + 0.7 * $k}] }
    foreach letter [split $line ""] x $dac_columns col [lsearch -all $dac_columns *] {
        fet n dac_unit_${row}_$col $x $y 1 14
        via1 [strip $x 14 0] $level(dac${row}v)
        attach dac${row}v VSS [strip $x 14 1]
        if {$letter eq "X"} {
            via1 [strip $x 14 1] $level(dac${row}v)
            rect m1 [expr {$x + 0.03}] [expr {$y - 0.39}] [expr {$x + 0.6}] [expr {$y + 0.3}]
        } else {
            drop [strip $x 14 1] [expr {$y + 0.9}] $level(dac${row}s$letter)
            drop [gate $x 14 0] [padn $y] $level(dac${row}g)
            attach dac${row}s$letter slice$letter [strip $x 14 1]
            attach dac${row}g dn_gate [gate $x 14 0]
            lappend slice_rows($letter) dac${row}s$letter
        }
    }

    # Run the row tracks out to the spine and the gate riser
    via1 $dac_spine $level(dac${row}v)
    attach dac${row}v VSS $dac_spine
    if {[string match {*[0-9]*} $line]} {
        attach dac${row}g dn_gate $dn_gate_riser
        via2 $dn_gate_riser $level(dac${row}g)
        set dac_top_g $level(dac${row}g)
    }
    tap_bar [expr {$dac_spine - 0.3}] [expr {$y - 1.9}] $dac_ring_x1 [expr {$y - 1.3}] \
        [list [expr {$dac_x1 + 0.5}] [expr {$dac_ring_x1 - 0.6}]]
    incr row
}

# Close the ring round the DAC
set dac_ring_y0 [expr {$dac_y0 - 1.9}]
set dac_ring_y1 [expr {$dac_y0 + ($row - 1) * $dac_dy + 2.4}]
tap_bar [expr {$dac_spine - 0.3}] [expr {$dac_ring_y1 - 0.6}] $dac_ring_x1 $dac_ring_y1 \
    [list [expr {$dac_x1 + 0.5}] [expr {$dac_ring_x1 - 0.6}]]
tap p [expr {$dac_spine - 0.3}] $dac_ring_y0 [expr {$dac_spine + 0.3}] $dac_ring_y1
tap p [expr {$dac_ring_x1 - 0.6}] $dac_ring_y0 $dac_ring_x1 $dac_ring_y1
vwire m3 $dn_gate_riser [segment_y 10] $dac_top_g

# Tie the DAC's VSS to the DN bottom plates
set dac_tie_y $level(dac3v)
via2 $dac_spine $dac_tie_y
rect m3 [expr {$dac_spine - 0.25}] [expr {$dac_tie_y - 0.25}] [expr {$mim_x0 + 0.3}] [expr {$dac_tie_y + 0.25}]

# Lay out the trim switches
# An nMOS row and a pMOS row share three metal2 channels: g below the nMOS row, m between
# the rows and t above the pMOS row. In m the nMOS terminals take the low tracks and the
# pMOS gates the high ones, so that straps from the two rows never cross. Each slice runs
# left to right as cascode, switch, dump and inverter, the cascode drain, switch source and
# dump source sharing the slice's own track m2.
set ln_y 104.5
set lp_y 115.0
foreach {slot offset} {
    g0 -1.0 g1 -1.6 g2 -2.2 g3 -2.8
    m0 2.6 m1 3.2 m2 3.8 m3 4.4 m4 5.0 m5 5.6 m6 6.2 m7 6.8 m8 7.4 m9 8.0
    u0 8.8
    t0 17.1 t1 17.7 t2 18.3 t3 18.9 t4 19.5
} { set level($slot) [expr {$ln_y + $offset}] }
set switch_x0 175.0
set slice_dx 6.5
array set cascode_w {0 0.42 1 0.42 2 0.42 3 0.5 4 1}
for {set k 0} {$k < 5} {incr k} {
    set xs [expr {$switch_x0 + $slice_dx * $k}]
    row n $ln_y [list VSS m0 dn_drain m1 slice${k}_drain m2 trim${k}_b m3 slice$k m[expr {4 + $k}] VDD m9] \
        [list TRIM$k g0 trim${k}_b g1 VBNC g2] [list \
        dac_cascode$k $xs $cascode_w($k) 0.5 slice$k VBNC slice${k}_drain \
        dac_switch$k [expr {$xs + 1.5}] 1 0.5 slice${k}_drain TRIM$k dn_drain \
        dac_dump$k [expr {$xs + 3.4}] 1 0.5 slice${k}_drain trim${k}_b VDD \
        dac_inv${k}_n [expr {$xs + 5.3}] 0.42 0.15 VSS TRIM$k trim${k}_b]
    row p $lp_y [list VDD t0 trim${k}_b t1] [list TRIM$k u0] [list \
        dac_inv${k}_p [expr {$xs + 5.3}] 0.84 0.15 VDD TRIM$k trim${k}_b]
    jumper TRIM$k [expr {$xs + 2.99}] g0 u0
    jumper trim${k}_b [expr {$xs + 4.84}] g1 m3 t1
}

# Climb from the slice tracks to the rows
for {set k 0} {$k < 5} {incr k} {
    jumper slice$k [expr {$dac_x1 + 1.0 + 0.7 * $k}] m[expr {4 + $k}] {*}[lsort -unique $slice_rows($k)]
}

# Bring VBNC and dn_drain up beside the DAC ring
# dn_drain leaves the DN cell's drain track in metal2 past the DN cascode.
set vbnc_riser [expr {$dac_ring_x1 + 0.5}]
set dn_drain_riser [expr {$dac_ring_x1 + 1.3}]
set dn_drain_jog 157.0
set vbnc_turn 61.0
set dn_drain_turn 61.7
set vbnc_jog 166.8
drop $vbnc_jog $vbnc_track $vbnc_turn
via1 $vbnc_jog $vbnc_track
hwire m2 $vbnc_track [expr {$vbnc_x - 0.16}] [expr {$vbnc_jog + 0.16}]
hwire m2 $vbnc_turn [expr {$vbnc_jog - 0.16}] [expr {$vbnc_riser + 0.16}]
jumper VBNC $vbnc_riser g2
vwire m1 $vbnc_riser $vbnc_turn $level(g2)
via1 $vbnc_riser $vbnc_turn
vwire m2 $dn_drain_jog $level(ddrain) [expr {$dn_drain_turn + 0.15}]
hwire m2 $dn_drain_turn [expr {$dn_drain_jog - 0.15}] [expr {$dn_drain_riser + 0.16}]
jumper dn_drain $dn_drain_riser m1
vwire m1 $dn_drain_riser $dn_drain_turn $level(m1)
via1 $dn_drain_riser $dn_drain_turn

# Tap the trim switches
set logic_x0 [expr {$switch_x0 - 1.0}]
set logic_x1 [expr {$switch_x0 + 4 * $slice_dx + 7.0}]
rect nwell $logic_x0 [expr {$lp_y - 1.1}] $logic_x1 [expr {$level(t4) + 1.7}]
tap n [expr {$logic_x0 + 0.5}] [expr {$level(t4) + 0.6}] [expr {$logic_x1 - 0.5}] [expr {$level(t4) + 1.2}]
tap p $logic_x0 [expr {$level(g3) - 1.3}] $logic_x1 [expr {$level(g3) - 0.7}]
foreach x [list [expr {$logic_x0 + 0.3}] [expr {$logic_x1 - 0.3}]] {
    vwire m1 $x [expr {$level(g3) - 1.3}] $level(m0)
    via1 $x $level(m0)
    attach m0 VSS $x
}
vwire m1 [expr {$logic_x0 + 0.8}] $level(m9) [expr {$level(t4) + 1.2}]
foreach slot {m9 t0} {
    via1 [expr {$logic_x0 + 0.8}] $level($slot)
    attach $slot VDD [expr {$logic_x0 + 0.8}]
}

# Run the supply spines down the right edge
set vdd_spine [expr {$logic_x1 + 1.2}]
set vss_spine [expr {$logic_x1 + 2.2}]
foreach {slot net spine} [list uvdd VDD $vdd_spine uvss VSS $vss_spine dvdd VDD $vdd_spine dvss VSS $vss_spine \
        t0 VDD $vdd_spine m0 VSS $vss_spine] {
    via1 $spine $level($slot)
    attach $slot $net $spine
}
tracks
set up_tie_y 25.0
set dn_tie_y 80.0
set tie_x [expr {[plate_x 5] + 14.8}]
vwire m1 $vdd_spine $up_tie_y $level(t0)
vwire m1 $vss_spine $level(uvss) $level(m0)
via2 $tie_x $up_tie_y
hwire m2 $up_tie_y $tie_x [expr {$vdd_spine + 0.16}]
via1 $vdd_spine $up_tie_y
via2 $tie_x $dn_tie_y
hwire m2 $dn_tie_y $tie_x [expr {$vss_spine + 0.16}]
via1 $vss_spine $dn_tie_y

# Place the filter capacitors
foreach {group plates bar_y} [list up $up_plates 32.0 dn $dn_plates 99.0] {
    foreach {col row} $plates {
        set x [plate_x $col]
        set y [plate_y $row]
        box [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]] [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 filter_c_${col}_$row w 30 l 30

        # Reach the top plate bar
        if {$y < $bar_y} {
            rect m4 [expr {$x - 14.0}] [expr {$y + 14.0}] [expr {$x - 10.0}] [expr {$bar_y + 0.3}]
        } else {
            rect m4 [expr {$x - 14.0}] [expr {$bar_y - 0.3}] [expr {$x - 10.0}] [expr {$y - 14.0}]
        }

        # Join neighbouring bottom plates
        if {[lsearch -exact [lmap {c r} $plates {list $c $r}] [list [expr {$col + 1}] $row]] >= 0} {
            rect m3 [expr {$x + 15.8}] [expr {$y - 5.0}] [expr {$x + $mim_dx - 15.8}] [expr {$y + 5.0}]
        }
        if {[lsearch -exact [lmap {c r} $plates {list $c $r}] [list $col [expr {$row + 1}]]] >= 0} {
            rect m3 [expr {$x + 5.0}] [expr {$y + 15.1}] [expr {$x + 10.0}] [expr {[plate_y [expr {$row + 1}]] - 15.1}]
        }
    }
}

# Join the top plates to their gate lines
rect m4 [expr {$up_gate_riser - 0.25}] 31.7 [expr {[plate_x 5] - 10.0}] 32.3
rect m4 [expr {$dn_gate_riser - 0.25}] 98.7 [expr {[plate_x 5] - 10.0}] 99.3
via3 $dn_gate_riser 99.0

# Label the ports and probed nets
name UP m2 [expr {$switch_x - 4.0}] $level(ui0)
name UPB m2 [expr {$switch_x + 4.0}] $level(ui0)
name TEST_UP m2 [expr {$switch_x + 1.0}] $level(ui1)
name DNB m2 [expr {$switch_x - 4.0}] $level(di0)
name DN m2 [expr {$switch_x + 4.0}] $level(di0)
name TEST_DN m2 [expr {$switch_x + 1.0}] $level(di1)
for {set k 0} {$k < 5} {incr k} {
    name TRIM$k m2 [expr {$switch_x0 + $slice_dx * $k + 3.0}] $level(g0)
}
name IREF m1 [expr {$iref_leg + 0.17}] [expr {$cascode_y + 3.0}]
name VBN m1 $vbn_trunk [expr {$link_y + 1.0}]
name VBNC m1 $vbnc_x [expr {$vbnc_track + 2.0}]
name VBPC m2 [expr {$up_cascode_x - 3.0}] $vbpc_track
name OUT m1 {*}$out_mid
name DUM m1 {*}$dum_mid
name VDD m1 $vdd_spine 50.0
name VSS m1 $vss_spine 50.0
name dn_gate m3 $dn_gate_riser 60.0
name up_gate m4 $up_gate_riser 20.0
name pmos_gate m3 $pmos_gate_riser 20.0
name dn_foot m1 $dn_foot_trunk 62.5
name iref_foot m1 $iref_foot_trunk 62.5
name sink_foot m1 $sink_foot_trunk 62.5
name pmos_foot m2 [expr {$pmos_cascode_x + 1.0}] $pmos_foot_y
name up_foot m2 [expr {$up_cascode_x - 3.0}] $up_foot_y
for {set k 0} {$k < 5} {incr k} {
    name slice$k m2 [expr {$dac_x1 + 1.0 + 0.7 * $k}] $level(m[expr {4 + $k}])
}
name dn_drain m2 $dn_drain_jog 55.0

# Write the flat cell
select top cell
flatten cp
load cp
cellname delete cp_draft
gds write build/layout/cp.gds
quit -noprompt
