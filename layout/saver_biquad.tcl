# saver_biquad: the macro, the routed sequencer beside the drawn filter on its left.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/saver_biquad.tcl
# Reads build/layout/saver_filter.gds and the flow's 6_final.gds ($FLOW_GDS, by default the one
# under build/flow), writes build/layout/saver_biquad.gds and build/layout/saver_biquad.lef
# (run from the project root; make build/layout/saver_biquad.gds).
#
# Floorplan: the sequencer at the left edge, level with the gap between the filter's pins regi
# and clamp; a channel between it and the filter; the filter on the right. Every pin of either
# block is found by its label. The analog pins run straight left on metal3 to the macro's edge.
# The control lines leave the sequencer's bottom on metal2 and enter the filter on metal3
# between vss shields that join the filter's own shield lanes. Where a line must cross another
# net, one of the two changes layer and a vss plate on the layer between covers the crossing.

snap internal
gds readonly true           ;# both blocks go out as read: Magic's own implants split the
                            ;# sequencer's hvtp and npc between abutting cells (hvtp.1, npc.2)
set flow [expr {[info exists env(FLOW_GDS)] ? $env(FLOW_GDS) : "build/flow/results/sky130hd/saver_seq/base/6_final.gds"}]
gds read build/layout/saver_filter.gds
gds read $flow
set um [expr {1.0 / [cif scale out]}]   ;# internal units per um

source layout/draw.tcl

# wires by their centre line: metal2 vertical 0.3, metal3 and metal4 horizontal 0.4
proc v2 {x y1 y2} { R m2 [expr {$x-0.15}] [expr {min($y1,$y2)-0.19}] [expr {$x+0.15}] [expr {max($y1,$y2)+0.19}] }
proc h3 {y x1 x2} { R m3 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}] }
proc e3 {y x2} { R m3 0 [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}] }  ;# from the left edge
proc h4 {y x1 x2} { R m4 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}] }

# label box {x1 y1 x2 y2} in um, in the cell's own coordinates
proc labelbox {cell name} {
    load $cell
    select top cell         ;# findlabel needs the box in the window
    if {[catch {findlabel $name}]} { error "saver_biquad: no label $name in $cell" }
    set b {}
    foreach v [box values] { lappend b [expr {$v / $::um}] }
    return $b
}
proc mid {a b} { expr {($a + $b) / 2.0} }

# ---------------------------------------------------------------- the two blocks' pins
foreach p {iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp} {
    lassign [labelbox saver_filter $p] x1 y1 x2 y2
    if {abs($x1) > 0.001} { error "saver_biquad: filter pin $p is not at the left edge" }
    set fy($p) [mid $y1 $y2]
}
foreach p {vdd vss} { set frail($p) [labelbox saver_filter $p] }
load saver_filter
select top cell
lassign [box values] fx1 fy1 fx2 fy2
if {$fx1 != 0 || $fy1 != 0} { error "saver_biquad: the filter's origin is not its lower-left corner" }
set wf [expr {$fx2 / $um}]

foreach p {clk clamp bias_en bias_en_b} {
    lassign [labelbox saver_seq $p] x1 y1 x2 y2
    if {abs($y1) > 0.001} { error "saver_biquad: sequencer pin $p is not at the bottom edge" }
    set sx($p) [mid $x1 $x2]
}
lassign [labelbox saver_seq pd] x1 y1 x2 y2
set sy(pd) [mid $y1 $y2]
lassign [labelbox saver_seq ready] x1 y1 x2 y2
set sy(ready) [mid $y1 $y2]
set sready_x $x2
foreach p {VDD VSS} {
    lassign [labelbox saver_seq $p] x1 y1 x2 y2
    set sy($p) [mid $y1 $y2]
}
set ws 38.37                ;# the sequencer's die (its GDS has no boundary that Magic reads)
if {$sx(clk) > $sx(clamp) || $sx(clamp) > $sx(bias_en) || $sx(bias_en) > $sx(bias_en_b)} {
    error "saver_biquad: the sequencer's bottom pins are no longer clk, clamp, bias_en, bias_en_b from the left"
}

# ---------------------------------------------------------------- floorplan
set P 0.8                   ;# shield pitch, as the filter's lanes
set xs 0.0                  ;# sequencer at the macro's left edge: its pd pin is there already
# Sequencer above iin, regi: its bus from the bottom pins passes iin's crossing plate and the
# clamp crossing below the sequencer (3 um down), with 2 um to spare.
set ys [expr {ceil($fy(iin) + 10.0)}]
set xf 52.0                 ;# filter origin: sequencer, channel (ready, clamp bus, reg trunk)
set xrdy [expr {$xs + $ws + 1.6}]        ;# ready's trunk
set xcl  [expr {$xrdy + 2.0}]            ;# clamp bus, shields at +-P
set xreg [expr {$xf - 4.0}]              ;# reg trunk, metal4
set ytop [expr {$ys + $ws}]
if {$fy(bias_en_b) > $fy(iin) - 6 || $fy(regi) > $ys - 8 || $fy(clamp) < $ytop + 6 || $fy(ilp) < $fy(clamp) + 3} {
    error "saver_biquad: the filter's pins left no room for the sequencer between regi and clamp"
}

load saver_biquad
box values [u $xf] 0 [u $xf] 0
getcell saver_filter child 0 0
box values [u $xs] [u $ys] [u $xs] [u $ys]
getcell saver_seq child 0 0
proc F {y} { return $y }                            ;# filter y in the macro (filter at y = 0)
proc S {y} { expr {$::ys + $y} }                    ;# sequencer y in the macro

# ---------------------------------------------------------------- supplies
# The sequencer's met5 straps run on over the whole macro, 4 um wide, and drop on the filter's
# rails: the macro's vdd and vss pins, reachable from either side.
set W [expr {$xf + $wf}]
set wstrap 4.0
foreach {p s} {vdd VDD vss VSS} {
    set y [S $sy($s)]
    lassign $frail($p) rx1 ry1 rx2 ry2
    if {$y - 2.0 < $ry1 || $y + 2.0 > $ry2} { error "saver_biquad: the $s strap misses the filter's $p rail" }
    R m5 0 [expr {$y - $wstrap/2}] $W [expr {$y + $wstrap/2}]
    via4 [expr {$xf + $rx1 + 0.2}] [expr {$y - 1.5}] [expr {$xf + $rx2 - 0.2}] [expr {$y + 1.5}]
    set ystrap($p) $y
}

# ---------------------------------------------------------------- analog pins to the edge
foreach p {ibias1 ibias2 ihp ical ilp} { e3 [F $fy($p)] [expr {$xf + 0.6}] }

# ---------------------------------------------------------------- control bus
# Each control line has a vss line on either side, P from it; the outer shield of a bend
# bends P further out. At the filter the shields run on to x 5.5, over the ends of the
# filter's own vss lanes beside these pins, which the filter runs to its vss rail.
set xfs [expr {$xf + 5.5}]
proc pin_stub {x} {
    # from the sequencer's pin (0.14 wide, drawn metal from 0.27 up) to below its edge
    R m2 [expr {$x-0.13}] [expr {$::ys-0.3}] [expr {$x+0.13}] [expr {$::ys+0.485}]
}
# bias_en and bias_en_b: straight down, then right into the filter, nested; the shield between
# them is shared
set ybe  [F $fy(bias_en)]
set ybeb [F $fy(bias_en_b)]
if {abs($ybeb - $ybe - 2*$P) > 0.01} { error "saver_biquad: bias_en and bias_en_b are not 2 lanes apart" }
set yb0 [expr {$ys - 0.3}]
foreach {x y} [list \
    [expr {$sx(bias_en)-$P}]   [expr {$ybe-$P}] \
    $sx(bias_en)               $ybe \
    [expr {$sx(bias_en)+$P}]   [expr {$ybe+$P}] \
    [expr {$sx(bias_en_b)-$P}] [expr {$ybe+$P}] \
    $sx(bias_en_b)             $ybeb \
    [expr {$sx(bias_en_b)+$P}] [expr {$ybeb+$P}]] {
    v2 $x $yb0 $y
    via2 $x $y
    h3 $y $x $xfs
}
pin_stub $sx(bias_en)
pin_stub $sx(bias_en_b)
set bshields [list [expr {$sx(bias_en)-$P}] [expr {$sx(bias_en)+$P}] [expr {$sx(bias_en_b)-$P}] [expr {$sx(bias_en_b)+$P}]]
set bx1 [expr {[lindex $bshields 0] - 0.5}]
set bx2 [expr {[lindex $bshields end] + 0.5}]

# A crossing of the bias bus at height y: a vss plate on metal3 over it, tied to its shields;
# the crossing net rides over on metal4 from xa to xb.
proc bias_crossing {y xa xb} {
    R m3 $::bx1 [expr {$y-1.0}] $::bx2 [expr {$y+1.0}]
    foreach x $::bshields { via2 $x $y }
    via3 $xa $y
    via3 $xb $y
    h4 $y $xa $xb
}
set xja [expr {$bx1 - 0.8}]
set xjb [expr {$bx2 + 0.8}]

# clamp: down 3 um, right under the sequencer across the bias bus, up the channel, right into
# the filter. Its shields bend with it.
set yc [expr {$ys - 3.0}]
set ycl [F $fy(clamp)]
pin_stub $sx(clamp)
v2 $sx(clamp) $yb0 $yc
via2 $sx(clamp) $yc
h3 $yc $sx(clamp) $xja
bias_crossing $yc $xja $xjb
h3 $yc $xjb $xcl
via2 $xcl $yc
v2 $xcl $yc $ycl
via2 $xcl $ycl
foreach {xv yh yv} [list \
    [expr {$sx(clamp)-$P}] [expr {$yc-$P}] [expr {$ycl-$P}] \
    [expr {$sx(clamp)+$P}] [expr {$yc+$P}] [expr {$ycl+$P}]] {
    # lower shield outside the first bend, inside the second; the upper one the other way
    set xc [expr {$yh < $yc ? $xcl + $P : $xcl - $P}]
    v2 $xv $yb0 $yh
    via2 $xv $yh
    h3 $yh $xv $xc
    via2 $xc $yh
    v2 $xc $yh $yv
    via2 $xc $yv
    h3 $yv $xc $xfs
}

# ---------------------------------------------------------------- reg
# rego to regi on a metal4 trunk beside the filter. It crosses clamp and ilp, which pass
# under it on metal2 beneath a vss plate that joins clamp's shields.
set yrgi [F $fy(regi)]
set yrgo [F $fy(rego)]
set yil  [F $fy(ilp)]
foreach y [list $yrgi $yrgo] {
    h3 $y $xreg [expr {$xf + 0.6}]
    via3 $xreg $y
}
R m4 [expr {$xreg-0.2}] [expr {$yrgi-0.2}] [expr {$xreg+0.2}] [expr {$yrgo+0.2}]
set xpa [expr {$xreg - 2.0}]
set xpb [expr {$xreg + 2.0}]
R m3 [expr {$xreg-1.2}] [expr {$ycl-$P-0.2}] [expr {$xreg+1.2}] [expr {$yil+1.0}]
foreach y [list $ycl $yil] {
    # cut the metal3 line around the plate and pass under on metal2
    box values [u [expr {$xpa+0.2}]] [u [expr {$y-0.2}]] [u [expr {$xpb-0.2}]] [u [expr {$y+0.2}]]
    erase m3
    R m3 [expr {$xreg-1.2}] [expr {$y-0.2}] [expr {$xreg+1.2}] [expr {$y+0.2}]
    via2 $xpa $y
    via2 $xpb $y
    R m2 [expr {$xpa-0.14}] [expr {$y-0.15}] [expr {$xpb+0.14}] [expr {$y+0.15}]
}
# clamp's metal3 from the bus to the plate, and from the plate into the filter
h3 $ycl $xcl $xpa
h3 $ycl $xpb [expr {$xf + 0.6}]

# ---------------------------------------------------------------- iin
# straight left to the edge, over the bias bus on metal4 under a plate
set yin [F $fy(iin)]
e3 $yin $xja
bias_crossing $yin $xja $xjb
h3 $yin $xjb [expr {$xf + 0.6}]

# ---------------------------------------------------------------- clk, pd, ready
# clk: down 1.5 um and left to the edge, clear of the clamp bus on its right
set yck [expr {$ys - 1.5}]
pin_stub $sx(clk)
v2 $sx(clk) $yb0 $yck
via2 $sx(clk) $yck
e3 $yck $sx(clk)
# pd: the sequencer's own metal3 stops 0.46 short of its edge
R m3 0 [S [expr {$sy(pd)-0.165}]] 1.0 [S [expr {$sy(pd)+0.165}]]
# ready leaves the sequencer's right side, toward the filter: up the channel left of the clamp
# bus, and back left over the sequencer to the edge
set yrt [expr {$ytop + 1.5}]
R m3 [expr {$sready_x - 0.4}] [S [expr {$sy(ready)-0.165}]] [expr {$xrdy + 0.2}] [S [expr {$sy(ready)+0.165}]]
via2 $xrdy [S $sy(ready)]
v2 $xrdy [S $sy(ready)] $yrt
via2 $xrdy $yrt
e3 $yrt $xrdy

# ---------------------------------------------------------------- pins
# ports of .subckt saver_biquad, in order; each at the left edge, on the metal it runs on
set pins [list \
    vdd    m5 $ystrap(vdd) 2.0 \
    vss    m5 $ystrap(vss) 2.0 \
    iin    m3 $yin 0.2 \
    ilp    m3 $yil 0.2 \
    ihp    m3 [F $fy(ihp)] 0.2 \
    ical   m3 [F $fy(ical)] 0.2 \
    ibias1 m3 [F $fy(ibias1)] 0.2 \
    ibias2 m3 [F $fy(ibias2)] 0.2 \
    clk    m3 $yck 0.2 \
    pd     m3 [S $sy(pd)] 0.165 \
    ready  m3 $yrt 0.2]
set kind [dict create vdd {inout power} vss {inout ground} iin {input signal} ilp {output signal} \
    ihp {output signal} ical {output signal} ibias1 {input signal} ibias2 {input signal} \
    clk {input clock} pd {input signal} ready {output signal}]
set i 1
foreach {p layer y hw} $pins {
    box values 0 [u [expr {$y-$hw}]] [u 0.6] [u [expr {$y+$hw}]]
    label $p n $layer
    port make $i
    port $p class [lindex [dict get $kind $p] 0]
    port $p use [lindex [dict get $kind $p] 1]
    if {$layer eq "m5"} {
        # the strap's right end is a pin too, so that the macro takes its supply from either side
        box values [u [expr {$W-0.6}]] [u [expr {$y-$hw}]] [u $W] [u [expr {$y+$hw}]]
        label $p n $layer
        port make $i
    }
    incr i
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "saver_biquad: [format %.2f [expr {($x2-$x1)/$um}]] um x [format %.2f [expr {($y2-$y1)/$um}]] um, sequencer at ([format %.2f $xs], [format %.2f $ys]), filter at ([format %.2f $xf], 0)"
foreach {p layer y hw} $pins {
    puts "pin $p $layer 0 [format %.3f $y]"
    if {$layer eq "m5"} { puts "pin $p $layer [format %.3f $W] [format %.3f $y]" }
}
file mkdir build/layout
gds write build/layout/saver_biquad.gds
lef write build/layout/saver_biquad.lef -hide
quit -noprompt
