source layout/common.tcl

# mcon and via1 stacked on a standard cell's li pin, with metal1 and metal2 kept 0.26 wide in x
# because the pins of the nand3b sit only 0.46 apart
proc pinvia {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a narrow metal2 stub from a cell pin to height y
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.18}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.18}]
}

proc device {type w l} {
    global devices
    set key $type/$w/$l
    if {![info exists devices($key)]} { set devices($key) [unit $type $w $l] }
    return $devices($key)
}

# metal2 pieces of each net, tagged with the group that drew them
proc seg {tag net y x1 x2} {
    global segs
    lappend segs($net) [list $tag $y $x1 $x2]
}

# join a net's pieces with one metal3 strap at x, running each piece out to the strap
# Pieces that already share a height are simply run into each other, without a strap.
proc link {net x {tags {}}} {
    global segs
    set kept {}
    set ys {}
    foreach piece $segs($net) {
        lassign $piece tag y x1 x2
        if {[llength $tags] && $tag ni $tags} {
            lappend kept $piece
            continue
        }
        if {$x < $x1} {
            htrack [expr {$x - 0.2}] $x1 $y
            set x1 [expr {$x - 0.2}]
        }
        if {$x > $x2} {
            htrack $x2 [expr {$x + 0.2}] $y
            set x2 [expr {$x + 0.2}]
        }
        lappend kept [list $tag $y $x1 $x2]
        lappend ys $y
    }
    set segs($net) $kept
    set ys [lsort -real -unique $ys]
    if {[llength $ys] > 1} {
        foreach y $ys { via2 $x $y }
        vtrack $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
    }
}

# metal1 from a kit cell's rail at (x, y1) to a rail track at y2, with a via1 onto the track
proc tie {x y1 y2} {
    rect metal1 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via1 $x $y2
}

# one row of units in its own guard ring
# Source and drain nets get metal2 tracks under the row and gate nets tracks over it; order puts
# chosen nets next to the rail. A unit marked flip has its source on the east side, so a string
# can run either way. A gate on the unit's own source or drain is tied at the pad.
proc row {tag kind x0 ybase units {order {}}} {
    global pos trk rowend
    set rail [expr {$kind eq "n" ? "vdd" : "vss"}]
    set lower [list $rail {*}$order]
    set upper {}
    set wmax 0
    foreach unit $units {
        lassign $unit name type w l drain gate source
        foreach net [list $source $drain] { if {$net ni $lower} { lappend lower $net } }
        if {$gate ne $drain && $gate ne $source && $gate ni $upper} { lappend upper $gate }
        set wmax [expr {max($wmax, $w)}]
    }
    set y0 [expr {$ybase + 1.2 + [llength $lower] * 0.8}]
    set i 0
    foreach net $lower {
        set ylow($net) [expr {$y0 - 1.0 - $i * 0.8}]
        set span($net) {}
        incr i
    }
    set i 0
    foreach net $upper {
        set yhigh($net) [expr {$y0 + $wmax + 1.2 + $i * 0.8}]
        set gspan($net) {}
        incr i
    }
    if {[llength $upper]} {
        set ytop [expr {$y0 + $wmax + 1.2 + ([llength $upper] - 1) * 0.8 + 1.0}]
    } else {
        set ytop [expr {$y0 + $wmax + 1.4}]
    }

    set x [expr {$x0 + 1.6}]
    foreach unit $units {
        lassign $unit name type w l drain gate source flip
        set xc [expr {$x + $l / 2.0 + 0.29}]
        set cell [device $type $w $l]
        set yc [expr {$y0 + $w / 2.0 + 0.18}]
        set dir 1
        if {$flip eq "flip"} {
            getcell $cell h child 0 0 parent [um $xc] [um $yc]
            set dir -1
        } else {
            place $cell $xc $yc
        }
        set s [expr {$dir * [sd $l]}]
        set pos($name,s) [expr {$xc - $s}]
        set pos($name,d) [expr {$xc + $s}]
        set pos($name,g) $xc
        set top [expr {$y0 + $w}]
        foreach {net xs} [list $source $pos($name,s) $drain $pos($name,d)] {
            rect metal1 [expr {$xs - 0.115}] [expr {$ylow($net) - 0.13}] [expr {$xs + 0.115}] [expr {$y0 + 0.2}]
            via1 $xs $ylow($net)
            lappend span($net) $xs
        }
        if {$gate eq $source || $gate eq $drain} {
            set xs [expr {$gate eq $source ? $pos($name,s) : $pos($name,d)}]
            rect metal1 [expr {min($xs - 0.115, $xc)}] [expr {$top - 0.3}] [expr {max($xs + 0.115, $xc)}] [expr {$top + 0.435}]
        } else {
            rect metal1 [expr {$xc - 0.15}] [expr {$top + 0.2}] [expr {$xc + 0.15}] [expr {$yhigh($gate) + 0.13}]
            via1 $xc $yhigh($gate)
            lappend gspan($gate) $xc
        }
        set x [expr {$xc + $l / 2.0 + 0.29 + 0.9}]
    }
    set xe [expr {$x + 0.7}]

    # tracks and ring tie
    lappend span($rail) $x0 $xe
    via1 $x0 $ylow($rail)
    via1 $xe $ylow($rail)
    foreach net $lower {
        set xs [lsort -real $span($net)]
        set x1 [expr {[lindex $xs 0] - 0.13}]
        set x2 [expr {[lindex $xs end] + 0.13}]
        htrack $x1 $x2 $ylow($net)
        seg $tag $net $ylow($net) $x1 $x2
        set trk($tag,$net) $ylow($net)
    }
    foreach net $upper {
        set xs [lsort -real $gspan($net)]
        set x1 [expr {[lindex $xs 0] - 0.13}]
        set x2 [expr {[lindex $xs end] + 0.13}]
        htrack $x1 $x2 $yhigh($net)
        seg $tag $net $yhigh($net) $x1 $x2
        set trk($tag,$net,gate) $yhigh($net)
    }

    ring $kind $x0 $ybase $xe $ytop
    set rowend($tag) $xe
    return [expr {$ytop + 0.4}]
}

# divider units, each in an isolated p-well on deep n-well with its body tied to its source
proc pockets {ybase} {
    global div3tap
    set yc [expr {$ybase + 4.3}]
    set unit [device nfet_01v8_lvt 2 1]
    set s [sd 1]

    # each drain runs to the next unit's ring, which carries that unit's source and body
    for {set k 0} {$k < 5} {incr k} {
        set xc [expr {5.0 + $k * 13.6}]
        set x($k) $xc
        place $unit $xc [expr {$yc + 0.18}]
        rect metal1 $xc [expr {$yc + 0.52}] [expr {$xc + $s + 0.115}] [expr {$yc + 1.255}]
        ring p [expr {$xc - 1.9}] [expr {$yc - 2.2}] [expr {$xc + 1.9}] [expr {$yc + 2.2}]
        rect metal1 [expr {$xc - 1.9}] [expr {$yc - 0.9}] [expr {$xc - $s + 0.115}] [expr {$yc - 0.6}]
        via1 [expr {$xc + $s}] [expr {$yc - 0.3}]
        if {$k > 0} {
            box values [um [expr {$xc - 3.53}]] [um [expr {$yc - 3.83}]] [um [expr {$xc + 3.53}]] [um [expr {$yc + 3.83}]]
            sky130::deep_nwell_draw
            ringmetal [expr {$xc - 3.56}] [expr {$yc - 3.86}] [expr {$xc + 3.56}] [expr {$yc + 3.86}]
            via1 $xc [expr {$yc - 3.86}]
            via1 [expr {$xc - 1.9}] [expr {$yc - 0.3}]
            htrack [expr {$x([expr {$k - 1}]) + $s - 0.13}] [expr {$xc - 1.77}] [expr {$yc - 0.3}]
        }
    }

    # rails, the top drain dropped to the vdd rail on metal3, and the tap at 3/5
    via1 $x(0) [expr {$yc - 2.2}]
    htrack [expr {$x(0) - 0.13}] [expr {$x(4) + 0.13}] [expr {$yc - 2.2}]
    seg pockets vss [expr {$yc - 2.2}] [expr {$x(0) - 0.13}] [expr {$x(4) + 0.13}]
    htrack [expr {$x(1) - 0.13}] [expr {$x(4) + $s + 0.2}] [expr {$yc - 3.86}]
    seg pockets vdd [expr {$yc - 3.86}] [expr {$x(1) - 0.13}] [expr {$x(4) + $s + 0.2}]
    via2 [expr {$x(4) + $s}] [expr {$yc - 0.3}]
    via2 [expr {$x(4) + $s}] [expr {$yc - 3.86}]
    vtrack [expr {$x(4) + $s}] [expr {$yc - 4.16}] [expr {$yc}]
    via1 [expr {$x(3) - 1.9}] [expr {$yc + 1.2}]
    htrack [expr {$x(3) - 2.03}] [expr {$x(3) - 1.77}] [expr {$yc + 1.2}]
    seg pockets div3 [expr {$yc + 1.2}] [expr {$x(3) - 2.03}] [expr {$x(3) - 1.77}]
    set div3tap [expr {$x(3) - 1.9}]
    return [expr {$yc + 4.3}]
}

# kit cell between two well taps, origin of the cell at (x, y); returns the cell's east end
proc kit {cell width x y} {
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    getcell $tap child 0 0 parent [um [expr {$x - 0.46}]] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    getcell $tap child 0 0 parent [um [expr {$x + $width}]] [um $y]
    return [expr {$x + $width + 0.46}]
}

# mim with its top plate led out on metal4 to a via stack down to metal2 at the returned point
# The kit's bottom-plate contact strip sits on the east side, so the top-plate wire goes west or south, and
# it ends 1.4 um clear of the bottom plate to meet the spacing of unrelated metal3 to the cap.
proc mim {w l x y side} {
    place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l] $x $y
    set xt [expr {$x - 0.73}]
    if {$side eq "west"} {
        set xv [expr {$x - $w / 2.0 - 2.6}]
        set yv $y
        rect metal4 [expr {$xv - 0.3}] [expr {$y - 0.3}] $xt [expr {$y + 0.3}]
    } else {
        set xv $xt
        set yv [expr {$y - $l / 2.0 - 1.9}]
        rect metal4 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] $y
    }
    via3 $xv $yv
    via2 $xv $yv
    rect metal3 [expr {$xv - 0.3}] [expr {$yv - 0.3}] [expr {$xv + 0.3}] [expr {$yv + 0.3}]
    return [list $xv $yv]
}

# via2 from a mim's bottom plate down to metal2, east of the cap between it and the contact strip
proc plate {w x y} {
    via2 [expr {$x + $w / 2.0 + 0.1}] $y
    return [expr {$x + $w / 2.0 + 0.1}]
}

cellname create startup
load startup

# reference string, run west so its output meets the reference diode
set y 0
set y [row MR n 0 $y {
    {MR5 pfet_01v8 0.5 20 reference vss r4 flip}
    {MR4 pfet_01v8 0.5 20 r4 vss r3 flip}
    {MR3 pfet_01v8 0.5 20 r3 vss r2 flip}
    {MR2 pfet_01v8 0.5 20 r2 vss r1 flip}
    {MR1 pfet_01v8 0.5 20 r1 vss vdd flip}
}]

# divider
set y [pockets [expr {$y + 5.0}]]

# reference diode and comparator pair, tail tracks at one height
set ycmp [expr {$y + 5.0}]
set top1 [row refN p 0 $ycmp {
    {MRD nfet_01v8_lvt 4 2 reference reference vss}
    {MFT nfet_01v8_lvt 2 2 tail reference vss}
}]
set top2 [row cmpN p 12 $ycmp {
    {dummy nfet_01v8 2 2 vss vss vss}
    {MFA   nfet_01v8 2 2 brownout div3 tail}
    {MFB   nfet_01v8 2 2 mirror vref tail}
    {dummy nfet_01v8 2 2 vss vss vss}
} {brownout mirror}]
set y [expr {max($top1, $top2)}]
link tail 11.0

# comparator load
set ycmpp [expr {$y + 2.6}]
set y [row cmpP n 12 $ycmpp {
    {dummy pfet_01v8 1 2 vdd vdd vdd}
    {MFC   pfet_01v8 1 2 mirror mirror vdd}
    {MFD   pfet_01v8 1 2 brownout mirror vdd}
    {dummy pfet_01v8 1 2 vdd vdd vdd}
}]
link mirror 30.7

# floor cap on the divider tap
set xdiv $div3tap
set ycd $trk(cmpP,vdd)
lassign [mim 4 4 [expr {$xdiv + 4.6}] $ycd west] xv yv
via1 $rowend(cmpP) [expr {$ycd + 1.2}]
set xt [plate 4 [expr {$xdiv + 4.6}] [expr {$ycd + 1.2}]]
htrack $rowend(cmpP) [expr {$xt + 0.2}] [expr {$ycd + 1.2}]
seg cd div3 $yv $xv $xv
link div3 $xdiv

# output logic
# okbar must stay small against its 32 fF cap, or during a fast ramp it follows vdd only part
# way and core_ok sits at mid-supply. It runs only between the two drains, the inverter pin and
# the cap, with no strap to share.
set yout [expr {$y + 2.6}]
set y [row outN p 0 $yout {
    {MBN  nfet_01v8 0.5 1 okbar okpre vss}
    {MON  nfet_01v8 0.5 4 okpre brownout vss}
    {MOL  nfet_01v8 4 0.5 okpre d2_bad vss}
    {MOX  nfet_01v8 4 0.5 okpre xy_bad vss}
    {MOW1 nfet_01v8 0.5 20 okpre vref o1 flip}
    {MOW2 nfet_01v8 0.5 20 o1 vref o2 flip}
    {MOW3 nfet_01v8 0.5 20 o2 vref o3 flip}
    {MOW4 nfet_01v8 0.5 20 o3 vref vss flip}
} {okbar}]
set youtp [expr {$y + 2.6}]
set y [row outP n 0 $youtp {
    {MBP pfet_01v8 1 1 okbar okpre vdd}
    {MOK pfet_01v8 0.5 4 okpre kick okpull}
    {MOS pfet_01v8 0.5 4 okpull brownout vdd}
    {MSP pfet_01v8 0.5 8 supply_ok brownout vdd}
} {okbar}]
link okpre $pos(MOK,d)
link okbar $pos(MBN,d)
link brownout 29.5

# core_ok inverter west of the group, its cap over the okbar track
set yok $trk(outP,okbar)
set xinv -10.5
set yinv [expr {$youtp + 0.6}]
kit sky130_fd_sc_hd__inv_1 1.38 $xinv $yinv
set xa [expr {$xinv + 0.445}]
set xy [expr {$xinv + 0.905}]
set ypin [expr {$yinv + 1.19}]
pinvia $xa $ypin
stub $xa $ypin $yok
pinvia $xy $ypin
stub $xy $ypin [expr {$yinv + 0.3}]
pin core_ok metal2 $xy [expr {$yinv + 0.3}]
lassign [mim 6 6 -12.3 [expr {$yok + 4.9}] south] xv yv
htrack [expr {$xv - 0.2}] $pos(MBP,d) $yok
set xt [plate 6 -12.3 [expr {$yok + 4.0}]]
htrack [expr {$xt - 0.2}] -2.5 [expr {$yok + 4.0}]
via2 -2.7 [expr {$yok + 4.0}]
rect metal1 [expr {$xinv + 1.6}] [expr {$yinv - 0.24}] -1.3 [expr {$yinv + 0.24}]
rect metal1 [expr {$xinv + 1.6}] [expr {$yinv + 2.48}] -2.5 [expr {$yinv + 2.96}]
tie -1.5 $yinv $trk(outN,vss)
tie -2.7 [expr {$yinv + 2.72}] $trk(outP,vdd)

# floor switch string, run west toward the injector's supply_ok pin
set y [row MSW p 0 [expr {$y + 2.6}] {
    {MSW1 nfet_01v8 0.5 20 supply_ok vref s1 flip}
    {MSW2 nfet_01v8 0.5 20 s1 vref s2 flip}
    {MSW3 nfet_01v8 0.5 20 s2 vref s3 flip}
    {MSW4 nfet_01v8 0.5 20 s3 vref vss flip}
} {supply_ok}]

# injectors
set y [row inj p 0 [expr {$y + 2.6}] {
    {MI2 nfet_01v8 1.5 20 i1 vref vss}
    {MI1 nfet_01v8 0.5 8 pg kick i1}
    {MI4 nfet_01v8 0.5 20 i2 vref vss}
    {MI3 nfet_01v8 0.5 8 pc kick i2}
}]

# path test sinks
set yk [expr {$y + 2.6}]
set y [row sense p 0 $yk {
    {MUN nfet_01v8_lvt 1 4 nsense b vss}
    {MLH nfet_01v8_lvt 0.42 8 hold reference vss}
    {MLS nfet_01v8 0.5 1 psense kick hold}
    {MLN nfet_01v8_lvt 0.42 4 psense b vss}
    {MLW nfet_01v8_lvt 1 8 psense reference vss}
}]

# path and tail units
set ytall [expr {$y + 2.6}]
set y [row tall n 0 $ytall {
    {MUP pfet_01v8 5 2 nlead pg vdd}
    {MUC pfet_01v8 2.5 1 nsense pc nlead}
    {MLP pfet_01v8 80 2 plead pg vdd}
    {MLC pfet_01v8 40 1 psense pc plead}
    {MLT pfet_01v8 20 2 ltail pg vdd}
    {MXT1 pfet_01v8 20 2 xtail pg vdd}
    {MXT2 pfet_01v8 20 2 xtail pg vdd}
    {MXT3 pfet_01v8 20 2 xtail pg vdd}
}]
set xbus [expr {$rowend(tall) + 1.2}]
link nsense $pos(MUC,d)
link psense $pos(MLC,d)

# injector nand west of the sinks, below their nsense and psense tracks
# Both inputs come in from the east, so the westmost pin takes the higher track; supply_ok
# drops below the cell and kick leaves on metal3 from the pin.
set ynand [expr {$yk - 1.2}]
set xnand -9.03
kit sky130_fd_sc_hd__nand3b_1 2.76 $xnand $ynand
set ypin [expr {$ynand + 1.19}]
set hn $trk(sense,nsense)
set hp $trk(sense,psense)
set xn [expr {$xnand + 0.69}]
set xp [expr {$xnand + 1.15}]
set xs [expr {$xnand + 1.61}]
set xk [expr {$xnand + 2.53}]
foreach x [list $xn $xp $xs $xk] { pinvia $x $ypin }
stub $xn $ypin $hn
stub $xp $ypin $hp
stub $xs $ypin [expr {$ypin - 1.0}]
htrack [expr {$xn - 0.13}] $pos(MUN,d) $hn
htrack [expr {$xp - 0.13}] $pos(MLS,d) $hp
via2 $xk $ypin
seg nand kick $ypin $xk $xk
seg nand supply_ok [expr {$ypin - 1.0}] $xs $xs
rect metal1 [expr {$xnand + 3.0}] [expr {$ynand - 0.24}] -1.3 [expr {$ynand + 0.24}]
rect metal1 [expr {$xnand + 3.0}] [expr {$ynand + 2.48}] -2.5 [expr {$ynand + 2.96}]
tie -1.5 $ynand $trk(sense,vss)
tie -2.7 [expr {$ynand + 2.72}] $trk(tall,vdd)
link kick $xk
link supply_ok $xs

# nsense cap west of the nand, psense cap east of the sinks
lassign [mim 7 7 -15.0 [expr {$hn + 5.4}] south] xv yv
htrack [expr {$xv - 0.2}] [expr {$xn + 0.13}] $hn
set xt [plate 7 -15.0 [expr {$hn + 3.0}]]
htrack [expr {$xt - 0.2}] -2.5 [expr {$hn + 3.0}]
via2 -2.7 [expr {$hn + 3.0}]
# the cap stands far enough east that its top-plate via stack clears the pc strap
set xcap [expr {max($rowend(sense) + 6.5, $xbus + 9.9)}]
lassign [mim 5 5 $xcap $hp west] xv yv
htrack $pos(MLW,d) [expr {$xv + 0.2}] $hp
set xt [plate 5 $xcap $trk(sense,vss)]
htrack $rowend(sense) [expr {$xt + 0.2}] $trk(sense,vss)

# detectors beside the tall units
set dx [expr {$xbus + 5.0}]
set y [row d2p n $dx [expr {$ytall - 0.8}] {
    {dummy pfet_01v8 2 2 vdd vdd vdd}
    {MLB1  pfet_01v8 2 2 lgood b ltail}
    {MLB2  pfet_01v8 2 2 lgood b ltail}
    {MLA   pfet_01v8 2 2 d2_low d2 ltail}
    {MLB3  pfet_01v8 2 2 lgood b ltail}
    {MLB4  pfet_01v8 2 2 lgood b ltail}
    {dummy pfet_01v8 2 2 vdd vdd vdd}
}]
set yd [expr {$y + 2.6}]
set y [row detN p $dx $yd {
    {MLD  nfet_01v8 2 8 lgood lgood vss}
    {MLM  nfet_01v8 2 8 d2_low lgood vss}
    {MLI1 nfet_01v8_lvt 2 0.5 d2_okn d2_low vss}
    {MLI3 nfet_01v8 0.5 0.5 d2_bad d2_okn vss}
    {MXI3 nfet_01v8 0.5 0.5 xy_bad xy_okn vss}
    {MXI1 nfet_01v8_lvt 2 0.5 xy_okn xy_off vss}
}]
set y [row invP n $dx [expr {$y + 2.6}] {
    {MLI2 pfet_01v8 0.42 20 d2_okn d2_low vdd}
    {MLI4 pfet_01v8 1 0.5 d2_bad d2_okn vdd}
    {MXI4 pfet_01v8 1 0.5 xy_bad xy_okn vdd}
    {MXI2 pfet_01v8 0.42 20 xy_okn xy_off vdd}
}]

# xy load, a b b a a b b a a b
# Five units against five have no common centroid in one row, so the a side sits 0.2 of a pitch
# to the left of the b side.
set units {}
lappend units {dummy nfet_01v8 8 8 vss vss vss}
set a 0
set b 0
foreach side {a b b a a b b a a b} {
    if {$side eq "a"} {
        lappend units [list MXD[incr a] nfet_01v8 8 8 xgood xgood vss]
    } else {
        lappend units [list MXM[incr b] nfet_01v8 8 8 xy_off xgood vss]
    }
}
lappend units {dummy nfet_01v8 8 8 vss vss vss}
set y [row xyn p $dx [expr {$y + 2.6}] $units]

# xy pair, x and y units alternating
set units {}
lappend units {dummy pfet_01v8 5 12 vdd vdd vdd}
for {set i 1} {$i <= 5} {incr i} {
    lappend units [list MXA$i pfet_01v8 5 12 xgood x xtail]
    if {$i < 5} { lappend units [list MXB$i pfet_01v8 5 12 xy_off y xtail] }
}
lappend units {dummy pfet_01v8 5 12 vdd vdd vdd}
set y [row xyp n $dx [expr {$y + 2.6}] $units]

# detector nets
link ltail [expr {$dx - 0.6}]
link lgood $pos(MLB1,d)
link d2_low $pos(MLA,d)
link d2_okn [expr {$dx + 15.8}]
link d2_bad [expr {$dx + 17.0}]
link xy_bad [expr {$dx + 18.2}]
link xy_okn [expr {$dx + 19.4}]
link xy_off [expr {$dx + 23.8}]
link xgood $pos(MXA2,d)

# nets that cross between the tall units and the detectors
link xtail $xbus
link b [expr {$xbus + 1.2}]
link pg [expr {$xbus + 2.4}]
link pc [expr {$xbus + 3.6}]

# bias and rails
link reference -3.9
# the pair's vref track leaves east, because west of the pair it would pass 0.4 um from the
# diode's reference track
link vref 33.0 {cmpN outN}
link vref -5.1 {outN MSW inj}
link vss -1.5 {MR pockets refN cmpN outN MSW inj sense}
link vdd -2.7 {MR pockets cmpP outP tall}
set east [expr {max($rowend(xyn), $rowend(xyp)) + 1.5}]
link vss $east {inj detN xyn}
link vdd [expr {$east + 1.2}] {outP d2p invP xyp}

# ports
pin vss metal3 -1.5 $trk(sense,vss)
pin vdd metal3 -2.7 $trk(tall,vdd)
pin vref metal3 -5.1 $trk(inj,vref,gate)
pin b metal3 [expr {$xbus + 1.2}] $trk(sense,b,gate)
pin pg metal3 [expr {$xbus + 2.4}] $trk(inj,pg)
pin pc metal3 [expr {$xbus + 3.6}] $trk(inj,pc)
pin x metal2 $pos(MXA1,g) $trk(xyp,x,gate)
pin y metal2 $pos(MXB1,g) $trk(xyp,y,gate)
pin d2 metal2 $pos(MLA,g) $trk(d2p,d2,gate)

finish startup
