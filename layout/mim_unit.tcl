# ----------------------------------------------------------------------------
# mim_unit.tcl   Lone MIM units, drawn and extracted as signoff does
# ----------------------------------------------------------------------------

# Run from build/mim by `make mim-unit`, with the unit sizes in um in
# MIM_SIZES. Each size gets a cell of its own, mim_<size> with the point
# written as p, whose plates are the ports top and bottom.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set sizes  $env(MIM_SIZES)

# ---------------------------------------------------------------- units

foreach size $sizes {
    set name mim_[string map {. p} $size]

    load ${name}_drawn
    set geom [place XC sky130_fd_pr__cap_mim_m3_1 0 0 w $size l $size]

    set index 1
    foreach {plate layer} {top metal4 bottom metal3} {
        lassign [dict get $geom $plate] x0 y0 x1 y1
        label_at $plate [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $layer
        port $plate make $index
        incr index
    }

    # Flat GDS, as signoff hands the core to its extraction
    select top cell
    flatten $name
    load $name
    gds write $name.gds
}

# ---------------------------------------------------------------- extraction

# Each flat GDS is read back and extracted by a Magic of its own, with the
# commands and settings of `signoff extract`, so that no cell drawn above can
# clash with the cell read.
foreach size $sizes {
    set name mim_[string map {. p} $size]
    set channel [open $name.extract.tcl w]
    puts $channel [join [list \
        "crashbackups stop" \
        "drc off" \
        "gds read $name.gds" \
        "load $name" \
        "select top cell" \
        "expand" \
        "extract do local" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "extract no resistance" \
        "extract do aliases" \
        "extract all" \
        "ext2spice -o $name.spice" \
        "quit -noprompt"] \n]
    close $channel

    file delete $name.spice
    catch {exec magic -dnull -noconsole -rcfile $rcfile $name.extract.tcl < /dev/null > $name.extract.log 2>@1}
    if {![file exists $name.spice]} {
        puts stderr "mim_unit: no netlist for $name, see build/mim/$name.extract.log"
        exit 1
    }
    puts "extracted $name.spice"
}

quit -noprompt
