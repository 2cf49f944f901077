# Core layout

crashbackups stop
drc off
units microns

# Device sizes, one line each: total width and length in um, fingers as drawn
#   name         type  w      l     fingers
set sizes {
    xmp_tail     pmos  160    2     16
    xmp_keepalive pmos 2      8     1
    xmp_inp      pmos  80     1.5   8
    xmp_inn      pmos  80     1.5   8
    xmp_switch   pmos  40     1     4
    xmn_tail_in  nmos  15     2     2
    xmn_tail     nmos  15     2     2
    xmn_inp      nmos  40     2     4
    xmn_inn      nmos  40     2     4
    xmp_src_in   pmos  71.5   2     11
    xmp_src_out  pmos  71.5   2     11
    xmp_cas_in   pmos  60     0.5   6
    xmp_cas_out  pmos  60     0.5   6
    xmn_cas_in   nmos  40     2     4
    xmn_cas_out  nmos  40     2     4
    xmn_mir_in   nmos  20     6     2
    xmn_mir_out  nmos  20     6     2
}

# Terminals; every bulk is its row's well or the substrate
#   name         drain         gate          source
set terminals {
    xmp_tail     tail_p        ptail         vdd
    xmp_keepalive switch_drain ptail         vdd
    xmp_inp      mirror_out    inp           tail_p
    xmp_inn      mirror_in     inn           tail_p
    xmp_switch   switch_drain  vswitch       tail_p
    xmn_tail_in  switch_drain  switch_drain  vss
    xmn_tail     tail_n        switch_drain  vss
    xmn_inp      fold_out      inp           tail_n
    xmn_inn      fold_in       inn           tail_n
    xmp_src_in   fold_in       psource       vdd
    xmp_src_out  fold_out      psource       vdd
    xmp_cas_in   mirror_gate   pcas          fold_in
    xmp_cas_out  stage1        pcas          fold_out
    xmn_cas_in   mirror_gate   ncas          mirror_in
    xmn_cas_out  stage1        ncas          mirror_out
    xmn_mir_in   mirror_in     mirror_gate   vss
    xmn_mir_out  mirror_out    mirror_gate   vss
}

# Bands from the bottom up. A matched group interleaves two devices about
# a common centre and ends in dummies; a plain group places its devices in turn.
set floorplan {
    {ties vss}
    {row mirror {{matched xmn_mir_in xmn_mir_out} {plain xmn_cas_in xmn_cas_out}}}
    {ties vss}
    {row npair {{matched xmn_inp xmn_inn} {matched xmn_tail_in xmn_tail}}}
    {ties vss}
    {well tail_p}
    {ties tail_p}
    {row ppair {{matched xmp_inp xmp_inn} {plain xmp_switch}}}
    {endwell}
    {well vdd}
    {ties vdd}
    {row source {{matched xmp_src_in xmp_src_out}}}
    {ties vdd}
    {row tail {{plain xmp_cas_in xmp_cas_out} {plain xmp_tail}}}
    {row keep {{plain xmp_keepalive}}}
    {endwell}
}

set ports {vdd vss inp inn ncas ptail psource pcas vswitch stage1}
set inner_nets {tail_p tail_n switch_drain fold_in fold_out mirror_in mirror_out mirror_gate}

# Wiring pitches in um
set track_width 0.3
set track_pitch 0.6
set trunk_width 0.3
set rail_width 0.6
set trunk_pitch 0.9
set finger_gap 0.25
set group_gap 1.2

# Clearances between bands in um, keyed by the lower and the upper kind
array set clearance {
    ties,row        1.0
    row,ties        0.4
    row,row         1.0
    ties,ties       1.0
    ties,well       1.0
    well,ties       0.8
    well,row        1.0
    row,endwell     0.6
    ties,endwell    0.8
    endwell,well    2.0
    endwell,ties    1.0
    endwell,row     1.0
}
set tie_height 0.44

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
}

proc paint_rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Via procedures of the kit read the box in internal units
proc kit_via {procedure x y {direction vert}} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    if {$procedure eq "via1"} {
        sg13g2::via1_draw $direction
    } else {
        sg13g2::${procedure}_draw
    }
    units microns
}

proc selection_box {layer} {
    box values -1000 -1000 1000 1000
    select clear
    select area $layer
    set area [select bbox]
    select clear
    if {[llength $area] != 4} {
        error "no $layer found in [cellname list self]"
    }
    return $area
}

# Make one finger cell for each size and read its geometry about the gate centre
proc make_unit {type width length} {
    global unit
    set key $type/$width/$length
    if {[info exists unit($key)]} {
        return $unit($key)
    }
    set made [magic::gencell_makecell sg13g2::sg13_hv_$type w $width l $length nf 1 \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    set name [string map {. p} unit_${type}_w${width}_l${length}]
    cellname rename $made $name
    load $name
    set gate [selection_box hv${type}]
    set contacts [selection_box hv[string index $type 0]diffc]
    set poly_contact [selection_box polycont]
    lassign $gate gx0 gy0 gx1 gy1
    set cx [expr {($gx0 + $gx1) / 2.0}]
    set cy [expr {($gy0 + $gy1) / 2.0}]
    lassign $contacts kx0 ky0 kx1 ky1
    lassign $poly_contact px0 py0 px1 py1
    set unit($key) [dict create \
        name $name centre [list $cx $cy] \
        stripe [expr {$kx1 - 0.08 - $cx}] \
        diffusion [expr {$kx1 + 0.07 - $cx}] \
        contact_low [expr {$ky0 - $cy}] contact_high [expr {$ky1 - $cy}] \
        poly_low [expr {$gy0 - 0.18 - $cy}] \
        gate_contact_low [expr {$py0 - $cy}] gate_contact_high [expr {$py1 - $cy}]]
    return $unit($key)
}

# Order two devices' fingers so that their centroids coincide where the
# counts allow: ABBA repeats for equal counts, an even spread otherwise
proc interleave {count_a count_b} {
    set order {}
    set total [expr {$count_a + $count_b}]
    if {$count_a == $count_b} {
        for {set i 0} {$i < $total} {incr i} {
            lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? 0 : 1}]
        }
    } else {
        for {set i 0} {$i < $total} {incr i} {
            set before [expr {($i * $count_a) / $total}]
            set after [expr {(($i + 1) * $count_a) / $total}]
            lappend order [expr {$after > $before ? 0 : 1}]
        }
    }
    return $order
}

proc finger_of {device} {
    global device_unit device_nets
    return [list $device $device_unit($device) {*}$device_nets($device)]
}

# Expand a row's groups into fingers with their nets and drain side
proc row_fingers {groups rail} {
    global device_fingers
    set expanded {}
    foreach group $groups {
        set style [lindex $group 0]
        set devices [lrange $group 1 end]
        set members {}
        if {$style eq "matched"} {
            lassign $devices device_a device_b
            foreach pick [interleave $device_fingers($device_a) $device_fingers($device_b)] {
                lappend members [finger_of [lindex $devices $pick]]
            }
            set first [lindex $members 0]
            set last [lindex $members end]
            set members [linsert $members 0 [list dummy [lindex $first 1] $rail $rail $rail]]
            lappend members [list dummy [lindex $last 1] $rail $rail $rail]
        } elseif {$style eq "plain"} {
            foreach device $devices {
                for {set k 0} {$k < $device_fingers($device)} {incr k} {
                    lappend members [finger_of $device]
                }
            }
        } else {
            error "unknown group style $style"
        }
        lappend expanded $members
    }

    # Alternate each device's drain between the left and the right stripe
    set result {}
    array set count {}
    foreach members $expanded {
        set first_of_group 1
        foreach member $members {
            set device [lindex $member 0]
            if {![info exists count($device)]} {set count($device) 0}
            set side [expr {$count($device) % 2 == 0 ? "left" : "right"}]
            incr count($device)
            lappend result [concat $member $side $first_of_group]
            set first_of_group 0
        }
    }
    return $result
}

# Fingers as letters, one word per group, with d for a dummy
proc finger_order {fingers} {
    set words {}
    set word ""
    set letters {}
    foreach finger $fingers {
        lassign $finger device geometry drain gate source side first
        if {$first && $word ne ""} {
            lappend words $word
            set word ""
            set letters {}
        }
        if {$device eq "dummy"} {
            append word d
        } else {
            add_unique letters $device
            append word [string index ABCDEFGH [lsearch -exact $letters $device]]
        }
    }
    lappend words $word
    return [join $words " "]
}

proc add_unique {listname item} {
    upvar $listname items
    if {[lsearch -exact $items $item] < 0} {
        lappend items $item
    }
}

# Gate centres of a row's fingers, from its left edge
proc finger_places {fingers} {
    global finger_gap group_gap
    set places {}
    set x 0.0
    set previous ""
    foreach finger $fingers {
        set half [dict get [lindex $finger 1] diffusion]
        if {$previous eq ""} {
            set x $half
        } else {
            set x [expr {$x + $previous + $finger_gap + $half}]
            if {[lindex $finger 6]} {
                set x [expr {$x + $group_gap}]
            }
        }
        lappend places $x
        set previous $half
    }
    return [list $places [expr {$x + $previous}]]
}

# Place a row's fingers with their vias and gate stubs; return the row's top
proc draw_row {name fingers places x_offset y_bottom} {
    global track_pitch tracks

    # Vertical extent common to every finger
    set low -1e9
    set high 1e9
    set poly_low 1e9
    set gate_high -1e9
    foreach finger $fingers {
        set geometry [lindex $finger 1]
        set low [expr {max($low, [dict get $geometry contact_low])}]
        set high [expr {min($high, [dict get $geometry contact_high])}]
        set poly_low [expr {min($poly_low, [dict get $geometry poly_low])}]
        set gate_high [expr {max($gate_high, [dict get $geometry gate_contact_high])}]
    }
    set centre [snap [expr {$y_bottom - $poly_low}]]

    # Source and drain tracks over the fingers, gate tracks above them
    set diffusion_nets {}
    set gate_nets {}
    foreach finger $fingers {
        lassign $finger device geometry drain gate source
        add_unique diffusion_nets $drain
        add_unique diffusion_nets $source
        add_unique gate_nets $gate
    }
    set room [expr {int(floor(($high - $low - 0.3) / $track_pitch + 1e-6)) + 1}]
    set count [llength $diffusion_nets]
    if {$count > $room} {
        error "row $name needs $count source and drain tracks but its shortest finger holds $room; draw fewer, wider fingers"
    }
    set middle [expr {$centre + ($low + $high) / 2.0}]
    set track_y [dict create]
    set i 0
    foreach net $diffusion_nets {
        dict set track_y $net [snap [expr {$middle + ($i - ($count - 1) / 2.0) * $track_pitch}]]
        incr i
    }
    set i 0
    foreach net $gate_nets {
        dict set track_y gate:$net [snap [expr {$centre + $gate_high + 0.45 + $i * $track_pitch}]]
        incr i
    }

    # Fingers, stripes to their tracks, gates up to theirs
    set index 0
    foreach finger $fingers x $places {
        lassign $finger device geometry drain gate source side
        set x [snap [expr {$x + $x_offset}]]
        lassign [dict get $geometry centre] cx cy
        getcell [dict get $geometry name] child [snap $cx] [snap $cy] parent $x $centre
        identify ${name}_$index
        incr index

        set offset [dict get $geometry stripe]
        if {$side eq "left"} {
            set stripes [list $drain [expr {$x - $offset}] $source [expr {$x + $offset}]]
        } else {
            set stripes [list $drain [expr {$x + $offset}] $source [expr {$x - $offset}]]
        }
        foreach {net stripe_x} $stripes {
            set y [dict get $track_y $net]
            kit_via via1 $stripe_x $y
            dict lappend tracks [list $net $y] $stripe_x
        }

        set y [dict get $track_y gate:$gate]
        paint_rect m1 [expr {$x - 0.13}] [expr {$centre + [dict get $geometry gate_contact_low]}] \
            [expr {$x + 0.13}] [expr {$y + 0.15}]
        kit_via via1 $x $y
        dict lappend tracks [list $gate $y] $x
    }

    return [expr {$centre + $gate_high + 0.45 + ([llength $gate_nets] - 1) * $track_pitch + 0.15}]
}

# Substrate or n-well ties along a band
proc draw_ties {in_well x0 x1 y} {
    global tie_height
    set half [expr {$tie_height / 2.0}]
    if {$in_well} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    paint_rect $diffusion $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    paint_rect $contact [expr {$x0 + 0.14}] [expr {$y - 0.08}] [expr {$x1 - 0.14}] [expr {$y + 0.08}]
    paint_rect m1 [expr {$x0 + 0.09}] [expr {$y - 0.13}] [expr {$x1 - 0.09}] [expr {$y + 0.13}]
}

proc place_label {name layer x y {port 0}} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

proc build_core {} {
    global sizes terminals floorplan ports inner_nets clearance tie_height unit
    global device_unit device_nets device_fingers tracks
    global track_width trunk_width rail_width trunk_pitch

    # Finger cells
    foreach {name type width length fingers} $sizes {
        set finger_width [expr {double($width) / $fingers}]
        if {abs($finger_width / 0.005 - round($finger_width / 0.005)) > 1e-6} {
            error "$name: finger width $finger_width um is off the 0.005 um grid"
        }
        set device_unit($name) [make_unit $type [format %g $finger_width] $length]
        set device_fingers($name) $fingers
    }
    foreach {name drain gate source} $terminals {
        set device_nets($name) [list $drain $gate $source]
    }
    foreach name [array names device_unit] {
        if {![info exists device_nets($name)]} {
            error "$name has a size but no terminals"
        }
    }
    foreach name [array names device_nets] {
        if {![info exists device_unit($name)]} {
            error "$name has terminals but no size"
        }
    }

    # Every device in exactly one row
    set placed {}
    foreach band $floorplan {
        if {[lindex $band 0] eq "row"} {
            foreach group [lindex $band 2] {
                foreach device [lrange $group 1 end] {
                    if {[lsearch -exact $placed $device] >= 0} {
                        error "$device is placed twice"
                    }
                    lappend placed $device
                }
            }
        }
    }
    foreach name [array names device_unit] {
        if {[lsearch -exact $placed $name] < 0} {
            error "$name is in no row"
        }
    }

    # Rows' fingers, and the block's width from the widest
    set width 0.0
    set well ""
    foreach band $floorplan {
        switch [lindex $band 0] {
            well {set well [lindex $band 1]}
            endwell {set well ""}
            row {
                lassign $band kind name groups
                set rail [expr {$well eq "" ? "vss" : $well}]
                set row_fingers($name) [row_fingers $groups $rail]
                lassign [finger_places $row_fingers($name)] row_places($name) row_width($name)
                set width [expr {max($width, $row_width($name))}]
            }
        }
    }
    set width [snap $width]
    puts "core.tcl: block is $width um wide"

    load core
    box values 0 0 0 0

    # Stack the bands from the bottom up
    set tracks [dict create]
    set tie_lines {}
    set y 0.0
    set previous ""
    set well ""
    foreach band $floorplan {
        set kind [lindex $band 0]
        if {$previous ne ""} {
            set y [expr {$y + $clearance($previous,$kind)}]
        }
        switch $kind {
            ties {
                set centre [snap [expr {$y + $tie_height / 2.0}]]
                draw_ties [expr {$well ne ""}] 0 $width $centre
                lappend tie_lines [list [lindex $band 1] $centre]
                set y [expr {$y + $tie_height}]
            }
            row {
                set name [lindex $band 1]
                set offset [expr {($width - $row_width($name)) / 2.0}]
                puts "core.tcl: row $name, [finger_order $row_fingers($name)]"
                set y [draw_row $name $row_fingers($name) $row_places($name) $offset $y]
            }
            well {
                set well [lindex $band 1]
                set well_bottom $y
            }
            endwell {
                paint_rect nwell -0.9 $well_bottom [expr {$width + 0.9}] $y
                set well ""
            }
        }
        set previous $kind
    }
    set top [snap [expr {$y + 1.0}]]

    # Trunks in Metal3 for ports and for nets on more than one line
    set lines [dict create]
    foreach key [dict keys $tracks] {
        lassign $key net y
        dict lappend lines $net $y
    }
    foreach line $tie_lines {
        lassign $line net y
        dict lappend lines $net $y
    }
    set trunk_nets $ports
    foreach net [dict keys $lines] {
        if {[llength [dict get $lines $net]] > 1} {
            add_unique trunk_nets $net
        }
    }
    set x 0.6
    foreach net $trunk_nets {
        if {![dict exists $lines $net]} {
            error "port $net reaches no device"
        }
        set half [expr {($net eq "vdd" || $net eq "vss" ? $rail_width : $trunk_width) / 2.0}]
        set x [expr {$x + $half}]
        set trunk_x($net) [snap $x]
        set ys [lsort -real [dict get $lines $net]]
        set low [expr {[lindex $ys 0] - 0.3}]
        set high [expr {[lsearch -exact $ports $net] >= 0 ? $top : [lindex $ys end] + 0.3}]
        paint_rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        set x [expr {$x + $half + $trunk_pitch - $trunk_width}]
    }
    if {$x > $width} {
        error "trunks need $x um but the block is $width um wide"
    }

    # Tracks in Metal2, each reaching its trunk
    dict for {key points} $tracks {
        lassign $key net y
        if {[info exists trunk_x($net)]} {
            lappend points $trunk_x($net)
            kit_via via2 $trunk_x($net) $y
        }
        set points [lsort -real $points]
        set half [expr {$track_width / 2.0}]
        paint_rect m2 [expr {[lindex $points 0] - 0.25}] [expr {$y - $half}] \
            [expr {[lindex $points end] + 0.25}] [expr {$y + $half}]
    }

    # Ties up to their trunks
    foreach line $tie_lines {
        lassign $line net y
        set x $trunk_x($net)
        kit_via via1 $x $y horz
        paint_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        kit_via via2 $x $y
    }

    # Ports at the top of their trunks, inner nets named where they run
    set number 1
    foreach net $ports {
        place_label $net m3 $trunk_x($net) [expr {$top - 0.3}] $number
        incr number
    }
    foreach net $inner_nets {
        if {[info exists trunk_x($net)]} {
            set ys [lsort -real [dict get $lines $net]]
            place_label $net m3 $trunk_x($net) [lindex $ys 0]
        } else {
            foreach key [dict keys $tracks] {
                lassign $key track_net y
                if {$track_net eq $net} {
                    set xs [lsort -real [dict get $tracks $key]]
                    place_label $net m2 [lindex $xs 0] $y
                    break
                }
            }
        }
    }
    puts "core.tcl: [llength $trunk_nets] trunks, top at $top um"

    set cells core
    foreach key [array names unit] {
        lappend cells [dict get $unit($key) name]
    }
    return $cells
}

if {[catch {build_core} cells]} {
    puts stderr "core.tcl: $cells"
    exit 1
}
writeall force {*}$cells
quit -noprompt
