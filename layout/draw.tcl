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

# MIM capacitor cell NAME, w by l, from the kit's generator; drawn once, after which PARENT is
# the edit cell again
proc mim_cell {name w l parent} {
    if {[info exists ::mim_made($name)]} { return }
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    load $parent
    set ::mim_made($name) 1
}
