# Drawing procs shared by the layout scripts: sizes in um, each script sets ::um (internal
# units per um) before it draws.

proc u {v} { expr {int(round($v * $::um))} }
proc R {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc via2 {x y} {
    box values [u [expr {$x-0.14}]] [u [expr {$y-0.14}]] [u [expr {$x+0.14}]] [u [expr {$y+0.14}]]
    sky130::via2_draw
}
proc via3 {x y} {
    box values [u [expr {$x-0.16}]] [u [expr {$y-0.16}]] [u [expr {$x+0.16}]] [u [expr {$y+0.16}]]
    sky130::via3_draw
}
proc via4 {x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::via4_draw
}
