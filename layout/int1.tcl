snap internal

proc i {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc place {cell x y {orient 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell $orient child 0 0
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
}

# vias with their metal pads, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.23}] [expr {$x + 0.2}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack12 {x y} { via1 $x $y; via2 $x $y }

# UNIT CELLS
set runit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 42.2 guard 0 m 1 nx 1]
set gunit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 62.93 guard 0 m 1 nx 1]

cellname create int1
load int1

# INPUT AND DAC RESISTOR ARRAY
# Each column is one R_u of 7 units in series, and the p and n units of a DAC element sit in
# columns mirrored about the centre, so every element and both input resistors share one
# centroid. Rin sits in the middle row of the two centre columns, between dummies. No metal
# crosses a matched body: the upper dummies reach vss on a metal3 line over the top pads.
set rpx 1.89
set rpy 46.88
set rx0 2.705
set ry0 35.18
set rhalf 23.18
set rpad0 21.045
set rpad1 23.15
set rmw 0.655
set columns {dummy dp0 dn1 dp2 dn3 dp4 dn5 dp6 inp inn dn6 dp5 dn4 dp3 dn2 dp1 dn0 dummy}
set rtop [expr {$ry0 + 6 * $rpy + $rhalf}]
set rbot [expr {$ry0 - $rhalf}]

# buses above the array and the dummy rail below it, on metal3
set ysump [expr {$rtop + 2.0}]
set ysumn [expr {$rtop + 4.0}]
set yvss [expr {$rbot - 3.0}]
set yport [expr {$rbot - 6.0}]
set ytie [expr {$rtop - 1.1}]

for {set c 0} {$c < 18} {incr c} {
    set x [expr {$rx0 + $c * $rpx}]
    set net [lindex $columns $c]
    for {set r 0} {$r < 7} {incr r} {
        place $runit $x [expr {$ry0 + $r * $rpy}]
    }
    set xl [expr {$x - $rmw}]
    set xr [expr {$x + $rmw}]
    set padlo [expr {$ry0 - $rpad1}]
    set padhi [expr {$rtop - $rhalf + $rpad1}]
    switch -glob $net {
        dummy {
            rect metal1 $xl $padlo $xr $padhi
            rect metal1 $xl $yvss $xr $padlo
            stack12 $x $yvss
            stack12 $x $ytie
        }
        d* {
            for {set r 0} {$r < 6} {incr r} {
                set yc [expr {$ry0 + $r * $rpy}]
                rect metal1 $xl [expr {$yc + $rpad0}] $xr [expr {$yc + $rpy - $rpad0}]
            }
            pin $net metal1 $xl [expr {$yport - 1.0}] $xr $padlo
            set ybus [expr {[string match dp* $net] ? $ysumn : $ysump}]
            rect metal1 $xl $padhi $xr [expr {$ybus + 0.3}]
            stack12 $x $ybus
        }
        in* {
            # dummies below and above Rin
            set ymid [expr {$ry0 + 3 * $rpy}]
            rect metal1 $xl $padlo $xr [expr {$ymid - $rpy + $rpad1}]
            rect metal1 $xl [expr {$ymid + $rpy - $rpad1}] $xr $padhi
            rect metal1 $xl $yvss $xr $padlo
            set xj [expr {$x + 0.3}]
            stack12 $xj $yvss
            stack12 $xj $ytie
            # Rin leaves on metal2 along the column's left side
            set xm [expr {$x - 0.4}]
            via1 $xm [expr {$ymid - $rpad0 - 0.4}]
            via1 $xm [expr {$ymid + $rpad0 + 0.4}]
            set ybus [expr {$net eq "inp" ? $ysump : $ysumn}]
            pin $net metal2 [expr {$xm - 0.16}] [expr {$yport - 1.0}] [expr {$xm + 0.16}] [expr {$ymid - $rpad0 - 0.2}]
            rect metal2 [expr {$xm - 0.16}] [expr {$ymid + $rpad0 + 0.2}] [expr {$xm + 0.16}] [expr {$ybus + 0.2}]
            via2 $xm $ybus
        }
    }
}
rect metal3 [expr {$rx0 - 0.2}] [expr {$ytie - 0.2}] [expr {$rx0 + 17 * $rpx + 0.2}] [expr {$ytie + 0.2}]
set rright [expr {$rx0 + 17 * $rpx + 0.705}]

# RESONATOR RESISTORS
# Three columns of three units in series for each side, folded at the ends.
set gpx 0.83
set gpy 67.61
set ghalf 33.545
set gpad0 31.41
set gpad1 33.515
set gmw 0.125
set gx0 [expr {$rright + 1.5 + 0.175}]
set gy0 [expr {$rtop - $ghalf - 2 * $gpy}]
set gbot [expr {$gy0 - $ghalf}]
set gyvss [expr {$gbot - 3.0}]
set gcolumns {dummy fbp fold fold fbn fold fold dummy}
for {set c 0} {$c < 8} {incr c} {
    set x [expr {$gx0 + $c * $gpx}]
    for {set r 0} {$r < 3} {incr r} {
        place $gunit $x [expr {$gy0 + $r * $gpy}]
    }
    set xl [expr {$x - $gmw}]
    set xr [expr {$x + $gmw}]
    set padlo [expr {$gy0 - $gpad1}]
    set padhi [expr {$gy0 + 2 * $gpy + $gpad1}]
    if {[lindex $gcolumns $c] eq "dummy"} {
        rect metal1 $xl $gyvss $xr $padhi
        rect metal2 [expr {$x - 0.16}] [expr {$gyvss - 0.16}] [expr {$x + 0.16}] [expr {$gyvss + 0.16}]
        stack12 $x $gyvss
        continue
    }
    for {set r 0} {$r < 2} {incr r} {
        set yc [expr {$gy0 + $r * $gpy}]
        rect metal1 $xl [expr {$yc + $gpad0}] $xr [expr {$yc + $gpy - $gpad0}]
    }
}
foreach {first net} {1 fbp 4 fbn} {
    set x1 [expr {$gx0 + $first * $gpx}]
    set x2 [expr {$x1 + $gpx}]
    set x3 [expr {$x2 + $gpx}]
    set padlo [expr {$gy0 - $gpad1}]
    set padhi [expr {$gy0 + 2 * $gpy + $gpad1}]
    pin $net metal1 [expr {$x1 - $gmw}] [expr {$gyvss - 4.0}] [expr {$x1 + $gmw}] $padlo
    rect metal1 [expr {$x1 - $gmw}] [expr {$padhi - 1.0}] [expr {$x2 + $gmw}] $padhi
    rect metal1 [expr {$x2 - $gmw}] $padlo [expr {$x3 + $gmw}] [expr {$padlo + 1.0}]
    set ybus [expr {$net eq "fbp" ? $ysumn : $ysump}]
    rect metal1 [expr {$x3 - $gmw}] $padhi [expr {$x3 + $gmw}] [expr {$ybus + 0.3}]
    rect metal1 [expr {$x3 - 0.16}] [expr {$ybus - 0.3}] [expr {$x3 + 0.16}] [expr {$ybus + 0.3}]
    stack12 $x3 $ybus
}
set gright [expr {$gx0 + 7 * $gpx + 0.175}]

# vss on metal3 under both arrays
rect metal3 [expr {$rx0 - 0.5}] [expr {$yvss - 0.5}] [expr {$gright + 3.0}] [expr {$yvss + 0.5}]
rect metal3 [expr {$gx0 - 0.5}] [expr {$gyvss - 0.5}] [expr {$gright + 3.0}] [expr {$gyvss + 0.5}]
rect metal3 [expr {$gright + 2.0}] [expr {$yvss - 0.5}] [expr {$gright + 3.0}] [expr {$gyvss + 0.5}]
pin vss metal3 [expr {$rx0 - 0.5}] [expr {$yvss - 0.5}] [expr {$rx0 + 0.5}] [expr {$yvss + 0.5}]

# summing-node buses
set xbus1 [expr {$gright + 10.0}]
rect metal3 [expr {$rx0 - 0.5}] [expr {$ysump - 0.5}] $xbus1 [expr {$ysump + 0.5}]
rect metal3 [expr {$rx0 - 0.5}] [expr {$ysumn - 0.5}] $xbus1 [expr {$ysumn + 0.5}]

# CAPACITOR ARRAY
# Each side is one metal3 bottom plate (the output) under C0 and its bank. The bank's units
# sit in two rows above and two below C0, each bit paired with its point mirror about C0's
# centre, and the spare place of bit 0 holds a shorted dummy. The n side is the p side's
# mirror image about the centre line, where both summing nodes run down on metal4.
set xc [expr {$xbus1 + 44.0}]
set ym0 250.0
set cu 7.3
set cpx 8.5
set c0 29.55
set rowy {59.95 50.45 {} {} {} {} 10.0 0.5}
set bits {{3 3 3 3} {2 1 0 2} {} {} {} {} {2 dummy 1 2} {3 3 3 3}}
set side -1

proc x {u} { return [expr {$::xc + $::side * $u}] }
proc urect {layer u1 y1 u2 y2} {
    set x1 [x $u1]
    set x2 [x $u2]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$::ym0 + $y1}] $x2 [expr {$::ym0 + $y2}]
}
proc uvia3 {u y} { via3 [x $u] [expr {$::ym0 + $y}] }
proc uvia2 {u y} { via2 [x $u] [expr {$::ym0 + $y}] }
proc uvia1 {u y} { via1 [x $u] [expr {$::ym0 + $y}] }
# A MIM: capm on the plate, its contact, and metal4 over the whole top plate. Magic's sky130A
# extraction counts that metal4's overlap on the metal3 plate as capacitance between the plates,
# beside the MIM device whose model already holds it: 79.8 fF on C0 and 5.9 fF on a unit, which
# is no wiring (tests/test_mim_overcount.py, tool_mim_overcount in signoff/pending).
proc mim {u y w h} {
    urect mimcap $u $y [expr {$u + $w}] [expr {$y + $h}]
    urect mimcapcontact [expr {$u + 0.2}] [expr {$y + 0.2}] [expr {$u + $w - 0.2}] [expr {$y + $h - 0.2}]
    urect metal4 [expr {$u + 0.1}] [expr {$y + 0.1}] [expr {$u + $w - 0.1}] [expr {$y + $h - 0.1}]
}
# bit bus u, outward of the plate
proc ubus {bit} { return [expr {38.25 + (3 - $bit) * 1.0}] }
proc ucol {col} { return [expr {3.5 + (3 - $col) * $::cpx}] }

foreach side {-1 1} plate {outn outp} sum {sump sumn} {
    urect metal3 3.0 0 36.8 67.75
    box values [i [x 20.0]] [i [expr {$ym0 + 18.0}]] [i [x 20.0]] [i [expr {$ym0 + 18.0}]]
    label $plate c metal3
    for {set row 0} {$row < 8} {incr row} {
        set y [lindex $rowy $row]
        if {$y eq ""} continue
        for {set col 0} {$col < 4} {incr col} {
            mim [ucol $col] $y $cu $cu
        }
    }
    set top [expr {$y + $cu}]

    # C0, into the summing node on the centre line
    set u0 [expr {(3.5 + [ucol 0] + $cu - $c0) / 2.0 + 0.0}]
    mim $u0 19.3 $c0 $c0
    urect metal4 0.5 30.0 [expr {$u0 + 1.0}] 38.0

    # bit 3 rows, strapped along the row
    foreach row {0 7} {
        set y [lindex $rowy $row]
        urect metal4 [expr {[ucol 3] + 0.1}] [expr {$y + 0.1}] [expr {[ucol 0] + $cu - 0.1}] [expr {$y + $cu - 0.1}]
        urect metal4 [expr {[ucol 0] + $cu - 0.1}] [expr {$y + 2.0}] [expr {[ubus 3] + 0.25}] [expr {$y + 3.0}]
        uvia3 [ubus 3] [expr {$y + 2.5}]
    }

    # outer column, straight out to its bus
    foreach row {1 6} {
        set y [lindex $rowy $row]
        urect metal4 [expr {[ucol 0] + $cu - 0.1}] [expr {$y + 2.0}] [expr {[ubus 2] + 0.25}] [expr {$y + 3.0}]
        uvia3 [ubus 2] [expr {$y + 2.5}]
    }

    # row 1: bit 1 and bit 2 on the tracks above it, bit 0 on the track below
    set y1 [lindex $rowy 1]
    set ya [expr {$y1 + $cu + 0.35}]
    set yb [expr {$y1 + $cu + 1.45}]
    set yz [expr {$y1 - 1.15}]
    foreach {col bit ytrack} [list 1 1 $ya 3 2 $yb 2 0 $yz] {
        set um [expr {[ucol $col] + $cu / 2.0}]
        if {$ytrack > $y1} {
            urect metal4 [expr {$um - 0.5}] [expr {$y1 + $cu - 0.2}] [expr {$um + 0.5}] [expr {$ytrack + 0.4}]
        } else {
            urect metal4 [expr {$um - 0.5}] $ytrack [expr {$um + 0.5}] [expr {$y1 + 0.2}]
        }
        urect metal4 [expr {$um - 0.5}] $ytrack [expr {[ubus $bit] + 0.25}] [expr {$ytrack + 0.4}]
        uvia3 [ubus $bit] [expr {$ytrack + 0.2}]
    }

    # row 6: bit 1 and bit 2 on the tracks below it; the dummy's top plate joins the output
    set y6 [lindex $rowy 6]
    set ya [expr {$y6 - 0.75}]
    set yb [expr {$y6 - 1.85}]
    foreach {col bit ytrack} [list 2 1 $ya 3 2 $yb] {
        set um [expr {[ucol $col] + $cu / 2.0}]
        urect metal4 [expr {$um - 0.5}] $ytrack [expr {$um + 0.5}] [expr {$y6 + 0.2}]
        urect metal4 [expr {$um - 0.5}] $ytrack [expr {[ubus $bit] + 0.25}] [expr {$ytrack + 0.4}]
        uvia3 [ubus $bit] [expr {$ytrack + 0.2}]
    }
    set um [expr {[ucol 1] + $cu / 2.0}]
    urect metal4 [expr {$um - 0.5}] [expr {$y6 + $cu - 0.2}] [expr {$um + 0.5}] [expr {$y6 + $cu + 1.3}]
    uvia3 $um [expr {$y6 + $cu + 1.0}]

    # summing node down the centre, and the bit buses down to the switches
    set ybus [expr {$side < 0 ? $ysump : $ysumn}]
    urect metal4 0.5 [expr {176.0 - $ym0}] 2.0 [expr {$ybus - $ym0 + 0.5}]
    uvia3 1.25 [expr {$ybus - $ym0}]
    foreach bit {0 1 2 3} {
        urect metal3 [expr {[ubus $bit] - 0.25}] [expr {-7.0 + $bit * 1.0}] [expr {[ubus $bit] + 0.25}] 66.0
    }
}
rect metal3 [expr {$xbus1 - 1.0}] [expr {$ysump - 0.5}] [x 0.5] [expr {$ysump + 0.5}]
set side 1
rect metal3 [expr {$xbus1 - 1.0}] [expr {$ysumn - 0.5}] [x 2.0] [expr {$ysumn + 0.5}]

# SWITCHES
# The bank switches and the reset switch of each side sit under its plate, drains up, sources
# on a metal3 rail into the summing node. Each bit bus steps in over its switch, inner buses
# higher, so that no two cross. Gates rise to the code lines, which span both sides.
set ysrc -16.0
set fpitch 0.79
proc nswitch {cell u w nf} {
    set xd [x $u]
    set yd [expr {$::ym0 + $::ysrc + $w / 2.0 - 0.4 * ($w < 3.0) - 1.0 * ($w >= 3.0)}]
    place $cell $xd $yd
    set x0 [expr {$xd - $nf * $::fpitch / 2.0}]
    set xn [expr {$xd + $nf * $::fpitch / 2.0}]
    set ys [expr {$::ym0 + $::ysrc}]
    set ydr [expr {$ys + ($w < 3.0 ? 0.8 : 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [expr {$x0 + $k * $::fpitch}] [expr {$k % 2 ? $ydr : $ys}]
    }
    rect metal2 [expr {$x0 - 0.16}] [expr {$ys - 0.19}] [expr {$xn + 0.16}] [expr {$ys + 0.19}]
    rect metal2 [expr {$x0 - 0.16}] [expr {$ydr - 0.19}] [expr {$xn + 0.16}] [expr {$ydr + 0.19}]
    set xv [expr {$x0 + $::fpitch / 2.0}]
    via2 $xv $ys
    via2 $xv $ydr
    set yg [expr {$yd + $w / 2.0 + 0.16}]
    rect metal1 [expr {$x0 + 0.165}] $yg [expr {$xn - 0.165}] [expr {$yg + 0.23}]
    return [list $xv $ydr [expr {$x0 + $::fpitch / 2.0}] [expr {$yg + 0.23}]]
}
set bankcell {}
foreach nf {1 2 4 8} {
    lappend bankcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt w 1.5 l 0.5 nf $nf guard 0]
}
set rstcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt w 4 l 0.5 nf 2 guard 0]
set ucode {31.0 26.0 20.0 12.0}
set ycode {-8.5 -9.3 -10.1 -10.9 -11.7}
foreach side {-1 1} {
    foreach bit {0 1 2 3} {
        lassign [nswitch [lindex $bankcell $bit] [lindex $ucode $bit] 1.5 [expr {1 << $bit}]] xv yv xg yg
        set ystep [expr {-4.0 - (3 - $bit) * 1.0}]
        set uv [expr {$::side * ($xv - $xc)}]
        urect metal3 [expr {$uv - 0.2}] [expr {$ystep - 0.25}] [expr {[ubus $bit] + 0.25}] [expr {$ystep + 0.25}]
        urect metal3 [expr {$uv - 0.2}] [expr {$yv - $ym0}] [expr {$uv + 0.2}] [expr {$ystep + 0.25}]
        set yc [expr {$ym0 + [lindex $ycode $bit]}]
        rect metal1 [expr {$xg - 0.16}] [expr {$yg - 0.1}] [expr {$xg + 0.16}] $yc
        via1 $xg $yc
    }
    lassign [nswitch $rstcell 5.0 4.0 2] xv yv xg yg
    set uv [expr {$::side * ($xv - $xc)}]
    urect metal3 [expr {$uv - 0.2}] [expr {$yv - $ym0}] [expr {$uv + 0.2}] 0.5
    set yc [expr {$ym0 + [lindex $ycode 4]}]
    rect metal1 [expr {$xg - 0.16}] [expr {$yg - 0.1}] [expr {$xg + 0.16}] $yc
    via1 $xg $yc
    urect metal3 0.5 [expr {$ysrc - 0.2}] 31.5 [expr {$ysrc + 0.2}]
    uvia3 1.25 $ysrc
}
set side -1
set xcode0 [expr {[x 34.0]}]
set side 1
set xcode1 [expr {[x 34.0]}]
foreach net {code0 code1 code2 code3 rst} y $ycode {
    pin $net metal2 $xcode0 [expr {$ym0 + $y - 0.2}] $xcode1 [expr {$ym0 + $y + 0.2}]
}

# substrate tap under the switches
set ytap [expr {$ym0 + $ysrc - 3.2}]
rect mvpsubdiff [expr {$xcode0}] [expr {$ytap - 0.3}] $xcode1 [expr {$ytap + 0.3}]
rect mvpsubdiffcont [expr {$xcode0 + 0.2}] [expr {$ytap - 0.1}] [expr {$xcode1 - 0.2}] [expr {$ytap + 0.1}]
rect locali [expr {$xcode0 + 0.1}] [expr {$ytap - 0.17}] [expr {$xcode1 - 0.1}] [expr {$ytap + 0.17}]
rect viali [expr {$xcode0 + 0.3}] [expr {$ytap - 0.1}] [expr {$xcode1 - 0.3}] [expr {$ytap + 0.1}]
rect metal1 [expr {$xcode0 + 0.2}] [expr {$ytap - 0.2}] [expr {$xcode1 - 0.2}] [expr {$ytap + 0.2}]

# OP-AMP
# Rows from the top: the p-channel row in one n-well under the compensation, then the input
# pair with the error pair, the tail with the error tail and the input-stage sinks, and the
# output sinks, split in two halves each and cross-coupled over two rows. The input pair, the
# loads and the output devices are split in two instances each, placed so that both devices of
# a pair have their centroid on the row's centre. Every finger is 20 um wide. Sources run on
# metal2 straps near the bottom of each row, drains near the top, and the gates on a metal1 bar
# above. Metal3 runs across and metal4 runs down; the CM-sense passives sit below the rows.
proc o {u} { return [expr {$::xc + $u}] }
proc orect {layer u1 y1 u2 y2} {
    if {$u1 > $u2} { set t $u1; set u1 $u2; set u2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [o $u1] $y1 [o $u2] $y2
}
proc hw {layer y u1 u2 {w 0.5}} {
    lassign [lsort -real [list $u1 $u2]] u1 u2
    orect $layer [expr {$u1 - $w / 2}] [expr {$y - $w / 2}] [expr {$u2 + $w / 2}] [expr {$y + $w / 2}]
}
proc vw {layer u y1 y2 {w 0.5}} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    orect $layer [expr {$u - $w / 2}] [expr {$y1 - $w / 2}] [expr {$u + $w / 2}] [expr {$y2 + $w / 2}]
}
# vias from metal a up to metal b at (u, y)
proc up {a b u y} {
    for {set m $a} {$m < $b} {incr m} { via$m [o $u] $y }
}
proc oplabel {name layer u y} {
    box values [i [o $u]] [i $y] [i [o $u]] [i $y]
    label $name c $layer
}

# each device is centred on (u, yd): sources at yd - sd, drains at yd + sd
set strap 9.0
proc fet {cell nf pitch u yd gate {sd ""}} {
    if {$sd eq ""} { set sd $::strap }
    place $cell [o $u] $yd
    set u0 [expr {$u - $nf * $pitch / 2.0}]
    set un [expr {$u + $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [o [expr {$u0 + $k * $pitch}]] [expr {$k % 2 ? $yd + $sd : $yd - $sd}]
    }
    orect metal2 [expr {$u0 - 0.16}] [expr {$yd - $sd - 0.19}] [expr {$un + 0.16}] [expr {$yd - $sd + 0.19}]
    orect metal2 [expr {$u0 - 0.16}] [expr {$yd + $sd - 0.19}] [expr {$un + 0.16}] [expr {$yd + $sd + 0.19}]
    set yg [expr {$yd + $gate}]
    orect metal1 [expr {$u0 + 0.165}] [expr {$yg - 0.115}] [expr {$un - 0.165}] [expr {$yg + 0.115}]
}
# contacts to a gate bar stand 0.5 um above it, clear of the drain fingers
proc gate {b u yg} {
    orect metal1 [expr {$u - 0.16}] $yg [expr {$u + 0.16}] [expr {$yg + 0.6}]
    up 1 $b $u [expr {$yg + 0.5}]
}
# a diode: drain strap up to the gate bar beside the first finger
proc diode {nf pitch u yd gate} {
    set ug [expr {$u - $nf * $pitch / 2.0 + $pitch / 2.0}]
    orect metal2 [expr {$ug - 0.16}] [expr {$yd + $::strap}] [expr {$ug + 0.16}] [expr {$yd + $gate + 0.5}]
    gate 2 $ug [expr {$yd + $gate}]
}
proc tap {type u1 u2 y} {
    if {$type eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    orect $d $u1 [expr {$y - 0.3}] $u2 [expr {$y + 0.3}]
    orect $c [expr {$u1 + 0.2}] [expr {$y - 0.1}] [expr {$u2 - 0.2}] [expr {$y + 0.1}]
    orect locali [expr {$u1 + 0.1}] [expr {$y - 0.17}] [expr {$u2 - 0.1}] [expr {$y + 0.17}]
    orect viali [expr {$u1 + 0.3}] [expr {$y - 0.1}] [expr {$u2 - 0.3}] [expr {$y + 0.1}]
    orect metal1 [expr {$u1 + 0.2}] [expr {$y - 0.2}] [expr {$u2 - 0.2}] [expr {$y + 0.2}]
}
proc omim {u1 y1 u2 y2} {
    lassign [lsort -real [list $u1 $u2]] u1 u2
    orect metal3 [expr {$u1 - 0.5}] [expr {$y1 - 0.5}] [expr {$u2 + 0.5}] [expr {$y2 + 0.5}]
    orect mimcap $u1 $y1 $u2 $y2
    orect mimcapcontact [expr {$u1 + 0.2}] [expr {$y1 + 0.2}] [expr {$u2 - 0.2}] [expr {$y2 - 0.2}]
    orect metal4 [expr {$u1 + 0.1}] [expr {$y1 + 0.1}] [expr {$u2 - 0.1}] [expr {$y2 - 0.1}]
}

set nl1 1.29
set nl05 0.79
proc nmos {nf l} { return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 20 l $l nf $nf guard 0] }
proc nlvt {nf} { return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 20 l 0.5 nf $nf guard 0] }
proc plvt {nf} { return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 20 l 0.5 nf $nf guard 0] }
set gn 10.275
set gp 10.32
set sd $strap
set yp 190.0
set y1 164.0
set y2 138.0
set y3 112.0
set y4 86.0
set ycm 45.0
set ytop [expr {$ycm + 21.0}]
set ybot [expr {$ycm - 21.0}]

# p-channel row: M5N b, M5P a, M3N b, M3P a, MP1 | MP2, M3N a, M3P b, M5N a, M5P b, sources
# on one vdd strap. Odd finger counts split unevenly, so each smaller half sits further out:
# 4 fingers at 24 um balance 3 at 32 um, and 2 at 10 um balance 1 at 20 um.
foreach {nf u} {3 -32.0 4 -24.0 1 -20.0 2 -10.0 1 -7.5 1 7.5 2 10.0 1 20.0 4 24.0 3 32.0} {
    fet [plvt $nf] $nf $nl05 $u $yp $gp
}
orect metal2 -34.2 [expr {$yp - $sd - 0.19}] 34.2 [expr {$yp - $sd + 0.19}]
# 20 um fingers need an n-tap above the row too, to stay within 15 um of one (LU.3)
orect nwell -35.5 [expr {$yp - 12.7}] 35.5 [expr {$yp + 12.5}]
set ynt [expr {$yp - 11.9}]
tap n -34.5 34.5 $ynt
tap n -34.5 34.5 [expr {$yp + 11.6}]
foreach u {-34.0 34.0} {
    vw metal1 $u $ynt [expr {$yp + 11.6}] 0.32
    via1 [o $u] [expr {$yp - $sd}]
}
oplabel vdd metal2 0 [expr {$yp - $sd}]
diode 1 $nl05 -7.5 $yp $gp
diode 1 $nl05 7.5 $yp $gp
set ygp [expr {$yp + $gp}]
orect metal1 -20.23 [expr {$ygp - 0.115}] -7.3 [expr {$ygp + 0.115}]
orect metal1 9.4 [expr {$ygp - 0.115}] 20.23 [expr {$ygp + 0.115}]

# input pair and error pair: M1P a, M1N a, ME1 | ME2, M1N b, M1P b; the error pair's gate bars
# stretched to the side for a contact
foreach {nf u} {2 -17.0 2 -13.0 2 -7.5 2 7.5 2 13.0 2 17.0} {
    fet [nlvt $nf] $nf $nl05 $u $y1 $gn
}
foreach s {-1 1} {
    orect metal2 [expr {$s * 12.05}] [expr {$y1 - $sd - 0.19}] [expr {$s * 17.95}] [expr {$y1 - $sd + 0.19}]
}
set ygn [expr {$y1 + $gn}]
orect metal1 -10.66 [expr {$ygn - 0.115}] -7.5 [expr {$ygn + 0.115}]
orect metal1 7.5 [expr {$ygn - 0.115}] 10.66 [expr {$ygn + 0.115}]

# tail halves, error tail and the reset-mode bleeds, whose drains sit in line with the tail's
foreach {nf u} {3 -12.5 2 0 3 12.5} {
    fet [nmos $nf 1] $nf $nl1 $u $y2 $gn
}
# Each bleed is four devices in series, chained outwards from its drain at 20 um. The drain
# sits at the drain strap's height and the top gate contacts 0.5 um under the gate bar, so
# only the device width moves the chain's bottom end.
set wsink 8
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wsink l 0.25 nf 1 guard 0]
set ysink [expr {$y2 + $sd + 0.5 - $wsink / 2.0}]
set ysrc [expr {$ysink - $wsink / 2.0 + 0.5}]
set sinkpitch 1.5
foreach s {-1 1} {
    for {set k 0} {$k < 4} {incr k} {
        set u [expr {$s * (20.27 + $k * $sinkpitch)}]
        place $sink [o $u] $ysink
        # the short device's own gate contact below it is too small an island of metal1
        orect metal1 [expr {$u - 0.35}] [expr {$ysink - $wsink / 2.0 - 0.55}] [expr {$u + 0.35}] [expr {$ysink - $wsink / 2.0 - 0.17}]
        orect metal1 [expr {$u - 0.48}] [expr {$ysink + $wsink / 2.0 + 0.16}] [expr {$u + 0.48}] [expr {$y2 + $gn}]
        if {$k < 3} {
            orect metal1 [expr {$u + $s * 0.155}] [expr {$ysink - 0.3}] [expr {$u + $s * ($sinkpitch - 0.155)}] [expr {$ysink + 0.3}]
        }
    }
    via1 [o [expr {$s * 20.0}]] [expr {$y2 + $sd}]
    set uvss [expr {$s * (20.27 + 3 * $sinkpitch + 0.27)}]
    via1 [o $uvss] $ysrc
    vw metal2 $uvss [expr {$y2 - $sd}] $ysrc 0.38
}
set ubar [expr {20.27 + 3 * $sinkpitch + 0.48}]
orect metal1 -$ubar [expr {$y2 + $gn - 0.115}] $ubar [expr {$y2 + $gn + 0.115}]
orect metal2 20.0 [expr {$y2 - $sd - 0.19}] [expr {$ubar - 0.2}] [expr {$y2 - $sd + 0.19}]

# output sinks, cross-coupled: M6P a | MB0 | M6N a over M6N b | M6P b
foreach {nf u} {5 -9.0 1 0 5 9.0} {
    fet [nmos $nf 1] $nf $nl1 $u $y3 $gn
}
diode 1 $nl1 0 $y3 $gn
orect metal1 -12.0 [expr {$y3 + $gn - 0.115}] 12.0 [expr {$y3 + $gn + 0.115}]
foreach {nf u} {5 -9.0 5 9.0} {
    fet [nmos $nf 1] $nf $nl1 $u $y4 $gn
}
orect metal1 -12.0 [expr {$y4 + $gn - 0.115}] 12.0 [expr {$y4 + $gn + 0.115}]

# vss: source straps of the three lower rows, the taps, and a metal4 spine on the left
foreach y [list $y2 $y3 $y4] right {20.3 12.4 12.4} {
    orect metal2 -43.2 [expr {$y - $sd - 0.19}] $right [expr {$y - $sd + 0.19}]
    up 2 4 -43.0 [expr {$y - $sd}]
}
foreach y [list $y1 $y2 $y3 $y4] right {17.5 21.5 13.5 13.5} {
    tap p -43.4 $right [expr {$y - 11.7}]
    up 1 4 -43.0 [expr {$y - 11.7}]
}
# the input row's upper half is over 15 um from the tap below it (LU.2), so it gets one above
tap p -43.4 17.5 [expr {$y1 + 12.0}]
up 1 4 -43.0 [expr {$y1 + 12.0}]
set ysw [expr {$ytap - 0.0}]
orect metal1 -43.3 [expr {$ysw - 0.2}] -33.0 [expr {$ysw + 0.2}]
up 1 4 -43.0 $ysw
vw metal4 -43.0 [expr {$yvss}] $ysw
rect metal3 [expr {$gright + 2.0}] [expr {$yvss - 0.5}] [o -42.7] [expr {$yvss + 0.5}]
up 3 4 -43.0 $yvss

# ibias: gate bars of the three lower rows
vw metal4 3.0 [expr {$y4 + $gn + 0.5}] [expr {$y2 + $gn + 0.5}]
foreach y [list $y2 $y3 $y4] {
    gate 4 3.0 [expr {$y + $gn}]
}
oplabel ibias metal4 3.0 [expr {$y3 + 5.0}]

# tail: drains of the tail halves to the input pair's sources
set ytail [expr {$y2 + 13.0}]
hw metal3 $ytail -13.5 13.5
foreach s {-1 1} {
    up 2 3 [expr {$s * 13.5}] [expr {$y2 + $sd}]
    up 2 3 [expr {$s * 13.5}] [expr {$y1 - $sd}]
    vw metal3 [expr {$s * 13.5}] [expr {$y2 + $sd}] [expr {$y1 - $sd}]
}

# etail: error tail drain up to the error pair's sources, which share one strap
orect metal2 -8.45 [expr {$y1 - $sd - 0.19}] 8.45 [expr {$y1 - $sd + 0.19}]
vw metal2 0 [expr {$y2 + $sd}] [expr {$y1 - $sd}] 0.32

# summing nodes onto the input pair's gates: sump across to the outer halves, sumn above it and
# down on metal4 to the inner halves
set ysum [expr {$y1 + 13.0}]
set ysumb [expr {$ysum + 1.5}]
up 3 4 -1.25 $ysum
hw metal3 $ysum -17.0 17.0
up 3 4 1.25 $ysumb
hw metal3 $ysumb -13.0 13.0
foreach s {-1 1} {
    vw metal3 [expr {$s * 17.0}] [expr {$ygn + 0.5}] $ysum
    gate 3 [expr {$s * 17.0}] $ygn
    vw metal4 [expr {$s * 13.0}] [expr {$ygn + 0.5}] $ysumb
    up 3 4 [expr {$s * 13.0}] $ysumb
    gate 4 [expr {$s * 13.0}] $ygn
}
oplabel cmg metal1 -7.5 $ygn
oplabel vcm metal1 7.5 $ygn

# ea: mirror gates and the error pair's drain
set yea [expr {$ygp + 0.5}]
hw metal3 $yea -11.0 11.0
gate 3 -11.0 $ygp
gate 3 11.0 $ygp
up 2 4 -7.5 [expr {$yp + $sd}]
vw metal4 -7.5 [expr {$yp + $sd}] [expr {$y1 + $sd}]
up 2 4 -7.5 [expr {$y1 + $sd}]

# eb: its diode to the other drain of the error pair
up 2 4 7.5 [expr {$yp + $sd}]
vw metal4 7.5 [expr {$yp + $sd}] [expr {$y1 + $sd}]
up 2 4 7.5 [expr {$y1 + $sd}]

# x1m, x1p: first-stage drains, the sinks, the output gates and the zero resistors
set rcomp [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 2 guard 0 m 1 nx 1]
set yrc [expr {$yp + 17.0}]
foreach s {-1 1} {
    set ux [expr {$s * 15.0}]
    vw metal4 $ux [expr {$y2 + $sd}] [expr {$yrc - 2.0}]
    up 2 3 [expr {$s * 20.0}] [expr {$y2 + $sd}]
    hw metal3 [expr {$y2 + $sd}] [expr {$s * 20.0}] $ux
    up 3 4 $ux [expr {$y2 + $sd}]
    gate 3 [expr {$s * 24.0}] $ygp
    hw metal3 $yea [expr {$s * 24.0}] $ux
    up 3 4 $ux $yea

    # zero resistor and Miller capacitor
    place $rcomp [o $ux] $yrc
    up 1 4 $ux [expr {$yrc - 2.0}]
    up 1 4 $ux [expr {$yrc + 2.0}]
    hw metal4 [expr {$yrc + 2.0}] $ux [expr {$s * 21.0}]
    omim [expr {$s * 20.0}] [expr {$yrc - 1.0}] [expr {$s * 40.0}] [expr {$yrc + 19.0}]
    vw metal3 [expr {$s * 30.0}] [expr {$yp + $sd}] [expr {$yrc - 1.5}]
}

# halves across the rows on metal3, each drain dropping to its track on a metal2 stub
proc track {y u1 u2 ucolumn} {
    hw metal3 $y $u1 $u2
    up 3 4 $ucolumn $y
}
proc stub {u ystrap y} {
    vw metal2 $u $y $ystrap 0.32
    up 2 3 $u $y
}
set yx1m [expr {$y1 + $sd - 3.0}]
set yx1p [expr {$y1 + $sd - 4.5}]
track $yx1m -17.0 17.0 -15.0
track $yx1p -13.0 15.0 15.0
foreach u {-17.0 17.0} { stub $u [expr {$y1 + $sd}] $yx1m }
foreach u {-13.0 13.0} { stub $u [expr {$y1 + $sd}] $yx1p }

set yx1m [expr {$yp + $sd - 3.0}]
set yx1p [expr {$yp + $sd - 4.5}]
set youtn [expr {$yp + $sd - 6.5}]
set youtp [expr {$yp + $sd - 8.0}]
track $yx1m -15.0 32.0 -15.0
track $yx1p -32.0 15.0 15.0
track $youtn -32.0 41.0 41.0
track $youtp -41.0 32.0 -41.0
foreach u {-10.0 20.0} { stub $u [expr {$yp + $sd}] $yx1m }
foreach u {-20.0 10.0} { stub $u [expr {$yp + $sd}] $yx1p }
stub -32.0 [expr {$yp + $sd}] $youtn
stub 32.0 [expr {$yp + $sd}] $youtp
foreach s {-1 1} y [list $yx1p $yx1m] {
    set u [expr {$s * 32.0}]
    gate 4 $u $ygp
    vw metal4 $u $y [expr {$ygp + 0.5}]
    up 3 4 $u $y
}

# outp, outn: output drains, crossing under the last row to the far half of the sinks
foreach s {-1 1} net {amp_p amp_n} ycross {72.0 70.5} {
    set ua [expr {$s * 41.0}]
    vw metal4 $ua $ybot [expr {$yp + $sd}]
    up 3 4 $ua [expr {$yp + $sd}]
    hw metal3 [expr {$yp + $sd}] $ua [expr {$s * 24.0}]
    up 2 3 [expr {$s * 24.0}] [expr {$yp + $sd}]
    up 3 4 $ua [expr {$y3 + $sd}]
    hw metal3 [expr {$y3 + $sd}] $ua [expr {$s * 9.0}]
    up 2 3 [expr {$s * 9.0}] [expr {$y3 + $sd}]
    up 3 4 $ua $ycross
    hw metal3 $ycross $ua [expr {-$s * 12.0}]
    up 3 4 [expr {-$s * 12.0}] $ycross
    vw metal4 [expr {-$s * 12.0}] $ycross [expr {$y4 + $sd}]
    up 2 4 [expr {-$s * 12.0}] [expr {$y4 + $sd}]
    oplabel $net metal4 $ua 150.0
}

# CM sense: RSP, RS3 x3, RSN in one row, tops on cms; CSP, CSN and CS3 beside
set rsense [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 40 guard 0 m 1 nx 1]
foreach k {-2 -1 0 1 2} {
    place $rsense [o [expr {$k * 1.17}]] $ycm
}
orect metal1 -2.64 [expr {$ytop - 1.0}] 2.64 [expr {$ytop + 1.05}]
orect metal1 -1.47 [expr {$ybot - 1.05}] 1.47 [expr {$ybot + 1.0}]
oplabel cms metal1 0 $ytop
foreach s {-1 1} {
    set ur [expr {$s * 2.34}]
    up 1 3 $ur $ybot
    hw metal3 $ybot $ur [expr {$s * 41.0}]
    up 3 4 [expr {$s * 41.0}] $ybot
    omim [expr {$s * 13.0}] [expr {$ycm + 5.0}] [expr {$s * 20.0}] [expr {$ycm + 12.0}]
    hw metal3 [expr {$ycm + 8.5}] [expr {$s * 20.5}] [expr {$s * 41.0}]
    up 3 4 [expr {$s * 41.0}] [expr {$ycm + 8.5}]
    vw metal4 [expr {$s * 16.5}] [expr {$ycm + 11.5}] $ytop
    up 3 4 [expr {$s * 16.5}] $ytop
}
up 1 3 0 $ytop
hw metal3 $ytop -16.5 27.0
omim 22.0 [expr {$ycm - 15.0}] 32.0 [expr {$ycm - 5.0}]
vw metal4 27.0 [expr {$ycm - 5.5}] $ytop
up 3 4 27.0 $ytop

# vcm: the RS3 bottoms and CS3 up to the error pair's gate
set yvcm [expr {$ycm - 27.0}]
up 1 3 0 $ybot
vw metal3 0 $yvcm $ybot
hw metal3 $yvcm 0 10.5
up 3 4 10.5 $yvcm
hw metal3 [expr {$ycm - 10.0}] 10.5 21.5
up 3 4 10.5 [expr {$ycm - 10.0}]
vw metal4 10.5 $yvcm [expr {$ygn + 0.5}]
gate 4 10.5 $ygn

gds write build/layout/int1.gds
quit -noprompt
