# ----------------------------------------------------------------------------
# draw.tcl   Placement and wiring procedures for the core layout
# ----------------------------------------------------------------------------

# Every coordinate is in Magic's internal unit of 5 nm. Devices come from the
# kit's generators; their terminals are read back from the cell that the
# generator wrote, so no generator geometry is assumed here.

snap internal

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# ---------------------------------------------------------------- vias

proc via_box {x y size} {
    set half [expr {$size / 2}]
    box values [expr {$x - $half}] [expr {$y - $half}] \
               [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 up to metal3 at one point
proc via13 {x y} {
    via_box $x $y [um 0.26]
    sky130::via1_draw
    via_box $x $y [um 0.28]
    sky130::via2_draw
}

proc via34 {x y} {
    via_box $x $y [um 0.32]
    sky130::via3_draw
}

# A label on a 0.2 um square of the given layer, centred on x y
proc label_at {name x y layer} {
    box values [expr {$x - [um 0.1]}] [expr {$y - [um 0.1]}] [expr {$x + [um 0.1]}] [expr {$y + [um 0.1]}]
    label $name c $layer
}

# Local interconnect to metal1 over a tap or a ring
proc mcon {x y} {
    via_box $x $y [um 0.17]
    sky130::mcon_draw
}

# ---------------------------------------------------------------- generated cells

# Reads the rectangles of a written cell, grouped by layer
proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return $rects
}

# Places a generated device with its lower-left corner at x y and returns
# its bounding box and terminals in the parent's coordinates, with y
# counted from the device's own base:
#   strips  source and drain contacts, left to right {x ylo yhi}
#   gates   gate contact pads above the channel {x0 y0 x1 y1}
#   heads   resistor contact heads {x y} (top and bottom of each unit)
#   top     MIM top plate {x0 y0 x1 y1}, bottom its plate's via strip
#   ring    lowest side of a resistor array's guard ring {x0 y0 x1 y1}
proc place {inst generator x y args} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $inst {*}$args
    set def [instance list celldef $inst]
    writeall force $def
    set rects [read_rects $def.mag]

    set lx 1e9
    set ly 1e9
    set hx -1e9
    set hy -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint" || $layer eq "properties"} continue
        foreach r $list {
            lassign $r x0 y0 x1 y1
            set lx [expr {min($lx, $x0)}]
            set ly [expr {min($ly, $y0)}]
            set hx [expr {max($hx, $x1)}]
            set hy [expr {max($hy, $y1)}]
        }
    }
    select cell $inst
    lassign [box values] bx by
    set dx [expr {$bx - $lx}]
    set dy [expr {$by - $ly - $y}]
    set by [expr {$by - $y}]

    set strips {}
    foreach layer {mvndiffc mvpdiffc ndiffc pdiffc} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lassign $r x0 y0 x1 y1
            lappend strips [list [expr {($x0 + $x1) / 2 + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
        }
    }
    set gates {}
    if {[dict exists $rects polycont]} {
        foreach r [dict get $rects polycont] {
            lassign $r x0 y0 x1 y1
            if {$y0 > 0} {
                lappend gates [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
    }
    set heads {}
    if {[dict exists $rects xpolycontact]} {
        foreach r [dict get $rects xpolycontact] {
            lassign $r x0 y0 x1 y1
            lappend heads [list [expr {($x0 + $x1) / 2 + $dx}] [expr {($y0 + $y1) / 2 + $dy}]]
        }
    }
    set ring {}
    if {[dict exists $rects psubdiffcont]} {
        foreach r [dict get $rects psubdiffcont] {
            lassign $r x0 y0 x1 y1
            if {$x1 - $x0 > $y1 - $y0 && ($ring eq {} || $y0 < [lindex $ring 1])} {
                set ring [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
    }
    set top {}
    set bottom {}
    if {[dict exists $rects mimcapcontact]} {
        lassign [lindex [dict get $rects mimcapcontact] 0] x0 y0 x1 y1
        set top [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        set vx0 1e9; set vy0 1e9; set vx1 -1e9; set vy1 -1e9
        foreach r [dict get $rects via3] {
            lassign $r x0 y0 x1 y1
            set vx0 [expr {min($vx0, $x0)}]; set vy0 [expr {min($vy0, $y0)}]
            set vx1 [expr {max($vx1, $x1)}]; set vy1 [expr {max($vy1, $y1)}]
        }
        set bottom [list [expr {$vx0 + $dx}] [expr {$vy0 + $dy}] [expr {$vx1 + $dx}] [expr {$vy1 + $dy}]]
    }
    return [dict create bbox [list $bx $by [expr {$hx + $dx}] [expr {$hy + $dy}]] \
                strips [lsort -integer -index 0 $strips] \
                gates [lsort -integer -index 0 $gates] \
                heads [lsort -integer -index 0 [lsort -integer -index 1 $heads]] \
                top $top bottom $bottom ring $ring]
}

# ---------------------------------------------------------------- taps

# A horizontal tap strip from x0 to x1 centred on y, with metal1 over it.
# kind p ties the substrate, kind n the n-well.
proc tap_strip {kind x0 x1 y} {
    set half [expr {[um 0.17] / 2}]
    box values $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    if {$kind eq "p"} {
        sky130::mvsubconn_draw
    } else {
        suspendall
        paint mvnsc
        pushbox
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint mvnsd
        popbox
        resumeall
    }
    box values $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    paint mcon
    box values [expr {$x0 - [um 0.06]}] [expr {$y - $half - [um 0.03]}] \
               [expr {$x1 + [um 0.06]}] [expr {$y + $half + [um 0.03]}]
    paint metal1
}

# ---------------------------------------------------------------- wiring

set track_pitch [um 0.8]
set wire_width  [um 0.4]

proc width_of {net} {
    global power_nets wire_width
    if {[dict exists $power_nets $net]} {
        return [dict get $power_nets $net]
    }
    return $wire_width
}

# Packs the track intervals of one channel into levels, left edge first.
# Each interval is {net x0 x1}; returns {net level} pairs and the level count.
# A net in isolated keeps radius levels either side of it empty along its
# span, and never takes a level nearer the supply tracks than that.
proc pack {intervals {isolated {}} {radius 1}} {
    set levels {}
    set placed {}
    foreach item [lsort -integer -index 1 $intervals] {
        lassign $item net x0 x1
        set alone [expr {[lsearch $isolated $net] >= 0}]
        set level [expr {$alone ? $radius : 0}]
        while 1 {
            set around {}
            for {set k [expr {$alone ? -$radius : 0}]} {$k <= ($alone ? $radius : 0)} {incr k} {
                lappend around [expr {$level + $k}]
            }
            set free 1
            foreach used $around {
                if {$used < [llength $levels] && [lindex $levels $used] + [um 1.2] > $x0} {
                    set free 0
                }
            }
            if {$free} break
            incr level
        }
        while {[llength $levels] <= [lindex $around end]} {
            lappend levels -1000000000
        }
        foreach used $around {
            lset levels $used [expr {max([lindex $levels $used], $x1)}]
        }
        lappend placed [list $net $level]
    }
    return [list $placed [llength $levels]]
}

# Metal3 down to metal2 at one point
proc via23 {x y} {
    via_box $x $y [um 0.28]
    sky130::via2_draw
}

# A stub or spine on metal3 meets a track on its own layer
proc via_to {layer x y} {
    if {$layer eq "metal2"} {
        via23 $x $y
    } else {
        via34 $x $y
    }
}
