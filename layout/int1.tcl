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
set gunit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 50.68 guard 0 m 1 nx 1]

cellname create int1
load int1

# INPUT AND DAC RESISTOR ARRAY
# Each column is one R_u of 7 units in series, and the p and n units of a DAC element sit in
# columns mirrored about the centre, so every element and both input resistors share one
# centroid. Rin sits in the middle row of the two centre columns, between dummies.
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
            # dummies below and above Rin, joined on metal3 past it
            set ylo2 [expr {$ry0 + 2 * $rpy}]
            set ymid [expr {$ry0 + 3 * $rpy}]
            set yhi4 [expr {$ry0 + 4 * $rpy}]
            rect metal1 $xl $padlo $xr [expr {$ylo2 + $rpad1}]
            rect metal1 $xl [expr {$yhi4 - $rpad1}] $xr $padhi
            rect metal1 $xl $yvss $xr $padlo
            set xj [expr {$x + 0.3}]
            stack12 $xj $yvss
            stack12 $xj [expr {$ylo2 + $rpad0 + 0.4}]
            stack12 $xj [expr {$yhi4 - $rpad0 - 0.4}]
            rect metal3 [expr {$xj - 0.2}] [expr {$ylo2 + $rpad0 + 0.2}] [expr {$xj + 0.2}] [expr {$yhi4 - $rpad0 - 0.2}]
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
set rright [expr {$rx0 + 17 * $rpx + 0.705}]

# RESONATOR RESISTORS
# Three columns of three units in series for each side, folded at the ends.
set gpx 0.83
set gpy 55.36
set ghalf 27.42
set gpad0 25.285
set gpad1 27.39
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
    urect metal4 0.5 -40.0 2.0 [expr {$ybus - $ym0 + 0.5}]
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

gds write build/layout/int1.gds
quit -noprompt
