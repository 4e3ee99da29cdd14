# ----------------------------------------------------------------------------
# recalsense_core.tcl   Layout of the amplifier core and difference network
# ----------------------------------------------------------------------------

# Run from build/layout by `make layout`. Devices are placed in rows from the
# tables below, a row being one or more segments of one kind. Every source and
# drain contact drops on metal3 to a track (metal4 or metal2) in the channel
# under its row, and every gate rises to a track in the channel over it. A
# net that reaches more than one channel is joined by a metal3 spine: the
# inputs and folding nodes on the left-hand side, every other net on the right.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

load recalsense_core
cellname delete (UNNAMED)

# The whole supply current is 0.46 mA at most, which drops about 3.3 mV
# along a 1.5 um track across the core
set power_nets  [dict create VSS [um 1.5] VDD [um 1.5]]
set power_spine [um 3.0]

# Mirrored pairs. Each takes the innermost levels of its channels, after
# the supply, between VSS shields, in the order given or the other way round
# in a row marked swapped. Every other stub crosses both nets of a pair, and
# the inputs swap levels between the two rows of the native pair. The
# inputs and folding nodes have their spines on the left, between shields.
set pairs {{INP INN} {FOLDP FOLDN} {VSP VSN} {VREF FB}}
set left_nets {INP INN FOLDP FOLDN}

# Tail-loop spines nearest the rows, gbr with an empty column either side
set first_spines {gbr rga rx ng nt ts vc}
set isolated {gbr}

# ---------------------------------------------------------------- devices

set nvt  sky130_fd_pr__nfet_05v0_nvt
set nhv  sky130_fd_pr__nfet_g5v0d10v5
set phv  sky130_fd_pr__pfet_g5v0d10v5
set mim  sky130_fd_pr__cap_mim_m3_1
set rhi  sky130_fd_pr__res_high_po_1p41

# One w = 100 um native finger of the schematic is drawn as four 25 um
# fingers, so that no point of the pair is more than 13 um from a tap
set pair    {w 25 l 1 nf 4}
set dummy_n {w 25 l 1 nf 1}

# Mirrors are drawn in one finger geometry, reference and outputs alike
set tail_finger {w 21.875 l 4}
set fold_finger {w 22 l 4}
set loop_finger {w 16 l 8}

# Each row is {alignment segments}, each segment {kind devices}, and each
# device {instance generator parameters nets}. Transistor nets are {drain
# gate source}, a MIM's {top bottom}, a resistor's one {bottom top} a unit.
# A row aligned {axis FIRST LAST} has the span from FIRST to LAST centred
# on the core's axis; a row aligned right ends beside the right-hand spines.
# A dummy has every terminal on its rail, which LVS drops.
set rows {}

# Loop capacitors, the start-up's PMOS and the loop mirror's single outputs
lappend rows [list right [list \
    [list c [list \
        [list XCVA $mim {w 19.35 l 19.35} {vc VSS}] \
        [list XCVB $mim {w 19.35 l 19.35} {vc VSS}] \
        [list XCVC $mim {w 19.35 l 19.35} {vc VSS}] \
        [list XCVD $mim {w 19.35 l 19.35} {vc VSS}] \
        [list XCL  $mim {w 15 l 15} {pg VDD}] ]] \
    [list p [list \
        [list XMSP $phv {w 1 l 0.5 nf 1} {lsp ENB VDD}] \
        [list XMSQ $phv {w 0.42 l 20 nf 1} {lsq NB lsp}] \
        [list XMSR $phv {w 0.42 l 20 nf 1} {lsu NB lsq}] \
        [list XPPG $phv {w 1 l 0.5 nf 1} {pg ENT VDD}] \
        [list XMDU $phv {w 1 l 16 nf 1} {sd PB VDD}] \
        [list XMDP $phv {w 1 l 1 nf 1} {lok sd VDD}] \
        [list XPSD $phv {w 1 l 0.5 nf 1} {sd ENT VDD}] \
        [list XMLT $phv $loop_finger {nt pg VDD}] \
        [list XMLN $phv $loop_finger {ng pg VDD}] \
        [list XMLC $phv $loop_finger {vc vc VDD}] ]] ]]

# Loop mirror: MLD in the middle of MLA's 17 units, MRI split at the ends
lappend rows [list right [list \
    [list p [list \
        [list DL1   $phv $loop_finger {VDD VDD VDD}] \
        [list XMRIA $phv [concat $loop_finger nf 2] {gt pg VDD}] \
        [list XMLAA $phv [concat $loop_finger nf 8] {rx pg VDD}] \
        [list XMLD  $phv $loop_finger {pg pg VDD}] \
        [list XMLAB $phv [concat $loop_finger nf 9] {rx pg VDD}] \
        [list XMRIB $phv [concat $loop_finger nf 2] {gt pg VDD}] \
        [list DL2   $phv $loop_finger {VDD VDD VDD}] ]] ]]

# Loop sink over two rows, its halves either side of half its reference.
# Fingers over 26 um would leave diffusion more than 15 um from a tap (LU.2).
lappend rows [list right [list \
    [list n [list \
        [list XMNTA1 $nhv {w 20 l 10 nf 9} {ts nt VSS}] \
        [list XMNSA  $nhv {w 20 l 10 nf 1} {nt nt VSS}] \
        [list XMNTB1 $nhv {w 20 l 10 nf 9} {ts nt VSS}] \
        [list XPNT   $nhv {w 1 l 0.5 nf 1} {nt ENB VSS}] ]] ]]
lappend rows [list right [list \
    [list n [list \
        [list XMNTA2 $nhv {w 20 l 10 nf 9} {ts nt VSS}] \
        [list XMNSB  $nhv {w 20 l 10 nf 1} {nt nt VSS}] \
        [list XMNTB2 $nhv {w 20 l 10 nf 9} {ts nt VSS}] ]] ]]

# Loop natives, the mirror of MNR, MNB and MNC interleaved about its middle,
# and the start-up's NMOS. MB1 and MNB sit under the end of the loop's R,
# which keeps gbr short.
lappend rows [list right [list \
    [list n [list \
        [list XMSS $nhv {w 10 l 1 nf 1} {lsu ng lsm}] \
        [list XMSX $nhv {w 1 l 1 nf 1} {lsm lok VSS}] \
        [list XMDN $nhv {w 1 l 20 nf 1} {lok NB VSS}] \
        [list XPLK $nhv {w 1 l 0.5 nf 1} {lok ENB VSS}] \
        [list XMSL $nhv {w 1 l 2 nf 1} {pg lsu VSS}] \
        [list XMSN $nhv {w 2 l 1 nf 1} {VDD lsu nt}] \
        [list XPLS $nhv {w 1 l 0.5 nf 1} {lsu ENB VSS}] \
        [list XPNG $nhv {w 1 l 0.5 nf 1} {ng ENB VSS}] \
        [list XMNCA $nhv {w 20 l 20 nf 1} {vc ng VSS}] \
        [list XMNRA $nhv {w 20 l 20 nf 1} {ng ng VSS}] \
        [list XMNBA $nhv {w 20 l 20 nf 1} {gbr ng VSS}] \
        [list XMNBB $nhv {w 20 l 20 nf 1} {gbr ng VSS}] \
        [list XMNRB $nhv {w 20 l 20 nf 1} {ng ng VSS}] \
        [list XMNCB $nhv {w 20 l 20 nf 1} {vc ng VSS}] \
        [list DC1  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMDR $nvt {w 5 l 1 nf 1} {sd vc ts}] \
        [list XMW  $nvt {w 20 l 1 nf 1} {tail vc ts}] \
        [list XMK1 $nvt $pair {pg rx dmb}] \
        [list XMA  $nvt $pair {rx rga ts}] \
        [list XMB1 $nvt $pair {dmb gbr ts}] \
        [list DC2  $nvt $dummy_n {VSS VSS VSS}] ]] ]]

# ---------------------------------------------------------------- resistors

# The network's units, one generator cell each so that the placement check
# can find every unit by name. R2a and R2b alternate in the outer sections,
# R1a and R1b in the centre, each pattern mirrored about the network's
# centre, so every resistor has its centroid there; a dummy ends each side.
set order {}
for {set i 0} {$i < 10} {incr i} { lappend order 2A 2B }
for {set i 0} {$i < 8} {incr i} { lappend order 1A 1B }
for {set i 0} {$i < 8} {incr i} { lappend order 1B 1A }
for {set i 0} {$i < 10} {incr i} { lappend order 2B 2A }

# Series strings from one end to the other. The network's strings start at
# the top, so its pins land in the channel towards the pair. The loop's R
# starts at the bottom, next to the natives whose gates it drives.
set chains [dict create \
    2A [list [list INN {*}[lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} {string cat r2a_$i}] FB]] \
    2B [list [list INP {*}[lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} {string cat r2b_$i}] VREF]] \
    1A [lmap s {0 1 2 3} {list VSP r1a_${s}_1 r1a_${s}_2 r1a_${s}_3 INP}] \
    1B [lmap s {0 1 2 3} {list VSN r1b_${s}_1 r1b_${s}_2 r1b_${s}_3 INN}] \
    L  [list {rx rl5 rga rl1 rl2 rl3 gbr}]]

proc unit_ends {kind count first} {
    global chains
    set strings [dict get $chains $kind]
    set length [expr {[llength [lindex $strings 0]] - 1}]
    set string [lindex $strings [expr {$count / $length}]]
    set k [expr {$count % $length}]
    set low [lindex $string $k]
    set high [lindex $string [expr {$k + 1}]]
    if {($k % 2 == 0) == ($first eq "top")} {
        return [list $high $low]
    }
    return [list $low $high]
}

set unit {w 1.41 l 85.63 nx 1 guard 0}
set network [list [list DR1 $rhi $unit {{VSS VSS}}]]
set used [dict create]
foreach kind $order {
    set count [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
    dict set used $kind [expr {$count + 1}]
    lappend network [list XR${kind}_[expr {$count + 1}] $rhi $unit [list [unit_ends $kind $count top]]]
}
lappend network [list DR2 $rhi $unit {{VSS VSS}}]
set loop_r [lmap k {0 1 2 3 4 5} {unit_ends L $k bottom}]

lappend rows [list {axis DR1 DR2} [list \
    [list r $network] \
    [list g [list [list XRL $rhi {w 1.41 l 85.63 nx 6 guard 1} $loop_r]]] ]]

# ---------------------------------------------------------------- signal path

# Native pair, common centroid over two rows: A B B A | A B B A above the
# mirror image B A A B | B A A B, where A is an INP finger and B an INN
# finger. The tail halves flank each row and its reference sits in the
# middle of both, so the tail too has its centroid on the axis. MXA and
# MXB take the ends of the lower row, dummies of their size those of the
# upper, and a native dummy ends every run of natives.
lappend rows [list {axis XM1A XM1D} [list \
    [list n [list \
        [list XMTA1 $nhv [concat $tail_finger nf 8] {tail gt VSS}] \
        [list DA1  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMXA $nvt $pair {gt INP td}] \
        [list XM1A $nvt $pair {FOLDP INP tail}] \
        [list XM2A $nvt $pair {FOLDN INN tail}] \
        [list XM2B $nvt $pair {FOLDN INN tail}] \
        [list XM1B $nvt $pair {FOLDP INP tail}] \
        [list DA2  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMRA $nhv [concat $tail_finger nf 2] {td gt VSS}] \
        [list DA3  $nvt $dummy_n {VSS VSS VSS}] \
        [list XM1C $nvt $pair {FOLDP INP tail}] \
        [list XM2C $nvt $pair {FOLDN INN tail}] \
        [list XM2D $nvt $pair {FOLDN INN tail}] \
        [list XM1D $nvt $pair {FOLDP INP tail}] \
        [list XMXB $nvt $pair {gt INN td}] \
        [list DA4  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMTB1 $nhv [concat $tail_finger nf 8] {tail gt VSS}] ]] ]]

lappend rows [list {axis XM2E XM2H} [list \
    [list n [list \
        [list XMTA2 $nhv [concat $tail_finger nf 8] {tail gt VSS}] \
        [list DB1  $nvt $dummy_n {VSS VSS VSS}] \
        [list DXA  $nvt $pair {VSS VSS VSS}] \
        [list XM2E $nvt $pair {FOLDN INN tail}] \
        [list XM1E $nvt $pair {FOLDP INP tail}] \
        [list XM1F $nvt $pair {FOLDP INP tail}] \
        [list XM2F $nvt $pair {FOLDN INN tail}] \
        [list DB2  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMRB $nhv [concat $tail_finger nf 2] {td gt VSS}] \
        [list DB3  $nvt $dummy_n {VSS VSS VSS}] \
        [list XM2G $nvt $pair {FOLDN INN tail}] \
        [list XM1G $nvt $pair {FOLDP INP tail}] \
        [list XM1H $nvt $pair {FOLDP INP tail}] \
        [list XM2H $nvt $pair {FOLDN INN tail}] \
        [list DXB  $nvt $pair {VSS VSS VSS}] \
        [list DB4  $nvt $dummy_n {VSS VSS VSS}] \
        [list XMTB2 $nhv [concat $tail_finger nf 8] {tail gt VSS}] ]] ]]

# Folding sources A B B A | B A A B about the cascodes, so both sides have
# one centroid and one spread; the cascodes are A B B A
lappend rows [list {axis DF1 DF2} [list \
    [list p [list \
        [list DF1   $phv [concat $fold_finger nf 1] {VDD VDD VDD}] \
        [list XMF1A $phv [concat $fold_finger nf 5] {FOLDP PB VDD}] \
        [list XMF2A $phv [concat $fold_finger nf 5] {FOLDN PB VDD}] \
        [list XMF2B $phv [concat $fold_finger nf 5] {FOLDN PB VDD}] \
        [list XMF1B $phv [concat $fold_finger nf 5] {FOLDP PB VDD}] \
        [list XMC1A $phv {w 15 l 1 nf 2} {ga PC FOLDP}] \
        [list XMC2A $phv {w 15 l 1 nf 2} {xm PC FOLDN}] \
        [list XMC2B $phv {w 15 l 1 nf 2} {xm PC FOLDN}] \
        [list XMC1B $phv {w 15 l 1 nf 2} {ga PC FOLDP}] \
        [list XMF2C $phv [concat $fold_finger nf 5] {FOLDN PB VDD}] \
        [list XMF1C $phv [concat $fold_finger nf 5] {FOLDP PB VDD}] \
        [list XMF1D $phv [concat $fold_finger nf 5] {FOLDP PB VDD}] \
        [list XMF2D $phv [concat $fold_finger nf 5] {FOLDN PB VDD}] \
        [list DF2   $phv [concat $fold_finger nf 1] {VDD VDD VDD}] ]] ]]

# Cascode mirror interleaved about its middle, class-AB stacks and current
# limit either side, then the output PMOS with its sense copy and clamp
lappend rows [list {axis DN1 DN2} [list \
    [list n [list \
        [list XMD3  $nhv {w 2.5 l 0.5 nf 1} {nd1 nd1 VSS}] \
        [list XMD4  $nhv {w 2 l 1 nf 1} {vbn vbn nd1}] \
        [list XPVN  $nhv {w 1 l 0.5 nf 1} {vbn ENB VSS}] \
        [list XMFN  $nhv {w 7.5 l 1 nf 1} {ga vbn gb}] \
        [list XPB   $nhv {w 2 l 0.5 nf 1} {gb ENB VSS}] \
        [list XPX   $nhv {w 1 l 0.5 nf 1} {xm ENB VSS}] \
        [list XLNC  $nhv {w 16 l 0.5 nf 1} {gb nlimit VSS}] \
        [list XLNK  $nhv {w 1 l 0.5 nf 1} {nlimit nlimit VSS}] \
        [list XPLD  $nhv {w 1 l 0.5 nf 1} {nlimit ENB VSS}] \
        [list XPGT  $nhv {w 1 l 0.5 nf 1} {gt ENB VSS}] \
        [list XLPD  $nhv {w 14 l 1 nf 1} {psense psense VSS}] \
        [list XLPM  $nhv {w 2 l 1 nf 1} {plimit psense VSS}] \
        [list XPLA  $nhv {w 1 l 0.5 nf 1} {psense ENB VSS}] \
        [list XMS1  $nhv {w 25 l 4 nf 4} {vbp NB VSS}] \
        [list XLNR  $nhv {w 25 l 4 nf 4} {nlimit NB VSS}] \
        [list DN1   $nhv {w 20 l 4 nf 1} {VSS VSS VSS}] \
        [list XMN9A  $nhv {w 10 l 1 nf 1} {xm NC ym}] \
        [list XMN11A $nhv {w 20 l 4 nf 1} {ym xm VSS}] \
        [list XMN12A $nhv {w 20 l 4 nf 1} {yo xm VSS}] \
        [list XMN10A $nhv {w 10 l 1 nf 1} {gb NC yo}] \
        [list XMN10B $nhv {w 10 l 1 nf 1} {gb NC yo}] \
        [list XMN12B $nhv {w 20 l 4 nf 1} {yo xm VSS}] \
        [list XMN11B $nhv {w 20 l 4 nf 1} {ym xm VSS}] \
        [list XMN9B  $nhv {w 10 l 1 nf 1} {xm NC ym}] \
        [list DN2   $nhv {w 20 l 4 nf 1} {VSS VSS VSS}] \
        [list XMN   $nhv {w 25 l 0.5 nf 2} {VOUT gb VSS}] \
        [list XLNS  $nhv {w 1 l 0.5 nf 1} {nsense gb VSS}] ]] \
    [list p [list \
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
        [list XPLC $phv {w 1 l 0.5 nf 1} {nsense ENT VDD}] ]] ]]

# Miller capacitors, four units each, interleaved, top plate on the gate side
set miller {w 21.635 l 21.635}
lappend rows [list {axis XCC1A XCC1D} [list \
    [list c [list \
        [list XCC1A $mim $miller {ga VOUT}] \
        [list XCC2A $mim $miller {gb VOUT}] \
        [list XCC1B $mim $miller {ga VOUT}] \
        [list XCC2B $mim $miller {gb VOUT}] \
        [list XCC2C $mim $miller {gb VOUT}] \
        [list XCC1C $mim $miller {ga VOUT}] \
        [list XCC2D $mim $miller {gb VOUT}] \
        [list XCC1D $mim $miller {ga VOUT}] ]] ]]

# The upper pair row carries INN's tracks nearer its devices
set swapped {7}

# ---------------------------------------------------------------- placement

# Every row is first placed from x = 0 at a height of its own, 1 mm apart,
# and moved into place once the channels are sized. Geometry is kept with y
# counted from the row's base. Segments of another kind keep 6 um apart,
# which clears the n-well of a p segment from the taps and diffusion of the
# next.
set gap       [um 2.0]
set kind_gap  [um 6.0]
set unit_gap  [um 0.48]
set geoms     [dict create]
set segments  {}
set widths    {}
set heights   {}
set r 0
foreach row $rows {
    lassign $row align parts
    set x 0
    set height 0
    set spans {}
    set previous {}
    foreach part $parts {
        lassign $part kind devices
        if {$previous ne {}} {
            incr x [expr {$kind_gap - $gap}]
        }
        set x0 $x
        foreach device $devices {
            lassign $device inst generator parameters nets
            if {$kind eq "n" || $kind eq "p"} {
                lappend parameters guard 0 topc 1 botc 0
            }
            set geom [place $inst $generator $x [expr {$r * [um 1000]}] {*}$parameters]
            lassign [dict get $geom bbox] bx0 by0 bx1 by1
            dict set geoms $inst $geom
            # The network's units sit at the generator's own array pitch
            set x [expr {$bx1 + ($kind eq "r" ? $unit_gap : $gap)}]
            set height [expr {max($height, $by1 - $by0)}]
        }
        set x1 [expr {$x - ($kind eq "r" ? $unit_gap : $gap)}]
        lappend spans [list $kind $x0 $x1 $devices]
        set previous $kind
        set x [expr {$x1 + $gap}]
    }
    lappend widths [expr {$x - $gap}]
    lappend heights $height
    lappend segments $spans
    incr r
}

# Axis rows first, then the right-aligned ones against the widest of them
set axis_of {}
foreach row $rows {
    set align [lindex $row 0]
    if {[lindex $align 0] eq "axis"} {
        set left  [lindex [dict get $geoms [lindex $align 1] bbox] 0]
        set right [lindex [dict get $geoms [lindex $align 2] bbox] 2]
        lappend axis_of [expr {($left + $right) / 2}]
    } else {
        lappend axis_of {}
    }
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
    set width [lindex $widths $r]
    if {$centre ne {}} {
        set right_side [expr {max($right_side, $axis - $centre + $width)}]
    } else {
        set right_side [expr {max($right_side, $width)}]
    }
    incr r
}

# The left-hand spines: a VSS shield, then each mirrored net followed by
# another shield, outward from the rows
set left_columns {}
foreach net [list VSS {*}[join [lmap net $left_nets {list $net VSS}]]] {
    lappend left_columns $net
}
set left_width [expr {([llength $left_columns] - 1) * $track_pitch + [um 2.0]}]
set left_x [dict create]
set shield_x {}
set c 0
foreach net $left_columns {
    set x [expr {$left_width - [um 1.0] - $c * $track_pitch}]
    if {$net eq "VSS"} {
        lappend shield_x $x
    } else {
        dict set left_x $net $x
    }
    incr c
}

set row_x {}
set r 0
foreach centre $axis_of {
    set width [lindex $widths $r]
    if {$centre ne {}} {
        lappend row_x [expr {($axis - $centre) / 10 * 10 + $left_width}]
    } else {
        lappend row_x [expr {($right_side - $width) / 10 * 10 + $left_width}]
    }
    incr r
}
set core_width [expr {$right_side + $left_width}]

# ---------------------------------------------------------------- terminals

# Each terminal becomes {row side net x y layer}: a via from its layer up to
# metal3 at x y, and a stub towards the channel on its side.
set terminals {}
set shapes    {}
set rails     {}
set r 0
foreach spans $segments {
    set height [lindex $heights $r]
    foreach span $spans {
        lassign $span kind sx0 sx1 devices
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
                r - g {
                    set heads [dict get $geom heads]
                    set u 0
                    foreach ends $nets {
                        lassign $ends low high
                        lassign [lindex $heads [expr {2 * $u}]] x y
                        lappend terminals [list $r bottom $low $x $y metal1]
                        lassign [lindex $heads [expr {2 * $u + 1}]] x y
                        lappend terminals [list $r top $high $x $y metal1]
                        incr u
                    }
                    if {$kind eq "g"} {
                        # Ring ties in the first and last gaps between heads
                        lassign [dict get $geom ring] gx0 gy0 gx1 gy1
                        set y [expr {($gy0 + $gy1) / 2}]
                        set half [expr {([lindex $heads 2 0] - [lindex $heads 0 0]) / 2}]
                        foreach x [list [expr {[lindex $heads 0 0] + $half}] [expr {[lindex $heads end 0] - $half}]] {
                            lappend shapes [list mcon $x $y $r]
                            lappend terminals [list $r bottom VSS $x $y metal1]
                        }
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

        # Tap rails under and over the segment, tied to their track in the
        # gaps between devices and at both ends
        if {$kind in {n p r}} {
            set net [expr {$kind eq "p" ? "VDD" : "VSS"}]
            set x0 [expr {$sx0 - [um 1.0]}]
            set x1 [expr {$sx1 + [um 1.0]}]
            lappend rails [list $r $kind $x0 $x1 [expr {-[um 1.0]}] [expr {$height + [um 1.0]}]]
            set stops [list [expr {$x0 + [um 0.3]}] [expr {$x1 - [um 0.3]}]]
            if {$kind ne "r"} {
                set previous {}
                foreach device $devices {
                    set bbox [dict get $geoms [lindex $device 0] bbox]
                    if {$previous ne {}} {
                        lappend stops [expr {([lindex $previous 2] + [lindex $bbox 0]) / 2}]
                    }
                    set previous $bbox
                }
            }
            foreach x $stops {
                lappend terminals [list $r bottom $net $x [expr {-[um 1.0]}] metal1]
                lappend terminals [list $r top $net $x [expr {$height + [um 1.0]}] metal1]
            }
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
    if {[dict size $channelset] > 1 && [lsearch $left_nets $net] < 0} {
        lappend spines $net
    }
}
set signal_spines [lsort [lmap net $spines {expr {[dict exists $power_nets $net] ? [continue] : $net}}]]
set ordered [lmap net $first_spines {expr {[lsearch $signal_spines $net] >= 0 ? $net : [continue]}}]
foreach net $signal_spines {
    if {[lsearch $ordered $net] < 0} {
        lappend ordered $net
    }
}
# Spines whose channels do not overlap share a column. Channels count up
# the core, two a row; gbr keeps the columns either side of it empty over
# its own reach.
proc channel_range {net} {
    global reach
    set low 1000000
    set high -1
    foreach channel [dict keys [dict get $reach $net]] {
        lassign $channel r side
        set k [expr {2 * $r + ($side eq "top")}]
        set low [expr {min($low, $k)}]
        set high [expr {max($high, $k)}]
    }
    return [list $low $high]
}
set columns {}
set spine_x $left_x
foreach net $ordered {
    lassign [channel_range $net] low high
    set alone [expr {[lsearch $isolated $net] >= 0}]
    for {set c 0} 1 {incr c} {
        set free 1
        foreach k [list [expr {$c - 1}] $c [expr {$c + 1}]] {
            if {$k < 0 || $k >= [llength $columns]} continue
            foreach other [lindex $columns $k] {
                lassign [channel_range $other] olow ohigh
                set near [expr {$k == $c || $alone || [lsearch $isolated $other] >= 0}]
                if {$near && $olow <= $high && $ohigh >= $low} {
                    set free 0
                }
            }
        }
        if {$free} break
    }
    while {[llength $columns] <= $c} {
        lappend columns {}
    }
    lset columns $c [concat [lindex $columns $c] $net]
    dict set spine_x $net [expr {$core_width + [um 2.0] + $c * $track_pitch}]
}
set x [expr {$core_width + [um 2.0] + [llength $columns] * $track_pitch}]
foreach net [lsort [dict keys $power_nets]] {
    if {[lsearch $spines $net] >= 0} {
        incr x [expr {$power_spine / 2 + [um 0.6]}]
        dict set spine_x $net $x
        incr x [expr {$power_spine / 2 + [um 0.6]}]
    }
}
set right_edge [expr {$x + [um 2.0]}]

# Levels of each channel, nearest the row first: supply tracks, the mirrored
# pairs between shields, then the other signals. Tracks of a left-hand net
# run from its spine, those of the others out to theirs.
set levels  [dict create]
set shields [dict create]
set depth   [dict create]
dict for {channel list} $channels {
    lassign $channel r side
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
        dict set placed $net [list $offset {*}[dict get $spans $net] metal4]
        incr offset [expr {$width / 2 + [um 0.8]}]
    }
    incr offset [expr {$wire_width / 2}]
    set level 0
    set paired {}
    foreach pair $pairs {
        set present [lmap net $pair {expr {[dict exists $spans $net] ? $net : [continue]}}]
        if {$present eq {}} continue
        if {[llength $present] == 1} {
            error "channel $channel has [lindex $present 0] without its mirror"
        }
        if {[lsearch $swapped $r] >= 0} {
            set present [lreverse $present]
        }
        set reach_x 0
        foreach net $present {
            set reach_x [expr {max($reach_x, [lindex [dict get $spans $net] 1])}]
        }
        foreach net $present {
            if {$level == 0 || [lindex $paired end] ne "shield"} {
                dict lappend shields $channel [list [expr {$offset + $level * $track_pitch}] $reach_x]
                lappend paired shield
                incr level
            }
            dict set placed $net [list [expr {$offset + $level * $track_pitch}] {*}[dict get $spans $net] metal4]
            lappend paired $net
            incr level
        }
        dict lappend shields $channel [list [expr {$offset + $level * $track_pitch}] $reach_x]
        lappend paired shield
        incr level
    }

    set intervals {}
    dict for {net span} $spans {
        if {[dict exists $power_nets $net] || [dict exists $placed $net]} continue
        lassign $span x0 x1
        if {[dict exists $spine_x $net]} {
            set x1 [dict get $spine_x $net]
        }
        lappend intervals [list $net $x0 $x1]
    }
    # Even levels on metal4, odd ones on metal2 under them
    lassign [pack $intervals $isolated 2] assignment count
    incr offset [expr {$level * $track_pitch}]
    foreach item $assignment {
        lassign $item net level
        set layer [expr {$level % 2 ? "metal2" : "metal4"}]
        dict set placed $net [list [expr {$offset + $level / 2 * $track_pitch}] {*}[dict get $spans $net] $layer]
    }
    set level [expr {($count + 1) / 2}]
    dict set levels $channel $placed
    dict set depth $channel [expr {$offset + $level * $track_pitch}]
}

# ---------------------------------------------------------------- rows in place

# Channel offsets count outward from the row's edge. The supply track comes
# first and covers the tap rail, which it ties where they cross. Beside MIM
# plates the channel starts 2.2 um out, which clears the plate tabs.
set row_first {}
foreach row $rows {
    set kinds [lmap part [lindex $row 1] {lindex $part 0}]
    lappend row_first [expr {[lsearch $kinds c] >= 0 ? [um 2.2] : 0}]
}
set row_y {}
set y 0
set r 0
foreach row $rows {
    set below [expr {[dict exists $depth "$r bottom"] ? [dict get $depth "$r bottom"] : 0}]
    set above [expr {[dict exists $depth "$r top"] ? [dict get $depth "$r top"] : 0}]
    set first [lindex $row_first $r]
    set base [expr {$y + $first + $below + [um 0.2]}]
    lappend row_y $base
    if {$above > 0} {
        set y [expr {$base + [lindex $heights $r] + $first + $above + [um 0.2]}]
    } else {
        set y [expr {$base + [lindex $heights $r] + [um 0.2]}]
    }
    incr r
}
set core_height $y

set r 0
foreach spans $segments {
    foreach span $spans {
        foreach device [lindex $span 3] {
            select cell [lindex $device 0]
            move e [lindex $row_x $r]
            move n [expr {[lindex $row_y $r] - $r * [um 1000]}]
        }
    }
    incr r
}
select clear

proc track_y {r side offset} {
    global row_y heights row_first
    set first [lindex $row_first $r]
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
    set tap [expr {$kind eq "p" ? "n" : "p"}]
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
    lassign [dict get $levels "$r $side" $net] offset x0 x1 track_layer
    set ty [track_y $r $side $offset]
    switch $layer {
        metal1 { via13 $x $y }
        metal4 { via34 $x $y }
    }
    # A stub onto a track over its own terminal still keeps 0.24 um2 (m3.6)
    set half [expr {$wire_width / 2}]
    set y0 [expr {min($y, $ty, ($y + $ty) / 2 - [um 0.35])}]
    set y1 [expr {max($y, $ty, ($y + $ty) / 2 + [um 0.35])}]
    paint_box metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    via_to $track_layer $x $ty
}

# Tracks. VSS tracks within the left-hand spines' height run out to the
# outermost shield, so that every shield column is tied down its length.
set left_low  1e9
set left_high -1e9
dict for {channel placed} $levels {
    lassign $channel r side
    foreach net $left_nets {
        if {[dict exists $placed $net]} {
            set ty [track_y $r $side [lindex [dict get $placed $net] 0]]
            set left_low  [expr {min($left_low, $ty)}]
            set left_high [expr {max($left_high, $ty)}]
        }
    }
}
set outer_shield [lindex $shield_x end]
set shield_ties {}

set spine_span [dict create]
dict for {channel placed} $levels {
    lassign $channel r side
    dict for {net level} $placed {
        lassign $level offset x0 x1 layer
        set ty [track_y $r $side $offset]
        if {[dict exists $spine_x $net]} {
            if {[lsearch $left_nets $net] >= 0} {
                set x0 [dict get $spine_x $net]
                set end $x0
            } else {
                set x1 [dict get $spine_x $net]
                set end $x1
            }
            if {[dict exists $spine_span $net]} {
                lassign [dict get $spine_span $net] y0 y1
                dict set spine_span $net [list [expr {min($y0, $ty)}] [expr {max($y1, $ty)}]]
            } else {
                dict set spine_span $net [list $ty $ty]
            }
            via_to $layer $end $ty
        }
        if {$net eq "VSS" && $ty >= $left_low - [um 20] && $ty <= $left_high + [um 20]} {
            set x0 $outer_shield
            lappend shield_ties $ty
        }
        # A lone terminal still gets 0.24 um2 of metal4 (m4.4a)
        set half [expr {[width_of $net] / 2}]
        set x1 [expr {max($x1, $x0 + [um 0.6])}]
        paint_box $layer [expr {$x0 - $half}] [expr {$ty - $half}] [expr {$x1 + $half}] [expr {$ty + $half}]
    }
}

# Shield tracks beside the mirrored pairs, from the shield columns out to
# the pair's last terminal
dict for {channel list} $shields {
    lassign $channel r side
    foreach item $list {
        lassign $item offset reach_x
        set ty [track_y $r $side $offset]
        set half [expr {$wire_width / 2}]
        paint_box metal4 [expr {$outer_shield - $half}] [expr {$ty - $half}] \
                         [expr {$reach_x + [um 1.0]}] [expr {$ty + $half}]
        lappend shield_ties $ty
    }
}

# Shield columns, tied wherever a VSS track crosses them
if {$shield_ties eq {}} {
    error "no VSS track reaches the shield columns"
}
set shield_low  [expr {min($left_low, [tcl::mathfunc::min {*}$shield_ties])}]
set shield_high [expr {max($left_high, [tcl::mathfunc::max {*}$shield_ties])}]
foreach x $shield_x {
    set half [expr {$wire_width / 2}]
    paint_box metal3 [expr {$x - $half}] [expr {$shield_low - $half}] [expr {$x + $half}] [expr {$shield_high + $half}]
    foreach ty $shield_ties {
        via34 $x $ty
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
        label_at $net [dict get $spine_x $net] $y1 metal3
    } else {
        set found 0
        dict for {channel placed} $levels {
            if {[dict exists $placed $net]} {
                lassign $channel r side
                lassign [dict get $placed $net] offset x0 x1 layer
                label_at $net $x0 [track_y $r $side $offset] $layer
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
    puts [format "row %d x %.2f to %.2f um, y %.2f to %.2f um, %d devices" $r \
              [expr {[lindex $row_x $r] / 200.0}] [expr {([lindex $row_x $r] + [lindex $widths $r]) / 200.0}] \
              [expr {[lindex $row_y $r] / 200.0}] [expr {([lindex $row_y $r] + [lindex $heights $r]) / 200.0}] \
              [llength [join [lmap part [lindex $row 1] {lindex $part 1}]]]]
    incr r
}
puts [format "axis at x = %.2f um, %d right-hand spines in %d columns from x = %.2f um" \
          [expr {($axis + $left_width) / 200.0}] [llength $ordered] [llength $columns] \
          [expr {($core_width + [um 2.0]) / 200.0}]]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core %.2f um x %.2f um, %.0f um2" [expr {($x1 - $x0) / 200.0}] \
          [expr {($y1 - $y0) / 200.0}] [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]]
writeall force
gds write recalsense_core.gds
feedback save feedback.txt
quit -noprompt
