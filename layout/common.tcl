# Row, tie and via procedures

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

# Gate contact of a finger up to its Metal2 track
proc gate_to_track {x centre geometry gate y} {
    global tracks
    paint_rect m1 [expr {$x - 0.13}] [expr {$centre + [dict get $geometry gate_contact_low]}] \
        [expr {$x + 0.13}] [expr {$y + 0.15}]
    kit_via via1 $x $y
    dict lappend tracks [list $gate $y] $x
}

# Nets of a row's fingers in order of first use: sources and drains, gates
proc row_nets {fingers} {
    set diffusion_nets {}
    set gate_nets {}
    foreach finger $fingers {
        lassign $finger device geometry drain gate source
        add_unique diffusion_nets $drain
        add_unique diffusion_nets $source
        add_unique gate_nets $gate
    }
    return [list $diffusion_nets $gate_nets]
}

# Source and drain tracks that fit over one finger's contacts
proc finger_room {geometry} {
    global track_pitch
    set span [expr {[dict get $geometry contact_high] - [dict get $geometry contact_low]}]
    return [expr {int(floor(($span - 0.3) / $track_pitch + 1e-6)) + 1}]
}

# Vertical extent of a row about its gate centre: the source and drain
# contacts that every finger has, the lowest poly and the highest gate contact
proc row_extent {fingers} {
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
    return [list $low $high $poly_low $gate_high]
}

# One gate track a net from y up, into the caller's track dictionary; returns
# the top of the last
proc gate_tracks {dictname gate_nets y} {
    global track_pitch
    upvar $dictname track_y
    set i 0
    foreach net $gate_nets {
        dict set track_y gate:$net [snap [expr {$y + $i * $track_pitch}]]
        incr i
    }
    return [expr {$y + ($i - 1) * $track_pitch + 0.15}]
}

# A finger cell with its gate centre at x, centre; returns x on the grid
proc place_finger {name geometry x centre} {
    set x [snap $x]
    lassign [dict get $geometry centre] cx cy
    getcell [dict get $geometry name] child [snap $cx] [snap $cy] parent $x $centre
    identify $name
    return $x
}

# Place a row's fingers with their vias and gate stubs; return the row's top.
# The source and drain tracks lie over the contacts of every finger tall
# enough to hold them all. A shorter finger, such as a small device drawn in
# a row of larger ones, takes the tracks nearest the row's middle for its own
# nets, and the tracks of the others pass over it in Metal2.
proc draw_row {name fingers places x_offset y_bottom} {
    global track_pitch tracks

    lassign [row_extent $fingers] low high poly_low gate_high
    set centre [snap [expr {$y_bottom - $poly_low}]]

    # Source and drain tracks over the fingers, gate tracks above them
    lassign [row_nets $fingers] diffusion_nets gate_nets
    set count [llength $diffusion_nets]
    set tall {}
    set short_nets {}
    foreach finger $fingers {
        set geometry [lindex $finger 1]
        if {[finger_room $geometry] >= $count} {
            lappend tall $finger
        } else {
            lassign $finger device geometry drain gate source
            add_unique short_nets $drain
            add_unique short_nets $source
        }
    }
    if {[llength $tall] == 0} {
        error "row $name needs $count source and drain tracks but no finger holds them; draw fewer, wider fingers"
    }
    lassign [row_extent $tall] low high
    set middle [expr {$centre + ($low + $high) / 2.0}]

    # Track slots in order, or from the middle outwards with a short
    # finger's nets first. A spare slot keeps the short finger's tracks
    # about the middle when their count and the row's differ in parity.
    set slot_count $count
    set tall_room [expr {int(floor(($high - $low - 0.3) / $track_pitch + 1e-6)) + 1}]
    if {[llength $short_nets] % 2 != $count % 2 && $tall_room > $count} {
        incr slot_count
    }
    set slots {}
    for {set i 0} {$i < $slot_count} {incr i} {
        lappend slots [list $i [expr {abs($i - ($slot_count - 1) / 2.0)}]]
    }
    if {[llength $short_nets] > 0} {
        set slots [lsort -real -index 1 $slots]
    }
    set ordered $short_nets
    foreach net $diffusion_nets {
        add_unique ordered $net
    }
    set track_y [dict create]
    foreach net $ordered slot $slots {
        if {$net eq ""} {
            break
        }
        set i [lindex $slot 0]
        dict set track_y $net [snap [expr {$middle + ($i - ($slot_count - 1) / 2.0) * $track_pitch}]]
    }
    if {[llength $short_nets] > 0} {
        foreach finger $fingers {
            lassign $finger device geometry drain gate source
            foreach net [list $drain $source] {
                set y [dict get $track_y $net]
                if {$y - 0.15 < $centre + [dict get $geometry contact_low] - 1e-6 ||
                    $y + 0.15 > $centre + [dict get $geometry contact_high] + 1e-6} {
                    error "row $name: the track of $net misses the contacts of $device; draw fewer, wider fingers"
                }
            }
        }
    }
    set top [gate_tracks track_y $gate_nets [expr {$centre + $gate_high + 0.45}]]

    # Fingers, stripes to their tracks, gates up to theirs
    set index 0
    foreach finger $fingers x $places {
        lassign $finger device geometry drain gate source side
        set x [place_finger ${name}_$index $geometry [expr {$x + $x_offset}] $centre]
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

        gate_to_track $x $centre $geometry $gate [dict get $track_y gate:$gate]
    }
    return $top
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

# Build a block, then write it with its finger cells as .mag and the whole
# tree as GDS; a build error stops Magic with a non-zero exit
proc run_block {top build} {
    global unit
    if {[catch {$build} cells]} {
        puts stderr "$top.tcl: $cells"
        exit 1
    }
    foreach key [array names unit] {
        lappend cells [dict get $unit($key) name]
    }
    writeall force {*}$cells
    load $top
    gds write $top
}
