# Bias block layout

crashbackups stop
drc off
units microns

# Devices, one line each: total width and length in um, fingers as drawn,
# and terminals; every bulk is its row's well or the substrate. The line
# diodes take the finger widths of the devices that their lines bias, 10 um
# in the core's tail, 6.5 um in its folded sources and 20 um in the output
# stage's sink.
#   name                 type  w      l     fingers  drain         gate          source
set devices {
    xmen_n               nmos  1      0.6   1        enb           enable        vss
    xmen_p               pmos  2      0.5   1        enb           enable        vdd
    xmlp_n               nmos  1      0.6   1        lpb           low_power     vss
    xmlp_p               pmos  2      0.5   1        lpb           low_power     vdd
    xmlpb_n              nmos  1      0.6   1        lp            lpb           vss
    xmlpb_p              pmos  2      0.5   1        lp            lpb           vdd
    xmref                nmos  20     2     1        nbias         nbias         vss
    xmref_cascode        nmos  20     2     1        ibias         ibias         nbias
    xmref4               nmos  80     2     4        nbias         gate4         vss
    xmref4_cascode       nmos  80     2     4        ibias         cascode4      nbias
    xmgate4_n            nmos  2      0.6   1        nbias         lp            gate4
    xmgate4_p            pmos  2      0.5   1        nbias         lpb           gate4
    xmgate4_off          nmos  1      0.6   1        gate4         lpb           vss
    xmcascode4_n         nmos  2      0.6   1        ibias         lp            cascode4
    xmcascode4_p         pmos  2      0.5   1        ibias         lpb           cascode4
    xmcascode4_off       nmos  1      0.6   1        cascode4      lpb           vss
    xmn_ptail_copy       nmos  20     2     1        ptail_mid     nbias         vss
    xmn_ptail_cascode    nmos  20     2     1        ptail         ibias         ptail_mid
    xmp_ptail_diode      pmos  40     2     4        ptail         ptail         vdd
    xmn_psource_copy     nmos  20     2     1        psource_mid   nbias         vss
    xmn_psource_cascode  nmos  20     2     1        psource       ibias         psource_mid
    xmp_psource_diode    pmos  13     2     2        psource       psource       vdd
    xmn_pcas_copy        nmos  20     2     1        pcas_mid      nbias         vss
    xmn_pcas_cascode     nmos  20     2     1        pcas          ibias         pcas_mid
    xmp_pcas_diode       pmos  2      2     1        pcas          pcas          vdd
    xmp_nsink_copy       pmos  13     2     2        nsink_mid     psource       vdd
    xmp_nsink_cascode    pmos  11     0.5   1        nsink         pcas          nsink_mid
    xmn_nsink_diode      nmos  40     4     2        nsink         nsink         vss
    xmp_ncas_copy        pmos  13     2     2        ncas_mid      psource       vdd
    xmp_ncas_cascode     pmos  11     0.5   1        ncas          pcas          ncas_mid
    xmn_ncas_diode       nmos  3      1     1        ncas          ncas          ncas_low
    xmn_ncas_low         nmos  1      6     1        ncas_low      ncas          vss
    xmp_fixed_copy       pmos  5.2    2     1        fixed_mid     psource       vdd
    xmp_fixed4_copy      pmos  20.8   2     4        fixed_mid     fixed_gate    vdd
    xmp_fixed_cascode    pmos  9      0.5   1        vswitch       pcas          fixed_mid
    xmp_switch_copy      pmos  7.8    2     1        switch_mid    switch_gate   vdd
    xmp_switch_cascode   pmos  6.6    0.5   1        switch_ref    pcas          switch_mid
    xmn_switch_diode     nmos  20     2     1        switch_ref    switch_ref    vss
    xmn_switch_diode2    nmos  20     2     1        switch_ref    diode_gate    vss
    xmfixed_gate_n       nmos  2      0.6   1        fixed_gate    lp            psource
    xmfixed_gate_p       pmos  2      0.5   1        fixed_gate    lpb           psource
    xmfixed_gate_off     pmos  1      0.5   1        fixed_gate    lp            vdd
    xmswitch_gate_n      nmos  2      0.6   1        switch_gate   lpb           psource
    xmswitch_gate_p      pmos  2      0.5   1        switch_gate   lp            psource
    xmswitch_gate_off    pmos  1      0.5   1        switch_gate   lpb           vdd
    xmdiode_gate_n       nmos  2      0.6   1        diode_gate    lp            switch_ref
    xmdiode_gate_p       pmos  2      0.5   1        diode_gate    lpb           switch_ref
    xmdiode_gate_off     nmos  1      0.6   1        diode_gate    lpb           vss
    xc_ptail             pmos  40     10    2        vdd           ptail         vdd
    xc_psource           pmos  25     10    2        vdd           psource       vdd
    xc_pcas              pmos  25     10    2        vdd           pcas          vdd
    xc_vswitch           nmos  160    10    8        vss           vswitch       vss
    xc_ncas              nmos  100    10    5        vss           ncas          vss
    xc_nsink             nmos  280    10    13       vss           nsink         vss
    xmoff_nbias          nmos  2      0.6   1        nbias         enb           vss
    xmoff_ncas           nmos  1      0.6   1        ncas          enb           vss
    xmoff_nsink          nmos  1      0.6   1        nsink         enb           vss
    xmoff_ptail          pmos  1      0.5   1        ptail         enable        vdd
    xmoff_psource        pmos  1      0.5   1        psource       enable        vdd
    xmoff_pcas           pmos  1      0.5   1        pcas          enable        vdd
    xmoff_vswitch        nmos  1      0.6   1        vswitch       enb           vss
}

# Offset resistor. The kit's rppd generator cannot fold it, because its snake
# geometry comes out shorted, so it is drawn as straight sections in series,
# which LVS merges. Each joint adds two contact ends, and the twenty sections
# simulate 1.4 % above one straight resistor.
#   name       w     l     sections  first end  last end
set resistors {
    xr_offset  0.5   385   20        vswitch    switch_ref
}

# Rows of wide fingers. Each word of an order is a group of fingers side by
# side, d is a dummy on the rail, and the other letters name the devices.
# The four xmref4 fingers sit evenly about xmref, so that the reference has
# one centre in both modes, with the copies beside it.
set rows {
    reference {
        R xmref  F xmref4  P xmn_ptail_copy  S xmn_psource_copy  C xmn_pcas_copy
        E xmn_switch_diode  G xmn_switch_diode2
        r xmref_cascode  f xmref4_cascode  p xmn_ptail_cascode  s xmn_psource_cascode
        c xmn_pcas_cascode
    } {dEFPFRFSFCGd dfpfrfsfcd}
    sink {K xmn_nsink_diode} {dKKd}
    psource {
        D xmp_psource_diode  N xmp_nsink_copy  C xmp_ncas_copy
        n xmp_nsink_cascode  c xmp_ncas_cascode
    } {dNDCCDNd nc}
    fixed {
        F xmp_fixed_copy  G xmp_fixed4_copy  S xmp_switch_copy
        f xmp_fixed_cascode  s xmp_switch_cascode
    } {dGGFGGd S fs}
    diodes {T xmp_ptail_diode  P xmp_pcas_diode} {TTTT P}
}

# Narrow devices, one finger each, with their sources and drains wired below
set narrow_rows {
    inverters_n  {xmen_n xmlp_n xmlpb_n}
    enable_n     {xmoff_nbias xmoff_ncas xmoff_nsink xmoff_vswitch}
    reference_n  {xmgate4_n xmgate4_off xmcascode4_n xmcascode4_off}
    switches_n   {xmfixed_gate_n xmswitch_gate_n xmdiode_gate_n xmdiode_gate_off}
    ncas_n       {xmn_ncas_diode xmn_ncas_low}
    inverters_p  {xmen_p xmlp_p xmlpb_p}
    enable_p     {xmoff_ptail xmoff_psource xmoff_pcas}
    reference_p  {xmgate4_p xmcascode4_p xmdiode_gate_p}
    switches_p   {xmfixed_gate_p xmfixed_gate_off xmswitch_gate_p xmswitch_gate_off}
}

# Floorplan. The lower band holds two capacitors and the resistor, the bus
# band above it two more capacitors under the bus. Above them the NMOS side
# and the n-well side to its right are each a list of steps from the bottom
# up, each step of kind and name pairs. Tie strips of one name are one block.
set lower_band {capacitor xc_vswitch  resistor xr_offset  capacitor xc_ncas}
set bus_band {capacitor xc_nsink  capacitor xc_ptail}
set nmos_side {
    {row reference  row sink}
    {ties substrate}
    {narrow inverters_n  narrow enable_n  narrow reference_n  narrow switches_n  narrow ncas_n}
}
set pmos_side {
    {ties well}
    {row psource  row fixed  row diodes}
    {ties well}
    {capacitor xc_psource  capacitor xc_pcas  narrow inverters_p  narrow enable_p
     narrow reference_p  narrow switches_p}
}

# Nets that join blocks run on Metal2 tracks over the bus band, from the
# bottom up. Its capacitors strap their rails at the height of that rail's
# track, so the vss and vdd tracks are their straps.
set bus_nets {
    vss ibias enable low_power lp lpb enb nbias gate4 cascode4 diode_gate
    switch_ref fixed_gate switch_gate ncas nsink vswitch ptail psource pcas vdd
}

set ports {vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink}

# Metal3 drops to the bus, one for each bus net of a block, in the order of
# the bus and drop_pitch apart. The first is drop_margin from the block's
# left edge unless listed here, past the drops that pass through the block
# from above. The reference row's drops lie between the narrow rows' drops,
# one pitch clear so that a narrow row may gain a net, and the port stubs.
#   block        first drop from the left edge in um
set first_drop {
    reference    33.82
    substrate    68.76
    psource      2.53
    well         7.03
    diodes       2.25
}

# A capacitor drops its line at the left or right end of its gate bars and
# its rail 0.75 um further out, at the end of its strap. The resistor drops
# at its two ends.
set capacitor_ends {
    xc_vswitch right  xc_ncas left  xc_nsink right  xc_ptail right
    xc_psource left  xc_pcas left
}

# Port stubs from the bus to the top edge, left to right in the order of
# ports, port_pitch apart or 0.6 um between the edges of supply stubs
set port_left 41.33
set port_pitch 1.5
set supply_width 2.0

# Spacing in um
set block_gap 1.5
set band_gap 1.0
set well_gap 2.0
set bus_margin 2.0
set drop_margin 0.35
set drop_pitch 0.75
set drop_room 1.2
set metal3_space 0.45

source [file join [file dirname [info script]] common.tcl]

proc track_half {net} {
    global rail_width track_width
    return [expr {($net eq "vdd" || $net eq "vss" ? $rail_width : $track_width) / 2.0}]
}

# Finger cells, capacitor cells and the resistor's section
proc make_cells {} {
    global devices resistors capacitor_ends device_type device_fingers device_nets device_unit
    global capacitor resistor section
    foreach {name type width length fingers drain gate source} $devices {
        set device_type($name) $type
        set device_fingers($name) $fingers
        set device_nets($name) [list $drain $gate $source]
        if {[dict exists $capacitor_ends $name]} {
            set capacitor($name) [make_capacitor $name $type $width $length $fingers]
            continue
        }
        set finger_width [expr {double($width) / $fingers}]
        if {abs($finger_width / 0.005 - round($finger_width / 0.005)) > 1e-6} {
            error "$name: finger width $finger_width um is off the 0.005 um grid"
        }
        set device_unit($name) [make_unit $type [format %g $finger_width] $length]
    }
    lassign $resistors name width length sections first_end last_end
    if {$sections % 2 != 0} {
        error "$name: an odd number of sections would end at the bottom"
    }
    set section_length [expr {double($length) / $sections}]
    set resistor [dict create name $name sections $sections ends [list $first_end $last_end] \
        pitch [expr {$width + 0.48}] section_length $section_length]
    set made [magic::gencell_makecell sg13g2::rppd w $width l [format %g $section_length] nx 1 \
        bar 0 guard 0 vias 0 doports 0]
    cellname rename $made bias_res_section
    set section [cell_box bias_res_section]
}

proc cell_box {cell} {
    load $cell
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [dict create cell $cell left $x0 bottom $y0 width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
}

# Capacitor from the generator, in its own ring. Its fingers may round to
# the grid, as long as its width stays within 0.1 %.
proc make_capacitor {name type width length fingers} {
    set finger_width [snap [expr {double($width) / $fingers}]]
    if {abs($finger_width * $fingers / $width - 1) > 0.001} {
        error "$name: $fingers fingers of $finger_width um miss its width"
    }
    set made [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w $finger_width l $length nf $fingers \
        guard 1 conn_gates 1 topc 1 botc 1 viagate 100 viasrc 0 viadrn 0 doports 0]
    set cell bias_cap_[string range $name 3 end]
    cellname rename $made $cell

    # The generator spaces gates by their length plus one contact strip
    return [dict merge [cell_box $cell] [dict create fingers $fingers \
        finger_width $finger_width pitch [expr {$length + 0.38}]]]
}

# Fingers of a row, groups of device names side by side, each device's drain
# alternating sides; a dummy takes its group's finger and sits on the rail
proc plan_row {groups} {
    global device_unit device_nets device_type
    set devices [lsearch -all -inline -not -exact [concat {*}$groups] dummy]
    set rail [expr {$device_type([lindex $devices 0]) eq "nmos" ? "vss" : "vdd"}]
    set fingers {}
    foreach group $groups {
        set group_unit $device_unit([lindex [lsearch -all -inline -not -exact $group dummy] 0])
        set first 1
        foreach device $group {
            if {$device eq "dummy"} {
                lappend fingers [list dummy $group_unit $rail $rail $rail left $first]
            } else {
                set side [expr {[incr count($device)] % 2 == 1 ? "left" : "right"}]
                lappend fingers [list $device $device_unit($device) {*}$device_nets($device) $side $first]
            }
            set first 0
        }
    }
    lassign [finger_places $fingers] places width
    return [dict create fingers $fingers places $places width $width]
}

# Narrow fingers are too short for tracks over them, so their sources and
# drains go down to tracks below and their gates up to tracks above. Returns
# the row's top.
proc draw_narrow_row {name fingers places x_offset y_bottom} {
    global track_pitch tracks
    lassign [row_extent $fingers] - - poly_low gate_high
    lassign [row_nets $fingers] diffusion_nets gate_nets
    set track_y [dict create]
    set i 0
    foreach net $diffusion_nets {
        dict set track_y $net [snap [expr {$y_bottom + 0.15 + $i * $track_pitch}]]
        incr i
    }
    set centre [snap [expr {$y_bottom + 0.15 + ($i - 1) * $track_pitch + 0.5 - $poly_low}]]
    set top [gate_tracks track_y $gate_nets [expr {$centre + $gate_high + 0.45}]]

    set index 0
    foreach finger $fingers x $places {
        lassign $finger device geometry drain gate source
        set x [place_finger ${name}_$index $geometry [expr {$x + $x_offset}] $centre]
        incr index

        set offset [dict get $geometry stripe]
        set stripe_top [expr {$centre + [dict get $geometry contact_low] + 0.1}]
        foreach {net stripe_x} [list $drain [expr {$x - $offset}] $source [expr {$x + $offset}]] {
            set y [dict get $track_y $net]
            paint_rect m1 [expr {$stripe_x - 0.13}] [expr {$y - 0.15}] [expr {$stripe_x + 0.13}] $stripe_top
            kit_via via1 $stripe_x $y
            dict lappend tracks [list $net $y] $stripe_x
        }

        gate_to_track $x $centre $geometry $gate [dict get $track_y gate:$gate]
    }
    return $top
}

# Capacitor with its lower-left corner at x y. Returns its lines: the ends
# of its gate bars that the generator draws in Metal2, and of the strap of
# its rail unless the rail's bus track is the strap.
proc draw_capacitor {name x y} {
    global capacitor device_nets capacitor_ends bus_band bus_y bus_points
    set geometry $capacitor($name)
    set cx [snap [expr {$x - [dict get $geometry left]}]]
    set cy [snap [expr {$y - [dict get $geometry bottom]}]]
    getcell [dict get $geometry cell] child 0 0 parent $cx $cy
    identify $name
    lassign $device_nets($name) rail line
    set on_bus [expr {[lsearch -exact $bus_band $name] >= 0}]
    set strap_y [expr {$on_bus ? $bus_y($rail) : $cy}]
    set fingers [dict get $geometry fingers]
    set pitch [dict get $geometry pitch]
    set first [expr {$cx - $fingers * $pitch / 2.0}]
    set last [expr {$cx + $fingers * $pitch / 2.0}]

    # Sources and drains to the strap, the outer ones to the ring, whose
    # Metal1 runs 0.43 um to 0.59 um beyond the outer stripes
    for {set k 0} {$k <= $fingers} {incr k} {
        kit_via via1 [expr {$first + $k * $pitch}] $strap_y
    }
    paint_rect m1 [expr {$first - 0.59}] [expr {$strap_y - 0.3}] [expr {$first + 0.13}] [expr {$strap_y + 0.3}]
    paint_rect m1 [expr {$last - 0.13}] [expr {$strap_y - 0.3}] [expr {$last + 0.59}] [expr {$strap_y + 0.3}]

    # Line at one end of the bars, rail at the same end of the strap
    if {[dict get $capacitor_ends $name] eq "left"} {
        set line_x [expr {$first + 0.5}]
        set rail_x [expr {$first - 0.25}]
    } else {
        set line_x [expr {$last - 0.5}]
        set rail_x [expr {$last + 0.25}]
    }
    set bar [expr {[dict get $geometry finger_width] / 2.0 + 0.22}]
    set lines [list [list $line [snap [expr {$cy - $bar}]] $line_x $line_x point] \
        [list $line [snap [expr {$cy + $bar}]] $line_x $line_x point]]
    if {$on_bus} {
        lappend bus_points($rail) [expr {$first - 0.25}] [expr {$last + 0.25}]
    } else {
        paint_rect m2 [expr {$first - 0.5}] [expr {$strap_y - 0.15}] [expr {$last + 0.5}] [expr {$strap_y + 0.15}]
        lappend lines [list $rail $strap_y $rail_x $rail_x point]
    }
    return $lines
}

# Resistor sections side by side at the generator's own spacing of 0.48 um,
# joined in turn at the bottom and the top, so that both ends are at the top
proc draw_resistor {x y} {
    global resistor section
    dict with resistor {}
    set cy [snap [expr {$y + [dict get $section height] / 2.0}]]
    set x0 [expr {$x + [dict get $section width] / 2.0}]
    set head_low [expr {$section_length / 2.0 + 0.095}]
    set head_high [expr {$section_length / 2.0 + 0.385}]
    for {set i 0} {$i < $sections} {incr i} {
        set sx [snap [expr {$x0 + $i * $pitch}]]
        getcell [dict get $section cell] child 0 0 parent $sx $cy
        identify ${name}_$i
        if {$i < $sections - 1} {
            if {$i % 2 == 0} {
                set y0 [expr {$cy - $head_high}]
                set y1 [expr {$cy - $head_low}]
            } else {
                set y0 [expr {$cy + $head_low}]
                set y1 [expr {$cy + $head_high}]
            }
            paint_rect m1 [expr {$sx - 0.23}] $y0 [expr {$sx + $pitch + 0.23}] $y1
        }
    }

    # Ends up to Metal2 pads
    set head [snap [expr {$cy + ($head_low + $head_high) / 2.0}]]
    set lines {}
    foreach net $ends i [list 0 [expr {$sections - 1}]] {
        set sx [snap [expr {$x0 + $i * $pitch}]]
        kit_via via1 $sx $head
        paint_rect m2 [expr {$sx - 0.2}] [expr {$head - 0.2}] [expr {$sx + 0.2}] [expr {$head + 0.2}]
        lappend lines [list $net $head $sx $sx point]
    }
    return $lines
}

# Draw a step's rows, capacitors or resistor from x y to the right, each a
# block, and return the step's top
proc place_step {step x y} {
    global plans width capacitor section tracks block_gap
    set step_top $y
    foreach {kind name} $step {
        switch $kind {
            row - narrow {
                set plan $plans($name)
                set tracks [dict create]
                if {$kind eq "row"} {
                    set top [draw_row $name [dict get $plan fingers] [dict get $plan places] $x $y]
                    puts "bias.tcl: row $name, [finger_order [dict get $plan fingers]]"
                } else {
                    set offset [expr {$x + ($width($name) - [dict get $plan width]) / 2.0}]
                    set top [draw_narrow_row $name [dict get $plan fingers] [dict get $plan places] $offset $y]
                }
                set lines {}
                dict for {key points} $tracks {
                    lassign $key net track_y
                    set points [lsort -real $points]
                    lappend lines [list $net $track_y [expr {[lindex $points 0] - 0.25}] \
                        [expr {[lindex $points end] + 0.25}] m2]
                }
            }
            capacitor {
                set lines [draw_capacitor $name $x $y]
                set top [expr {$y + [dict get $capacitor($name) height]}]
            }
            resistor {
                set lines [draw_resistor $x $y]
                set top [expr {$y + [dict get $section height]}]
            }
        }
        add_block $name $x [expr {$x + $width($name)}] $lines
        set x [expr {$x + $width($name) + $block_gap}]
        set step_top [expr {max($step_top, $top)}]
    }
    return $step_top
}

# A block's lines are its Metal2 tracks, its tie strips in Metal1 and the
# points where its drops must land
proc add_block {name x0 x1 lines} {
    global blocks
    if {[dict exists $blocks $name]} {
        set x0 [expr {min($x0, [dict get $blocks $name x0])}]
        set x1 [expr {max($x1, [dict get $blocks $name x1])}]
        set lines [concat [dict get $blocks $name lines] $lines]
    }
    dict set blocks $name [dict create x0 $x0 x1 $x1 lines $lines]
}

# Vertical Metal3 line, refused where it comes closer than the Metal3
# spacing to one drawn before
proc metal3_line {what x half y0 y1} {
    global metal3 metal3_space
    foreach other $metal3 {
        lassign $other other_what other_x other_half other_y0 other_y1
        if {$y0 < $other_y1 + $metal3_space && $other_y0 < $y1 + $metal3_space
                && abs($x - $other_x) < $half + $other_half + $metal3_space - 1e-6} {
            error "Metal3 of $what at x $x um comes within $metal3_space um of $other_what at x $other_x um"
        }
    }
    lappend metal3 [list $what $x $half $y0 $y1]
    paint_rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Each bus net of a block drops on Metal3 through its lines to its track
proc drop_block {name} {
    global blocks bus_nets bus_y bus_points first_drop drop_margin drop_pitch
    set lines [dict get $blocks $name lines]
    set x [expr {[dict get $blocks $name x0] + \
        ([dict exists $first_drop $name] ? [dict get $first_drop $name] : $drop_margin)}]
    foreach net $bus_nets {
        set indices [lsearch -all -exact -index 0 $lines $net]
        if {$indices eq ""} {
            continue
        }
        set drop_x ""
        set ys [list $bus_y($net)]
        foreach index $indices {
            lassign [lindex $lines $index] line_net y x0 x1 kind
            lappend ys $y
            if {$kind eq "point"} {
                set drop_x $x0
            }
        }
        if {$drop_x eq ""} {
            if {$x > [dict get $blocks $name x1] - $drop_margin + 1e-6} {
                error "block $name has no room for the drop of $net at x [snap $x] um"
            }
            set drop_x [snap $x]
            set x [expr {$x + $drop_pitch}]
        }
        metal3_line "$net from $name" $drop_x 0.15 \
            [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        foreach index $indices {
            lassign [lindex $lines $index] line_net y x0 x1 kind
            if {$kind eq "m1"} {
                kit_via via1 $drop_x $y horz
                paint_rect m2 [expr {$drop_x - 0.2}] [expr {$y - 0.2}] [expr {$drop_x + 0.2}] [expr {$y + 0.2}]
            } elseif {$kind eq "m2"} {
                lset lines $index [list $net $y [expr {min($x0, $drop_x - 0.25)}] [expr {max($x1, $drop_x + 0.25)}] m2]
            }
            kit_via via2 $drop_x $y
        }
        kit_via via2 $drop_x $bus_y($net)
        lappend bus_points($net) $drop_x
    }
    dict set blocks $name lines $lines
}

proc build_bias {} {
    global rows narrow_rows lower_band bus_band nmos_side pmos_side bus_nets ports
    global device_unit device_fingers capacitor resistor section plans width blocks metal3
    global bus_y bus_points clearance tie_height block_gap band_gap well_gap bus_margin
    global drop_pitch drop_room port_left port_pitch supply_width
    set blocks [dict create]
    set metal3 {}
    make_cells

    # Plans of the rows, every transistor drawn in its fingers
    foreach {name letters order} $rows {
        set plans($name) [plan_row [lmap word $order {lmap letter [split $word ""] {
            expr {$letter eq "d" ? "dummy" : [dict get $letters $letter]}}}]]
        set width($name) [dict get $plans($name) width]
    }
    foreach {name devices} $narrow_rows {
        set plans($name) [plan_row [list $devices]]
    }
    foreach name [array names plans] {
        foreach finger [dict get $plans($name) fingers] {
            incr drawn([lindex $finger 0])
        }
    }
    foreach name [array names device_unit] {
        if {[incr drawn($name) 0] != $device_fingers($name)} {
            error "$name is drawn in $drawn($name) fingers, not $device_fingers($name)"
        }
    }
    foreach name [array names capacitor] {
        set width($name) [dict get $capacitor($name) width]
    }
    set width([dict get $resistor name]) [expr {([dict get $resistor sections] - 1) \
        * [dict get $resistor pitch] + [dict get $section width]}]

    # Narrow rows wide enough for their drops, and each side's width
    foreach {name devices} $narrow_rows {
        set nets {}
        foreach finger [dict get $plans($name) fingers] {
            lappend nets {*}[lrange $finger 2 4]
        }
        set drops 0
        foreach net $bus_nets {
            incr drops [expr {[lsearch -exact $nets $net] >= 0}]
        }
        set width($name) [expr {max([dict get $plans($name) width], $drops * $drop_pitch + $drop_room)}]
    }
    foreach side {nmos_side pmos_side} {
        set side_width($side) 0.0
        foreach step [set $side] {
            set run [expr {-$block_gap}]
            foreach {kind name} $step {
                if {$kind ne "ties"} {
                    set run [expr {$run + $width($name) + $block_gap}]
                }
            }
            set side_width($side) [expr {max($side_width($side), $run)}]
        }
    }

    load bias
    box values 0 0 0 0

    # Lower band, then the bus band with the bus over it
    set top [place_step $lower_band 0.0 0.0]
    set y [expr {$top + $band_gap}]
    set cursor [expr {$y + $bus_margin}]
    foreach net $bus_nets {
        set bus_y($net) [snap [expr {$cursor + [track_half $net]}]]
        set cursor [expr {$bus_y($net) + [track_half $net] + 0.3}]
    }
    foreach {kind name} $bus_band {
        if {$cursor > $y + [dict get $capacitor($name) height] - $bus_margin} {
            error "the bus does not fit over $name"
        }
    }
    puts "bias.tcl: bus of [llength $bus_nets] tracks from $bus_y([lindex $bus_nets 0]) to $bus_y([lindex $bus_nets end]) um"
    set band_top [expr {[place_step $bus_band 0.0 $y] + $band_gap}]

    # NMOS side, then the n-well side to its right, each from the bottom up
    set well_left [expr {$side_width(nmos_side) + $well_gap}]
    foreach side {nmos_side pmos_side} {
        set in_well [expr {$side eq "pmos_side"}]
        set x_start [expr {$in_well ? $well_left + 1.0 : 0.0}]
        set x_end [expr {$x_start + $side_width($side)}]
        set previous [expr {$in_well ? "well" : ""}]
        set y $band_top
        foreach step [set $side] {
            set class [expr {[lindex $step 0] eq "ties" ? "ties" : "row"}]
            if {$previous ne ""} {
                set y [expr {$y + $clearance($previous,$class)}]
            }
            if {$class eq "ties"} {
                set rail [expr {$in_well ? "vdd" : "vss"}]
                set centre [snap [expr {$y + $tie_height / 2.0}]]
                draw_ties $in_well $x_start $x_end $centre
                add_block [lindex $step 1] $x_start $x_end [list [list $rail $centre $x_start $x_end m1]]
                set y [expr {$y + $tie_height}]
            } else {
                set y [place_step $step $x_start $y]
            }
            set previous $class
        }
        set side_top($side) $y
        set side_end($side) $x_end
    }
    set well_top [expr {$side_top(pmos_side) + $clearance(row,endwell)}]
    paint_rect nwell $well_left $band_top [expr {$side_end(pmos_side) + 1.0}] $well_top
    set top [snap [expr {max($side_top(nmos_side), $well_top) + 1.0}]]

    # Port stubs from their bus tracks to the top edge
    set x $port_left
    set previous_half 0.0
    foreach net $ports {
        set half [expr {$net eq "vdd" || $net eq "vss" ? $supply_width / 2.0 : 0.15}]
        if {$previous_half == 0.0} {
            set x [expr {$x + $half}]
        } else {
            set x [expr {$x + max($port_pitch, $previous_half + $half + 0.6)}]
        }
        set port_x($net) [snap $x]
        metal3_line "port $net" $port_x($net) $half [expr {$bus_y($net) - 0.3}] $top
        kit_via via2 $port_x($net) $bus_y($net)
        lappend bus_points($net) $port_x($net)
        set previous_half $half
    }

    # Drops, then the blocks' Metal2 tracks at their final length, each net
    # other than the ports named on its first
    foreach name [dict keys $blocks] {
        drop_block $name
    }
    set named $ports
    dict for {name block} $blocks {
        foreach line [dict get $block lines] {
            lassign $line net y x0 x1 kind
            if {$kind eq "m2"} {
                paint_rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
                if {[lsearch -exact $named $net] < 0} {
                    lappend named $net
                    place_label $net m2 [expr {$x0 + 0.3}] $y
                }
            }
        }
    }

    # Bus tracks across their drops and stubs
    foreach net $bus_nets {
        if {![info exists bus_points($net)] || [llength $bus_points($net)] < 2} {
            error "bus track $net joins nothing"
        }
        set xs [lsort -real $bus_points($net)]
        set half [track_half $net]
        paint_rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$bus_y($net) - $half}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$bus_y($net) + $half}]
    }

    # Ports at the top of their stubs
    set number 1
    foreach net $ports {
        place_label $net m3 $port_x($net) [expr {$top - 0.3}] $number
        puts "bias.tcl: port $net at x $port_x($net) um"
        incr number
    }
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    puts "bias.tcl: [llength $metal3] lines on Metal3, cell [snap [expr {$x1 - $x0}]] um by [snap [expr {$y1 - $y0}]] um"

    set cells [list bias [dict get $section cell]]
    foreach name [array names capacitor] {
        lappend cells [dict get $capacitor($name) cell]
    }
    return $cells
}

run_block bias build_bias
quit -noprompt
