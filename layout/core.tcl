# Core layout

crashbackups stop
drc off
units microns

# Device sizes, one line each: total width and length in um, fingers as drawn
#   name         type  w      l     fingers
set sizes {
    xmp_tail     pmos  160    2     16
    xmp_keepalive pmos 1.2    4.8   1
    xmp_inp      pmos  100    1.5   8
    xmp_inn      pmos  100    1.5   8
    xmp_shunt_p  pmos  40     1.5   4
    xmp_shunt_n  pmos  40     1.5   4
    xmp_switch   pmos  40     1     4
    xmn_tail_in  nmos  15     3     2
    xmn_tail     nmos  15     3     2
    xmn_shunt    nmos  1.2    0.6   1
    xmn_inp      nmos  50     2.5   4
    xmn_inn      nmos  50     2.5   4
    xmp_src_in   pmos  97.5   2     10
    xmp_src_out  pmos  97.5   2     10
    xmp_cas_in   pmos  60     0.5   6
    xmp_cas_out  pmos  60     0.5   6
    xmn_cas_in   nmos  60     1     6
    xmn_cas_out  nmos  60     1     6
    xmn_mir_in   nmos  22     6.6   2
    xmn_mir_out  nmos  22     6.6   2
}

# Terminals; every bulk is its row's well or the substrate
#   name         drain         gate          source
set terminals {
    xmp_tail     tail_p        ptail         vdd
    xmp_keepalive switch_drain ptail         vdd
    xmp_inp      mirror_out    inp           tail_p
    xmp_inn      mirror_in     inn           tail_p
    xmp_shunt_p  shunt         inp           tail_p
    xmp_shunt_n  shunt         inn           tail_p
    xmp_switch   switch_drain  vswitch       tail_p
    xmn_tail_in  switch_drain  switch_drain  vss
    xmn_tail     tail_n        switch_drain  vss
    xmn_shunt    shunt         switch_drain  vss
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
    {row npair {{matched xmn_inp xmn_inn} {matched xmn_tail_in xmn_tail} {plain xmn_shunt}}}
    {ties vss}
    {well tail_p}
    {ties tail_p}
    {row ppair {{matched xmp_inp xmp_inn} {plain xmp_shunt_p xmp_shunt_n} {plain xmp_switch}}}
    {endwell}
    {well vdd}
    {ties vdd}
    {row source {{matched xmp_src_in xmp_src_out} {plain xmp_keepalive}}}
    {ties vdd}
    {row tail {{plain xmp_cas_in xmp_cas_out} {plain xmp_tail}}}
    {endwell}
}

set ports {vdd vss inp inn ncas ptail psource pcas vswitch stage1 mirror_out}
set inner_nets {tail_p tail_n switch_drain shunt fold_in fold_out mirror_in mirror_gate}

source [file join [file dirname [info script]] common.tcl]

proc build_core {} {
    global sizes terminals floorplan ports inner_nets clearance tie_height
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
                puts "core.tcl: row $name, [finger_order $row_fingers($name)], [format %.2f $row_width($name)] um wide from y = [format %.2f $y]"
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

    return core
}

run_block core build_core
quit -noprompt
