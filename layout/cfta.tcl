# cfta: layout of the CFTA core, drawn from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cfta.tcl
# Writes build/layout/cfta.gds (run from the project root).
#
# Floorplan, left to right: metal4 trunks of the shared nets, then the device rows.
# Each row is one strip of NMOS (p-tap below) or PMOS (n-well, n-tap below) units, with a
# channel of horizontal metal3 tracks above it, one per net of the row. Every source, drain
# and gate goes up on its own metal2 stub (via1, via2) to its net's track; tracks of shared
# nets run left to their trunk (via3). The MIM capacitors sit in a band on top, their plates
# dropped on metal4 to a channel of their own.
# Each unit size is one generated cell, placed once per unit; LVS merges units in parallel.

snap internal
set um 200.0                ;# internal units per um

source layout/draw.tcl

proc via1 {x y} {
    # m1 and m2 long in y: stripes of l=0.15 sit 0.44 apart
    R m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# pitches
set TP 0.8                  ;# track and trunk pitch
set TW 0.4                  ;# track and trunk width

# Quiet nets ride between supply tracks and trunks. The wake timer (byp) ramps 1.8 V over
# microseconds after wake, and its tracks beside the filtered load gate (vbpa) and the f sink's
# gate (vbnf) left the output 0.4 uA off for microseconds; each of the three gets a shield on
# either side. The sequencer's control lines are shielded too: its clock edges coupled
# through them into rego and the compensation node and put 2% spikes on the output.
set quiet {f/byp f/vbnf f/vbpa bias_en bias_en_b clamp}

# ---------------------------------------------------------------- netlist
# A unit: {w l nf d g s}, w per finger. Even stripes are drains, odd ones sources.
set rows {}
set caps {}
proc row {kind label units} { lappend ::rows [list $kind $label $units] }
proc cap {w l top bot} { lappend ::caps [list $w $l $top $bot] }
# n copies of one unit
proc rep {n unit} { set r {}; for {set i 0} {$i < $n} {incr i} { lappend r $unit }; return $r }
# units in the order of a pattern, one letter a unit
proc pat {pattern map} {
    set r {}
    foreach c [split $pattern {}] { lappend r [dict get $map $c] }
    return $r
}

# gm cell: NMOS pair, outputs at the pair drains, K = 1 or 2
# gm1 has 9 and gm2 6 tail fingers of the vbn finger w=6 l=8, each in three-finger units, so
# gm1/gm2 = 3/2 rests on finger counts. The pair, feed cascode and PMOS fingers scale in
# width with the cell (pw, qw), which keeps the cell's densities equal.
proc gm {K z xp xn vbn tailpat pw qw capw} {
    set p g$K/
    # NMOS on vbn, three fingers w=6 l=8 per 7.5 uA: tail T, line feed F.
    # Dummies here and in the PMOS row are one finger wide: these two rows set the core's width.
    set map [dict create \
        D [list 6 8 1 vss vss vss] \
        T [list 6 8 3 ${p}t $vbn vss] \
        F [list 6 8 3 ${p}tf $vbn vss]]
    row n "gm$K tail, line feed" [pat D${tailpat}D $map]
    # pair ABBA, clamp of this cell's z node, tail phase lead, feed cascode
    set map [dict create \
        D [list $pw 3 1 vss vss vss] \
        A [list $pw 3 1 $xn $z ${p}t] \
        B [list $pw 3 1 $xp vref ${p}t]]
    row n "gm$K pair" [concat [pat DABBAD $map] \
        [list [list 0.42 4 1 vdd clamp $z] \
              [list 0.5 2.5 1 ${p}t vdd ${p}ct] \
              [list $pw 3 8 ${p}vbpf vref ${p}tf]]]
    # PMOS on the local line, 4 fingers l=4 per unit: diode F (8 units), sources 1 2
    # Keep a source unit first, so that the channel runs vbpf between the xn and xp tracks.
    # Side by side they put 20 fF between the cell's outputs, in gm2 from z1 into f.
    set map [dict create \
        D [list $qw 4 1 vdd vdd vdd] \
        F [list $qw 4 4 ${p}vbpf ${p}vbpf vdd] \
        1 [list $qw 4 4 $xn ${p}vbpf vdd] \
        2 [list $qw 4 4 $xp ${p}vbpf vdd]]
    row p "gm$K sources" [pat D1FF2FFFF2FF1D $map]
    cap $capw $capw ${p}ct vss
}

gm 1 z1 x1p x1n vbn1 FTFFTFFTF 9.87 7.31 26
gm 2 z2 x2p x2n vbn2 FTFFTF 6.58 4.88 21.2

# follower; its vbp is vbp2 and its vbnc is vbncf
# fold diode F and its copies 1 2 3, two units each
set map [dict create \
    D [list 2.5 2.5 1 vss vss vss] \
    F [list 2.5 2.5 1 f/sdf f/nd vss] \
    1 [list 2.5 2.5 1 f/s1 f/nd vss] \
    2 [list 2.5 2.5 1 f/s2 f/nd vss] \
    3 [list 2.5 2.5 1 f/s3 f/nd vss]]
# f sink B and its reference R, ABBA of two-finger units
# The units list vss first, so that the drain is the middle stripe: two stripes on f, not four.
set mapb [dict create \
    D [list 6.5 8 1 vss vss vss] \
    B [list 6.5 8 2 vss f/vbnf f] \
    R [list 6.5 8 2 vss f/vbnf f/vbnf]]
row n "follower input, mirrors" [concat \
    [rep 8 {10 0.15 1 f/d regi f}] \
    [pat D123FF321D $map] \
    [list {10 0.5 2 f/nd vbncf f/sdf} \
          {10 0.5 2 zc1 vbncf f/s1} \
          {10 0.5 2 zc2 vbncf f/s2} \
          {10 0.5 2 zc3 vbncf f/s3} \
          {10 1 12 rego f vss}] \
    [pat DBRRBD $mapb]]
# The bypass switch is drawn with vbpa on its far stripe, away from the gate stub: every fF
# from byp to vbpa shifts the load gate as the timer ramps down after the switch is off.
# The rego and compensation units stand first, so that their tracks end before the filter.
row n "follower filter, timer" [list \
    {6 0.5 2 f/cz f/cz vss} \
    {0.42 0.15 1 rego bias_en_b vss} \
    {0.5 20 1 vbp2 bias_en f/vra} \
    {0.5 20 1 f/vra bias_en f/vrb} \
    {0.5 20 1 f/vrb bias_en f/vrc} \
    {0.5 20 1 f/vrc bias_en f/vrd} \
    {0.5 20 1 f/vrd bias_en f/vre} \
    {0.5 20 1 f/vre bias_en f/vrf} \
    {0.5 20 1 f/vrf bias_en f/vrg} \
    {0.5 20 1 f/vrg bias_en f/vbpa} \
    {0.42 0.15 1 f/vbpa f/byp vbp2} \
    {0.42 8 1 f/byp f/vbnf f/bs} \
    {0.42 0.5 1 f/bs f/bs vss} \
    {0.42 0.15 1 f/vbnf bias_en_b vss}]
# d source A and reference feed B, five two-finger units each
# Drain on the middle stripe, as in the f sink: five stripes on the fold node d, not ten.
# Five units a side cannot share a centroid in one row: the pattern is mirrored but for its
# middle pair, and the two centroids lie 0.2 of a unit pitch apart.
set map [dict create \
    D [list 4.8 2 1 vdd vdd vdd] \
    A [list 4.8 2 2 vdd vbpf f/d] \
    B [list 4.8 2 2 vdd vbpf f/pn]]
# fold source and cascode ahead of the array: the nd track ends there
row p "follower sources" [concat [list \
    {7.5 2 2 f/d vbp2 vdd} \
    {7.5 0.5 2 f/nd vbpc f/d}] \
    [pat DABBABAABBAD $map] [list \
    {7.5 0.5 8 f/vbnf vbpc f/pn} \
    {6 2 2 f/pr vbpf vdd} \
    {7.5 0.5 2 vbpf vbpc f/pr} \
    {7.5 2 2 f/p1 vbp2 vdd} \
    {7.5 0.5 2 zc1 vbpc f/p1} \
    {7.5 2 2 f/p2 vbp2 vdd} \
    {7.5 0.5 4 zc2 vbpc f/p2} \
    {7.5 2 2 f/p3 vbp2 vdd} \
    {7.5 0.5 2 zc3 vbpc f/p3} \
    {7.5 2 10 rego f/vbpa vdd} \
    {7.5 2 2 f/cz vbp2 vdd} \
    {0.42 0.5 1 f/byp bias_en vdd} \
    {0.42 4 1 f/vbpa bias_en vdd}]]
cap 50 50 f/vbpa vdd
cap 24 24 f/byp vss
cap 12 12 rego f/cz

# bias
row n "bias mirrors, switches" [list \
    {7 4 2 ibias1 ibias1 b/si1} \
    {4 0.15 1 b/si1 vdd vss} \
    {7 4 2 vbp1 ibias1 b/sc1} \
    {4 0.15 1 b/sc1 bias_en vss} \
    {6 8 2 vbn1 vbn1 vss} \
    {6 8 2 vbn1 vbn1 vss} \
    {0.42 0.15 1 vbn1 bias_en_b vss} \
    {7 4 2 ibias2 ibias2 b/si2} \
    {4 0.15 1 b/si2 vdd vss} \
    {7 4 2 vbp2 ibias2 b/sc2} \
    {7 4 2 vbp2 ibias2 b/sc2} \
    {8 0.15 1 b/sc2 bias_en vss} \
    {6 8 2 vbn2 vbn2 vss} \
    {6 8 2 vbn2 vbn2 vss} \
    {0.42 0.15 1 vbn2 bias_en_b vss} \
    {7 4 2 vbpf ibias2 b/sf} \
    {4 0.15 1 b/sf bias_en vss}]
row n "bias cascode lines, vref" [list \
    {7 2 8 vbpc b/vbnw b/scc} \
    {7 2 8 vbpc b/vbnw b/scc} \
    {8 0.15 1 b/scc bias_en vss} \
    {8 0.15 1 b/scc bias_en vss} \
    {7 2 8 b/vbnw b/vbnw b/snw} \
    {7 2 8 b/vbnw b/vbnw b/snw} \
    {8 0.15 1 b/snw vdd vss} \
    {8 0.15 1 b/snw vdd vss} \
    {0.42 0.15 1 b/vbnw bias_en_b vss} \
    {0.42 1.5 1 b/nca vbnc vss} \
    {7 0.5 2 vbnc vbnc b/nca} \
    {0.42 0.15 1 vbnc bias_en_b vss} \
    {0.42 0.8 1 b/ncf vbncf vss} \
    {6 0.5 4 vbncf vbncf b/ncf} \
    {0.42 0.15 1 vbncf bias_en_b vss} \
    {7 4 4 v/vbnr v/vbnr vss} \
    {0.42 0.15 1 v/vbnr bias_en_b vss} \
    {7.26 4 9 v/tr v/vbnr vss} \
    {6.66 2 1 vref vref v/tr} \
    {0.42 0.15 1 vref bias_en_b vss}]
row p "bias diodes, vref sources" [list \
    {7.5 2 2 b/p1d vbp1 vdd} \
    {7.5 0.5 2 vbp1 vbpc b/p1d} \
    {0.42 0.15 1 vbp1 bias_en vdd} \
    {7.5 2 2 b/p1n vbp1 vdd} \
    {7.5 0.5 2 vbn1 vbpc b/p1n} \
    {7.5 2 4 b/p2d vbp2 vdd} \
    {7.5 0.5 4 vbp2 vbpc b/p2d} \
    {0.42 0.15 1 vbp2 bias_en vdd} \
    {7.5 2 2 b/p2n vbp2 vdd} \
    {7.5 0.5 2 vbn2 vbpc b/p2n} \
    {1.2 1.5 1 b/pca vbpc vdd} \
    {7.5 0.5 4 vbpc vbpc b/pca} \
    {0.42 0.15 1 vbpc bias_en vdd} \
    {7.5 2 1 b/vbnw vbp2 vdd} \
    {7.5 2 1 vbnc vbp2 vdd} \
    {7.5 2 1 vbncf vbp2 vdd} \
    {0.42 0.15 1 vbpf bias_en vdd} \
    {7.5 2 2 v/vbnr vbp2 vdd} \
    {7.5 2 4 vref vbp2 vdd} \
    {6 10 2 vdd clamp vdd}]
cap 87 58 vref vss

# ports of .subckt cfta, in order
set ports {vdd vss f zc1 zc2 zc3 z1 z2 x1p x1n x2p x2n rego regi ibias1 ibias2 bias_en bias_en_b clamp}

# Bias rows at the bottom, gm rows at the top: the signal trunks to the port labels stay short.
set rows [lreverse $rows]

# ---------------------------------------------------------------- shared nets
# A net gets a trunk if it is a port or meets more than one channel.
foreach r $rows {
    set seen {}
    foreach un [lindex $r 2] { foreach n [lrange $un 3 5] { dict set seen $n 1 } }
    if {[lindex $r 0] eq "n"} { dict set seen vss 1 } else { dict set seen vdd 1 }
    foreach n [dict keys $seen] { dict incr use $n }
}
foreach c $caps { foreach n [lrange $c 2 3] { dict set capnet $n 1 } }
foreach n [dict keys $capnet] { dict incr use $n }
set trunks $ports
foreach n [lsort [dict keys $use]] {
    if {[dict get $use $n] > 1 && [lsearch $trunks $n] < 0} { lappend trunks $n }
}
# quiet trunks between vdd shield trunks
set t {}
foreach n $trunks {
    if {[lsearch $quiet $n] >= 0} { lappend t =vdd $n =vdd } else { lappend t $n }
}
set xt0 0.0
set i 0
set shields {}
foreach n $t {
    if {$n eq "=vdd"} { lappend shields [expr {$xt0 + $i * $TP}] } else { set tx($n) [expr {$xt0 + $i * $TP}] }
    incr i
}
set trunks [lsearch -all -inline -not -exact $t =vdd]
set ntrunk [llength $t]
set xr0 [expr {$xt0 + $ntrunk * $TP + 1.5}]

# ---------------------------------------------------------------- devices
load cfta
set ndev 0
proc devcell {kind w l nf} {
    set name [string map {. p} "cfta_${kind}_${w}x${l}_${nf}"]
    if {![info exists ::made($name)]} {
        load $name
        box values 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${kind}fet_01v8_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${kind}fet_01v8_draw $p
        load cfta
        set ::made($name) 1
    }
    return $name
}
proc place {name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
    incr ::ndev
}


# Channel: tracks at y0, y0+TP, ...; stubs {net x y}; trunk vias where the net has one.
# The first net is the row's supply; each quiet net follows it with a shield lane after it.
proc channel {y0 nets stubs} {
    set sup [lindex $nets 0]
    set shielded {}
    set head [list $sup]
    foreach q $::quiet {
        if {[lsearch $nets $q] > 0} {
            lappend head $q shield[llength $shielded]
            lappend shielded $q
        }
    }
    foreach n $head { set nets [lsearch -all -inline -not -exact $nets $n] }
    set nets [concat $head $nets]
    set ylane {}
    set i 0
    foreach n $nets { dict set ylane $n [expr {$y0 + $i * $::TP}]; incr i }
    foreach s $stubs {
        lassign $s n x y
        set yl [dict get $ylane $n]
        R m2 [expr {$x-0.13}] $y [expr {$x+0.13}] $yl
        via2 $x $yl
        dict lappend xs $n $x
    }
    set hw [expr {$::TW / 2.0}]
    set k 0
    foreach q $shielded {
        # shield lane on the supply, from its trunk to past the quiet net's last stub
        set x2 [lindex [lsort -real [dict get $xs $q]] end]
        set yl [dict get $ylane shield$k]
        via3 $::tx($sup) $yl
        lappend ::tv($sup) $yl
        R m3 [expr {$::tx($sup)-0.2}] [expr {$yl-$hw}] [expr {$x2+0.6}] [expr {$yl+$hw}]
        set nets [lsearch -all -inline -not -exact $nets shield$k]
        incr k
    }
    foreach n $nets {
        set yl [dict get $ylane $n]
        set l [lsort -real [dict get $xs $n]]
        set x1 [lindex $l 0]
        set x2 [lindex $l end]
        if {[info exists ::tx($n)]} {
            set x1 $::tx($n)
            via3 $x1 $yl
            lappend ::tv($n) $yl
        }
        R m3 [expr {$x1-0.2}] [expr {$yl-$hw}] [expr {$x2+0.2}] [expr {$yl+$hw}]
    }
    return [expr {$y0 + ([dict size $ylane] - 1) * $::TP}]
}

set y0 2.0
set xmax $xr0
foreach r $rows {
    lassign $r kind label units
    set sup [expr {$kind eq "n" ? "vss" : "vdd"}]
    # generator geometry (guard 0, top gate contacts): finger pitch l+0.29,
    # poly contact gpc above the diffusion edge, cell origin yo above the diffusion centre
    set gpc [expr {$kind eq "n" ? 0.275 : 0.32}]
    set yo  [expr {$kind eq "n" ? 0.155 : 0.1775}]
    set ybot [expr {$y0 + 0.6}]
    set ytop $ybot
    set stubs [list [list $sup $xr0 $y0]]
    set x [expr {$xr0 + 0.8}]
    foreach un $units {
        lassign $un w l nf d g s
        set dx [expr {$l + 0.29}]
        set yc [expr {$ybot + $w / 2.0}]
        set yg [expr {$yc + $w / 2.0 + $gpc}]
        place [devcell $kind $w $l $nf] [expr {$x + $nf * $dx / 2.0}] [expr {$yc + $yo}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + $k * $dx}]
            via1 $xs $yc
            lappend stubs [list [expr {$k % 2 ? $s : $d}] $xs $yc]
        }
        # gate bar over the poly contacts, stub past the last stripe
        set xg [expr {$x + $nf * $dx + 0.6}]
        R m1 [expr {$x + $dx / 2.0}] [expr {$yg-0.115}] $xg [expr {$yg+0.115}]
        via1 $xg $yg
        lappend stubs [list $g $xg $yg]
        if {$yg + 0.2 > $ytop} { set ytop [expr {$yg + 0.2}] }
        set x [expr {$xg + 0.7}]
    }
    # tap strip under the row
    box values [u [expr {$xr0-0.3}]] [u [expr {$y0-0.085}]] [u [expr {$x-0.4}]] [u [expr {$y0+0.085}]]
    if {$kind eq "n"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e [u 0.08]; box grow w [u 0.08]; paint li
        box grow e [u 0.04]; box grow w [u 0.04]; paint nsd
        R nwell [expr {$xr0-0.8}] [expr {$y0-0.6}] [expr {$x-0.1}] [expr {$ytop+0.3}]
    }
    R m1 [expr {$xr0-0.3}] [expr {$y0-0.115}] [expr {$x-0.4}] [expr {$y0+0.115}]
    R mcon [expr {$xr0-0.24}] [expr {$y0-0.085}] [expr {$x-0.46}] [expr {$y0+0.085}]
    via1 $xr0 $y0
    # channel: supply first, then the row's nets
    set nets [list $sup]
    foreach s $stubs { if {[lsearch $nets [lindex $s 0]] < 0} { lappend nets [lindex $s 0] } }
    set ylast [channel [expr {$ytop + 0.8}] $nets $stubs]
    puts "row $label: [llength $units] units, [format %.1f [expr {$x - $xr0}]] um, [llength $nets] tracks"
    if {$x > $xmax} { set xmax $x }
    set y0 [expr {$ylast + 1.6}]
}

# ---------------------------------------------------------------- MIM band
# Plates drop on metal4 to a channel under the band; the channel keeps 1.6 um of the plates.
set nets {}
foreach c $caps { foreach n [lrange $c 2 3] { if {[lsearch $nets $n] < 0} { lappend nets $n } } }
# quiet plates between the two supplies and vref
set head {vdd f/vbpa vss f/byp vref}
foreach n $head { set nets [lsearch -all -inline -not -exact $nets $n] }
set nets [concat $head $nets]
set ych [expr {$y0 + 0.6}]
set yb [expr {$ych + ([llength $nets] - 1) * $TP + 0.2 + 1.6}]
set ylane {}
set i 0
foreach n $nets { dict set ylane $n [expr {$ych + $i * $TP}]; incr i }
set x [expr {$xr0 + 0.5}]
set ycapmax $yb
foreach c $caps {
    lassign $c w l top bot
    set name [string map {. p} "cfta_mim_${w}x${l}"]
    mim_cell $name $w $l cfta
    # cell: plate centre at x -0.73, bottom contact strip at w/2+0.67
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$yb + $l / 2.0 + 0.2}]
    place $name $cx $cy
    set xt [expr {$cx - 0.73}]
    set xb [expr {$cx + $w / 2.0 + 0.67}]
    set yt [dict get $ylane $top]
    set ybt [dict get $ylane $bot]
    R m4 [expr {$xt-0.5}] [expr {$yt-0.2}] [expr {$xt+0.5}] [expr {$cy - $l / 2.0 + 1.0}]
    via3 $xt $yt
    R m4 [expr {$xb-0.24}] [expr {$ybt-0.2}] [expr {$xb+0.24}] [expr {$cy - $l / 2.0}]
    via3 $xb $ybt
    dict lappend cxs $top $xt
    dict lappend cxs $bot $xb
    if {$cy + $l / 2.0 + 0.2 > $ycapmax} { set ycapmax [expr {$cy + $l / 2.0 + 0.2}] }
    set x [expr {$x + $w + 1.86 + 1.5}]
}
if {$x > $xmax} { set xmax $x }
foreach n $nets {
    set yl [dict get $ylane $n]
    set x2 [lindex [lsort -real [dict get $cxs $n]] end]
    via3 $tx($n) $yl
    lappend tv($n) $yl
    R m3 [expr {$tx($n)-0.2}] [expr {$yl-0.2}] [expr {$x2+0.2}] [expr {$yl+0.2}]
}

# ---------------------------------------------------------------- trunks, ports
# Ports are labelled at the top end of their trunks, not carried to the edge: parallel port
# trunks to the edge put 35 fF between zc1, zc2 and zc3 and raised Q.
set ytop [expr {$ycapmax + 1.0}]
foreach n $trunks {
    set l [lsort -real $tv($n)]
    set ty($n) [expr {[lindex $l end] + 0.8}]
    R m4 [expr {$tx($n)-0.2}] [expr {[lindex $l 0]-0.2}] [expr {$tx($n)+0.2}] $ty($n)
}
# shield trunks, tied to every vdd track they cross
set l [lsort -real $tv(vdd)]
foreach x $shields {
    R m4 [expr {$x-0.2}] [expr {[lindex $l 0]-0.2}] [expr {$x+0.2}] [expr {[lindex $l end]+0.2}]
    foreach y $l { via3 $x $y }
}
set i 1
foreach n $ports {
    box values [u [expr {$tx($n)-0.2}]] [u [expr {$ty($n)-0.4}]] [u [expr {$tx($n)+0.2}]] [u $ty($n)]
    label $n n m4
    port make $i
    incr i
}

puts "cfta: [format %.1f [expr {$xmax + 0.5}]] um x [format %.1f [expr {$ytop + 0.5}]] um, $ndev instances, [llength $trunks] trunks"
file mkdir build/layout
# trunk places for layout/saver_filter.tcl: x of each trunk and the y of its metal3 lanes
set fh [open build/layout/cfta_trunks.txt w]
puts $fh "# Generated by layout/cfta.tcl; do not edit. Lines: trunk NET X LANE_Y..."
foreach n $trunks { puts $fh "trunk $n $tx($n) [lsort -real $tv($n)]" }
close $fh
gds write build/layout/cfta.gds
quit -noprompt
