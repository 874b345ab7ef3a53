# Magic script for tests/test_mim_overcount.py: lone MIM capacitors drawn as layout/int1.tcl draws C0 and a bank unit.
#
# Written for the test, not taken from the layout. Each cell is one MIM on its own metal3
# bottom plate, with the plate, the MIM, its contact, its metal4 top-plate cover and its strap
# at int1's sizes and offsets (int1.tcl's `mim` proc and its C0 and outer-column straps), on
# the side where int1's u runs to the right. The _bare cells leave the strap out, so that the
# metal4 lies wholly inside the MIM's own area. The test sets out_dir before sourcing this;
# each cell is written to out_dir/CELL.gds.
#   c0, c0_bare:     C0, 29.55 um, strap 0.5..(u0 + 1) x 30..38 um into the summing node
#   unit, unit_bare: an outer-column bank unit (row 1, column 0), 7.3 um, strap 1 um wide
#                    out to its bit bus, ending on a via3 there
# Labels: top on the top plate's metal4, bot on the plate.

snap internal
proc i {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# as int1.tcl's mim
proc mim {u y w h} {
    rect mimcap $u $y [expr {$u + $w}] [expr {$y + $h}]
    rect mimcapcontact [expr {$u + 0.2}] [expr {$y + 0.2}] [expr {$u + $w - 0.2}] [expr {$y + $h - 0.2}]
    rect metal4 [expr {$u + 0.1}] [expr {$y + 0.1}] [expr {$u + $w - 0.1}] [expr {$y + $h - 0.1}]
}
proc labelled {name layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# int1's capacitor array, one side: plate, unit size and pitch, C0's size
set cu 7.3
set cpx 8.5
set c0 29.55
proc ucol {col} { return [expr {3.5 + (3 - $col) * $::cpx}] }
proc ubus {bit} { return [expr {38.25 + (3 - $bit) * 1.0}] }
proc plate {} {
    rect metal3 3.0 0 36.8 67.75
    labelled bot metal3 20.0 2.0
}

foreach strap {1 0} suffix {"" _bare} {
    # C0, centred on the bank's columns, strapped into the summing node
    cellname create c0$suffix
    load c0$suffix
    plate
    set u0 [expr {(3.5 + [ucol 0] + $cu - $c0) / 2.0}]
    mim $u0 19.3 $c0 $c0
    if {$strap} { rect metal4 0.5 30.0 [expr {$u0 + 1.0}] 38.0 }
    labelled top metal4 [expr {$u0 + 0.15}] 34.0
    gds write [file join $out_dir c0$suffix.gds]

    # a bank unit of the outer column (row 1, bit 2), strapped out to its bit bus
    cellname create unit$suffix
    load unit$suffix
    plate
    set y 50.45
    set u [ucol 0]
    mim $u $y $cu $cu
    if {$strap} {
        rect metal4 [expr {$u + $cu - 0.1}] [expr {$y + 2.0}] [expr {[ubus 2] + 0.25}] [expr {$y + 3.0}]
        via3 [ubus 2] [expr {$y + 2.5}]
    }
    labelled top metal4 [expr {$u + 0.15}] [expr {$y + 3.65}]
    gds write [file join $out_dir unit$suffix.gds]
}

quit -noprompt
