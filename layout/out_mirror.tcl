source layout/common.tcl
cellname create out_mirror
load out_mirror

# one generated cell per size
proc cell {type w l} {
    global made
    set key $type/$w/$l
    if {![info exists made($key)]} { set made($key) [unit $type $w $l] }
    return $made($key)
}

proc key {y} { return [format %.3f $y] }

# strip or pad down to its track
proc drop {x y} {
    global span
    via1 $x $y
    lappend span([key $y]) $x
}

# track up to its strap
proc rung {net y} {
    global strap span rise
    via2 $strap($net) $y
    lappend span([key $y]) $strap($net)
    lappend rise($net) $y
}

# peripheral device with its drops
proc device {type w l x y source gate drain} {
    global below above
    place [cell $type $w $l] $x $y
    set s [sd $l]
    set bottom [expr {$y - $w / 2.0 - 0.08}]
    foreach {xs net} [list [expr {$x - $s}] $source [expr {$x + $s}] $drain] {
        set yt $below($net)
        rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.13}] [expr {$xs + 0.115}] $bottom
        drop $xs $yt
    }
    set yt $above($gate)
    rect metal1 [expr {$x - 0.13}] [expr {$y + $w / 2.0 + 0.1}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    drop $x $yt
}

# n-tap line across a ring
proc tapline {x1 x2 y} {
    tech unlock *
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint li
    box values [um [expr {$x1 + 0.3}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.3}]] [um [expr {$y + 0.085}]]
    paint nsc
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint nsd
    tech revert
}

# track heights of a channel
proc channel {top nets} {
    set lanes {}
    set i 0
    foreach net $nets {
        lappend lanes $net [expr {$top - 0.85 * $i}]
        incr i
    }
    return $lanes
}

# legs and strap columns
set legs {P1 P2 P3 P4 F1 F2 F3 F4 T0a T0b T1a T1b B1 B2 B3 B4 B5 B6 B7 B8}
set k 0
foreach leg $legs {
    set strap(s$leg) [expr {6.0 * $k + 3.0}]
    incr k
}
set strap(pg) 61.0

# these x values keep clear of the cascode drain vias
foreach net {dump mode_q trim0 trim1 mode_b trim0_b trim1_b iout nf1 nf2 nf3 nf4 nt0a nt0b nt1a nt1b} \
        x {61 62.5 67 68.5 73 74.5 79 80.5 85 86.5 91 92.5 97 98.5 103 104.5} {
    set strap($net) $x
}

# unit array
# legs take mirrored columns within a row and the rows are point-symmetric, which puts
# every leg's centroid on the array centre. the trim0 half legs share the centre pair.
set half {B8 B7 B6 B5 B4 B3 B2 B1 T1b T1a F4 P4 F3 P3 F2 P2 F1 P1}
set flip [lreverse $half]
set rows [list [concat $half {T0b T0a} $flip] \
               [concat $flip {T0a T0b} $half] \
               [concat $flip {T0b T0a} $half] \
               [concat $half {T0a T0b} $flip]]

set lane(vdd) -9.6
set i 1
foreach leg $legs {
    set lane(s$leg) [expr {-9.6 + 0.85 * $i}]
    incr i
}

set big [cell pfet_01v8 20 2]
set s [sd 2]
set left -2.4
set right 119.4

for {set r 0} {$r < 4} {incr r} {
    set y [expr {22.5 * $r}]
    set order [concat D [lindex $rows $r] D]
    set yvdd [expr {$y + $lane(vdd)}]
    for {set p 0} {$p < 40} {incr p} {
        set x [expr {3.0 * $p}]
        set leg [lindex $order $p]
        place $big $x $y
        drop [expr {$x - $s}] $yvdd
        if {$leg eq "D"} {
            # dummy gate to source
            drop [expr {$x + $s}] $yvdd
            rect metal1 [expr {$x - 1.26}] [expr {$y + 9.72}] [expr {$x - 0.98}] [expr {$y + 10.255}]
        } else {
            drop [expr {$x + $s}] [expr {$y + $lane(s$leg)}]
        }
    }
    drop $left $yvdd
    drop $right $yvdd

    # pg bar up to its strap
    rect metal1 2.02 [expr {$y + 10.005}] 114.98 [expr {$y + 10.255}]
    set yg [expr {$y + 10.13}]
    via1 60.0 $yg
    rect metal2 60.0 [expr {$yg - 0.18}] $strap(pg) [expr {$yg + 0.18}]
    via2 $strap(pg) $yg
    lappend rise(pg) $yg

    foreach leg $legs { rung s$leg [expr {$y + $lane(s$leg)}] }

    # tap lines run between the rows because the ring alone leaves inner p-diff
    # farther than 15 um from an n-tap (LU.3)
    if {$r < 3} { tapline $left $right [expr {$y + 11.25}] }
}
ring n $left -11.3 $right 78.9

# cascodes
# each cascode sits with its source strip under its leg's strap, which lands on it directly
set yc -17.0
array set below [channel -19.9 {iout ibias nf1 nf2 nf3 nf4 nt0a nt0b nt1a nt1b}]
set k 0
foreach leg $legs {
    set xs [expr {6.0 * $k + 3.0}]
    set xd [expr {$xs + 1.29}]
    place [cell pfet_01v8 4 1] [expr {$xs + 0.645}] $yc
    via1 $xs [expr {$yc - 0.5}]
    rect metal2 [expr {$xs - 0.18}] [expr {$yc - 0.5}] [expr {$xs + 0.18}] [expr {$yc + 1.0}]
    via2 $xs [expr {$yc + 1.0}]
    lappend rise(s$leg) [expr {$yc + 1.0}]

    switch -glob $leg {
        P* { set out iout }
        F* { set out nf[string index $leg 1] }
        T* { set out nt[string tolower [string range $leg 1 end]] }
        B* { set out ibias }
    }
    rect metal1 [expr {$xd - 0.115}] [expr {$below($out) - 0.13}] [expr {$xd + 0.115}] [expr {$yc - 2.08}]
    drop $xd $below($out)
    incr k
}
rect metal1 3.165 [expr {$yc + 2.005}] 118.125 [expr {$yc + 2.255}]
foreach net {iout nf1 nf2 nf3 nf4 nt0a nt0b nt1a nt1b} { rung $net $below($net) }
set ybias $below(ibias)

# steering switches and select inverter pmos
array unset above
array set above [channel -28.6 {mode_b mode_q trim0_b trim0 trim1_b trim1}]
array unset below
array set below [channel -36.0 {iout dump nf1 nf2 nf3 nf4 nt0a nt0b nt1a nt1b m0 m1 vdd mode_b trim0_b trim1_b}]
set ys -34.5
set x 1.5
for {set k 1} {$k <= 4} {incr k} {
    device pfet_01v8 1 1 $x $ys iout mode_b nf$k
    device pfet_01v8 1 1 [expr {$x + 2.5}] $ys dump mode_q nf$k
    set x [expr {$x + 5.0}]
}
foreach bit {0 1} {
    set a nt${bit}a
    set b nt${bit}b
    device pfet_01v8 1 1 $x $ys iout trim${bit}_b $a
    device pfet_01v8 1 1 [expr {$x + 2.5}] $ys dump trim$bit $a
    device pfet_01v8 1 1 [expr {$x + 5.0}] $ys m$bit trim${bit}_b $b
    device pfet_01v8 1 1 [expr {$x + 7.5}] $ys iout mode_b m$bit
    device pfet_01v8 1 1 [expr {$x + 10.0}] $ys dump trim$bit $b
    device pfet_01v8 1 1 [expr {$x + 12.5}] $ys dump mode_q $b
    set x [expr {$x + 15.0}]
}
foreach in {mode_q trim0 trim1} out {mode_b trim0_b trim1_b} {
    device pfet_01v8 0.84 0.15 $x $ys vdd $in $out
    set x [expr {$x + 2.5}]
}
drop $left $below(vdd)
foreach net {iout dump nf1 nf2 nf3 nf4 nt0a nt0b nt1a nt1b mode_b trim0_b trim1_b} { rung $net $below($net) }
foreach net {mode_b mode_q trim0_b trim0 trim1_b trim1} { rung $net $above($net) }
ring n $left -49.8 $right -13.5
tapline $left $right -28.05

# join the vdd rings
rect metal1 [expr {$left - 0.115}] -13.5 [expr {$left + 0.115}] -11.3

# dump load and select inverter nmos
array unset above
array set above [channel -52.6 {dump mode_q trim0 trim1}]
array unset below
array set below [channel -59.0 {vss dump mode_b trim0_b trim1_b}]
set yn -57.0
device nfet_01v8 2 1 1.5 $yn vss dump dump
set x 4.0
foreach in {mode_q trim0 trim1} out {mode_b trim0_b trim1_b} {
    device nfet_01v8 0.42 0.15 $x $yn vss $in $out
    set x [expr {$x + 2.5}]
}
drop $left $below(vss)
drop 11.0 $below(vss)
foreach net {dump mode_b trim0_b trim1_b} { rung $net $below($net) }
foreach net {dump mode_q trim0 trim1} { rung $net $above($net) }
ring p $left -63.4 11.0 -51.5

# tracks and straps
foreach y [array names span] {
    set xs [lsort -real $span($y)]
    htrack [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y
}
foreach net [array names rise] {
    set ys [lsort -real $rise($net)]
    vtrack $strap($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
}

# ports
pin vdd metal2 0.0 $lane(vdd)
pin vss metal2 -0.8 $below(vss)
pin pg metal3 $strap(pg) 50.0
pin pc metal1 60.0 [expr {$yc + 2.13}]
foreach net {mode_q trim0 trim1} { pin $net metal3 $strap($net) -45.0 }
pin iout metal3 $strap(iout) -25.0
pin ibias metal2 [expr {$strap(sB1) + 4.29}] $ybias

finish out_mirror
