# ----------------------------------------------------------------------------
# recalsense_core.tcl   Layout of the amplifier core and difference network
# ----------------------------------------------------------------------------

# Run from build/layout by `make layout`. Devices are placed in rows from the
# tables below. Every source and drain contact drops on metal3 to a metal4
# track in the channel under its row, and every gate rises to a track in the
# channel over it. Nets that reach more than one channel are joined by a
# metal3 spine on the right-hand side.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

load recalsense_core
cellname delete (UNNAMED)

# Supply tracks are 3 um of metal4 and their spines 6 um of metal3, so that
# the whole supply current drops about 2 mV along a spine.
set power_nets  [dict create VSS [um 3.0] VDD [um 3.0]]
set power_spine [um 6.0]

# Spines nearest the rows first: the tail loop's nodes, whose capacitance
# disturbs the loop on a common-mode step
set first_spines {gbr rga rx ng nt ts vc}

# gbr, the foot of the tail loop's R, moves VOUT by about 0.5 mV per fF on a
# common-mode step, most of all from the inputs and the supply. Its tracks
# and spine keep an empty neighbour on each side.
set isolated {gbr}

# ---------------------------------------------------------------- devices

set nvt  sky130_fd_pr__nfet_05v0_nvt
set nhv  sky130_fd_pr__nfet_g5v0d10v5
set phv  sky130_fd_pr__pfet_g5v0d10v5
set mim  sky130_fd_pr__cap_mim_m3_1
set rhi  sky130_fd_pr__res_high_po_1p41

# One w = 100 um native finger of the schematic is drawn as four 25 um
# fingers, so that no point of the pair is more than 13 um from a tap.
set pair {w 25 l 1 nf 4}
set dummy_n {w 25 l 1 nf 1}

# Each row: kind, alignment, then {instance generator parameters {drain gate
# source}}. A row aligned on {axis FIRST LAST} is placed so that the span from
# FIRST to LAST is centred on the core's vertical axis, so the pairs in it are
# mirrored about that axis. A row aligned right ends at the core's right-hand
# side, next to the spines, which keeps the tail loop's wiring short. A dummy
# has every terminal on VSS, which LVS drops.
set rows {}

# Native pair, common centroid over two rows: A B B A A B B A above
# B A A B B A A B. The tail-reference natives and the constant-gm replicas
# sit at the ends, inside the dummies, in the pair's orientation.
lappend rows [list n {axis XM1A XM1D} [list \
    [list DA1  $nvt $dummy_n {VSS VSS VSS}] \
    [list XMXA $nvt $pair {gt INP td}] \
    [list XM1A $nvt $pair {FOLDP INP tail}] \
    [list XM2A $nvt $pair {FOLDN INN tail}] \
    [list XM2B $nvt $pair {FOLDN INN tail}] \
    [list XM1B $nvt $pair {FOLDP INP tail}] \
    [list XM1C $nvt $pair {FOLDP INP tail}] \
    [list XM2C $nvt $pair {FOLDN INN tail}] \
    [list XM2D $nvt $pair {FOLDN INN tail}] \
    [list XM1D $nvt $pair {FOLDP INP tail}] \
    [list XMXB $nvt $pair {gt INN td}] \
    [list DA2  $nvt $dummy_n {VSS VSS VSS}] ]]

lappend rows [list n {axis XM2E XM2H} [list \
    [list DB1  $nvt $dummy_n {VSS VSS VSS}] \
    [list XMA  $nvt $pair {rx rga ts}] \
    [list XM2E $nvt $pair {FOLDN INN tail}] \
    [list XM1E $nvt $pair {FOLDP INP tail}] \
    [list XM1F $nvt $pair {FOLDP INP tail}] \
    [list XM2F $nvt $pair {FOLDN INN tail}] \
    [list XM2G $nvt $pair {FOLDN INN tail}] \
    [list XM1G $nvt $pair {FOLDP INP tail}] \
    [list XM1H $nvt $pair {FOLDP INP tail}] \
    [list XM2H $nvt $pair {FOLDN INN tail}] \
    [list XMB1 $nvt $pair {dmb gbr ts}] \
    [list DB2  $nvt $dummy_n {VSS VSS VSS}] ]]

# Tail-loop natives and sinks, beside the spines. gbr, ng and the other loop
# nodes slow the loop's answer to a common-mode step with every femtofarad.. gbr's capacitance steals R
# current while the common mode slews, so MNB sits next to MB1's column.
lappend rows [list n right [list \
    [list DC1  $nvt $dummy_n {VSS VSS VSS}] \
    [list XMK1 $nvt $pair {pg rx dmb}] \
    [list XMW  $nvt {w 20 l 1 nf 1} {tail vc ts}] \
    [list XMDR $nvt {w 5 l 1 nf 1} {sd vc ts}] \
    [list DC2  $nvt $dummy_n {VSS VSS VSS}] \
    [list XMSS $nhv {w 10 l 1 nf 1} {lsu ng lsm}] \
    [list XMSX $nhv {w 1 l 1 nf 1} {lsm lok VSS}] \
    [list XMDN $nhv {w 1 l 20 nf 1} {lok NB VSS}] \
    [list XPLK $nhv {w 1 l 0.5 nf 1} {lok ENB VSS}] \
    [list XMSL $nhv {w 1 l 2 nf 1} {pg lsu VSS}] \
    [list XMSN $nhv {w 2 l 1 nf 1} {VDD lsu nt}] \
    [list XPLS $nhv {w 1 l 0.5 nf 1} {lsu ENB VSS}] \
    [list XPNG $nhv {w 1 l 0.5 nf 1} {ng ENB VSS}] \
    [list XMNC $nhv {w 20 l 20 nf 2} {vc ng VSS}] \
    [list XMNR $nhv {w 20 l 20 nf 2} {ng ng VSS}] \
    [list XMNB $nhv {w 20 l 20 nf 2} {gbr ng VSS}] ]]

# Loop mirror and start-up over the loop's sinks, so that pg, ng, rx and vc,
# whose capacitance slows the loop on a common-mode step, stay short
lappend rows [list p right [list \
    [list XMSP $phv {w 1 l 0.5 nf 1} {lsp ENB VDD}] \
    [list XMSQ $phv {w 0.42 l 20 nf 1} {lsq NB lsp}] \
    [list XMSR $phv {w 0.42 l 20 nf 1} {lsu NB lsq}] \
    [list XPPG $phv {w 1 l 0.5 nf 1} {pg ENT VDD}] \
    [list XMDU $phv {w 1 l 16 nf 1} {sd PB VDD}] \
    [list XMDP $phv {w 1 l 1 nf 1} {lok sd VDD}] \
    [list XPSD $phv {w 1 l 0.5 nf 1} {sd ENT VDD}] \
    [list XMRI $phv {w 16 l 8 nf 4} {gt pg VDD}] \
    [list XMLA $phv {w 16 l 8 nf 17} {rx pg VDD}] \
    [list XMLD $phv {w 16 l 8 nf 1} {pg pg VDD}] \
    [list XMLC $phv {w 16 l 8 nf 1} {vc vc VDD}] \
    [list XMLT $phv {w 16 l 8 nf 1} {nt pg VDD}] \
    [list XMLN $phv {w 16 l 8 nf 1} {ng pg VDD}] ]]

# Tail halves either side of their reference
lappend rows [list n {axis XMTA XMTB} [list \
    [list XMTA $nhv {w 25 l 4 nf 14} {tail gt VSS}] \
    [list XMR  $nhv {w 21.875 l 4 nf 4} {td gt VSS}] \
    [list XMTB $nhv {w 25 l 4 nf 14} {tail gt VSS}] ]]

# Loop sink in two halves either side of its reference
lappend rows [list n {axis XMNTA XMNTB} [list \
    [list XMNTA $nhv {w 24 l 10 nf 15} {ts nt VSS}] \
    [list XMNS  $nhv {w 20 l 10 nf 2} {nt nt VSS}] \
    [list XMNTB $nhv {w 24 l 10 nf 15} {ts nt VSS}] \
    [list XPNT  $nhv {w 1 l 0.5 nf 1} {nt ENB VSS}] ]]

# Cascode mirror mirrored about the axis, stacks and switches either side
lappend rows [list n {axis XMN11 XMN12} [list \
    [list XMS1  $nhv {w 25 l 4 nf 4} {vbp NB VSS}] \
    [list XMD3  $nhv {w 2.5 l 0.5 nf 1} {nd1 nd1 VSS}] \
    [list XMD4  $nhv {w 2 l 1 nf 1} {vbn vbn nd1}] \
    [list XPVN  $nhv {w 1 l 0.5 nf 1} {vbn ENB VSS}] \
    [list XMN11 $nhv {w 20 l 4 nf 2} {ym xm VSS}] \
    [list XMN9  $nhv {w 20 l 1 nf 1} {xm NC ym}] \
    [list XMN10 $nhv {w 20 l 1 nf 1} {gb NC yo}] \
    [list XMN12 $nhv {w 20 l 4 nf 2} {yo xm VSS}] \
    [list XPX   $nhv {w 1 l 0.5 nf 1} {xm ENB VSS}] \
    [list XMFN  $nhv {w 7.5 l 1 nf 1} {ga vbn gb}] \
    [list XPB   $nhv {w 2 l 0.5 nf 1} {gb ENB VSS}] \
    [list XMN   $nhv {w 25 l 0.5 nf 2} {VOUT gb VSS}] \
    [list XLNS  $nhv {w 1 l 0.5 nf 1} {nsense gb VSS}] \
    [list XPGT  $nhv {w 1 l 0.5 nf 1} {gt ENB VSS}] \
    [list XLPD  $nhv {w 14 l 1 nf 1} {psense psense VSS}] \
    [list XLPM  $nhv {w 2 l 1 nf 1} {plimit psense VSS}] \
    [list XPLA  $nhv {w 1 l 0.5 nf 1} {psense ENB VSS}] \
    [list XLNR  $nhv {w 25 l 4 nf 4} {nlimit NB VSS}] \
    [list XLNK  $nhv {w 1 l 0.5 nf 1} {nlimit nlimit VSS}] \
    [list XLNC  $nhv {w 16 l 0.5 nf 1} {gb nlimit VSS}] \
    [list XPLD  $nhv {w 1 l 0.5 nf 1} {nlimit ENB VSS}] ]]

# Folding sources and cascodes, mirrored about the axis
lappend rows [list p {axis XMC1 XMC2} [list \
    [list XMC1 $phv {w 20 l 1 nf 3} {ga PC FOLDP}] \
    [list XMF1 $phv {w 22 l 4 nf 20} {FOLDP PB VDD}] \
    [list XMF2 $phv {w 22 l 4 nf 20} {FOLDN PB VDD}] \
    [list XMC2 $phv {w 20 l 1 nf 3} {xm PC FOLDN}] ]]

# Output device and stacks, then the current limit with each sense device
# beside its output device
lappend rows [list p right [list \
    [list XMP  $phv {w 25 l 0.5 nf 8} {VOUT ga VDD}] \
    [list XLPS $phv {w 5 l 0.5 nf 1} {psense ga VDD}] \
    [list XPA  $phv {w 2 l 0.5 nf 1} {ga ENT VDD}] \
    [list XMFP $phv {w 15 l 1 nf 1} {gb vbp ga}] \
    [list XMD1 $phv {w 10 l 0.5 nf 1} {pd1 pd1 VDD}] \
    [list XMD2 $phv {w 4 l 1 nf 1} {vbp vbp pd1}] \
    [list XPVP $phv {w 1 l 0.5 nf 1} {vbp ENT VDD}] \
    [list XMS2 $phv {w 20 l 4 nf 2} {vbn PB VDD}] \
    [list XLPR $phv {w 20 l 4 nf 2} {plimit PB VDD}] \
    [list XLPK $phv {w 1 l 0.5 nf 1} {plimit plimit VDD}] \
    [list XLPC $phv {w 16 l 0.5 nf 2} {ga plimit VDD}] \
    [list XPLB $phv {w 1 l 0.5 nf 1} {plimit ENT VDD}] \
    [list XLND $phv {w 8 l 1 nf 1} {nsense nsense VDD}] \
    [list XLNM $phv {w 2 l 1 nf 1} {nlimit nsense VDD}] \
    [list XPLC $phv {w 1 l 0.5 nf 1} {nsense ENT VDD}] ]]

# MIM capacitors, top plate first. The generator draws no side over 30 um,
# so the larger ones are four units each, the two Miller capacitors
# interleaved.
set miller {w 21.635 l 21.635}
set clamp  {w 19.35 l 19.35}
lappend rows [list c {axis XCC1A XCC1D} [list \
    [list XCC1A $mim $miller {ga VOUT}] \
    [list XCC2A $mim $miller {gb VOUT}] \
    [list XCC1B $mim $miller {ga VOUT}] \
    [list XCC2B $mim $miller {gb VOUT}] \
    [list XCC2C $mim $miller {gb VOUT}] \
    [list XCC1C $mim $miller {ga VOUT}] \
    [list XCC2D $mim $miller {gb VOUT}] \
    [list XCC1D $mim $miller {ga VOUT}] \
    [list XCVA  $mim $clamp {vc VSS}] \
    [list XCVB  $mim $clamp {vc VSS}] \
    [list XCVC  $mim $clamp {vc VSS}] \
    [list XCVD  $mim $clamp {vc VSS}] \
    [list XCL   $mim {w 15 l 15} {pg VDD}] ]]

# ---------------------------------------------------------------- resistor array

# One generator call draws every unit. R2a and R2b alternate in the outer
# sections, R1a and R1b in the centre, each pattern mirrored about the
# network's centre so that every resistor has the same centroid. The tail
# loop's six units follow, and a dummy ends each side.
set order {}
foreach half {left centre right} {
    switch $half {
        left   { for {set i 0} {$i < 10} {incr i} { lappend order 2a 2b } }
        centre { for {set i 0} {$i < 8} {incr i} { lappend order 1a 1b }
                 for {set i 0} {$i < 8} {incr i} { lappend order 1b 1a } }
        right  { for {set i 0} {$i < 10} {incr i} { lappend order 2b 2a } }
    }
}
set units [concat dummy $order {L L L L L L} dummy]

# Series strings: nodes from one end to the other. The network's strings
# start at the bottom, so every pin lands on the bottom side. The tail loop's
# string starts at the top, next to the natives whose gates it drives.
set chains [dict create \
    2a [list [list INN {*}[lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} {string cat r2a_$i}] FB]] \
    2b [list [list INP {*}[lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} {string cat r2b_$i}] VREF]] \
    1a [lmap s {0 1 2 3} {list VSP r1a_${s}_1 r1a_${s}_2 r1a_${s}_3 INP}] \
    1b [lmap s {0 1 2 3} {list VSN r1b_${s}_1 r1b_${s}_2 r1b_${s}_3 INN}] \
    L  [list {rx rl5 rga rl1 rl2 rl3 gbr}]]

# Unit ends in array order: {bottom top}
set used [dict create]
set ends {}
foreach kind $units {
    if {$kind eq "dummy"} {
        lappend ends {VSS VSS}
        continue
    }
    set count [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
    dict set used $kind [expr {$count + 1}]
    set strings [dict get $chains $kind]
    set length [expr {[llength [lindex $strings 0]] - 1}]
    set string [lindex $strings [expr {$count / $length}]]
    set k [expr {$count % $length}]
    if {($k + ($kind eq "L")) % 2 == 0} {
        lappend ends [list [lindex $string $k] [lindex $string [expr {$k + 1}]]]
    } else {
        lappend ends [list [lindex $string [expr {$k + 1}]] [lindex $string $k]]
    }
}

set rows [linsert $rows 0 [list r {axis XRES XRES} [list \
    [list XRES $rhi [list w 1.41 l 85.63 nx [llength $units] guard 1] $ends]]]]

# ---------------------------------------------------------------- placement

# Every row is first placed from x = 0 at a height of its own, 1 mm apart,
# and moved into place once the channels are sized. Geometry is kept with y
# counted from the row's base.
set gap     [um 2.0]
set geoms   [dict create]
set widths  {}
set heights {}
set r 0
foreach row $rows {
    lassign $row kind align devices
    set x 0
    set height 0
    foreach device $devices {
        lassign $device inst generator parameters nets
        if {$kind eq "n" || $kind eq "p"} {
            lappend parameters guard 0 topc 1 botc 0
        }
        set geom [place $inst $generator $x [expr {$r * [um 1000]}] {*}$parameters]
        lassign [dict get $geom bbox] bx0 by0 bx1 by1
        dict set geoms $inst $geom
        set x [expr {$bx1 + $gap}]
        set height [expr {max($height, $by1 - $by0)}]
    }
    lappend widths [expr {$x - $gap}]
    lappend heights $height
    incr r
}

# Axis rows first, then the right-aligned ones against the widest of them
set row_x {}
set axis_of {}
set r 0
foreach row $rows {
    lassign $row kind align devices
    if {[lindex $align 0] eq "axis"} {
        set left  [lindex [dict get $geoms [lindex $align 1] bbox] 0]
        set right [lindex [dict get $geoms [lindex $align 2] bbox] 2]
        lappend axis_of [expr {($left + $right) / 2}]
    } else {
        lappend axis_of {}
    }
    incr r
}
set axis 0
foreach centre $axis_of {
    if {$centre ne {}} {
        set axis [expr {max($axis, $centre)}]
    }
}
set right_side 0
set r 0
foreach centre $axis_of {
    if {$centre ne {}} {
        set right_side [expr {max($right_side, $axis - $centre + [lindex $widths $r])}]
    }
    incr r
}
set r 0
foreach centre $axis_of {
    set width [lindex $widths $r]
    if {$centre ne {}} {
        lappend row_x [expr {($axis - $centre) / 10 * 10}]
    } else {
        set right_side [expr {max($right_side, $width)}]
        lappend row_x [expr {($right_side - $width) / 10 * 10}]
    }
    incr r
}
set core_width $right_side

# ---------------------------------------------------------------- terminals

# Each terminal becomes {row side net x y}: a via from its metal1 up to metal3
# at x y, and a stub towards the channel on its side.
set terminals {}
set shapes    {}
set r 0
foreach row $rows {
    lassign $row kind align devices
    foreach device $devices {
        lassign $device inst generator parameters nets
        set geom [dict get $geoms $inst]
        switch $kind {
            n - p {
                lassign $nets drain gate source
                set i 0
                foreach strip [dict get $geom strips] {
                    lassign $strip x ylo yhi
                    set net [expr {$i % 2 == 0 ? $source : $drain}]
                    lappend terminals [list $r bottom $net $x [expr {$ylo + [um 0.15]}] metal1]
                    incr i
                }
                set gates [dict get $geom gates]
                lassign [lindex $gates 0] gx0 gy0 gx1 gy1
                lassign [lindex $gates end] ex0 ey0 ex1 ey1
                lappend shapes [list metal1 [expr {$gx0 - [um 0.06]}] [expr {$gy0 - [um 0.03]}] \
                                          [expr {$ex1 + [um 0.06]}] [expr {$gy1 + [um 0.03]}] $r]
                set tx [expr {($gx0 + $gx1) / 2}]
                lappend shapes [list metal1 [expr {$tx - [um 0.18]}] $gy0 \
                                          [expr {$tx + [um 0.18]}] [expr {$gy1 + [um 0.5]}] $r]
                lappend terminals [list $r top $gate $tx [expr {$gy1 + [um 0.3]}] metal1]
            }
            r {
                set heads [dict get $geom heads]
                set u 0
                foreach pair $nets {
                    lassign $pair low high
                    lassign [lindex $heads [expr {2 * $u}]] x y
                    lappend terminals [list $r bottom $low $x $y metal1]
                    lassign [lindex $heads [expr {2 * $u + 1}]] x y
                    lappend terminals [list $r top $high $x $y metal1]
                    incr u
                }
                # Ring taps in the gaps between heads
                lassign [dict get $geom ring] rx0 ry0 rx1 ry1
                set pitch [expr {[lindex $heads 2 0] - [lindex $heads 0 0]}]
                for {set u 4} {$u < [llength $nets] - 4} {incr u 8} {
                    set x [expr {[lindex $heads [expr {2 * $u}] 0] + $pitch / 2}]
                    set y [expr {($ry0 + $ry1) / 2}]
                    lappend shapes [list mcon $x $y $r]
                    lappend terminals [list $r bottom VSS $x $y metal1]
                }
            }
            c {
                lassign $nets plate base
                lassign [dict get $geom top] px0 py0 px1 py1
                lassign [dict get $geom bbox] bx0 by0 bx1 by1
                set tx [expr {($px0 + $px1) / 2}]
                # The tab's via keeps 1.34 um from the plate (capm.11)
                lappend shapes [list metal4 [expr {$tx - [um 0.3]}] [expr {$by0 - [um 1.8]}] \
                                          [expr {$tx + [um 0.3]}] [expr {$py0 + [um 1.0]}] $r]
                lappend terminals [list $r bottom $plate $tx [expr {$by0 - [um 1.6]}] metal4]
                set bx [expr {$px1 - [um 2.0]}]
                lappend terminals [list $r bottom $base $bx [expr {$by0 + [um 0.5]}] metal3]
            }
        }
    }
    incr r
}

# Tap rails of the transistor rows, under and over the devices, tied to their
# rail in the gaps between devices and at both ends
set rails {}
set r 0
foreach row $rows {
    lassign $row kind align devices
    if {$kind eq "n" || $kind eq "p"} {
        set net [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set height [lindex $heights $r]
        set x0 [expr {-[um 1.0]}]
        set x1 [expr {[lindex $widths $r] + [um 1.0]}]
        lappend rails [list $r $kind $x0 $x1 [expr {-[um 1.0]}] [expr {$height + [um 1.0]}]]
        set stops [list [expr {$x0 + [um 0.3]}] [expr {$x1 - [um 0.3]}]]
        set previous {}
        foreach device $devices {
            set bbox [dict get $geoms [lindex $device 0] bbox]
            if {$previous ne {}} {
                lappend stops [expr {([lindex $previous 2] + [lindex $bbox 0]) / 2}]
            }
            set previous $bbox
        }
        foreach x $stops {
            lappend terminals [list $r bottom $net $x [expr {-[um 1.0]}] metal1]
            lappend terminals [list $r top $net $x [expr {$height + [um 1.0]}] metal1]
        }
    }
    incr r
}

# ---------------------------------------------------------------- channels

# A channel is one side of one row. A net in more than one channel gets a
# spine, and its tracks there run out to it.
set channels [dict create]
foreach terminal $terminals {
    lassign $terminal r side net x y
    dict lappend channels "$r $side" [list $net [expr {$x + [lindex $row_x $r]}]]
}
set reach [dict create]
dict for {channel list} $channels {
    foreach item $list {
        dict set reach [lindex $item 0] $channel 1
    }
}
set spines {}
dict for {net channelset} $reach {
    if {[dict size $channelset] > 1} {
        lappend spines $net
    }
}
# Power spines outermost
set signal_spines [lsort [lmap net $spines {expr {[dict exists $power_nets $net] ? [continue] : $net}}]]
set ordered [lmap net $first_spines {expr {[lsearch $signal_spines $net] >= 0 ? $net : [continue]}}]
foreach net $signal_spines {
    if {[lsearch $ordered $net] < 0} {
        lappend ordered $net
    }
}
set spine_x [dict create]
set x [expr {$core_width + [um 4.0]}]
foreach net $ordered {
    if {[lsearch $isolated $net] >= 0} {
        incr x $track_pitch
        dict set spine_x $net $x
        incr x [expr {2 * $track_pitch}]
    } else {
        dict set spine_x $net $x
        incr x $track_pitch
    }
}
foreach net [lsort [dict keys $power_nets]] {
    if {[lsearch $spines $net] >= 0} {
        incr x [expr {$power_spine / 2 + [um 0.6]}]
        dict set spine_x $net $x
        incr x [expr {$power_spine / 2 + [um 0.6]}]
    }
}
set right_edge [expr {$x + [um 2.0]}]

# Levels of each channel, nearest the row first: power tracks, then signals
set levels [dict create]
set depth  [dict create]
dict for {channel list} $channels {
    set spans [dict create]
    foreach item $list {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set offset 0
    set placed [dict create]
    foreach net [lsort [dict keys $power_nets]] {
        if {![dict exists $spans $net]} continue
        set width [dict get $power_nets $net]
        incr offset [expr {$width / 2}]
        dict set placed $net [list $offset {*}[dict get $spans $net]]
        incr offset [expr {$width / 2 + [um 0.8]}]
    }
    set intervals {}
    dict for {net span} $spans {
        if {[dict exists $power_nets $net]} continue
        lassign $span x0 x1
        if {[dict exists $spine_x $net]} {
            set x1 [dict get $spine_x $net]
        }
        lappend intervals [list $net $x0 $x1]
    }
    lassign [pack $intervals $isolated] assignment count
    incr offset [expr {$wire_width / 2}]
    foreach item $assignment {
        lassign $item net level
        dict set placed $net [list [expr {$offset + $level * $track_pitch}] {*}[dict get $spans $net]]
    }
    dict set levels $channel $placed
    dict set depth $channel [expr {$offset + $count * $track_pitch}]
}

# ---------------------------------------------------------------- rows in place


# Channel offsets count outward from the first track, which lies 1.2 um
# beyond the row's taps (or its ring or plates).
set first [um 2.2]
set row_y {}
set y 0
set r 0
foreach row $rows {
    set below [expr {[dict exists $depth "$r bottom"] ? [dict get $depth "$r bottom"] : 0}]
    set above [expr {[dict exists $depth "$r top"] ? [dict get $depth "$r top"] : 0}]
    set base [expr {$y + $first + $below + [um 0.5]}]
    lappend row_y $base
    set y [expr {$base + [lindex $heights $r] + $first + $above + [um 2.0]}]
    incr r
}
set core_height $y

set r 0
foreach row $rows {
    foreach device [lindex $row 2] {
        select cell [lindex $device 0]
        move e [lindex $row_x $r]
        move n [expr {[lindex $row_y $r] - $r * [um 1000]}]
    }
    incr r
}
select clear

proc track_y {r side offset} {
    global row_y heights first
    if {$side eq "bottom"} {
        return [expr {[lindex $row_y $r] - $first - $offset}]
    }
    return [expr {[lindex $row_y $r] + [lindex $heights $r] + $first + $offset}]
}

# ---------------------------------------------------------------- drawing

# Gate bars, gate tabs, ring contacts and plate tabs
foreach item $shapes {
    if {[lindex $item 0] eq "mcon"} {
        lassign $item layer x y r
        mcon [expr {$x + [lindex $row_x $r]}] [expr {$y + [lindex $row_y $r]}]
    } else {
        lassign $item layer x0 y0 x1 y1 r
        set dx [lindex $row_x $r]
        set dy [lindex $row_y $r]
        paint_box $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

# Tap rails and wells
foreach rail $rails {
    lassign $rail r kind x0 x1 ylow yhigh
    set dx [lindex $row_x $r]
    set dy [lindex $row_y $r]
    set tap [expr {$kind eq "n" ? "p" : "n"}]
    tap_strip $tap [expr {$x0 + $dx}] [expr {$x1 + $dx}] [expr {$ylow + $dy}]
    tap_strip $tap [expr {$x0 + $dx}] [expr {$x1 + $dx}] [expr {$yhigh + $dy}]
    if {$kind eq "p"} {
        paint_box nwell [expr {$x0 + $dx - [um 1.0]}] [expr {$ylow + $dy - [um 1.0]}] \
                        [expr {$x1 + $dx + [um 1.0]}] [expr {$yhigh + $dy + [um 1.0]}]
    }
}

# Stubs and their vias
foreach terminal $terminals {
    lassign $terminal r side net x y layer
    set x [expr {$x + [lindex $row_x $r]}]
    set y [expr {$y + [lindex $row_y $r]}]
    set ty [track_y $r $side [lindex [dict get $levels "$r $side" $net] 0]]
    switch $layer {
        metal1 { via13 $x $y }
        metal4 { via34 $x $y }
    }
    set half [expr {$wire_width / 2}]
    paint_box metal3 [expr {$x - $half}] $y [expr {$x + $half}] $ty
    via34 $x $ty
}

# Tracks
set spine_span [dict create]
dict for {channel placed} $levels {
    lassign $channel r side
    dict for {net level} $placed {
        lassign $level offset x0 x1
        set ty [track_y $r $side $offset]
        if {[dict exists $spine_x $net]} {
            set x1 [dict get $spine_x $net]
            if {[dict exists $spine_span $net]} {
                lassign [dict get $spine_span $net] y0 y1
                dict set spine_span $net [list [expr {min($y0, $ty)}] [expr {max($y1, $ty)}]]
            } else {
                dict set spine_span $net [list $ty $ty]
            }
            via34 $x1 $ty
        }
        # A lone terminal still gets 0.24 um2 of metal4 (m4.4a)
        set half [expr {[width_of $net] / 2}]
        set x1 [expr {max($x1, $x0 + [um 0.6])}]
        paint_box metal4 [expr {$x0 - $half}] [expr {$ty - $half}] [expr {$x1 + $half}] [expr {$ty + $half}]
    }
}

# Spines
dict for {net span} $spine_span {
    lassign $span y0 y1
    set x [dict get $spine_x $net]
    set half [expr {[dict exists $power_nets $net] ? $power_spine / 2 : [width_of $net] / 2}]
    paint_box metal3 [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
}

# ---------------------------------------------------------------- ports

set ports {VDD VSS ENT ENB VSP VSN VREF VOUT FB NB PB PC NC FOLDP FOLDN}
set index 1
foreach net $ports {
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] y0 y1
        set x [dict get $spine_x $net]
        box values [expr {$x - [um 0.1]}] [expr {$y1 - [um 0.1]}] [expr {$x + [um 0.1]}] [expr {$y1 + [um 0.1]}]
        label $net c metal3
    } else {
        set found 0
        dict for {channel placed} $levels {
            if {[dict exists $placed $net]} {
                lassign $channel r side
                lassign [dict get $placed $net] offset x0 x1
                set ty [track_y $r $side $offset]
                set x $x0
                box values [expr {$x - [um 0.1]}] [expr {$ty - [um 0.1]}] [expr {$x + [um 0.1]}] [expr {$ty + [um 0.1]}]
                label $net c metal4
                set found 1
                break
            }
        }
        if {!$found} {
            error "port $net has no wire"
        }
    }
    port $net make $index
    incr index
}

# ---------------------------------------------------------------- output

set r 0
foreach row $rows {
    puts [format "row %d %s x %.2f to %.2f um, y %.2f to %.2f um, %d devices" $r [lindex $row 0] \
              [expr {[lindex $row_x $r] / 200.0}] [expr {([lindex $row_x $r] + [lindex $widths $r]) / 200.0}] \
              [expr {[lindex $row_y $r] / 200.0}] [expr {([lindex $row_y $r] + [lindex $heights $r]) / 200.0}] \
              [llength [lindex $row 2]]]
    incr r
}
puts [format "axis at x = %.2f um, spines %d from x = %.2f um" [expr {$axis / 200.0}] [llength $ordered] \
          [expr {($core_width + [um 4.0]) / 200.0}]]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core %.2f um x %.2f um, %.0f um2" [expr {($x1 - $x0) / 200.0}] \
          [expr {($y1 - $y0) / 200.0}] [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]]
writeall force
gds write recalsense_core.gds
feedback save feedback.txt
quit -noprompt
