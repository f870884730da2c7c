# ------------------------------------------------------------------
# draw.tcl  --  layout toolkit shared by the cell scripts
# ------------------------------------------------------------------
# Every x is shifted by draw_dx, which a script sets when its own
# coordinates are measured from a centre line. Kit devices keep their
# pad centres in the global array pad, in the script's own coordinates.

set draw_dx 0

# ------------------------------------------------------------------
# Shapes and vias
# ------------------------------------------------------------------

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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# via3 with its metal pads, metal3 long along x
proc via3 {x y} {
    rect m3   [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect m4   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# m3 track of one net, stretched to the minimum area when short
proc track {y x1 x2} {
    if {$x2 - $x1 < 0.37} {set x1 [expr {$x1-0.2}]; set x2 [expr {$x2+0.2}]}
    rect m3 [expr {$x1-0.17}] [expr {$y-0.17}] [expr {$x2+0.17}] [expr {$y+0.17}]
}

# m3 track of one net along y
proc track_y {x y1 y2} {
    rect m3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
}

# m2 lines along y and along x; half is half the width
proc lane {x y1 y2 {half 0.07}} {
    rect m2 [expr {$x-$half}] [expr {min($y1,$y2)}] [expr {$x+$half}] [expr {max($y1,$y2)}]
}

proc hline {y x1 x2 {half 0.07}} {
    rect m2 [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}

# tap strip under a metal1 strip; type psd or nsd, long side either way
proc tap {type x1 y1 x2 y2} {
    if {$type eq "psd"} {set contact psc} else {set contact nsc}
    rect m1 $x1 $y1 $x2 $y2
    set x1 [expr {$x1+0.07}]; set y1 [expr {$y1+0.07}]
    set x2 [expr {$x2-0.07}]; set y2 [expr {$y2-0.07}]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1+$y2)/2.0}]
        rect li       $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
        rect $contact [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
        rect viali    [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
    } else {
        set xc [expr {($x1+$x2)/2.0}]
        rect li       [expr {$xc-0.085}] $y1 [expr {$xc+0.085}] $y2
        rect $contact [expr {$xc-0.085}] [expr {$y1+0.12}] [expr {$xc+0.085}] [expr {$y2-0.12}]
        rect viali    [expr {$xc-0.085}] [expr {$y1+0.12}] [expr {$xc+0.085}] [expr {$y2-0.12}]
    }
}

# ------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------
# One finger, gate contacts at both ends, so the box centre of the
# generated cell is the gate centre. Pads: c centre, l and r source and
# drain, t and b gate. Short gate pads grow outwards to the minimum
# metal1 area unless grow is 0.

proc device {name model w l x y {grow 1}} {
    global pad draw_dx
    box values [expr {$draw_dx+$x}] $y [expr {$draw_dx+$x}] $y
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 1
    select cell $name
    set bb [box values]
    move e [expr {$draw_dx + $x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    move n [expr {$y - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    select clear
    set sd [expr {$l / 2.0 + 0.145}]
    if {[string match *pfet* $model]} {set gy 0.32} else {set gy 0.275}
    set gy [expr {$w / 2.0 + $gy}]
    set pad($name,c) [list $x $y]
    set pad($name,l) [list [expr {$x - $sd}] $y]
    set pad($name,r) [list [expr {$x + $sd}] $y]
    set pad($name,t) [list $x [expr {$y + $gy}]]
    set pad($name,b) [list $x [expr {$y - $gy}]]
    set pad($name,width)  $w
    set pad($name,length) $l
    if {$grow && $l < 0.5} {
        rect m1 [expr {$x-0.145}] [expr {$y+$gy-0.115}] [expr {$x+0.145}] [expr {$y+$gy+0.175}]
        rect m1 [expr {$x-0.145}] [expr {$y-$gy-0.175}] [expr {$x+0.145}] [expr {$y-$gy+0.115}]
    }
}

# any kit generator cell, its bounding box centred at (x, y) after a
# turn of angle degrees; args are the generator's own parameters
proc generated {name model x y angle args} {
    global draw_dx
    box values [expr {$draw_dx+$x}] $y [expr {$draw_dx+$x}] $y
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    set bb [box values]
    move e [expr {$draw_dx + $x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    move n [expr {$y - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    select clear
}

# y on a drain or source pad, offset from its centre, clipped to the pad
proc pad_y {name dy} {
    global pad
    set yc [lindex $pad($name,c) 1]
    set half [expr {$pad($name,width) / 2.0 - 0.16}]
    if {$half < 0} {set half 0}
    return [expr {$yc + max(-$half, min($half, $dy))}]
}

# metal1 ring over every contact of a dummy, its sides stretched to y
# and, when x2 is given, a bar from its nearer side out to x2 (a tap
# beside the dummy). A ring never forms wide metal, which a plate over a long
# or wide dummy would, with its larger spacing to every neighbour.
proc dummy {name y {x2 ""}} {
    global pad
    lassign $pad($name,c) x yc
    set sd [expr {$pad($name,length) / 2.0 + 0.145}]
    set gy [expr {[lindex $pad($name,t) 1] - $yc}]
    set y1 [expr {min($yc-$gy, $y) - 0.115}]
    set y2 [expr {max($yc+$gy, $y) + 0.115}]
    foreach side {-1 1} {
        set xs [expr {$x + $side*$sd}]
        rect m1 [expr {$xs-0.115}] $y1 [expr {$xs+0.115}] $y2
        set yb [expr {$yc + $side*$gy}]
        rect m1 [expr {$x-$sd-0.115}] [expr {$yb-0.115}] [expr {$x+$sd+0.115}] [expr {$yb+0.115}]
    }
    if {$x2 ne ""} {
        set xs [expr {$x2 > $x ? $x+$sd : $x-$sd}]
        rect m1 [expr {min($xs,$x2)}] [expr {$yc-0.13}] [expr {max($xs,$x2)}] [expr {$yc+0.13}]
    }
}

# ------------------------------------------------------------------
# Wiring from pads
# ------------------------------------------------------------------

# m2 riser from a drain or source pad to y, on the pad's outer edge, with
# via1 on the pad at dy from its centre; end is via1 for a metal1 rail,
# via2 for a track, or empty. Returns the riser's x.
proc riser {name side y {end ""} {dy 0}} {
    global pad
    set x [lindex $pad($name,$side) 0]
    set py [pad_y $name $dy]
    if {$side eq "l"} {set x1 [expr {$x-0.13}]; set x2 [expr {$x+0.01}]} \
    else              {set x1 [expr {$x-0.01}]; set x2 [expr {$x+0.13}]}
    rect m2 $x1 [expr {min($py,$y)}] $x2 [expr {max($py,$y)}]
    via1 $x $py
    set xm [expr {($x1 + $x2) / 2.0}]
    if {$end ne ""} {$end $xm $y}
    return $xm
}

# m1 stub from a gate pad to a track, with a via stack onto the track
proc gate {name side y} {
    global pad
    lassign $pad($name,$side) x py
    rect m1 [expr {$x-0.13}] [expr {min($py,$y)}] [expr {$x+0.13}] [expr {max($py,$y)}]
    stack $x $y
}

# m1 from the right pad of one device to the left pad of its neighbour;
# returns the x halfway between
proc bridge {left right y} {
    global pad
    set x1 [lindex $pad($left,r) 0]
    set x2 [lindex $pad($right,l) 0]
    rect m1 [expr {$x1-0.115}] [expr {$y-0.16}] [expr {$x2+0.115}] [expr {$y+0.16}]
    return [expr {($x1 + $x2) / 2.0}]
}

# m1 stub from a drain or source pad to x, with via1 at x
proc stub {name side x} {
    global pad
    lassign $pad($name,$side) px y
    rect m1 [expr {min($px,$x)-0.115}] [expr {$y-0.13}] [expr {max($px,$x)+0.115}] [expr {$y+0.13}]
    via1 $x $y
}

# metal1 along x over one side's gate pads, from the first device to the last
proc gate_strap {first last side} {
    global pad
    lassign $pad($first,$side) x1 y
    set x2 [lindex $pad($last,$side) 0]
    set h1 [expr {$pad($first,length) / 2.0 - 0.02}]
    set h2 [expr {$pad($last,length) / 2.0 - 0.02}]
    rect m1 [expr {$x1-$h1}] [expr {$y-0.115}] [expr {$x2+$h2}] [expr {$y+0.115}]
}

# metal1 along y from an nmos gate pad to the pmos gate pad above it
proc gate_pair {n p} {
    global pad
    lassign $pad($n,t) x y1
    lassign $pad($p,b) x y2
    rect m1 [expr {$x-0.13}] [expr {$y1-0.115}] [expr {$x+0.13}] [expr {$y2+0.115}]
}

# drain pad joined to its own gate pad on the same side
proc diode {name side gate} {
    global pad
    lassign $pad($name,$side) x y
    lassign $pad($name,$gate) xg g
    set half [expr {$pad($name,length) / 2.0 - 0.02}]
    rect m1 [expr {$x-0.115}] [expr {min($y,$g)-0.115}] [expr {$x+0.115}] [expr {max($y,$g)+0.115}]
    rect m1 [expr {min($x,$xg-$half)-0.115}] [expr {$g-0.115}] [expr {max($x,$xg+$half)+0.115}] [expr {$g+0.115}]
}

# Drains of a cross-coupled quad meeting at its centre: pads at xl and
# xr on the lower row yl and the upper row yu. The net on the lower left
# and upper right pads crosses on m2, the other on m3, both turning at
# mid-height.
proc cross {xl xr yl yu} {
    set ym [expr {($yl + $yu) / 2.0}]
    via1  $xl $yl
    lane  $xl $yl $ym
    hline $ym $xl $xr
    lane  $xr $ym $yu
    via1  $xr $yu
    stack $xr $yl
    stack $xl $yu
    track_y $xr $yl $ym
    track $ym $xl $xr
    track_y $xl $ym $yu
}

# ------------------------------------------------------------------
# Ports and saving
# ------------------------------------------------------------------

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
