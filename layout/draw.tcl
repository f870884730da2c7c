# ------------------------------------------------------------------
# draw.tcl  --  drawing primitives shared by the leaf scripts
# ------------------------------------------------------------------
# Every x is shifted by draw_dx, which a script sets when its own
# coordinates are measured from a centre line.

set draw_dx 0

proc rect {layer x1 y1 x2 y2} {
    global draw_dx
    box values [expr {$draw_dx+$x1}] $y1 [expr {$draw_dx+$x2}] $y2
    paint $layer
}

# via1 with its metal pads, long side along y
proc via1 {x y} {
    rect m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc label_port {name layer x y} {
    global draw_dx
    box values [expr {$draw_dx+$x-0.13}] [expr {$y-0.13}] [expr {$draw_dx+$x+0.13}] [expr {$y+0.13}]
    label $name c $layer
    port make
}

# Magic's DRC count, then the cell and its generated subcells saved
proc finish {cell outdir} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
    file mkdir $outdir
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        load $c
        save $outdir/$c
    }
    quit -noprompt
}
