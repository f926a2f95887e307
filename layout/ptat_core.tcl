source layout/common.tcl

# strip span and gate pad centre, from the unit's centre; the pfet and nfet generators differ here
proc strip {kind w} {
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    return [list [expr {-$w / 2.0 - $shift}] [expr {$w / 2.0 - $shift}]]
}
proc pad {kind w} {
    return [expr {$w / 2.0 + ($kind eq "p" ? 0.14 : 0.12)}]
}

# metal1 from a strip (side -1 left, +1 right) up to the gate pad
proc tie {kind w l x y side} {
    set low [expr {$y + [lindex [strip $kind $w] 1] - 0.3}]
    set high [expr {$y + [pad $kind $w] + 0.115}]
    if {$side < 0} {
        rect metal1 [expr {$x - $l / 2.0 - 0.26}] $low [expr {$x - $l / 2.0 + 0.2}] $high
    } else {
        rect metal1 [expr {$x + $l / 2.0 - 0.2}] $low [expr {$x + $l / 2.0 + 0.26}] $high
    }
}

proc bar {kind w x1 x2 y} {
    set mid [expr {$y + [pad $kind $w]}]
    rect metal1 $x1 [expr {$mid - 0.115}] $x2 [expr {$mid + 0.115}]
}

# a straight tap line between two sides of a ring, to keep every diffusion within latch-up reach
proc stripe {kind x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set line [list $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]]
        set inner [list [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]]
    } else {
        set line [list [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2]
        set inner [list [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]]
    }
    tech unlock *
    rect li {*}$line
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] {*}$inner
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] {*}$line
    tech revert
}

# tracks are collected per block, then run to the spine
set reach [dict create]

proc extend {net x y} {
    global reach
    set key [list $net [format %.3f $y]]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        set x1 [expr {min($low, $x)}]
        set x2 [expr {max($high, $x)}]
        dict set reach $key [list $x1 $x2]
    } else {
        dict set reach $key [list $x $x]
    }
}

proc hook {net x y} {
    via1 $x $y
    extend $net $x $y
}

# left-column tracks reach their strap on metal2; right-column tracks climb to metal4 at the
# column's edge and cross the spine there, so the two sides never share a metal2 crossing
proc flush {side} {
    global reach strap edge span
    dict for {key range} $reach {
        lassign $key net y
        lassign $range low high
        if {![info exists strap($net)]} {
            if {$high > $low} { htrack [expr {$low - 0.15}] [expr {$high + 0.15}] $y }
            continue
        }
        set s $strap($net)
        if {$side eq "left"} {
            htrack [expr {$low - 0.15}] [expr {$s + 0.2}] $y
            via2 $s $y
        } else {
            htrack [expr {$edge - 0.2}] [expr {$high + 0.15}] $y
            via2 $edge $y
            rect metal3 [expr {$edge - 0.85}] [expr {$y - 0.2}] [expr {$edge + 0.2}] [expr {$y + 0.2}]
            via3 [expr {$edge - 0.6}] $y
            rect metal4 [expr {$s - 0.2}] [expr {$y - 0.2}] [expr {$edge - 0.6}] [expr {$y + 0.2}]
            via3 $s $y
        }
        lappend span($net) $y
    }
    set reach [dict create]
}

cellname create ptat_core
load ptat_core
drc off

# spine
set nets {vdd vss pg pc b x y d2 s1 s2 s3 s4 s5 s6 g1 g2 r nb q u}
set i 0
foreach net $nets {
    set strap($net) [expr {87.0 + 0.9 * $i}]
    set span($net) {}
    incr i
}
set edge 106.0

# pmos mirror
set pfet20 [unit pfet_01v8 20 2]
set x0 3.0
set y0 116.0
set pitch 3.0
set rowpitch 22.4
set drain [dict create A s1 B s2 C s3 D s4 E s5 F s6]
set level [dict create vdd -9.4 s1 -8.2 s2 -7.0 s3 -5.8 s4 -4.6 s5 -3.4 s6 -2.2]
set sd2 [sd 2]
set mirror {
    DDDDCCDDBABABADDCCDDDD
    DDCCDBABABABABABADCCDD
    DDDCCABABFFBEBABACCDDD
    DDDCCABABEAEFBABACCDDD
    DDCCDABABABABABABDCCDD
    DDDDCCDDABABABDDCCDDDD
}
set r 0
foreach pattern $mirror {
    set y [expr {$y0 + $r * $rowpitch}]
    foreach c {0 23} side {-1 1} {
        set x [expr {$x0 + $c * $pitch}]
        place $pfet20 $x $y
        tie p 20 2 $x $y $side
        hook vdd [expr {$x - $sd2}] [expr {$y - 9.4}]
        hook vdd [expr {$x + $sd2}] [expr {$y - 9.4}]
    }
    for {set c 1} {$c <= 22} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        set net [dict get $drain [string index $pattern [expr {$c - 1}]]]
        place $pfet20 $x $y
        hook vdd [expr {$x - $sd2}] [expr {$y - 9.4}]
        hook $net [expr {$x + $sd2}] [expr {$y + [dict get $level $net]}]
    }
    bar p 20 [expr {$x0 + $pitch - 0.98}] [expr {$x0 + 22 * $pitch + 0.98}] $y
    hook pg [expr {$x0 + 22 * $pitch}] [expr {$y + [pad p 20]}]
    hook vdd 74.7 [expr {$y - 9.4}]
    stripe n 0.3 [expr {$y + 11.2}] 74.7 [expr {$y + 11.2}]
    incr r
}

# amplifier pair, cascodes and bias row
set y6 [expr {$y0 + 6 * $rowpitch}]
foreach c {0 3} side {-1 1} {
    set x [expr {$x0 + $c * $pitch}]
    place $pfet20 $x $y6
    tie p 20 2 $x $y6 $side
    hook vdd [expr {$x - $sd2}] [expr {$y6 - 8.18}]
    hook vdd [expr {$x + $sd2}] [expr {$y6 - 8.18}]
}
set xa [expr {$x0 + $pitch}]
set xb [expr {$x0 + 2 * $pitch}]
place $pfet20 $xa $y6
place $pfet20 $xb $y6
hook s2 [expr {$xa - $sd2}] [expr {$y6 + 8.4}]
hook u [expr {$xa + $sd2}] [expr {$y6 - 1.0}]
tie p 20 2 $xa $y6 1
hook s1 [expr {$xb - $sd2}] [expr {$y6 + 9.2}]
hook q [expr {$xb + $sd2}] [expr {$y6 - 1.8}]
bar p 20 [expr {$xa - 0.98}] [expr {$xb + 0.98}] $y6

set pfet10 [unit pfet_01v8 10 1]
set sd1 [sd 1]
set cascodes {{s2 8.4 b 7.6} {s1 9.2 pg 6.8} {s3 6.0 g1 5.2} {s4 4.4 g2 3.6} {s4 4.4 g2 3.6}}
set k 0
foreach device $cascodes {
    lassign $device source sy drainnet dy
    set x [expr {$x0 + 12.0 + 2.4 * $k}]
    place $pfet10 $x [expr {$y6 + 5.0}]
    hook $source [expr {$x - $sd1}] [expr {$y6 + $sy}]
    hook $drainnet [expr {$x + $sd1}] [expr {$y6 + $dy}]
    incr k
}
hook q [expr {$x0 + 12.0}] [expr {$y6 + [pad p 20]}]

# MP5c and MP6c are stacked in one slot above MPC so that each of their nets gets its own track height
set xs [expr {$x0 + 24.2}]
set pfet125 [unit pfet_01v8 1.25 1]
foreach {yc source drainnet} {-4.0 s5 r -6.3 s6 nb} {
    place $pfet125 $xs [expr {$y6 + $yc}]
    hook $source [expr {$xs - $sd1}] [expr {$y6 + $yc - 0.45}]
    hook $drainnet [expr {$xs + $sd1}] [expr {$y6 + $yc + 0.15}]
    set padmid [expr {$y6 + $yc + [pad p 1.25]}]
    rect metal1 [expr {$xs + 0.38}] [expr {$padmid - 0.115}] [expr {$xs + 1.43}] [expr {$padmid + 0.115}]
}
set pfetlong [unit pfet_01v8 0.5 20]
set xm [expr {$xs + 3.0}]
place $pfetlong $xm [expr {$y6 - 8.0}]
tie p 0.5 20 $xm [expr {$y6 - 8.0}] 1
hook vdd [expr {$xm - [sd 20]}] [expr {$y6 - 8.18}]
rect metal1 [expr {$xs + 1.2}] [expr {$y6 - 7.6}] [expr {$xs + 1.43}] [expr {$y6 + 10.255}]
bar p 20 [expr {$x0 + 14.4 - 0.48}] [expr {$xs + 1.43}] $y6
hook pc [expr {$xs + 1.315}] [expr {$y6 + 1.2}]
hook vdd 74.7 [expr {$y6 - 8.18}]

ring n 0.3 [expr {$y0 - 11.5}] 74.7 [expr {$y6 + 11.2}]
flush left

# sc2 strings
set nfet5 [unit nfet_01v8 5 1]
set xs2 2.9
set sdn [sd 1]
proc chain {prefix parallel first last} {
    set units {}
    set name [string tolower $prefix]
    for {set j 1} {$j <= 40} {incr j} {
        set a [list ${name}_[expr {$j - 1}] [expr {$j - 1}]]
        set b [list ${name}_$j $j]
        if {$j == 1} { set a [list $first 0] }
        if {$j == 40} { set b [list $last 40] }
        for {set k 0} {$k < $parallel} {incr k} {
            if {$k % 2} { lappend units [list $b $a] } else { lappend units [list $a $b] }
        }
    }
    return $units
}
set top [chain XMN4 8 g2 y]
set bottom [chain XMN3 4 y vss]
proc rowy {r} {
    return [expr {29.0 + 6.0 * (11 - $r) + ($r <= 7 ? 1.0 : 0.0) + ($r <= 3 ? 1.0 : 0.0)}]
}
set rows {}
for {set r 0} {$r < 4} {incr r} { lappend rows [lrange $top [expr {40 * $r}] [expr {40 * $r + 39}]] }
for {set r 0} {$r < 4} {incr r} { lappend rows [lrange $bottom [expr {40 * $r}] [expr {40 * $r + 39}]] }
for {set r 4} {$r < 8} {incr r} { lappend rows [lrange $top [expr {40 * $r}] [expr {40 * $r + 39}]] }

# even rows run right to left so the g2 and y ends of the strings face the spine
set r 0
foreach units $rows {
    set y [rowy $r]
    foreach c {0 41} side {-1 1} {
        set x [expr {$xs2 + 1.9 * $c}]
        place $nfet5 $x $y
        tie n 5 1 $x $y $side
        hook vss [expr {$x - $sdn}] [expr {$y + 1.2}]
        hook vss [expr {$x + $sdn}] [expr {$y + 1.2}]
    }
    set i 0
    foreach unit $units {
        if {$r % 2} {
            set x [expr {$xs2 + 1.9 * (1 + $i)}]
            set strips [list [expr {$x - $sdn}] [expr {$x + $sdn}]]
        } else {
            set x [expr {$xs2 + 1.9 * (40 - $i)}]
            set strips [list [expr {$x + $sdn}] [expr {$x - $sdn}]]
        }
        place $nfet5 $x $y
        foreach node $unit xstrip $strips {
            lassign $node net index
            hook $net $xstrip [expr {$y + ($index % 2 ? -1.2 : -2.1)}]
        }
        incr i
    }
    set head($r) [lindex $units 0 0]
    bar n 5 [expr {$xs2 + 1.9 - 0.48}] [expr {$xs2 + 76.0 + 0.48}] $y
    hook g2 [expr {$xs2 + 76.0}] [expr {$y + [pad n 5]}]
    hook vss 84.4 [expr {$y + 1.2}]
    incr r
}

# row-end jumps on metal3
foreach {from to x} {0 1 1.4  1 2 82.3  2 3 1.4  3 8 83.2  4 5 1.4  5 6 82.3  6 7 1.4
                     8 9 1.4  9 10 82.3  10 11 1.4} {
    lassign $head($to) net index
    set offset [expr {$index % 2 ? -1.2 : -2.1}]
    set y1 [expr {[rowy $from] + $offset}]
    set y2 [expr {[rowy $to] + $offset}]
    extend $net $x $y1
    extend $net $x $y2
    via2 $x $y1
    via2 $x $y2
    vtrack $x [expr {$y2 - 0.2}] [expr {$y1 + 0.2}]
}
ring p 0.3 25.0 84.4 101.0
stripe p 0.3 50.5 84.4 50.5
stripe p 0.3 75.5 84.4 75.5
flush left

# sinks and their cascodes
set sink1 [unit nfet_01v8 1 16]
set sink15 [unit nfet_01v8 1.5 16]
set lvt2 [unit nfet_01v8_lvt 2 1]
set sd16 [sd 16]
set xc 70.48
foreach {y w cascode} {2.7 1.5 pc 6.3 1 q 9.9 1 u 13.5 1 {}} {
    set cell [expr {$w == 1 ? $sink1 : $sink15}]
    lassign [strip n $w] low high
    foreach x {10.0 27.0 44.0 61.0} {
        place $cell $x $y
    }
    foreach x {10.0 27.0 44.0} {
        rect metal1 [expr {$x + $sd16 - 0.115}] [expr {$y + $low}] [expr {$x + 17.0 - $sd16 + 0.115}] [expr {$y + $high}]
    }
    rect metal1 0.185 [expr {$y + $low}] [expr {10.0 - $sd16 + 0.115}] [expr {$y + $high}]
    bar n $w [expr {10.0 - 7.98}] [expr {61.0 + 7.98}] $y
    hook nb 61.0 [expr {$y + [pad n $w]}]
    if {$cascode eq ""} {
        hook nb [expr {61.0 + $sd16}] [expr {$y + ($low + $high) / 2.0}]
        continue
    }
    place $lvt2 $xc $y
    rect metal1 [expr {61.0 + $sd16 - 0.115}] [expr {$y + $low}] [expr {$xc - $sdn + 0.115}] [expr {$y + $high}]
    hook $cascode [expr {$xc + $sdn}] [expr {$y - 0.155}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y + 1.0}] [expr {$xc + 0.15}] [expr {$y + 1.83}]
    hook g2 $xc [expr {$y + 1.7}]
}
set lvt8 [unit nfet_01v8_lvt 8 1]
place $lvt8 $xc 17.0
hook d2 [expr {$xc - $sdn}] 19.0
hook pg [expr {$xc + $sdn}] 17.8
hook r $xc [expr {17.0 + [pad n 8]}]
ring p 0.3 0.3 72.8 22.5
hook vss 72.8 0.3
flush left

# sc1
set nfet40 [unit nfet_01v8 40 10]
set sd10 [sd 10]
set xc1 114.1
set sc1 {5555555 5565655 5565655 5555555}
set r 0
foreach pattern $sc1 {
    set y [expr {22.0 + 41.4 * $r}]
    foreach c {0 8} side {-1 1} {
        set x [expr {$xc1 + 12.0 * $c}]
        place $nfet40 $x $y
        tie n 40 10 $x $y $side
        hook vss [expr {$x - $sd10}] [expr {$y - 16.0}]
        hook vss [expr {$x + $sd10}] [expr {$y - 16.0}]
    }
    for {set c 1} {$c <= 7} {incr c} {
        set x [expr {$xc1 + 12.0 * $c}]
        place $nfet40 $x $y
        if {[string index $pattern [expr {$c - 1}]] eq "5"} {
            hook x [expr {$x - $sd10}] [expr {$y + 8.0}]
            hook g1 [expr {$x + $sd10}] [expr {$y + 16.0}]
        } else {
            hook vss [expr {$x - $sd10}] [expr {$y - 16.0}]
            hook x [expr {$x + $sd10}] [expr {$y + 8.0}]
        }
    }
    tie n 40 10 [expr {$xc1 + 12.0}] $y 1
    bar n 40 [expr {$xc1 + 12.0 - 4.98}] [expr {$xc1 + 84.0 + 4.98}] $y
    hook vss 107.5 [expr {$y - 16.0}]
    incr r
}
ring p 107.5 0.3 [expr {$xc1 + 96.0 + 6.6}] 167.7
for {set c 0} {$c < 8} {incr c} {
    stripe p [expr {$xc1 + 12.0 * $c + 6.0}] 0.3 [expr {$xc1 + 12.0 * $c + 6.0}] 167.7
}
flush right

# forcing pair
set lvt40 [unit nfet_01v8_lvt 40 9]
set sd9 [sd 9]
set xf 113.6
set pair {dBABAABABdd dABABBABAMd}
set role [dict create A {x 12.0 b 16.0} B {y 4.0 d2 8.0} M {x 12.0 r 0.0}]
set r 0
foreach pattern $pair {
    set y [expr {192.0 + 41.4 * $r}]
    set first 1
    for {set c 0} {$c <= 10} {incr c} {
        set x [expr {$xf + 11.0 * $c}]
        set kind [string index $pattern $c]
        place $lvt40 $x $y
        if {$kind eq "d"} {
            tie n 40 9 $x $y [expr {$c == 0 ? -1 : 1}]
            hook vss [expr {$x - $sd9}] [expr {$y - 16.0}]
            hook vss [expr {$x + $sd9}] [expr {$y - 16.0}]
            continue
        }
        lassign [dict get $role $kind] source sy drainnet dy
        hook $source [expr {$x - $sd9}] [expr {$y + $sy}]
        hook $drainnet [expr {$x + $sd9}] [expr {$y + $dy}]
        if {$kind eq "A" && $first} {
            tie n 40 9 $x $y 1
            set first 0
        }
        if {$kind eq "M"} { hook d2 $x [expr {$y + [pad n 40]}] }
    }
    bar n 40 [expr {$xf + 11.0 - 4.48}] [expr {$xf + 88.0 + 4.48}] $y
    hook vss 107.5 [expr {$y - 16.0}]
    incr r
}
ring p 107.5 170.0 [expr {$xf + 110.0 + 6.1}] 254.9
for {set c 0} {$c < 10} {incr c} {
    stripe p [expr {$xf + 11.0 * $c + 5.5}] 170.0 [expr {$xf + 11.0 * $c + 5.5}] 254.9
}
flush right

# mim capacitors
set cr [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
set cq [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set xr 122.5
set yr 272.0
set xq 146.9
set yq 266.5
place $cr $xr $yr
place $cq $xq $yq
rect metal4 [expr {$strap(r) - 0.2}] [expr {$yr - 0.3}] [expr {$xr - 12.0}] [expr {$yr + 0.3}]
via3 $strap(r) $yr
lappend span(r) $yr
rect metal3 [expr {$xr - 14.93}] [expr {$yr - 6.5}] [expr {$xr - 13.0}] [expr {$yr - 5.5}]
via3 [expr {$xr - 14.3}] [expr {$yr - 6.0}]
rect metal4 [expr {$strap(vss) - 0.2}] [expr {$yr - 6.2}] [expr {$xr - 14.3}] [expr {$yr - 5.8}]
via3 $strap(vss) [expr {$yr - 6.0}]
lappend span(vss) [expr {$yr - 6.0}]
rect metal3 [expr {$xr + 13.0}] [expr {$yq - 6.0}] [expr {$xq - 7.5}] [expr {$yq - 4.0}]

# the q plate leaves downwards and passes under CR on metal4
rect metal4 [expr {$xq - 1.0}] 256.8 [expr {$xq + 1.0}] $yq
rect metal4 [expr {$strap(q) - 0.2}] 256.8 [expr {$xq + 1.0}] 257.2
via3 $strap(q) 257.0
lappend span(q) 257.0

# straps and ports
foreach net $nets {
    set ys [lsort -real $span($net)]
    if {[llength $ys] < 2} continue
    vtrack $strap($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
}
foreach net {vdd vss pg pc b x y d2} {
    set ys [lsort -real $span($net)]
    pin $net metal3 $strap($net) [expr {[lindex $ys 0] - 0.25}]
}

finish ptat_core
