# cp charge pump layout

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
# Gate contacts are drawn below the channel only, so that source and drain straps can rise
# past the top.
proc fet {type name x y w l {nf 1}} {
    if {$type eq "p"} {
        box [um [expr {$x - 0.18}]] [um [expr {$y - 0.5}]] [um [expr {$x - 0.18}]] [um [expr {$y - 0.5}]]
    } else {
        box [um $x] [um [expr {$y - 0.44}]] [um $x] [um [expr {$y - 0.44}]]
    }
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 0 topc 0
}

# Locate strips, gates and gate contacts
proc strip {x l k} { return [expr {$x + 0.145 + $k * ($l + 0.29)}] }
proc gate {x l j} { return [expr {$x + 0.29 + $l / 2.0 + $j * ($l + 0.29)}] }
proc padn {y} { return [expr {$y - 0.275}] }
proc padp {y} { return [expr {$y - 0.32}] }

# Draw a tap strip up to metal1
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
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

load cp_draft

# Draw the gate filter resistors
# The twenty 200 um segments lie side by side below the arrays. Segments 0 to 9 form the UP
# filter and 10 to 19 the DN filter, each string joined end to end in metal1.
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
    set right [expr {($i < 9) ? ($i % 2 == 0) : ($i % 2 == 1)}]
    set x [expr {$right ? $bank_x1 - 0.7 : $bank_x + 0.7}]
    vwire m1 $x [expr {[segment_y $i] - 0.1}] [expr {[segment_y [expr {$i + 1}]] + 0.1}] 0.3
}

# Place the nMOS array
# The rows are listed top first. A is an IREF diode unit, B a pMOS reference sink unit,
# C a DN base unit and X a dummy.
set nmos_pattern {
    XXXXXXXXXXXXX
    XCCACCCBCACCX
    XCBCBCACCCBCX
    XCCACCCBCACCX
    XXXXXXXXXXXXX
}
set nx0 106.0
set ny0 24.0
set ndx 7.6
set ndy 5.6
set ncols 13
set nrows 5
set nx1 [expr {$nx0 + ($ncols - 1) * $ndx + 6.58}]
set vss_trunk [expr {$nx1 + 0.8}]
set vbn_trunk [expr {$nx1 + 1.6}]
set dn_gate_trunk [expr {$nx1 + 2.4}]
set vbn_left_trunk [expr {$nx0 - 3.2}]
set iref_foot_trunk [expr {$nx0 - 2.4}]
set sink_foot_trunk [expr {$nx0 - 1.6}]
set dn_foot_trunk [expr {$nx0 - 0.8}]

# Strap the units to their row tracks
set row 0
foreach line [lreverse $nmos_pattern] {
    set y [expr {$ny0 + $row * $ndy}]
    set col 0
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
            C { via1 [strip $x 6 1] [expr {$y + 2.55}]; drop $g [padn $y] [expr {$y - 1.65}] }
        }
        incr col
    }

    # Run the row tracks out to the trunks
    hwire m2 [expr {$y + 0.45}] [expr {$nx0 - 0.2}] [expr {$vss_trunk + 0.16}]
    via1 $vss_trunk [expr {$y + 0.45}]
    if {[string match *C* $line]} {
        hwire m2 [expr {$y + 1.15}] [expr {$iref_foot_trunk - 0.16}] [expr {$nx1 - 0.2}]
        hwire m2 [expr {$y + 1.85}] [expr {$sink_foot_trunk - 0.16}] [expr {$nx1 - 0.2}]
        hwire m2 [expr {$y + 2.55}] [expr {$dn_foot_trunk - 0.16}] [expr {$nx1 - 0.2}]
        hwire m2 [expr {$y - 0.95}] [expr {$vbn_left_trunk - 0.16}] [expr {$vbn_trunk + 0.16}]
        hwire m2 [expr {$y - 1.65}] [expr {$nx0 + $ndx}] [expr {$dn_gate_trunk + 0.15}]
        via1 $iref_foot_trunk [expr {$y + 1.15}]
        via1 $sink_foot_trunk [expr {$y + 1.85}]
        via1 $dn_foot_trunk [expr {$y + 2.55}]
        via1 $vbn_trunk [expr {$y - 0.95}]
        via1 $vbn_left_trunk [expr {$y - 0.95}]
    }
    incr row
}
set ny1 [expr {$ny0 + ($nrows - 1) * $ndy + 3}]

# Join the rows at the trunks
set first_row [expr {$ny0 + $ndy}]
set last_row [expr {$ny0 + 3 * $ndy}]
vwire m1 $vbn_left_trunk [expr {$first_row - 1.1}] [expr {$last_row + 2.5}]
vwire m1 $iref_foot_trunk [expr {$first_row - 1.2}] [expr {$last_row + 1.3}]
vwire m1 $sink_foot_trunk [expr {$first_row - 1.2}] [expr {$last_row + 2.0}]
vwire m1 $dn_foot_trunk [expr {$first_row - 1.2}] [expr {$last_row + 2.7}]

# Tap the substrate below and above the array
tap p [expr {$nx0 - 0.3}] [expr {$ny0 - 3.1}] [expr {$vss_trunk + 0.15}] [expr {$ny0 - 2.5}]
tap p [expr {$nx0 - 0.3}] [expr {$ny1 + 0.8}] [expr {$vss_trunk + 0.15}] [expr {$ny1 + 1.4}]
vwire m1 $vss_trunk [expr {$ny0 - 3.1}] [expr {$ny1 + 1.4}]

# Bring VBN and dn_gate down to the DN filter ends
vwire m1 $vbn_trunk [expr {[segment_y 19] - 0.1}] [expr {$ny0 + 3 * $ndy - 0.95}]
vwire m2 $dn_gate_trunk [segment_y 10] [expr {$ny0 + 3 * $ndy - 1.65}]
via1 $dn_gate_trunk [segment_y 10]

# Place the nMOS cascodes
set cascode_x [expr {$nx0 - 10.0}]
set vbnc_trunk [expr {$nx0 - 15.0}]
set iref_y [expr {$ny0 + $ndy}]
set sink_y [expr {$ny0 + 2 * $ndy}]
set dn_cascode_y [expr {$ny0 + 3 * $ndy + 0.5}]
set dn_cascode_x [expr {$cascode_x - 4.0}]
fet n iref_cascode $cascode_x $iref_y 2.5 0.5
fet n sink_cascode $cascode_x $sink_y 2.5 0.5
fet n dn_cascode $dn_cascode_x $dn_cascode_y 2.5 0.5 5

# Extend the foot tracks to them
hwire m2 [expr {$iref_y + 1.15}] [expr {$cascode_x - 0.02}] $iref_foot_trunk
via1 [strip $cascode_x 0.5 0] [expr {$iref_y + 1.15}]
hwire m2 [expr {$sink_y + 1.85}] [expr {$cascode_x - 0.02}] $sink_foot_trunk
via1 [strip $cascode_x 0.5 0] [expr {$sink_y + 1.85}]
set dn_foot_y [expr {$ny0 + 3 * $ndy + 2.55}]
hwire m2 $dn_foot_y [expr {$dn_cascode_x - 0.02}] $dn_foot_trunk
set dn_drain_y [expr {$dn_cascode_y + 0.7}]
hwire m2 $dn_drain_y [expr {$dn_cascode_x - 3.0}] [expr {[strip $dn_cascode_x 0.5 5] + 0.16}]
foreach k {0 1 2 3 4 5} {
    via1 [strip $dn_cascode_x 0.5 $k] [expr {$k % 2 ? $dn_drain_y : $dn_foot_y}]
}

# Tie the cascode gates to VBNC
foreach {x y} [list $cascode_x $iref_y $cascode_x $sink_y] {
    rect m1 [expr {$vbnc_trunk - 0.15}] [expr {$y - 0.39}] [expr {[gate $x 0.5 0] + 0.23}] [expr {$y - 0.16}]
}
rect m1 [expr {$vbnc_trunk - 0.15}] [expr {$dn_cascode_y - 0.39}] [expr {[gate $dn_cascode_x 0.5 4] + 0.23}] [expr {$dn_cascode_y - 0.16}]
vwire m1 $vbnc_trunk [expr {$iref_y - 0.39}] [expr {$dn_cascode_y + 4.0}]

# Link IREF to VBN through one square of poly
# The link is painted because the generator draws no res_generic_po shorter than 1.65 um.
set link_y [expr {$iref_y - 2.1}]
set link_x [expr {$cascode_x + 1.2}]
rect poly $link_x [expr {$link_y - 0.5}] [expr {$link_x + 4.4}] [expr {$link_y + 0.5}]
rect npres [expr {$link_x + 1.7}] [expr {$link_y - 0.5}] [expr {$link_x + 2.7}] [expr {$link_y + 0.5}]
polytap [expr {$link_x + 0.1}] [expr {$link_y - 0.4}] [expr {$link_x + 0.6}] [expr {$link_y + 0.4}]
polytap [expr {$link_x + 3.8}] [expr {$link_y - 0.4}] [expr {$link_x + 4.3}] [expr {$link_y + 0.4}]
set iref_leg [expr {[strip $cascode_x 0.5 1] + 0.065}]
rect m1 $iref_leg [expr {$link_y - 0.4}] [expr {$iref_leg + 0.35}] [expr {$iref_y + 0.3}]
rect m1 [expr {$link_x + 3.8}] [expr {$link_y - 0.15}] [expr {$vbn_left_trunk + 0.15}] [expr {$link_y + 0.15}]
vwire m1 $vbn_left_trunk [expr {$link_y - 0.15}] [expr {$first_row - 1.1}]

# Tap the substrate beside the cascodes
tap p [expr {$vbnc_trunk - 1.6}] [expr {$ny0 - 3.1}] [expr {$nx0 + 1.0}] [expr {$ny0 - 2.5}]
tap p [expr {$vbnc_trunk - 1.6}] [expr {$ny0 - 3.1}] [expr {$vbnc_trunk - 1.0}] [expr {$dn_cascode_y + 4.0}]

# Place the pMOS array
# D is a reference diode unit, E an UP source unit and X a dummy.
set pmos_pattern XEEEDEEEEDEEEX
set px0 7.0
set py0 25.5
set pdx 4.0
set px1 [expr {$px0 + ([string length $pmos_pattern] - 1) * $pdx + 3.08}]
set vdd_y [expr {$py0 + 1.0}]
set pmos_foot_y [expr {$py0 + 1.7}]
set up_foot_y [expr {$py0 + 2.4}]
set pmos_gate_y [expr {$py0 + 3.1}]
set up_drain_y [expr {$py0 + 3.8}]
set pmos_gate_track [expr {$py0 - 1.0}]
set up_gate_track [expr {$py0 - 1.7}]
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

# Place the pMOS cascodes
set pmos_cascode_x [expr {$px1 + 2.9}]
set up_cascode_x [expr {$pmos_cascode_x + 3.5}]
fet p pmos_cascode $pmos_cascode_x $py0 8 0.5 2
fet p up_cascode $up_cascode_x $py0 10 0.5 8
foreach k {0 1 2} {
    via1 [strip $pmos_cascode_x 0.5 $k] [expr {$k % 2 ? $pmos_gate_y : $pmos_foot_y}]
}
foreach k {0 1 2 3 4 5 6 7 8} {
    via1 [strip $up_cascode_x 0.5 $k] [expr {$k % 2 ? $up_drain_y : $up_foot_y}]
}
set vbpc_y [padp $py0]
rect m1 [expr {[gate $pmos_cascode_x 0.5 0] - 0.23}] [expr {$vbpc_y - 0.115}] [expr {[gate $up_cascode_x 0.5 7] + 0.23}] [expr {$vbpc_y + 0.115}]

# Run the source and gate tracks
set pmos_jumper [expr {$px1 + 1.4}]
hwire m2 $vdd_y [expr {$px0 - 1.2}] [expr {$px1 - 0.2}]
hwire m2 $pmos_foot_y [expr {$px0 + 0.2}] [expr {[strip $pmos_cascode_x 0.5 2] + 0.16}]
hwire m2 $up_foot_y [expr {$px0 + 0.2}] [expr {[strip $up_cascode_x 0.5 8] + 0.16}]
hwire m2 $pmos_gate_y [expr {$pmos_jumper - 0.16}] [expr {[strip $pmos_cascode_x 0.5 1] + 0.16}]
hwire m2 $pmos_gate_track 3.34 [expr {$pmos_jumper + 0.16}]
hwire m2 $up_gate_track 4.44 [expr {$px1 - 3.0}]
via1 $pmos_jumper $pmos_gate_track
via1 $pmos_jumper $pmos_gate_y
vwire m1 $pmos_jumper $pmos_gate_track [expr {$sink_y + 1.0}]
via1 $pmos_jumper [expr {$sink_y + 1.0}]

# Bring the gate lines down to the UP filter ends
vwire m2 3.5 [segment_y 9] $pmos_gate_track
via1 3.5 [segment_y 9]
vwire m2 4.6 [segment_y 0] $up_gate_track
via1 4.6 [segment_y 0]

# Tap the n-well above and below the array
set well_x1 [expr {$up_cascode_x + 13.5}]
rect nwell [expr {$px0 - 2.0}] [expr {$py0 - 3.0}] $well_x1 [expr {$py0 + 22.5}]
set tap_x1 [expr {$up_cascode_x + 8.0}]
tap n [expr {$px0 - 1.5}] [expr {$py0 - 2.7}] $tap_x1 [expr {$py0 - 2.2}]
tap n [expr {$px0 - 1.5}] [expr {$py0 + 21.3}] $tap_x1 [expr {$py0 + 21.9}]
vwire m1 [expr {$px0 - 1.0}] [expr {$py0 - 2.7}] [expr {$py0 + 21.9}]
via1 [expr {$px0 - 1.0}] $vdd_y

# Place the steering switches
set up_out_x [expr {$up_cascode_x + 8.5}]
set up_dum_x [expr {$up_out_x + 2.0}]
set dn_out_x [expr {$dn_cascode_x - 7.0}]
set dn_dum_x [expr {$dn_out_x + 2.0}]
fet p up_to_out $up_out_x $py0 8 0.15
fet p up_to_dum $up_dum_x $py0 8 0.15
fet n dn_to_out $dn_out_x $dn_cascode_y 4 0.15
fet n dn_to_dum $dn_dum_x $dn_cascode_y 4 0.15
hwire m2 $up_drain_y [expr {[strip $up_cascode_x 0.5 1] - 0.16}] [expr {[strip $up_dum_x 0.15 0] + 0.16}]
foreach x [list $up_out_x $up_dum_x] { via1 [strip $x 0.15 0] $up_drain_y }
foreach x [list $dn_out_x $dn_dum_x] { via1 [strip $x 0.15 0] $dn_drain_y }
hwire m2 $dn_drain_y [expr {$dn_out_x - 0.02}] [expr {$dn_cascode_x - 2.9}]

# Run pmos_gate over to the sink cascode drain
hwire m2 [expr {$sink_y + 1.0}] $pmos_jumper [strip $cascode_x 0.5 1]
via1 [strip $cascode_x 0.5 1] [expr {$sink_y + 1.0}]

# Join OUT and DUM across the pairs
set out_x [expr {$dn_out_x - 2.0}]
set dum_x [expr {$dn_out_x - 1.2}]
set up_out_y $vdd_y
set up_dum_y $pmos_foot_y
set dn_out_y [expr {$dn_cascode_y + 1.4}]
set dn_dum_y [expr {$dn_cascode_y + 2.1}]
via1 [strip $up_out_x 0.15 1] $up_out_y
via1 [strip $up_dum_x 0.15 1] $up_dum_y
via1 [strip $dn_out_x 0.15 1] $dn_out_y
via1 [strip $dn_dum_x 0.15 1] $dn_dum_y
hwire m2 $up_out_y [strip $up_out_x 0.15 1] [expr {$out_x + 0.16}]
hwire m2 $up_dum_y [strip $up_dum_x 0.15 1] [expr {$dum_x + 0.16}]
hwire m2 $dn_out_y [expr {$out_x - 0.16}] [strip $dn_out_x 0.15 1]
hwire m2 $dn_dum_y [expr {$dum_x - 0.16}] [strip $dn_dum_x 0.15 1]
foreach {x y0 y1} [list $out_x $up_out_y $dn_out_y $dum_x $up_dum_y $dn_dum_y] {
    vwire m1 $x $y0 $y1
    via1 $x $y0
    via1 $x $y1
}

# Bring the switch gates out toward the drivers
set up_out_exit [expr {$out_x - 2.2}]
set up_dum_exit [expr {$out_x - 1.5}]
set dn_dum_exit [expr {$out_x - 0.8}]
set dn_out_exit [expr {$dn_out_x - 0.5}]
set up_out_gate_y $pmos_gate_track
set up_dum_gate_y $up_gate_track
set dn_out_gate_y [expr {$dn_cascode_y - 1.0}]
set dn_dum_gate_y [expr {$dn_cascode_y - 1.7}]
drop [gate $up_out_x 0.15 0] [padp $py0] $up_out_gate_y
drop [gate $up_dum_x 0.15 0] [padp $py0] $up_dum_gate_y
drop [gate $dn_out_x 0.15 0] [padn $dn_cascode_y] $dn_out_gate_y
drop [gate $dn_dum_x 0.15 0] [padn $dn_cascode_y] $dn_dum_gate_y
hwire m2 $up_out_gate_y [gate $up_out_x 0.15 0] [expr {$up_out_exit + 0.16}]
hwire m2 $up_dum_gate_y [gate $up_dum_x 0.15 0] [expr {$up_dum_exit + 0.16}]
hwire m2 $dn_out_gate_y [expr {$dn_out_exit - 0.16}] [gate $dn_out_x 0.15 0]
hwire m2 $dn_dum_gate_y [expr {$dn_dum_exit - 0.16}] [gate $dn_dum_x 0.15 0]
via1 $up_out_exit $up_out_gate_y
via1 $up_dum_exit $up_dum_gate_y
via1 $dn_out_exit $dn_out_gate_y
via1 $dn_dum_exit $dn_dum_gate_y

# Lay out the logic strip
# An nMOS row and a pMOS row share three metal2 channels: g below the nMOS row, m between
# the rows and t above the pMOS row. In m the nMOS terminals take the low tracks and the
# pMOS gates the high ones, so that straps from the two rows never cross. A net that
# appears in several channels is joined by a metal1 jumper in a gap between devices.
set ln_y 58.0
set lp_y 68.5
foreach {name y} {
    g0 57.0 g1 56.4 g2 55.8 g3 55.2
    m0 60.6 m1 61.2 m2 61.8 m3 62.4 m4 63.0 m5 63.6 m6 64.2 m7 64.8 m8 65.4
    u0 66.2 u1 66.8 u2 67.4
    t0 75.1 t1 75.7 t2 76.3 t3 76.9 t4 77.5
} { set level($name) $y }

# Place the UP drivers
row n $ln_y {VSS m0 up_out_gate m1 up_dum_gate m2 up_dum_stack m3 test_up_b m8} \
    {UP g0 TEST_UP g1 UPB g2 test_up_b g3} {
    up_out_pulldown 41.0 1 0.15 VSS UP up_out_gate
    up_out_pulldown_test 43.0 0.42 0.15 VSS TEST_UP up_out_gate
    test_up_pulldown 45.0 0.42 0.15 VSS TEST_UP test_up_b
    up_dum_pulldown_test 47.0 2 0.15 VSS test_up_b up_dum_stack
    up_dum_pulldown 49.0 2 0.15 up_dum_stack UPB up_dum_gate
}
row p $lp_y {VDD t0 up_out_stack t1 up_out_gate t2 up_dum_gate t3 test_up_b t4} \
    {UP u0 TEST_UP u1 UPB u2 test_up_b m8} {
    up_out_pullup 41.0 2 0.15 up_out_stack UP up_out_gate
    up_out_pullup_test 43.0 2 0.15 VDD TEST_UP up_out_stack
    test_up_pullup 45.0 0.84 0.15 VDD TEST_UP test_up_b
    up_dum_pullup_test 47.0 0.42 0.15 VDD test_up_b up_dum_gate
    up_dum_pullup 49.0 1.5 0.15 VDD UPB up_dum_gate
}
jumper UP 40.3 g0 u0
jumper up_out_gate 42.365 m1 t2
jumper TEST_UP 44.365 g1 u1
jumper test_up_b 46.365 g3 m8 t4
jumper UPB 48.365 g2 u2
jumper up_dum_gate 50.365 m2 t3

# Place the DN drivers
row n $ln_y {VSS m0 dn_out_gate m1 dn_dum_gate m2 dn_out_stack m3 test_dn_b m8} \
    {DNB g0 test_dn_b g1 DN g2 TEST_DN g3} {
    dn_out_pulldown 86.0 0.42 0.35 dn_out_stack DNB dn_out_gate
    dn_out_pulldown_test 88.0 0.42 0.35 VSS test_dn_b dn_out_stack
    dn_dum_pulldown 90.0 1 0.35 VSS DN dn_dum_gate
    dn_dum_pulldown_test 92.0 0.42 0.15 VSS TEST_DN dn_dum_gate
    test_dn_pulldown 94.0 0.42 0.15 VSS TEST_DN test_dn_b
}
row p $lp_y {VDD t0 dn_dum_stack t1 dn_out_gate t2 dn_dum_gate t3 test_dn_b t4} \
    {DNB u0 DN u1 TEST_DN u2 test_dn_b m8} {
    dn_out_pullup 86.0 3 0.15 VDD DNB dn_out_gate
    dn_out_pullup_test 88.0 0.42 0.15 VDD test_dn_b dn_out_gate
    dn_dum_pullup 90.0 6 0.15 dn_dum_stack DN dn_dum_gate
    dn_dum_pullup_test 92.0 6 0.15 VDD TEST_DN dn_dum_stack
    test_dn_pullup 94.0 0.84 0.15 VDD TEST_DN test_dn_b
}
jumper DNB 85.3 g0 u0
jumper test_dn_b 87.465 g1 m8 t4
jumper DN 89.465 g2 u1
jumper TEST_DN 91.465 g3 u2
jumper dn_out_gate 93.365 m1 t2
jumper dn_dum_gate 95.3 m2 t3

# Take the driver outputs down to the switch gates
foreach {net slot x y} [list up_out_gate m1 $up_out_exit $up_out_gate_y up_dum_gate m2 $up_dum_exit $up_dum_gate_y \
        dn_out_gate m1 $dn_out_exit $dn_out_gate_y dn_dum_gate m2 $dn_dum_exit $dn_dum_gate_y] {
    vwire m1 $x $y $level($slot)
    via1 $x $level($slot)
    attach $slot $net $x
}

# Place the DAC dump cascode above the DN cascode
set dump_cascode_y [expr {$dn_cascode_y + 5.0}]
fet n dac_dump_cascode $cascode_x $dump_cascode_y 2 0.5
rect m1 [expr {$vbnc_trunk - 0.15}] [expr {$dump_cascode_y - 0.39}] [expr {[gate $cascode_x 0.5 0] + 0.23}] [expr {$dump_cascode_y - 0.16}]
vwire m1 $vbnc_trunk [expr {$dn_cascode_y - 0.39}] [expr {$dump_cascode_y - 0.16}]
vwire m1 [strip $cascode_x 0.5 0] [expr {$dump_cascode_y + 1.9}] $level(m2) 0.23
via1 [strip $cascode_x 0.5 0] $level(m2)
attach m2 dac_dump [strip $cascode_x 0.5 0]
vwire m1 [strip $cascode_x 0.5 1] [expr {$dump_cascode_y + 1.9}] $level(t0) 0.23
via1 [strip $cascode_x 0.5 1] $level(t0)
attach t0 VDD [strip $cascode_x 0.5 1]
set dn_foot_riser [expr {$cascode_x + 1.8}]
vwire m1 $dn_foot_riser $dn_foot_y $level(m1)
via1 $dn_foot_riser $dn_foot_y
via1 $dn_foot_riser $level(m1)
attach m1 dn_foot $dn_foot_riser

# Place the trim switches, one column a slice
set switch_x0 98.8
for {set k 0} {$k < 5} {incr k} {
    set xs [expr {$switch_x0 + 5.0 * $k}]
    row n $ln_y [list VSS m0 dn_foot m1 dac_dump m2 trim${k}_b m3 slice$k m[expr {4 + $k}]] \
        [list TRIM$k g0 trim${k}_b g1] [list \
        dac_switch$k $xs 1 0.5 slice$k TRIM$k dn_foot \
        dac_dump$k [expr {$xs + 1.9}] 1 0.5 slice$k trim${k}_b dac_dump \
        dac_inv${k}_n [expr {$xs + 3.8}] 0.42 0.15 VSS TRIM$k trim${k}_b]
    row p $lp_y [list VDD t0 trim${k}_b t1] [list TRIM$k u0] [list \
        dac_inv${k}_p [expr {$xs + 3.8}] 0.84 0.15 VDD TRIM$k trim${k}_b]
    jumper TRIM$k [expr {$xs + 1.49}] g0 u0
    jumper trim${k}_b [expr {$xs + 3.34}] g1 m3 t1
}

# Place the trim DAC units
# The rows are listed top first. Each digit is the slice of one unit and X a dummy. The slice
# tracks leave the logic strip to the right of the units and climb to the rows there.
set dac_pattern {
    XX42424XX
    X4343434X
    X4310134X
    X4343434X
    XX42424XX
}
set dac_x0 61.0
set dac_y0 83.0
set dac_dx 15.2
set dac_dy 6.2
set dac_x1 [expr {$dac_x0 + 8 * $dac_dx + 14.58}]
set dac_spine [expr {$dac_x0 - 0.8}]
set row 0
foreach line [lreverse $dac_pattern] {
    set y [expr {$dac_y0 + $row * $dac_dy}]
    set level(dac${row}v) [expr {$y + 0.45}]
    set level(dac${row}g) [expr {$y - 0.95}]
    for {set k 0} {$k < 5} {incr k} { set level(dac${row}s$k) [expr {$y + 1.15 + 0.7 * $k}] }
    set col 0
    foreach letter [split $line ""] {
        set x [expr {$dac_x0 + $col * $dac_dx}]
        fet n dac_unit_${row}_$col $x $y 1 14
        via1 [strip $x 14 0] $level(dac${row}v)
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
        incr col
    }

    # Run the row tracks out to the trunks
    foreach x [list $dac_spine $vss_trunk] {
        via1 $x $level(dac${row}v)
        attach dac${row}v VSS $x
    }
    attach dac${row}g dn_gate $dn_gate_trunk
    tap p [expr {$dac_spine - 0.3}] [expr {$y - 1.9}] [expr {$dac_x1 + 0.3}] [expr {$y - 1.3}]
    incr row
}
set dac_top_row [expr {$row - 1}]
set dac_y1 [expr {$dac_y0 + $row * $dac_dy - 1.3}]
tap p [expr {$dac_spine - 0.3}] [expr {$dac_y1 - 0.6}] [expr {$dac_x1 + 0.3}] $dac_y1
vwire m1 $dac_spine [expr {$dac_y0 - 1.9}] $dac_y1
vwire m1 $vss_trunk [expr {$ny1 + 1.4}] $level(dac${dac_top_row}v)
vwire m2 $dn_gate_trunk [expr {$ny0 + 3 * $ndy - 1.65}] $level(dac${dac_top_row}g)

# Climb from the slice tracks to the rows
for {set k 0} {$k < 5} {incr k} {
    jumper slice$k [expr {$dac_x1 + 1.0 + 0.7 * $k}] m[expr {4 + $k}] {*}[lsort -unique $slice_rows($k)]
}

# Tap the logic strip
set logic_x0 39.0
set logic_x1 [expr {$switch_x0 + 25.5}]
rect nwell $logic_x0 [expr {$lp_y - 1.1}] $logic_x1 [expr {$level(t4) + 1.7}]
tap n [expr {$logic_x0 + 0.5}] [expr {$level(t4) + 0.6}] [expr {$logic_x1 - 0.5}] [expr {$level(t4) + 1.2}]
set ptap_y0 [expr {$level(g3) - 1.3}]
set ptap_y1 [expr {$level(g3) - 0.7}]
foreach {x0 x1} [list [expr {$logic_x0 + 1.4}] [expr {$up_out_exit - 0.5}] [expr {$dn_out_exit + 0.5}] [expr {$cascode_x - 0.3}] \
        [expr {$dn_foot_riser + 0.5}] [expr {$logic_x1 + 0.5}]] {
    tap p $x0 $ptap_y0 $x1 $ptap_y1
}
foreach x [list 50.365 95.3 [expr {$logic_x1 + 0.2}]] {
    vwire m1 $x $ptap_y0 $level(m0)
    via1 $x $level(m0)
    attach m0 VSS $x
}
vwire m1 [expr {$logic_x1 - 0.3}] [expr {$ny1 + 1.0}] [expr {$ptap_y0 + 0.3}]
foreach x {40.3 85.3} {
    vwire m1 $x $level(t0) [expr {$level(t4) + 1.2}]
    via1 $x $level(t0)
    attach t0 VDD $x
}
vwire m1 [expr {$logic_x0 + 0.8}] [expr {$py0 + 21.3}] [expr {$level(t4) + 1.2}]
tracks

# Place the filter capacitors
# The UP plates fill columns 0 to 2 and the DN plates columns 3 to 5, less one top corner each.
set mim_x0 3.0
set mim_y0 1.0
set mim_dx 33.06
set mim_dy 31.6
proc plate_x {col} { return [expr {$::mim_x0 + 15.93 + $col * $::mim_dx}] }
proc plate_y {row} { return [expr {$::mim_y0 + 15.2 + $row * $::mim_dy}] }
proc filter_plate {col row} {
    return [expr {$row < 3 || ($col != 0 && $col != 5)}]
}
set bar_y [expr {[plate_y 0] + 15.8}]
for {set col 0} {$col < 6} {incr col} {
    set x [plate_x $col]
    for {set row 0} {$row < 4} {incr row} {
        if {![filter_plate $col $row]} continue
        set y [plate_y $row]
        box [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]] [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 filter_c_${col}_$row w 30 l 30

        # Join neighbouring plates
        if {$row < 3 && [filter_plate $col [expr {$row + 1}]]} {
            rect m4 [expr {$x - 14.0}] [expr {$y + 14.7}] [expr {$x - 10.0}] [expr {$y + $mim_dy - 14.7}]
            rect m3 [expr {$x + 5.0}] [expr {$y + 15.1}] [expr {$x + 10.0}] [expr {$y + $mim_dy - 15.1}]
        }
        if {$col != 2 && $col < 5 && [filter_plate [expr {$col + 1}] $row]} {
            rect m3 [expr {$x + 15.8}] [expr {$y - 5.0}] [expr {$x + $mim_dx - 15.8}] [expr {$y + 5.0}]
        }
    }
}

# Join the columns' top plates
rect m4 0.8 [expr {$bar_y - 0.3}] [expr {[plate_x 2] - 10.0}] [expr {$bar_y + 0.3}]
rect m4 [expr {[plate_x 3] - 14.0}] [expr {$bar_y - 0.3}] [expr {$dn_gate_trunk + 0.25}] [expr {$bar_y + 0.3}]

# Bring up_gate up to the plates
set up_stack_x 1.3
rect m1 [expr {$up_stack_x - 0.2}] [expr {[segment_y 0] - 0.125}] 3.2 [expr {[segment_y 0] + 0.125}]
via1 $up_stack_x [segment_y 0]
vwire m2 $up_stack_x [segment_y 0] [expr {[segment_y 0] + 1.0}] 0.4
via2 $up_stack_x [expr {[segment_y 0] + 1.0}]
via3 $up_stack_x [expr {[segment_y 0] + 2.0}]
vwire m3 $up_stack_x [expr {[segment_y 0] + 1.0}] [expr {[segment_y 0] + 2.0}] 0.5
vwire m4 $up_stack_x [expr {[segment_y 0] + 2.0}] [expr {$bar_y + 0.3}] 0.6

# Bring dn_gate up to the plates
via2 $dn_gate_trunk $bar_y
via3 $dn_gate_trunk $bar_y

# Tie the bottom plates to the supplies
# The via2 sits beside the cap layer, which may not cover it.
foreach {x y} [list [expr {[plate_x 0] + 14.8}] [expr {$py0 + 21.6}] [expr {[plate_x 4] + 14.8}] [expr {$ny1 + 1.1}]] {
    via1 $x $y
    via2 $x $y
}

# Label the ports and probed nets
name UP m2 40.8 $level(g0)
name TEST_UP m2 44.0 $level(g1)
name UPB m2 48.9 $level(g2)
name DNB m2 85.9 $level(g0)
name DN m2 90.0 $level(g2)
name TEST_DN m2 93.0 $level(g3)
for {set k 0} {$k < 5} {incr k} {
    name TRIM$k m2 [expr {$switch_x0 + 5.0 * $k + 1.0}] $level(g0)
}
name IREF m1 [expr {$iref_leg + 0.17}] [expr {$link_y + 0.5}]
name VBN m1 $vbn_left_trunk [expr {$first_row - 1.5}]
name VBNC m1 $vbnc_trunk [expr {$sink_y + 1.0}]
name VBPC m1 [gate $up_cascode_x 0.5 4] $vbpc_y
name OUT m1 $out_x [expr {$py0 + 8.0}]
name DUM m1 $dum_x [expr {$py0 + 8.0}]
name VDD m1 20.0 [expr {$py0 + 21.6}]
name VSS m1 150.0 [expr {$ny0 - 2.8}]
name dn_gate m2 $dn_gate_trunk [expr {$ny1 + 5.0}]
name up_gate m2 4.6 [expr {$py0 - 5.0}]
name pmos_gate m2 3.5 [expr {$py0 - 5.0}]
name dn_foot m1 $dn_foot_trunk [expr {$sink_y + 1.0}]
name dac_dump m1 [strip $cascode_x 0.5 0] [expr {$dump_cascode_y + 3.0}]

# Write the flat cell
select top cell
flatten cp
load cp
cellname delete cp_draft
gds write build/layout/cp.gds
quit -noprompt
