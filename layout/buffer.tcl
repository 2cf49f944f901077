# Macro layout

crashbackups stop
drc off
units microns

source [file join [file dirname [info script]] common.tcl]

# Leaves and their ports, in the order of each subcircuit. The bias block
# sits at the bottom with its ports up; the core and the output stage sit
# above the channel upside down, so that their ports face it too.
#   cell          instance  row     x     ports
set leaves {
    bias          xbias     bottom  0     {vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink}
    core          xcore     top     0     {vdd vss inp inn ncas ptail psource pcas vswitch stage1 mirror_out}
    output_stage  xout      top     77    {vdd vss nsink stage1 mirror_out out enable}
}

# Channel tracks in Metal4 from the bottom up: the width in um, then each
# net that runs on it with the macro edge that its pin is taken to. Nets that
# share a track lie apart along it. The bias lines run as one bundle between
# two vss shields, stage1 and the Miller return above the upper shield, and
# out on the top track over a vss shield of its own, to the right edge.
#   width  nets and pins
set channel {
    0.6    {vdd left}
    0.3    {ibias left}
    0.3    {low_power left}
    0.3    {enable left}
    0.6    {vss left}
    0.3    {ncas -}
    0.3    {ptail -}
    0.3    {psource -}
    0.3    {pcas -}
    0.3    {vswitch -}
    0.3    {nsink -}
    0.6    {vss -}
    0.3    {inn left  stage1 -}
    0.3    {mirror_out -}
    0.6    {vss -}
    0.3    {inp left  out right}
}

# Pitches and clearances in um
set track_space 0.3
set channel_margin 0.5
set stub_width 0.3
set power_stub_width 0.6
set stub_space 0.3

# Read a leaf's box and the x of each port label, which must lie at its top edge
proc read_leaf {cell ports} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set found [dict create]
    foreach port $ports {
        if {[catch {findlabel $port}]} {
            error "$cell has no label $port"
        }
        lassign [box values] lx0 ly0 lx1 ly1
        if {$ly1 < $y1 - 0.6} {
            error "$cell: port $port is labelled at y = $ly1, not at the top edge $y1"
        }
        dict set found $port [expr {($lx0 + $lx1) / 2.0 - $x0}]
    }
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $found]
}

proc build_buffer {} {
    global leaves channel track_space channel_margin stub_width power_stub_width stub_space

    # Leaves and the rows' heights
    set bottom_height 0.0
    set top_height 0.0
    set width 0.0
    foreach {cell instance row x ports} $leaves {
        set leaf($cell) [read_leaf $cell $ports]
        lassign $leaf($cell) leaf_width leaf_height
        set ${row}_height [expr {max([set ${row}_height], $leaf_height)}]
        set width [expr {max($width, $x + $leaf_width)}]
        puts "buffer.tcl: $cell is [format %.2f $leaf_width] um by [format %.2f $leaf_height] um, $row row at x = $x"
    }
    set width [snap $width]

    # Tracks from the bottom up
    set y [expr {$bottom_height + $channel_margin}]
    set tracks {}
    foreach {track_width nets} $channel {
        set y [expr {$y + $track_width / 2.0}]
        foreach {net pin} $nets {
            lappend tracks [list $net [snap $y] $track_width $pin]
        }
        set y [expr {$y + $track_width / 2.0 + $track_space}]
    }
    set channel_top [snap [expr {$y - $track_space + $channel_margin}]]
    set track_count [expr {[llength $channel] / 2}]
    set height [snap [expr {$channel_top + $top_height}]]

    # Place the leaves; an upside-down leaf's ports end at its bottom edge
    load buffer
    box values 0 0 0 0
    set stubs {}
    foreach {cell instance row x ports} $leaves {
        lassign $leaf($cell) leaf_width leaf_height x0 y0 found
        getcell $cell
        identify $instance
        select cell $instance
        if {$row eq "top"} {
            upsidedown
            move to [snap $x] $channel_top
            set edge $channel_top
            set direction -1
        } else {
            move to [snap $x] 0
            set edge [snap $leaf_height]
            set direction 1
        }
        select clear
        dict for {port port_x} $found {
            lappend stubs [list $port $cell [snap [expr {$x + $port_x}]] $edge $direction]
        }
    }

    # Stubs in Metal3 from each port across every track of its net
    set drawn {}
    foreach stub $stubs {
        lassign $stub net cell stub_x edge direction
        set ys {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {
                lappend ys [lindex $track 1]
            }
        }
        if {$ys eq ""} {
            error "$cell port $net has no track"
        }
        set ys [lsort -real $ys]
        set half [expr {($net eq "vdd" || $net eq "vss" ? $power_stub_width : $stub_width) / 2.0}]
        if {$direction > 0} {
            set low [expr {$edge - 0.3}]
            set high [expr {[lindex $ys end] + 0.3}]
        } else {
            set low [expr {[lindex $ys 0] - 0.3}]
            set high [expr {$edge + 0.3}]
        }

        # Stubs of other nets from the two rows must not meet
        foreach other $drawn {
            lassign $other other_net other_x0 other_y0 other_x1 other_y1
            if {$other_net ne $net
                && $stub_x - $half - $stub_space < $other_x1 && $stub_x + $half + $stub_space > $other_x0
                && $low - $stub_space < $other_y1 && $high + $stub_space > $other_y0} {
                error "stub of $net at x = $stub_x meets the stub of $other_net"
            }
        }
        lappend drawn [list $net [expr {$stub_x - $half}] $low [expr {$stub_x + $half}] $high]
        paint_rect m3 [expr {$stub_x - $half}] $low [expr {$stub_x + $half}] $high
        foreach track_y $ys {
            kit_via via3 $stub_x $track_y
        }
    }

    # Tracks across their stubs, pins at the macro edge
    set number 0
    set pin_order {vdd vss ibias enable low_power inp inn out}
    set segments {}
    foreach track $tracks {
        lassign $track net track_y track_width pin
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} {
                lappend xs [lindex $stub 2]
            }
        }
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.5}]
        set right [expr {[lindex $xs end] + 0.5}]
        if {$pin eq "left"} {
            set left 0
        } elseif {$pin eq "right"} {
            set right $width
        } elseif {[llength $xs] < 2} {
            error "track $net joins one stub and no pin"
        }
        foreach segment $segments {
            lassign $segment other other_y other_left other_right
            if {$other_y == $track_y && $left < $other_right + 1.0 && $right > $other_left - 1.0} {
                error "$net and $other share a track and overlap along it"
            }
        }
        lappend segments [list $net $track_y $left $right]
        set half [expr {$track_width / 2.0}]
        paint_rect m4 $left [expr {$track_y - $half}] $right [expr {$track_y + $half}]
        if {$pin eq "-"} {
            place_label $net m4 [expr {[lindex $xs 0] + 0.2}] $track_y
        } else {
            set label_x [expr {$pin eq "left" ? 0.1 : $width - 0.1}]
            place_label $net m4 $label_x $track_y [expr {[lsearch -exact $pin_order $net] + 1}]
            incr number
        }
    }
    if {$number != [llength $pin_order]} {
        error "$number pins at the edge, [llength $pin_order] wanted"
    }

    puts "buffer.tcl: macro is $width um by $height um, channel [snap [expr {$channel_top - $bottom_height}]] um with $track_count tracks"
    return buffer
}

run_block buffer build_buffer
lef write buffer -hide
quit -noprompt
