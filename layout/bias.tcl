# Bias block layout

crashbackups stop
drc off
units microns

# Device sizes, one line each: total width and length in um, fingers as drawn.
# The line diodes take the finger widths of the devices that their lines
# bias, 10 um in the core's tail, 6.5 um in its folded sources and 20 um in
# the output stage's sink.
#   name                 type  w      l     fingers
set sizes {
    xmen_n               nmos  1      0.6   1
    xmen_p               pmos  2      0.5   1
    xmlp_n               nmos  1      0.6   1
    xmlp_p               pmos  2      0.5   1
    xmlpb_n              nmos  1      0.6   1
    xmlpb_p              pmos  2      0.5   1
    xmref                nmos  20     2     1
    xmref_cascode        nmos  20     2     1
    xmref4               nmos  80     2     4
    xmref4_cascode       nmos  80     2     4
    xmgate4_n            nmos  2      0.6   1
    xmgate4_p            pmos  2      0.5   1
    xmgate4_off          nmos  1      0.6   1
    xmcascode4_n         nmos  2      0.6   1
    xmcascode4_p         pmos  2      0.5   1
    xmcascode4_off       nmos  1      0.6   1
    xmn_ptail_copy       nmos  20     2     1
    xmn_ptail_cascode    nmos  20     2     1
    xmp_ptail_diode      pmos  40     2     4
    xmn_psource_copy     nmos  20     2     1
    xmn_psource_cascode  nmos  20     2     1
    xmp_psource_diode    pmos  13     2     2
    xmn_pcas_copy        nmos  20     2     1
    xmn_pcas_cascode     nmos  20     2     1
    xmp_pcas_diode       pmos  2      2     1
    xmp_nsink_copy       pmos  13     2     2
    xmp_nsink_cascode    pmos  11     0.5   1
    xmn_nsink_diode      nmos  40     4     2
    xmp_ncas_copy        pmos  13     2     2
    xmp_ncas_cascode     pmos  11     0.5   1
    xmn_ncas_diode       nmos  3      1     1
    xmn_ncas_low         nmos  1      6     1
    xmp_fixed_copy       pmos  5.2    2     1
    xmp_fixed4_copy      pmos  20.8   2     4
    xmp_fixed_cascode    pmos  9      0.5   1
    xmp_switch_copy      pmos  7.8    2     1
    xmp_switch_cascode   pmos  6.6    0.5   1
    xmn_switch_diode     nmos  20     2     1
    xmn_switch_diode2    nmos  20     2     1
    xmfixed_gate_n       nmos  2      0.6   1
    xmfixed_gate_p       pmos  2      0.5   1
    xmfixed_gate_off     pmos  1      0.5   1
    xmswitch_gate_n      nmos  2      0.6   1
    xmswitch_gate_p      pmos  2      0.5   1
    xmswitch_gate_off    pmos  1      0.5   1
    xmdiode_gate_n       nmos  2      0.6   1
    xmdiode_gate_p       pmos  2      0.5   1
    xmdiode_gate_off     nmos  1      0.6   1
    xc_ptail             pmos  40     10    2
    xc_psource           pmos  25     10    2
    xc_pcas              pmos  25     10    2
    xc_vswitch           nmos  160    10    8
    xc_ncas              nmos  100    10    5
    xc_nsink             nmos  280    10    13
    xmoff_nbias          nmos  2      0.6   1
    xmoff_ncas           nmos  1      0.6   1
    xmoff_nsink          nmos  1      0.6   1
    xmoff_ptail          pmos  1      0.5   1
    xmoff_psource        pmos  1      0.5   1
    xmoff_pcas           pmos  1      0.5   1
    xmoff_vswitch        nmos  1      0.6   1
}

# Terminals. Every bulk is its row's well or the substrate.
#   name                 drain         gate          source
set terminals {
    xmen_n               enb           enable        vss
    xmen_p               enb           enable        vdd
    xmlp_n               lpb           low_power     vss
    xmlp_p               lpb           low_power     vdd
    xmlpb_n              lp            lpb           vss
    xmlpb_p              lp            lpb           vdd
    xmref                nbias         nbias         vss
    xmref_cascode        ibias         ibias         nbias
    xmref4               nbias         gate4         vss
    xmref4_cascode       ibias         cascode4      nbias
    xmgate4_n            nbias         lp            gate4
    xmgate4_p            nbias         lpb           gate4
    xmgate4_off          gate4         lpb           vss
    xmcascode4_n         ibias         lp            cascode4
    xmcascode4_p         ibias         lpb           cascode4
    xmcascode4_off       cascode4      lpb           vss
    xmn_ptail_copy       ptail_mid     nbias         vss
    xmn_ptail_cascode    ptail         ibias         ptail_mid
    xmp_ptail_diode      ptail         ptail         vdd
    xmn_psource_copy     psource_mid   nbias         vss
    xmn_psource_cascode  psource       ibias         psource_mid
    xmp_psource_diode    psource       psource       vdd
    xmn_pcas_copy        pcas_mid      nbias         vss
    xmn_pcas_cascode     pcas          ibias         pcas_mid
    xmp_pcas_diode       pcas          pcas          vdd
    xmp_nsink_copy       nsink_mid     psource       vdd
    xmp_nsink_cascode    nsink         pcas          nsink_mid
    xmn_nsink_diode      nsink         nsink         vss
    xmp_ncas_copy        ncas_mid      psource       vdd
    xmp_ncas_cascode     ncas          pcas          ncas_mid
    xmn_ncas_diode       ncas          ncas          ncas_low
    xmn_ncas_low         ncas_low      ncas          vss
    xmp_fixed_copy       fixed_mid     psource       vdd
    xmp_fixed4_copy      fixed_mid     fixed_gate    vdd
    xmp_fixed_cascode    vswitch       pcas          fixed_mid
    xmp_switch_copy      switch_mid    switch_gate   vdd
    xmp_switch_cascode   switch_ref    pcas          switch_mid
    xmn_switch_diode     switch_ref    switch_ref    vss
    xmn_switch_diode2    switch_ref    diode_gate    vss
    xmfixed_gate_n       fixed_gate    lp            psource
    xmfixed_gate_p       fixed_gate    lpb           psource
    xmfixed_gate_off     fixed_gate    lp            vdd
    xmswitch_gate_n      switch_gate   lpb           psource
    xmswitch_gate_p      switch_gate   lp            psource
    xmswitch_gate_off    switch_gate   lpb           vdd
    xmdiode_gate_n       diode_gate    lp            switch_ref
    xmdiode_gate_p       diode_gate    lpb           switch_ref
    xmdiode_gate_off     diode_gate    lpb           vss
    xc_ptail             vdd           ptail         vdd
    xc_psource           vdd           psource       vdd
    xc_pcas              vdd           pcas          vdd
    xc_vswitch           vss           vswitch       vss
    xc_ncas              vss           ncas          vss
    xc_nsink             vss           nsink         vss
    xmoff_nbias          nbias         enb           vss
    xmoff_ncas           ncas          enb           vss
    xmoff_nsink          nsink         enb           vss
    xmoff_ptail          ptail         enable        vdd
    xmoff_psource        psource       enable        vdd
    xmoff_pcas           pcas          enable        vdd
    xmoff_vswitch        vswitch       enb           vss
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

# Floorplan. Two bands of capacitors and the resistor, each from the left,
# lie at the bottom. Above them the NMOS side and the n-well side to its
# right are each a list of steps from the bottom up.
set lower_bands {
    {resistor:xr_offset capacitor:xc_vswitch capacitor:xc_ncas}
    {capacitor:xc_nsink capacitor:xc_ptail}
}
set nmos_side {
    {rows reference sink}
    {ties}
    {narrow inverters_n enable_n reference_n switches_n ncas_n}
}
set pmos_side {
    {ties}
    {rows psource fixed diodes}
    {ties}
    {narrow capacitor:xc_psource capacitor:xc_pcas inverters_p enable_p reference_p switches_p}
}

# Nets that join blocks run on Metal2 tracks over the band of the bus
# capacitor, from the bottom up. The band's capacitors strap their rails at
# the height of that rail's track, so the vss and vdd tracks are their straps.
set bus_capacitor xc_nsink
set bus_nets {
    vss ibias enable low_power lp lpb enb nbias gate4 cascode4 diode_gate
    switch_ref fixed_gate switch_gate ncas nsink vswitch ptail psource pcas vdd
}

set ports {vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink lp lpb}
set inner_nets {
    nbias switch_ref ptail_mid psource_mid pcas_mid nsink_mid ncas_mid ncas_low
    fixed_mid switch_mid gate4 cascode4 diode_gate fixed_gate switch_gate enb
}

# Spacing in um
set block_gap 1.5
set band_gap 1.0
set well_gap 2.0
set bus_margin 2.0
set drop_pitch 0.75
set drop_room 1.2
set metal3_space 0.45
set port_pitch 1.5
set supply_width 2.0

source [file join [file dirname [info script]] common.tcl]

# Blocks of a floorplan step as kind, name pairs
proc step_items {step} {
    set items {}
    foreach item [lrange $step 1 end] {
        if {[string first : $item] >= 0} {
            lappend items {*}[split $item :]
        } else {
            lappend items [lindex $step 0] $item
        }
    }
    return $items
}

# Tables into arrays, every device sized, wired and placed once
proc read_tables {} {
    global sizes terminals resistors rows narrow_rows lower_bands nmos_side pmos_side
    global device_type device_width device_length device_fingers device_nets
    global row_letters row_order capacitor resistor
    foreach {name type width length fingers} $sizes {
        set device_type($name) $type
        set device_width($name) $width
        set device_length($name) $length
        set device_fingers($name) $fingers
    }
    foreach {name drain gate source} $terminals {
        if {![info exists device_type($name)]} {
            error "$name has terminals but no size"
        }
        set device_nets($name) [list $drain $gate $source]
    }
    foreach {name letters order} $rows {
        set row_letters($name) $letters
        set row_order($name) $order
    }
    foreach {name width length sections first_end last_end} $resistors {
        set resistor($name) [list $width $length $sections $first_end $last_end]
    }

    set placed {}
    foreach {name letters order} $rows {
        foreach {letter device} $letters {
            lappend placed $device
        }
    }
    foreach {name devices} $narrow_rows {
        lappend placed {*}$devices
    }
    foreach step [concat [lmap band $lower_bands {linsert $band 0 band}] $nmos_side $pmos_side] {
        foreach {kind name} [step_items $step] {
            if {$kind eq "capacitor"} {
                set capacitor($name) 1
            }
            if {$kind eq "capacitor" || $kind eq "resistor"} {
                lappend placed $name
            }
        }
    }
    foreach name [concat [array names device_type] [array names resistor]] {
        if {[llength [lsearch -all -exact $placed $name]] != 1} {
            error "$name is not placed exactly once"
        }
    }
    foreach name [array names device_type] {
        if {![info exists device_nets($name)]} {
            error "$name has a size but no terminals"
        }
    }
}

# Finger cells for every device that is not a capacitor
proc make_units {} {
    global device_type device_width device_length device_fingers device_unit capacitor
    foreach name [array names device_type] {
        if {[info exists capacitor($name)]} {
            continue
        }
        set finger_width [expr {double($device_width($name)) / $device_fingers($name)}]
        if {abs($finger_width / 0.005 - round($finger_width / 0.005)) > 1e-6} {
            error "$name: finger width $finger_width um is off the 0.005 um grid"
        }
        set device_unit($name) [make_unit $device_type($name) [format %g $finger_width] $device_length($name)]
    }
}

# Capacitor from the generator, in its own ring, origin at its centre. A
# capacitor's fingers may round to the grid, as long as its width stays
# within 0.1 %.
proc make_capacitor {name} {
    global device_type device_width device_length device_fingers
    set fingers $device_fingers($name)
    set finger_width [snap [expr {double($device_width($name)) / $fingers}]]
    if {abs($finger_width * $fingers / $device_width($name) - 1) > 0.001} {
        error "$name: $fingers fingers of $finger_width um miss its width"
    }
    set made [magic::gencell_makecell sg13g2::sg13_hv_$device_type($name) \
        w $finger_width l $device_length($name) nf $fingers \
        guard 1 conn_gates 1 topc 1 botc 1 viagate 100 viasrc 0 viadrn 0 doports 0]
    set cell bias_cap_[string range $name 3 end]
    cellname rename $made $cell
    load $cell
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear

    # The generator spaces gates by their length plus one contact strip
    return [dict create cell $cell width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        left $x0 bottom $y0 finger_width $finger_width pitch [expr {$device_length($name) + 0.38}]]
}

# One straight resistor section, origin at its centre
proc make_section {width length} {
    set made [magic::gencell_makecell sg13g2::rppd w $width l [format %g $length] nx 1 \
        bar 0 guard 0 vias 0 doports 0]
    cellname rename $made bias_res_section
    load bias_res_section
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [dict create cell bias_res_section width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
}

# Fingers of a row in its stated order, each device's drain alternating sides
proc row_plan {row} {
    global row_letters row_order device_unit device_nets device_fingers device_type
    set letters $row_letters($row)
    set rail [expr {$device_type([lindex $letters 1]) eq "nmos" ? "vss" : "vdd"}]
    set fingers {}
    array set count {}
    foreach word $row_order($row) {
        set group_unit ""
        foreach letter [split $word ""] {
            if {$letter ne "d"} {
                set group_unit $device_unit([dict get $letters $letter])
                break
            }
        }
        set first 1
        foreach letter [split $word ""] {
            if {$letter eq "d"} {
                lappend fingers [list dummy $group_unit $rail $rail $rail left $first]
            } else {
                set device [dict get $letters $letter]
                if {![info exists count($device)]} {
                    set count($device) 0
                }
                incr count($device)
                set side [expr {$count($device) % 2 == 1 ? "left" : "right"}]
                lappend fingers [list $device $device_unit($device) {*}$device_nets($device) $side $first]
            }
            set first 0
        }
    }
    foreach {letter device} $letters {
        if {![info exists count($device)] || $count($device) != $device_fingers($device)} {
            error "row $row draws $device in the wrong number of fingers"
        }
    }
    lassign [finger_places $fingers] places width
    return [dict create fingers $fingers places $places width $width]
}

# Narrow devices side by side, one finger each
proc narrow_plan {segment} {
    global narrow_rows device_unit device_nets
    set fingers {}
    set first 1
    foreach device [dict get $narrow_rows $segment] {
        lappend fingers [list $device $device_unit($device) {*}$device_nets($device) left $first]
        set first 0
    }
    lassign [finger_places $fingers] places width
    return [dict create fingers $fingers places $places width $width]
}

proc plan_nets {plan} {
    set nets {}
    foreach finger [dict get $plan fingers] {
        lassign $finger device geometry drain gate source
        add_unique nets $drain
        add_unique nets $gate
        add_unique nets $source
    }
    return $nets
}

# Tracks that draw_row left in the global dict, as the block's lines
proc collect_tracks {} {
    global tracks
    set lines {}
    dict for {key points} $tracks {
        lassign $key net y
        set points [lsort -real $points]
        lappend lines [list $net $y [expr {[lindex $points 0] - 0.25}] [expr {[lindex $points end] + 0.25}] m2]
    }
    return $lines
}

# Narrow fingers are too short for tracks over them, so their sources and
# drains go down to tracks below and their gates up to tracks above. Returns
# the row's top.
proc draw_narrow_row {name fingers places x_offset y_bottom} {
    global track_pitch tracks
    set poly_low 1e9
    set gate_high -1e9
    set diffusion_nets {}
    set gate_nets {}
    foreach finger $fingers {
        lassign $finger device geometry drain gate source
        set poly_low [expr {min($poly_low, [dict get $geometry poly_low])}]
        set gate_high [expr {max($gate_high, [dict get $geometry gate_contact_high])}]
        add_unique diffusion_nets $drain
        add_unique diffusion_nets $source
        add_unique gate_nets $gate
    }
    set track_y [dict create]
    set i 0
    foreach net $diffusion_nets {
        dict set track_y $net [snap [expr {$y_bottom + 0.15 + $i * $track_pitch}]]
        incr i
    }
    set centre [snap [expr {$y_bottom + 0.15 + ($i - 1) * $track_pitch + 0.5 - $poly_low}]]
    set i 0
    foreach net $gate_nets {
        dict set track_y gate:$net [snap [expr {$centre + $gate_high + 0.45 + $i * $track_pitch}]]
        incr i
    }

    set index 0
    foreach finger $fingers x $places {
        lassign $finger device geometry drain gate source
        set x [snap [expr {$x + $x_offset}]]
        lassign [dict get $geometry centre] cx cy
        getcell [dict get $geometry name] child [snap $cx] [snap $cy] parent $x $centre
        identify ${name}_$index
        incr index

        set offset [dict get $geometry stripe]
        set stripe_top [expr {$centre + [dict get $geometry contact_low] + 0.1}]
        foreach {net stripe_x} [list $drain [expr {$x - $offset}] $source [expr {$x + $offset}]] {
            set y [dict get $track_y $net]
            paint_rect m1 [expr {$stripe_x - 0.13}] [expr {$y - 0.15}] [expr {$stripe_x + 0.13}] $stripe_top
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

# Capacitor with its lower-left corner at x y. Its lines are the rail's strap
# and then the gate bars that the generator draws in Metal2.
proc draw_capacitor {name geometry x y strap_y} {
    global device_fingers device_nets
    set cx [snap [expr {$x - [dict get $geometry left]}]]
    set cy [snap [expr {$y - [dict get $geometry bottom]}]]
    getcell [dict get $geometry cell] child 0 0 parent $cx $cy
    identify $name
    lassign $device_nets($name) rail line
    set fingers $device_fingers($name)
    set pitch [dict get $geometry pitch]
    set first [expr {$cx - $fingers * $pitch / 2.0}]
    set last [expr {$cx + $fingers * $pitch / 2.0}]

    # Sources and drains to a Metal2 strap, the outer ones to the ring, whose
    # Metal1 runs 0.43 um to 0.59 um beyond the outer stripes
    for {set k 0} {$k <= $fingers} {incr k} {
        kit_via via1 [expr {$first + $k * $pitch}] $strap_y
    }
    paint_rect m1 [expr {$first - 0.59}] [expr {$strap_y - 0.3}] [expr {$first + 0.13}] [expr {$strap_y + 0.3}]
    paint_rect m1 [expr {$last - 0.13}] [expr {$strap_y - 0.3}] [expr {$last + 0.59}] [expr {$strap_y + 0.3}]

    set lines [list [list $rail $strap_y [expr {$first - 0.25}] [expr {$last + 0.25}] m2]]
    set bar [expr {[dict get $geometry finger_width] / 2.0 + 0.22}]
    foreach side {-1 1} {
        lappend lines [list $line [snap [expr {$cy + $side * $bar}]] \
            [expr {$first + 0.5}] [expr {$last - 0.5}] fixed]
    }
    return $lines
}

# Resistor sections side by side, joined in turn at the bottom and the top,
# so that with an even count both ends are at the top
proc draw_resistor {name section x y} {
    global resistor
    lassign $resistor($name) width length sections first_end last_end
    if {$sections % 2 != 0} {
        error "$name: an odd number of sections would end at the bottom"
    }
    set section_length [expr {double($length) / $sections}]

    # Sections at the generator's own spacing of 0.48 um
    set pitch [expr {$width + 0.48}]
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
    foreach net [list $first_end $last_end] i [list 0 [expr {$sections - 1}]] {
        set sx [snap [expr {$x0 + $i * $pitch}]]
        kit_via via1 $sx $head
        paint_rect m2 [expr {$sx - 0.2}] [expr {$head - 0.2}] [expr {$sx + 0.2}] [expr {$head + 0.2}]
        lappend lines [list $net $head $sx $sx fixed]
    }
    return [list [expr {($sections - 1) * $pitch + [dict get $section width]}] $lines]
}

proc add_block {name x0 x1 y0 y1 lines} {
    global blocks
    dict set blocks $name [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 lines $lines]
}

# First free place for a vertical Metal3 line between x_low and x_high
proc claim_x {x_low x_high y0 y1 half} {
    global claims metal3_space
    set x [expr {ceil($x_low / 0.005 - 1e-6) * 0.005}]
    while {$x <= $x_high + 1e-6} {
        set blocked ""
        foreach claim $claims {
            lassign $claim cx chalf cy0 cy1
            set reach [expr {$half + $chalf + $metal3_space}]
            if {$y0 < $cy1 + 0.5 && $cy0 < $y1 + 0.5 && abs($x - $cx) < $reach - 1e-6} {
                set blocked [expr {$cx + $reach}]
                break
            }
        }
        if {$blocked eq ""} {
            lappend claims [list $x $half $y0 $y1]
            return [snap $x]
        }
        set x [expr {max($x + 0.005, ceil($blocked / 0.005 - 1e-6) * 0.005)}]
    }
    error "no room on Metal3 between $x_low and $x_high for y $y0 to $y1"
}

# A net that leaves its block drops on Metal3 through its lines in the block
# to its bus track. A net that stays joins its lines in place.
proc route_block {name} {
    global blocks bus_y bus_points leaves
    set block [dict get $blocks $name]
    set lines [dict get $block lines]
    set nets {}
    foreach line $lines {
        add_unique nets [lindex $line 0]
    }
    foreach net $nets {
        set indices [lsearch -all -exact -index 0 $lines $net]
        set to_bus [info exists leaves($net)]
        if {!$to_bus && [llength $indices] < 2} {
            continue
        }
        set low [expr {[dict get $block x0] + 0.35}]
        set high [expr {[dict get $block x1] - 0.35}]
        set ys {}
        foreach index $indices {
            lassign [lindex $lines $index] line_net y x0 x1 kind
            if {$kind eq "fixed"} {
                set low $x0
                set high $x1
            }
            lappend ys $y
        }
        if {$to_bus} {
            if {![info exists bus_y($net)]} {
                error "$net leaves block $name but has no bus track"
            }
            lappend ys $bus_y($net)
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        set x [claim_x $low $high $y0 $y1 0.15]
        paint_rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        foreach index $indices {
            lassign [lindex $lines $index] line_net y x0 x1 kind
            if {$kind eq "m1"} {
                kit_via via1 $x $y horz
                paint_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            } elseif {$kind eq "m2"} {
                lset lines $index [list $line_net $y [expr {min($x0, $x - 0.25)}] [expr {max($x1, $x + 0.25)}] $kind]
            }
            kit_via via2 $x $y
        }
        if {$to_bus} {
            kit_via via2 $x $bus_y($net)
            lappend bus_points($net) $x
        }
    }
    dict set blocks $name lines $lines
}

# Nets a block wires, known before it is drawn
proc block_nets {kind name} {
    global row_plan narrow_plan device_nets resistor bus_capacitors
    switch $kind {
        rows {return [plan_nets $row_plan($name)]}
        narrow {return [plan_nets $narrow_plan($name)]}
        capacitor {
            lassign $device_nets($name) rail line
            if {[lsearch -exact $bus_capacitors $name] >= 0} {
                return [list $line]
            }
            return [list $rail $line]
        }
        resistor {return [lrange $resistor($name) 3 4]}
        ties {return [list $name]}
    }
}

proc item_width {kind name} {
    global row_plan cap_geometry segment_width
    switch $kind {
        rows {return [dict get $row_plan($name) width]}
        capacitor {return [dict get $cap_geometry($name) width]}
        narrow {return $segment_width($name)}
    }
}

proc build_bias {} {
    global rows narrow_rows lower_bands nmos_side pmos_side bus_capacitor bus_nets ports inner_nets
    global capacitor resistor device_nets row_plan narrow_plan cap_geometry segment_width
    global bus_capacitors bus_y bus_points leaves blocks claims tracks unit track_width tie_height
    global block_gap band_gap well_gap bus_margin drop_pitch drop_room port_pitch supply_width
    set blocks [dict create]
    set claims {}

    # Cells and plans
    read_tables
    make_units
    foreach name [array names capacitor] {
        set cap_geometry($name) [make_capacitor $name]
    }
    foreach name [array names resistor] {
        lassign $resistor($name) width length sections
        set section [make_section $width [expr {double($length) / $sections}]]
    }
    foreach {name letters order} $rows {
        set row_plan($name) [row_plan $name]
    }
    foreach {name devices} $narrow_rows {
        set narrow_plan($name) [narrow_plan $name]
    }

    # The band of the bus capacitor carries the bus
    set bus_capacitors {}
    set bus_band [lsearch -glob $lower_bands *capacitor:$bus_capacitor*]
    foreach {kind name} [step_items [linsert [lindex $lower_bands $bus_band] 0 band]] {
        lappend bus_capacitors $name
    }

    # Nets in more than one block, and the ports, leave their blocks
    set items {}
    foreach step [concat [lmap band $lower_bands {linsert $band 0 band}] $nmos_side $pmos_side] {
        lappend items {*}[step_items $step]
    }
    lappend items ties vss ties vdd
    foreach {kind name} $items {
        foreach net [block_nets $kind $name] {
            lappend net_blocks($net) $kind:$name
        }
    }
    foreach net $ports {
        set leaves($net) 1
    }
    foreach net [array names net_blocks] {
        if {[llength [lsort -unique $net_blocks($net)]] > 1} {
            set leaves($net) 1
        }
    }

    # Narrow rows wide enough for their drops, and each side's width
    foreach {name devices} $narrow_rows {
        set drops 0
        foreach net [plan_nets $narrow_plan($name)] {
            if {[info exists leaves($net)]} {
                incr drops
            }
        }
        set segment_width($name) [expr {max([dict get $narrow_plan($name) width], $drops * $drop_pitch + $drop_room)}]
    }
    foreach side {nmos_side pmos_side} {
        set side_width($side) 0.0
        foreach step [set $side] {
            set run [expr {-$block_gap}]
            foreach {kind name} [step_items $step] {
                set run [expr {$run + [item_width $kind $name] + $block_gap}]
            }
            set side_width($side) [expr {max($side_width($side), $run)}]
        }
    }

    load bias
    box values 0 0 0 0
    set tracks [dict create]

    # Resistor and capacitor bands, with the bus tracks over theirs
    set y 0.0
    set band_index 0
    foreach band $lower_bands {
        set height 0.0
        foreach {kind name} [step_items [linsert $band 0 band]] {
            set geometry [expr {$kind eq "capacitor" ? $cap_geometry($name) : $section}]
            set height [expr {max($height, [dict get $geometry height])}]
        }
        set on_bus [expr {$band_index == $bus_band}]
        if {$on_bus} {
            set cursor [expr {$y + $bus_margin}]
            foreach net $bus_nets {
                set half [expr {$net eq "vdd" || $net eq "vss" ? 0.3 : 0.15}]
                set bus_y($net) [snap [expr {$cursor + $half}]]
                set cursor [expr {$bus_y($net) + $half + 0.3}]
            }
            foreach name $bus_capacitors {
                if {$cursor > $y + [dict get $cap_geometry($name) height] - $bus_margin} {
                    error "the bus does not fit over $name"
                }
            }
            puts "bias.tcl: bus of [llength $bus_nets] tracks from $bus_y([lindex $bus_nets 0]) to $bus_y([lindex $bus_nets end]) um"
        }
        set x 0.0
        foreach {kind name} [step_items [linsert $band 0 band]] {
            if {$kind eq "capacitor"} {
                set geometry $cap_geometry($name)
                set rail [lindex $device_nets($name) 0]
                set strap_y [expr {$on_bus ? $bus_y($rail) : [snap [expr {$y - [dict get $geometry bottom]}]]}]
                set lines [draw_capacitor $name $geometry $x $y $strap_y]
                if {$on_bus} {
                    lassign [lindex $lines 0] net strap_y x0 x1
                    lappend bus_points($rail) $x0 $x1
                    set lines [lrange $lines 1 end]
                }
                set width [dict get $geometry width]
                set item_top [expr {$y + [dict get $geometry height]}]
            } else {
                lassign [draw_resistor $name $section $x $y] width lines
                set item_top [expr {$y + [dict get $section height]}]
            }
            add_block $name $x [expr {$x + $width}] $y $item_top $lines
            set x [expr {$x + $width + $block_gap}]
        }
        set y [expr {$y + $height + $band_gap}]
        incr band_index
    }
    set band_top $y

    # NMOS side, then the n-well side to its right, each from the bottom up
    set well_left [expr {$side_width(nmos_side) + $well_gap}]
    set tie_count 0
    foreach side {nmos_side pmos_side} {
        set in_well [expr {$side eq "pmos_side"}]
        set x_start [expr {$in_well ? $well_left + 1.0 : 0.0}]
        set x_end [expr {$x_start + $side_width($side)}]
        set previous [expr {$in_well ? "well" : ""}]
        set y $band_top
        foreach step [set $side] {
            set kind [lindex $step 0]
            switch $previous,$kind {
                well,ties {set y [expr {$y + 0.8}]}
                rows,ties - narrow,ties {set y [expr {$y + 0.4}]}
                ties,rows - ties,narrow {set y [expr {$y + 1.0}]}
            }
            set top $y
            set x $x_start
            if {$kind eq "ties"} {
                set rail [expr {$in_well ? "vdd" : "vss"}]
                set centre [snap [expr {$y + $tie_height / 2.0}]]
                draw_ties $in_well $x_start $x_end $centre
                set top [expr {$y + $tie_height}]
                add_block ties_[incr tie_count] $x_start $x_end $y $top \
                    [list [list $rail $centre $x_start $x_end m1]]
            }
            foreach {item_kind name} [step_items $step] {
                set width [item_width $item_kind $name]
                switch $item_kind {
                    rows {
                        set plan $row_plan($name)
                        set tracks [dict create]
                        set item_top [draw_row $name [dict get $plan fingers] [dict get $plan places] $x $y]
                        set lines [collect_tracks]
                        puts "bias.tcl: row $name, [finger_order [dict get $plan fingers]]"
                    }
                    narrow {
                        set plan $narrow_plan($name)
                        set offset [expr {$x + ($width - [dict get $plan width]) / 2.0}]
                        set tracks [dict create]
                        set item_top [draw_narrow_row $name [dict get $plan fingers] [dict get $plan places] $offset $y]
                        set lines [collect_tracks]
                    }
                    capacitor {
                        set geometry $cap_geometry($name)
                        set strap_y [snap [expr {$y - [dict get $geometry bottom]}]]
                        set lines [draw_capacitor $name $geometry $x $y $strap_y]
                        set item_top [expr {$y + [dict get $geometry height]}]
                    }
                }
                add_block $name $x [expr {$x + $width}] $y $item_top $lines
                set x [expr {$x + $width + $block_gap}]
                set top [expr {max($top, $item_top)}]
            }
            if {!$in_well && $kind eq "narrow"} {
                set ports_left $x
            }
            set y $top
            set previous $kind
        }
        set side_top($side) $y
        set side_end($side) $x_end
    }
    set well_top [expr {$side_top(pmos_side) + 0.6}]
    paint_rect nwell $well_left $band_top [expr {$side_end(pmos_side) + 1.0}] $well_top
    set top [snap [expr {max($side_top(nmos_side), $well_top) + 1.0}]]

    # Port stubs from their bus tracks to the top edge, above the NMOS side
    set x $ports_left
    set previous_half 0.0
    foreach net $ports {
        set half [expr {$net eq "vdd" || $net eq "vss" ? $supply_width / 2.0 : 0.15}]
        if {$previous_half == 0.0} {
            set x [expr {$x + $half}]
        } else {
            set x [expr {$x + max($port_pitch, $previous_half + $half + 0.6)}]
        }
        set port_x($net) [claim_x $x $x [expr {$bus_y($net) - 0.3}] $top $half]
        paint_rect m3 [expr {$port_x($net) - $half}] [expr {$bus_y($net) - 0.3}] [expr {$port_x($net) + $half}] $top
        kit_via via2 $port_x($net) $bus_y($net)
        lappend bus_points($net) $port_x($net)
        set previous_half $half
    }

    # Drops to the bus, the resistor's fixed ends first, then the topmost blocks
    set order [array names resistor]
    foreach step [list [lindex $nmos_side end] [lindex $pmos_side end]] {
        foreach {kind name} [step_items $step] {
            lappend order $name
        }
    }
    foreach name [dict keys $blocks] {
        add_unique order $name
    }
    foreach name $order {
        route_block $name
    }

    # Metal2 tracks of the blocks at their final length, then the bus
    dict for {name block} $blocks {
        foreach line [dict get $block lines] {
            lassign $line net y x0 x1 kind
            if {$kind eq "m2"} {
                paint_rect m2 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
            }
        }
    }
    foreach net $bus_nets {
        if {![info exists bus_points($net)] || [llength $bus_points($net)] < 2} {
            error "bus track $net joins nothing"
        }
        set xs [lsort -real $bus_points($net)]
        set half [expr {$net eq "vdd" || $net eq "vss" ? 0.3 : 0.15}]
        paint_rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$bus_y($net) - $half}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$bus_y($net) + $half}]
    }

    # Ports at the top of their stubs, inner nets named on their tracks
    set number 1
    foreach net $ports {
        place_label $net m3 $port_x($net) [expr {$top - 0.3}] $number
        puts "bias.tcl: port $net at x $port_x($net) um"
        incr number
    }
    foreach net $inner_nets {
        set where ""
        dict for {name block} $blocks {
            foreach line [dict get $block lines] {
                lassign $line line_net y x0 x1 kind
                if {$line_net eq $net && $kind eq "m2" && $where eq ""} {
                    set where [list [expr {$x0 + 0.3}] $y]
                }
            }
        }
        if {$where eq ""} {
            error "inner net $net has no track to label"
        }
        place_label $net m2 {*}$where
    }
    puts "bias.tcl: [llength $claims] lines on Metal3, top at $top um"

    set cells bias
    foreach key [array names unit] {
        lappend cells [dict get $unit($key) name]
    }
    foreach name [array names capacitor] {
        lappend cells [dict get $cap_geometry($name) cell]
    }
    lappend cells [dict get $section cell]
    return $cells
}

if {[catch {build_bias} cells]} {
    puts stderr "bias.tcl: $cells"
    exit 1
}
write_block bias $cells
quit -noprompt
