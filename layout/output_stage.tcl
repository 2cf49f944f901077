# Output stage layout

crashbackups stop
drc off
units microns

# Device sizes, one line each: total width and length in um, fingers as drawn
#   name          type  w      l     fingers
set sizes {
    xmp_driver    pmos  200    0.5   20
    xmn_sink      nmos  800    4     40
    xmclamp       pmos  2      0.5   1
}

# Terminals; every bulk is the n-well on vdd or the substrate
#   name          drain         gate          source
set terminals {
    xmp_driver    out           stage1        vdd
    xmn_sink      out           nsink         vss
    xmclamp       stage1        enable        vdd
}

# Miller capacitor in cap_cmim: side in um, top and bottom plate
#   name          side   top           bottom
set capacitor {
    xcc           35     mirror_out    out
}

# Sink rows, with a substrate tie strip below, between and above them
set sink_rows 2
set sink_tie_gap 1.0

# Ports in the order of the schematic. The supplies and out have their trunks
# over the driver at these x; the other trunks follow from their devices.
set ports {vdd vss nsink stage1 mirror_out out enable}
set trunk_places {vss 5.0 out 12.0 vdd 20.0}
set supply_trunk_width 2.0
set port_trunk_gap 1.8

# Spacings in um
set driver_left 1.2
set clamp_gap 1.0
set site_rise 2.5
set plate_margin 1.0
set plate_site_gap 2.5
set plate_site_offset 3.0
set strap_width 2.0

source [file join [file dirname [info script]] common.tcl]

proc say {text} {
    puts "output_stage.tcl: $text"
}

# Multi-finger sink row from the kit's generator, with its stripe pitch
proc make_sink_row {width length fingers} {
    set made [magic::gencell_makecell sg13g2::sg13_hv_nmos w $width l $length nf $fingers \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set name output_stage_sink
    cellname rename $made $name
    load $name
    lassign [selection_box poly] px0 py0 px1 py1
    lassign [selection_box hvndiff] dx0 dy0 dx1 dy1
    lassign [selection_box hvndiffc] kx0 ky0 kx1 ky1
    lassign [selection_box polycont] gx0 gy0 gx1 gy1
    set pitch [expr {($kx1 - $kx0 - 0.16) / $fingers}]
    return [dict create name $name poly_low $py0 poly_high $py1 \
        diffusion_left $dx0 diffusion_right $dx1 \
        first_stripe [expr {$kx0 + 0.08}] pitch $pitch stripes [expr {$fingers + 1}] \
        contact_low $ky0 contact_high $ky1 bar_low $gy0]
}

# cap_cmim takes sides up to 30 um unless its limits are raised
proc make_capacitor {name side} {
    set made [magic::gencell_makecell sg13g2::cap_cmim w $side l $side \
        wmax 75 lmax 75 doports 0]
    cellname rename $made $name
    return $name
}

proc draw_tie_column {x y0 y1} {
    global tie_height
    set half [expr {$tie_height / 2.0}]
    paint_rect hvpsd [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    paint_rect hvpsc [expr {$x - 0.08}] [expr {$y0 + 0.5}] [expr {$x + 0.08}] [expr {$y1 - 0.5}]
    paint_rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc track_y {net} {
    global tracks
    foreach key [dict keys $tracks] {
        lassign $key track_net y
        if {$track_net eq $net} {
            return $y
        }
    }
    error "$net has no Metal2 track"
}

proc add_point {net y x} {
    global tracks
    dict lappend tracks [list $net $y] $x
}

proc via_stack {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    for {set level [lsearch $layers $from]} {$level < [lsearch $layers $to]} {incr level} {
        set upper [lindex $layers [expr {$level + 1}]]
        kit_via via[expr {$level + 1}] $x $y
        if {$upper ne "m5"} {
            paint_rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc build_output_stage {} {
    global sizes terminals capacitor ports trunk_places clearance tie_height
    global device_unit device_nets device_fingers tracks sink_rows sink_tie_gap
    global supply_trunk_width trunk_width port_trunk_gap driver_left clamp_gap
    global site_rise plate_margin plate_site_gap plate_site_offset strap_width

    # Finger cells
    foreach {name type width length fingers} $sizes {
        set finger_width [expr {double($width) / $fingers}]
        if {abs($finger_width / 0.005 - round($finger_width / 0.005)) > 1e-6} {
            error "$name: finger width $finger_width um is off the 0.005 um grid"
        }
        set device_type($name) $type
        set device_length($name) $length
        set device_fingers($name) $fingers
        set device_finger_width($name) [format %g $finger_width]
    }
    foreach {name drain gate source} $terminals {
        if {![info exists device_type($name)]} {
            error "$name has terminals but no size"
        }
        set device_nets($name) [list $drain $gate $source]
    }
    foreach name [array names device_type] {
        if {![info exists device_nets($name)]} {
            error "$name has a size but no terminals"
        }
        if {$name ne "xmn_sink"} {
            set device_unit($name) [make_unit $device_type($name) $device_finger_width($name) \
                $device_length($name)]
        }
    }
    if {$device_fingers(xmn_sink) % $sink_rows != 0} {
        error "xmn_sink: $device_fingers(xmn_sink) fingers do not fill $sink_rows rows"
    }
    set sink [make_sink_row $device_finger_width(xmn_sink) $device_length(xmn_sink) \
        [expr {$device_fingers(xmn_sink) / $sink_rows}]]
    lassign $capacitor cap_name cap_side cap_top cap_bottom
    set cap_cell [make_capacitor output_stage_cc $cap_side]

    load output_stage
    box values 0 0 0 0
    set tracks [dict create]
    set lines [dict create]

    # Sink rows between substrate tie strips, with a tie column at each end
    lassign $device_nets(xmn_sink) sink_drain sink_gate sink_source
    set half_tie [expr {$tie_height / 2.0}]
    set sink_x [snap [expr {$tie_height + $sink_tie_gap - [dict get $sink diffusion_left]}]]
    set sink_right [expr {$sink_x + [dict get $sink diffusion_right]}]
    set width [snap [expr {$sink_right + $sink_tie_gap + $tie_height}]]
    set strip_ys [list $half_tie]
    set y $tie_height
    set gate_points {}
    for {set row 0} {$row < $sink_rows} {incr row} {
        set centre [snap [expr {$y + $sink_tie_gap - [dict get $sink poly_low]}]]
        getcell [dict get $sink name] child 0 0 parent $sink_x $centre
        identify sink_$row

        # Drains and sources on alternate stripes, each to its track
        set middle [expr {$centre + ([dict get $sink contact_low] + [dict get $sink contact_high]) / 2.0}]
        set drain_y [snap [expr {$middle + 0.3}]]
        set source_y [snap [expr {$middle - 0.3}]]
        for {set k 0} {$k < [dict get $sink stripes]} {incr k} {
            set x [snap [expr {$sink_x + [dict get $sink first_stripe] + $k * [dict get $sink pitch]}]]
            if {$k % 2} {
                kit_via via1 $x $drain_y
                add_point $sink_drain $drain_y $x
            } else {
                kit_via via1 $x $source_y
                add_point $sink_source $source_y $x
            }
        }

        # Gate bar widened for its via at the row's right end
        set bar_low [expr {$centre + [dict get $sink bar_low]}]
        set gate_x [snap [expr {$sink_x + [dict get $sink first_stripe] + \
            ([dict get $sink stripes] - 1) * [dict get $sink pitch]}]]
        set gate_y [snap [expr {$bar_low + 0.2}]]
        paint_rect m1 [expr {$gate_x - 0.8}] $bar_low [expr {$gate_x + 0.25}] [expr {$bar_low + 0.45}]
        kit_via via1 $gate_x $gate_y
        paint_rect m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
        kit_via via2 $gate_x $gate_y
        dict lappend lines $sink_gate $gate_y
        lappend gate_points $gate_x

        set y [expr {$centre + [dict get $sink poly_high] + $sink_tie_gap}]
        set strip_y [snap [expr {$y + $half_tie}]]
        lappend strip_ys $strip_y
        set y [expr {$y + $tie_height}]
    }
    foreach strip_y $strip_ys {
        draw_ties 0 0 $width $strip_y
        dict lappend lines vss $strip_y
    }
    foreach x [list $half_tie [expr {$width - $half_tie}]] {
        foreach low [lrange $strip_ys 0 end-1] high [lrange $strip_ys 1 end] {
            draw_tie_column $x $low $high
        }
    }
    set sink_top $y
    set trunk_x($sink_gate) [lindex $gate_points 0]
    say "sink in $sink_rows rows of [dict get $sink stripes] stripes, [snap $width] um wide, top at [snap $sink_top] um"

    # Driver in one row, the clamp beside it, in the n-well on vdd
    set well_bottom [expr {$sink_top + $clearance(ties,well)}]
    set tie_y [snap [expr {$well_bottom + $clearance(well,ties) + $half_tie}]]
    set row_bottom [expr {$tie_y + $half_tie + $clearance(ties,row)}]
    set driver_fingers [row_fingers {{plain xmp_driver}} vdd]
    lassign [finger_places $driver_fingers] driver_places driver_width
    set row_top [draw_row driver $driver_fingers $driver_places $driver_left $row_bottom]
    say "row driver, [finger_order $driver_fingers]"
    set clamp_left [expr {$driver_left + $driver_width + $clamp_gap}]
    set clamp_fingers [row_fingers {{plain xmclamp}} vdd]
    lassign [finger_places $clamp_fingers] clamp_places clamp_width
    draw_row clamp $clamp_fingers $clamp_places $clamp_left $row_bottom
    say "row clamp, [finger_order $clamp_fingers]"
    set well_right [expr {$clamp_left + $clamp_width}]
    draw_ties 1 $driver_left $well_right $tie_y
    dict lappend lines vdd $tie_y
    set well_top [expr {$row_top + $clearance(row,endwell)}]
    paint_rect nwell [expr {$driver_left - 0.9}] $well_bottom [expr {$well_right + 0.9}] $well_top

    # Gate trunks just right of the well: the clamp's enable, then stage1 and
    # the Miller return, whose plate site lies on its trunk above the sink
    set x [expr {$well_right + 0.9 + $port_trunk_gap / 2.0}]
    foreach net [list [lindex $device_nets(xmclamp) 1] [lindex $device_nets(xmp_driver) 1]] {
        set trunk_x($net) [snap $x]
        set x [expr {$x + $port_trunk_gap}]
    }
    set return_x [snap $x]
    set return_y [snap [expr {$sink_top + $site_rise}]]
    set band_top [expr {$return_y + 0.7}]

    # Miller capacitor over the sink, each plate to the landing site of its net
    set plate_half [expr {$cap_side / 2.0 + 0.6}]
    set plate_x [snap [expr {$sink_right - $plate_margin - $plate_half}]]
    set plate_y [lindex $strip_ys [expr {$sink_rows / 2}]]
    getcell $cap_cell child 0 0 parent $plate_x $plate_y
    identify cc
    if {[lsearch -exact [list $cap_top $cap_bottom] $sink_drain] < 0 || $cap_top eq $cap_bottom} {
        error "Cc must have one plate on $sink_drain and the other on a net of the upper band"
    }

    # The sink's drain lands beside the plate on a Metal3 stub across its rows' tracks
    set x [snap [expr {$plate_x - $plate_half - $plate_site_gap}]]
    set site($sink_drain) [list $x $plate_y]
    set drain_ys {}
    foreach key [dict keys $tracks] {
        lassign $key net track
        if {$net eq $sink_drain && $track < $sink_top} {
            lappend drain_ys $track
            kit_via via2 $x $track
            add_point $net $track $x
        }
    }
    set drain_ys [lsort -real $drain_ys]
    paint_rect m3 [expr {$x - 0.15}] [expr {[lindex $drain_ys 0] - 0.3}] \
        [expr {$x + 0.15}] [expr {[lindex $drain_ys end] + 0.3}]
    via_stack $x $plate_y m3 m5

    # The other plate's net is a port, landed on its own trunk
    set net [expr {$cap_top eq $sink_drain ? $cap_bottom : $cap_top}]
    if {[lsearch -exact $ports $net] < 0} {
        error "Cc's plate on $net must be a port"
    }
    set trunk_x($net) $return_x
    set site($net) [list $return_x $return_y]
    dict lappend lines $net $return_y
    via_stack $return_x $return_y m3 m5

    # Top plate by a TopMetal1 strap and TopVia1, bottom plate by a Metal5 tab
    set top_half [expr {$cap_side / 2.0 - 0.2}]
    foreach {net layer half} [list $cap_top m6 $top_half $cap_bottom m5 $plate_half] {
        lassign $site($net) x y
        set inner_x [expr {min(max($x, $plate_x - $half + 1.0), $plate_x + $half - 1.0)}]
        set inner_y [expr {min(max($y, $plate_y - $half + 1.0), $plate_y + $half - 1.0)}]
        set strap [expr {$strap_width / 2.0}]
        paint_rect $layer [expr {min($x, $inner_x) - $strap}] [expr {min($y, $inner_y) - $strap}] \
            [expr {max($x, $inner_x) + $strap}] [expr {max($y, $inner_y) + $strap}]
        paint_rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        if {$layer eq "m6"} {
            set_box [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            paint via5
        }
    }
    say "Cc $cap_side um square at ($plate_x, $plate_y), top plate on $cap_top, bottom plate on $cap_bottom"

    # Trunks for the remaining ports, and for every net the points it must reach
    foreach {net x} $trunk_places {
        set trunk_x($net) $x
    }
    foreach net $ports {
        if {![info exists trunk_x($net)]} {
            error "port $net has no trunk"
        }
    }
    set top [snap [expr {max($band_top, $well_top) + 0.8}]]

    # Tracks in Metal2, each reaching its trunk
    dict for {key points} $tracks {
        lassign $key net y
        if {[info exists trunk_x($net)]} {
            lappend points $trunk_x($net)
            kit_via via2 $trunk_x($net) $y
            dict lappend lines $net $y
        }
        set points [lsort -real $points]
        paint_rect m2 [expr {[lindex $points 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $points end] + 0.25}] [expr {$y + 0.15}]
    }

    # Ties up to their trunks
    foreach {net ys} [list vss $strip_ys vdd [list $tie_y]] {
        set x $trunk_x($net)
        foreach y $ys {
            kit_via via1 $x $y horz
            paint_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            kit_via via2 $x $y
        }
    }

    # Trunks in Metal3 up to the top edge, ports labelled at their tops
    set number 1
    foreach net $ports {
        set x $trunk_x($net)
        set half [expr {($net eq "vdd" || $net eq "vss" ? $supply_trunk_width : $trunk_width) / 2.0}]
        set low [expr {[lindex [lsort -real [dict get $lines $net]] 0] - 0.3}]
        paint_rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $top
        place_label $net m3 $x [expr {$top - 0.3}] $number
        say "port $net at x [snap $x] um"
        incr number
    }

    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    say "cell [snap [expr {$x1 - $x0}]] um by [snap [expr {$y1 - $y0}]] um, top at $top um"

    return [list output_stage [dict get $sink name] $cap_cell]
}

run_block output_stage build_output_stage
quit -noprompt
