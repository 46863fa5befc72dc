# saver_filter: the cfta core with C1 and C2 and the filter's wiring.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/saver_filter.tcl
# Reads build/layout/cfta.gds and build/layout/cfta_trunks.txt (both from layout/cfta.tcl),
# writes build/layout/saver_filter.gds (run from the project root).
#
# Floorplan: the core on the right; on its left a margin with the pins at the left edge, the
# vdd and vss rails and three metal4 jumpers (iin, z2, z1) that join core ports; above the
# core a channel and the capacitor array. Each port leaves the core on one of its own metal3
# lanes, carried left past the trunk column: every lane y is held by one net only, so the
# extension crosses only metal4 trunks.

snap internal
set um 200.0                ;# internal units per um

source layout/draw.tcl

# ---------------------------------------------------------------- core
foreach line [split [string trim [read [set fh [open build/layout/cfta_trunks.txt]]]] \n] {
    if {[lindex $line 0] ne "trunk"} continue
    set n [lindex $line 1]
    set tx($n) [lindex $line 2]
    set lanes($n) [lrange $line 3 end]
}
close $fh

gds read build/layout/cfta.gds
load saver_filter
# margin columns, filter x
set xpin 0.6                ;# signal pins, metal3 from the edge
set xvdd {1.5 3.5}          ;# rails, metal4
set xvss {4.5 6.5}
set jx(iin) 8.0             ;# jumpers, metal4, 2 um apart to keep z1 and z2 apart
set jx(z2) 10.0
set jx(z1) 12.0
set xc 14.0                 ;# core origin
set yc 0.0
box values [u $xc] [u $yc] [u $xc] [u $yc]
getcell cfta child 0 0
set wcore [expr {[lindex [box values] 2] / $um - $xc}]
set ycore [expr {[lindex [box values] 3] / $um}]

proc cx {n} { expr {$::xc + $::tx($n)} }
proc cy {y} { expr {$::yc + $y} }
# metal3 from x1 to the core trunk of net n, at core lane y
proc escape {n y x1} {
    R m3 $x1 [expr {[cy $y]-0.2}] [expr {[cx $n]+0.2}] [expr {[cy $y]+0.2}]
}

# ---------------------------------------------------------------- supplies
# Every supply lane runs on to its rail, so that no lane carries the whole core's current.
set rx(vdd) [expr {([lindex $xvdd 0] + [lindex $xvdd 1]) / 2.0}]
set rx(vss) [expr {([lindex $xvss 0] + [lindex $xvss 1]) / 2.0}]
foreach n {vdd vss} {
    foreach y $lanes($n) {
        escape $n $y [expr {$rx($n) - 0.2}]
        via3 $rx($n) [cy $y]
    }
}

# ---------------------------------------------------------------- ports
# pin, core trunk, the lane it leaves on. ihp and ical leave on their lower lanes, away from
# zc2's upper one, on which z2 leaves.
set out {}
foreach {p n y} [list \
    ilp    x1p    [lindex $lanes(x1p) end] \
    ihp    zc1    [lindex $lanes(zc1) 0] \
    ical   zc3    [lindex $lanes(zc3) 0] \
    rego   rego   [lindex $lanes(rego) end] \
    regi   regi   [lindex $lanes(regi) end] \
    ibias1 ibias1 [lindex $lanes(ibias1) end] \
    ibias2 ibias2 [lindex $lanes(ibias2) end] \
    bias_en   bias_en   [lindex $lanes(bias_en) end] \
    bias_en_b bias_en_b [lindex $lanes(bias_en_b) end] \
    clamp     clamp     [lindex $lanes(clamp) end]] {
    escape $n $y 0
    dict set out $p [cy $y]
}
# In the core a quiet net's lane lies between two lanes of one supply, and those run on to the
# rail beside its escape: stop if that ever changes.
foreach n {bias_en bias_en_b clamp} {
    set y [dict get $out $n]
    foreach s {vdd vss} {
        foreach ys $lanes($s) {
            if {abs([cy $ys] - $y) < 0.81} { dict lappend shielded $n $s }
        }
    }
    if {[llength [dict get $shielded $n]] != 2} { error "saver_filter: $n has no supply lane on each side" }
}

# jumpers: iin joins f, x1n and x2p; z1 joins z1 and x2n; z2 joins z2 and zc2
set joins [list \
    iin [list f [lindex $lanes(f) end] x1n [lindex $lanes(x1n) 0] x2p [lindex $lanes(x2p) 0]] \
    z1  [list z1 [lindex $lanes(z1) end] x2n [lindex $lanes(x2n) end]] \
    z2  [list z2 [lindex $lanes(z2) end] zc2 [lindex $lanes(zc2) end]]]
foreach {p members} $joins {
    set ys {}
    foreach {n y} $members {
        escape $n $y [expr {$jx($p) - 0.2}]
        via3 $jx($p) [cy $y]
        lappend ys [cy $y]
    }
    set jlo($p) [lindex [lsort -real $ys] 0]
    set jhi($p) [lindex [lsort -real $ys] end]
}
# iin leaves on f's lane
escape f [lindex $lanes(f) end] 0
dict set out iin [cy [lindex $lanes(f) end]]
R m4 [expr {$jx(iin)-0.2}] [expr {$jlo(iin)-0.2}] [expr {$jx(iin)+0.2}] [expr {$jhi(iin)+0.2}]

# ---------------------------------------------------------------- capacitor array
# C1 (on z1) is three units and C2 (on z2) one: D a A B A a D, where a is a half unit, half
# as wide, so that C1's two whole and two half units share C2's centroid. A dummy at each end
# gives every active unit a neighbour on both sides; dummies have both plates on vss, and
# LVS drops them.
set w 39.64
set units {D a A B A a D}
set plate [dict create D vss A z1 a z1 B z2]
set width [dict create D $w A $w a [expr {$w / 2.0}] B $w]
# channel lanes above the core: vss between z1 and z2
set ych [expr {$ycore + 1.5}]
set ylane [dict create z2 $ych vss [expr {$ych + 0.8}] z1 [expr {$ych + 1.6}]]
set yb [expr {$ych + 1.6 + 0.2 + 1.6}]
load saver_filter
set x [expr {$xc + 0.5}]
foreach c $units {
    set wc [dict get $width $c]
    set name [string map {. p} "filter_mim_${wc}x$w"]
    mim_cell $name $wc $w saver_filter
    # cell: plate centre at x -0.73, bottom contact strip at w/2+0.67
    set ccx [expr {$x + $wc / 2.0 + 0.93}]
    set ccy [expr {$yb + $w / 2.0 + 0.2}]
    box values [u $ccx] [u $ccy] [u $ccx] [u $ccy]
    getcell $name child 0 0
    set xt [expr {$ccx - 0.73}]
    set xb [expr {$ccx + $wc / 2.0 + 0.67}]
    set yt [dict get $ylane [dict get $plate $c]]
    set ybt [dict get $ylane vss]
    R m4 [expr {$xt-0.5}] [expr {$yt-0.2}] [expr {$xt+0.5}] [expr {$ccy - $w / 2.0 + 1.0}]
    via3 $xt $yt
    R m4 [expr {$xb-0.24}] [expr {$ybt-0.2}] [expr {$xb+0.24}] [expr {$ccy - $w / 2.0}]
    via3 $xb $ybt
    set ytop [expr {$ccy + $w / 2.0 + 0.2}]
    set xlast $xb
    set x [expr {$x + $wc + 1.86 + 1.5}]
}
# lanes from their jumper or rail to the last plate drop
foreach {n xs} [list z1 $jx(z1) z2 $jx(z2) vss $rx(vss)] {
    set yl [dict get $ylane $n]
    R m3 [expr {$xs-0.2}] [expr {$yl-0.2}] [expr {$xlast+0.2}] [expr {$yl+0.2}]
    via3 $xs $yl
}
foreach n {z1 z2} {
    R m4 [expr {$jx($n)-0.2}] [expr {$jlo($n)-0.2}] [expr {$jx($n)+0.2}] [expr {[dict get $ylane $n]+0.2}]
}

# ---------------------------------------------------------------- rails, pins
set ybot 0.0
R m4 [lindex $xvdd 0] $ybot [lindex $xvdd 1] [expr {[cy [lindex $lanes(vdd) end]] + 0.5}]
R m4 [lindex $xvss 0] $ybot [lindex $xvss 1] [expr {[dict get $ylane vss] + 0.5}]

set ports {vdd vss iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp}
set i 1
foreach p $ports {
    if {$p eq "vdd" || $p eq "vss"} {
        set xr [set x$p]
        set yr [expr {$p eq "vdd" ? [cy [lindex $lanes(vdd) end]] : [dict get $ylane vss]} + 0.5]
        box values [u [lindex $xr 0]] [u $ybot] [u [lindex $xr 1]] [u $yr]
        label $p n m4
    } else {
        set y [dict get $out $p]
        box values 0 [u [expr {$y-0.2}]] [u $xpin] [u [expr {$y+0.2}]]
        label $p w m3
    }
    port make $i
    incr i
}

set wf [expr {$xc + $wcore}]
puts "saver_filter: [format %.1f $wf] um x [format %.1f $ytop] um"
foreach p $ports {
    if {[dict exists $out $p]} { puts "pin $p m3 0 [format %.3f [dict get $out $p]]" }
}
gds write build/layout/saver_filter.gds
quit -noprompt
