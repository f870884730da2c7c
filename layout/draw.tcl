# ------------------------------------------------------------------
# draw.tcl  --  layout toolkit shared by the cell scripts
# ------------------------------------------------------------------
# Every x is shifted by draw_dx, which a script sets when its own
# coordinates are measured from a centre line. Kit devices keep their
# pad centres in the global array pad, in the script's own coordinates.

set draw_dx 0

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

# new cell in microns, Magic's own DRC off while drawing
proc start_cell {name} {
    units microns
    snap internal
    drc off
    cellname create $name
    load $name
}

# x of column k on a pitch from x0, and of the gap on its right
proc column {k} {
    global x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

proc gap {k} {
    global pitch
    return [expr {[column $k] + $pitch / 2.0}]
}
set device_defs {}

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

# m3 track of one net, stretched to the minimum area when short; layer
# m4 draws the same track a level higher
proc track {y x1 x2 {layer m3}} {
    if {$x2 - $x1 < 0.37} {set x1 [expr {$x1-0.2}]; set x2 [expr {$x2+0.2}]}
    rect $layer [expr {$x1-0.17}] [expr {$y-0.17}] [expr {$x2+0.17}] [expr {$y+0.17}]
}

# m3 or m4 track of one net along y
proc track_y {x y1 y2 {layer m3}} {
    rect $layer [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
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
# metal1 area unless grow is 0. contacts t or b keeps the gate contact
# at that end only, and the pad at the other end is not set.

proc device {name model w l x y {grow 1} {contacts tb}} {
    global pad draw_dx
    set topc [expr {[string first t $contacts] >= 0}]
    set botc [expr {[string first b $contacts] >= 0}]
    set shift [gate_shift $model $w $l $topc $botc]
    box values [expr {$draw_dx+$x}] $y [expr {$draw_dx+$x}] $y
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc
    select cell $name
    lappend ::device_defs [instance list celldef $name]
    set bb [box values]
    move e [expr {$draw_dx + $x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    move n [expr {$y - $shift - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    select clear
    set sd [expr {$l / 2.0 + 0.145}]
    if {[string match *pfet* $model]} {set gy 0.32} else {set gy 0.275}
    set gy [expr {$w / 2.0 + $gy}]
    set pad($name,c) [list $x $y]
    set pad($name,l) [list [expr {$x - $sd}] $y]
    set pad($name,r) [list [expr {$x + $sd}] $y]
    array unset pad $name,t
    array unset pad $name,b
    if {$topc} {set pad($name,t) [list $x [expr {$y + $gy}]]}
    if {$botc} {set pad($name,b) [list $x [expr {$y - $gy}]]}
    set pad($name,width)  $w
    set pad($name,length) $l
    if {$grow && $l < 0.5} {
        if {$topc} {
            rect m1 [expr {$x-0.145}] [expr {$y+$gy-0.115}] [expr {$x+0.145}] [expr {$y+$gy+0.175}]
        }
        if {$botc} {
            rect m1 [expr {$x-0.145}] [expr {$y-$gy-0.175}] [expr {$x+0.145}] [expr {$y-$gy+0.115}]
        }
    }
}

# Offset of the gate centre above the box centre of a device with one
# gate contact. The generator centres the box, which the missing
# contact makes shorter at one end, so a twin with both contacts is
# drawn once to measure the difference and then removed again, its cell
# too unless another device uses it.
proc gate_shift {model w l topc botc} {
    global gate_shift_cache
    if {$topc == $botc} {return 0.0}
    set key "$model $w $l"
    if {![info exists gate_shift_cache($key)]} {
        set height {}
        foreach {name both} {gate_shift_one 0 gate_shift_both 1} {
            box values 0 0 0 0
            magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc $both
            select cell $name
            lassign [box values] x1 y1 x2 y2
            lappend height [expr {$y2 - $y1}]
            set def [instance list celldef $name]
            delete
            if {[lsearch -exact $::device_defs $def] < 0} {cellname delete $def -noprompt}
        }
        select clear
        set gate_shift_cache($key) [expr {([lindex $height 1] - [lindex $height 0]) / 2.0}]
    }
    return [expr {$topc ? -$gate_shift_cache($key) : $gate_shift_cache($key)}]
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
# Drawn cells as instances
# ------------------------------------------------------------------
# A parent reads each child's .mag file, and the cells that it uses,
# for the child's size, ports and metal, so that placement and wiring
# follow the child as it is drawn now. A via counts as metal on both of
# its levels. Every shape that the parent draws with these procedures
# is kept with its net, and clash_check refuses two of those nets that
# touch or come closer than their layer's spacing; the children's own
# metal is left to Magic's DRC and to LVS.

set mag_folders {build/layout}
array set mag_level {metal1 1 viali 1 via1 {1 2} metal2 2 via2 {2 3}
                     metal3 3 via3 {3 4} metal4 4 via4 4}
array set mag_space {1 0.14 2 0.14 3 0.30 4 0.30}
array set mag_layer {1 m1 2 m2 3 m3 4 m4}
set draw_shapes {}

proc mag_read {cell} {
    global mag_folders mag_level mag_rects mag_labels mag_box
    if {[info exists mag_box($cell)]} return
    set file ""
    foreach folder $mag_folders {
        if {[file exists $folder/$cell.mag]} {set file $folder/$cell.mag; break}
    }
    if {$file eq ""} {error "mag_read: no $cell.mag in $mag_folders"}
    set ::mag_read_from($cell) $file
    foreach level {1 2 3 4} {set mag_rects($cell,$level) {}}
    set mag_labels($cell) {}
    set scale 0.01
    set layer ""
    set edges {}
    set uses {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            magscale  {set scale [expr {0.01 * [lindex $f 1] / double([lindex $f 2])}]}
            <<        {set layer [lindex $f 1]}
            rect {
                set r [lmap v [lrange $f 1 4] {expr {$v * $scale}}]
                if {$layer ne "checkpaint" && ![string match error* $layer]} {lappend edges $r}
                if {[info exists mag_level($layer)]} {
                    foreach level $mag_level($layer) {lappend mag_rects($cell,$level) $r}
                }
            }
            use       {lappend uses [lindex $f 1]}
            transform {lappend uses [lmap v [lrange $f 1 6] {expr {$v}}]}
            array     {error "mag_read: $file holds an arrayed cell, which it cannot read"}
            rlabel - flabel {
                set at [expr {[string is double [lindex $f 2]] ? 2 : 3}]
                set r [lmap v [lrange $f $at [expr {$at+3}]] {expr {$v * $scale}}]
                lappend mag_labels($cell) [lindex $f end] [list [lindex $f 1] {*}$r]
            }
        }
    }
    close $channel

    # subcells, flattened
    foreach {child t} $uses {
        mag_read $child
        lassign $t a b c d e g
        set c [expr {$c * $scale}]
        set g [expr {$g * $scale}]
        foreach level {1 2 3 4} {
            foreach r $mag_rects($child,$level) {
                lappend mag_rects($cell,$level) [mag_move $r $a $b $c $d $e $g]
            }
        }
        lappend edges [mag_move $mag_box($child) $a $b $c $d $e $g]
    }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $edges {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    set mag_box($cell) [list $x1 $y1 $x2 $y2]
}

# rectangle through the transform x' = a x + b y + c, y' = d x + e y + g
proc mag_move {r a b c d e g} {
    lassign $r x1 y1 x2 y2
    set u1 [expr {$a*$x1 + $b*$y1 + $c}]
    set v1 [expr {$d*$x1 + $e*$y1 + $g}]
    set u2 [expr {$a*$x2 + $b*$y2 + $c}]
    set v2 [expr {$d*$x2 + $e*$y2 + $g}]
    return [list [expr {min($u1,$u2)}] [expr {min($v1,$v2)}] [expr {max($u1,$u2)}] [expr {max($v1,$v2)}]]
}

proc snap5 {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# orientations: Magic's getcell argument and the matrix (a b d e) of
# x' = a x + b y, y' = d x + e y
array set draw_orient {
    N    {{}  {1 0 0 1}}
    FS   {v   {1 0 0 -1}}
    FN   {h   {-1 0 0 1}}
    R180 {180 {-1 0 0 -1}}
    R90  {90  {0 1 -1 0}}
    R270 {270 {0 -1 1 0}}
}

# transform of a child turned by orient with its lower left at (x, y)
proc frame {name cell x y {orient N}} {
    global inst mag_box draw_orient
    mag_read $cell
    lassign [lindex $draw_orient($orient) 1] a b d e
    lassign [mag_move $mag_box($cell) $a $b 0 $d $e 0] u1 v1 u2 v2
    set inst($name) [list $cell $a $b [snap5 [expr {$x - $u1}]] $d $e [snap5 [expr {$y - $v1}]]]
}

# instance of a drawn child with its lower left at (x, y); orient is N,
# FS (upside down), FN (mirrored in x), R180, R90 or R270 (clockwise)
proc place {name cell x y {orient N}} {
    global inst mag_box draw_orient
    frame $name $cell $x $y $orient
    box values $x $y $x $y
    getcell $cell {*}[lindex $draw_orient($orient) 0]
    identify $name
    set want [inst_box $name]
    foreach got [box values] w $want {
        if {abs($got - $w) > 0.003} {error "place: $name is at [box values], expected $want"}
    }
    select clear
}

# child point in the parent, and back
proc to_parent {name x y} {
    global inst
    lassign $inst($name) cell a b c d e g
    return [list [snap5 [expr {$a*$x + $b*$y + $c}]] [snap5 [expr {$d*$x + $e*$y + $g}]]]
}

proc to_child {name x y} {
    global inst
    lassign $inst($name) cell a b c d e g
    set x [expr {$x - $c}]
    set y [expr {$y - $g}]
    return [list [expr {$a*$x + $d*$y}] [expr {$b*$x + $e*$y}]]
}

proc inst_box {name} {
    global inst mag_box
    lassign $inst($name) cell a b c d e g
    return [mag_move $mag_box($cell) $a $b $c $d $e $g]
}

# port label of a child: layer and centre in the parent
proc port_at {name port} {
    global inst mag_labels
    set cell [lindex $inst($name) 0]
    set labels $mag_labels($cell)
    if {![dict exists $labels $port]} {error "port_at: $cell has no label $port"}
    lassign [dict get $labels $port] layer x1 y1 x2 y2
    return [list $layer {*}[to_parent $name [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]]
}

proc port_xy {name port} {
    return [lrange [port_at $name $port] 1 2]
}

# ------------------------------------------------------------------
# Net shapes, clash check and port access
# ------------------------------------------------------------------

proc shape {net level x1 y1 x2 y2} {
    global draw_shapes mag_layer
    rect $mag_layer($level) $x1 $y1 $x2 $y2
    lappend draw_shapes [list $net $level $x1 $y1 $x2 $y2]
}

# distance between rectangles along the worse axis, negative when they
# overlap
proc spacing {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    return [expr {max($c1-$a2, $a1-$c2, $d1-$b2, $b1-$d2)}]
}

proc clash_check {} {
    global draw_shapes mag_space
    set count 0
    set n [llength $draw_shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $draw_shapes $i] net level x1 y1 x2 y2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $draw_shapes $j] other level2 u1 v1 u2 v2
            if {$other eq $net || $level2 != $level} continue
            if {[spacing [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]] < $mag_space($level) - 0.001} {
                puts "clash: $net and $other on m$level at ($x1 $y1 $x2 $y2) and ($u1 $v1 $u2 $v2)"
                incr count
            }
        }
    }
    if {$count} {error "clash_check: $count clashes"}
}

# m4 path of one net through the points (x y x y ...), as wide as a
# via3 pad so that stacks leave no notch, with square corners and flat
# ends
proc path {net points {half 0.165}} {
    set kept [lrange $points 0 1]
    foreach {x y} [lrange $points 2 end] {
        if {$x != [lindex $kept end-1] || $y != [lindex $kept end]} {lappend kept $x $y}
    }
    set points $kept
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {error "path: $net bends between ($x1 $y1) and ($x2 $y2)"}
        set start [expr {$i > 0 ? $half : 0}]
        set end   [expr {$i < $n - 2 ? $half : 0}]
        if {$x1 == $x2} {
            set lo [expr {min($y1,$y2) - ($y1 < $y2 ? $start : $end)}]
            set hi [expr {max($y1,$y2) + ($y1 < $y2 ? $end : $start)}]
            shape $net 4 [expr {$x1-$half}] $lo [expr {$x1+$half}] $hi
        } else {
            set lo [expr {min($x1,$x2) - ($x1 < $x2 ? $start : $end)}]
            set hi [expr {max($x1,$x2) + ($x1 < $x2 ? $end : $start)}]
            shape $net 4 $lo [expr {$y1-$half}] $hi [expr {$y1+$half}]
        }
    }
}

proc path_length {points} {
    set length 0
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i+3}]] x1 y1 x2 y2
        set length [expr {$length + abs($x2-$x1) + abs($y2-$y1)}]
    }
    return $length
}

# the same path moved sideways by d, to its left when d is positive
proc offset {points d} {
    set n [expr {[llength $points] / 2}]
    set normals {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        set dx [expr {$x2 > $x1 ? 1 : ($x2 < $x1 ? -1 : 0)}]
        set dy [expr {$y2 > $y1 ? 1 : ($y2 < $y1 ? -1 : 0)}]
        lappend normals [list [expr {-$dy}] $dx]
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i+1}]] x y
        set first [lindex $normals [expr {max($i-1, 0)}]]
        set second [lindex $normals [expr {min($i, $n-2)}]]
        if {$first eq $second} {
            lassign $first nx ny
        } else {
            lassign $first ax ay
            lassign $second bx by
            set nx [expr {$ax + $bx}]
            set ny [expr {$ay + $by}]
        }
        lappend out [snap5 [expr {$x + $d*$nx}]] [snap5 [expr {$y + $d*$ny}]]
    }
    return $out
}

# stack pads, half sizes along x and y for each level above a port's;
# the m3 pad of a stack from m1 or m2 is grown to the minimum area
proc stack_pads {from} {
    set v3  {{0.16 0.19} {0.19 0.16}}
    set m3  {{0.245 0.245} {0.165 0.365} {0.365 0.165}}
    set m2  {{0.14 0.185} {0.185 0.14}}
    set m4  {{0.165 0.165}}
    switch $from {
        1 {return [list 1 {{0.13 0.16} {0.16 0.13}} 2 $m2 3 $m3 4 $m4]}
        2 {return [list 2 $m2 3 $m3 4 $m4]}
        3 {return [list 3 $v3 4 $m4]}
        4 {return [list 4 $m4]}
    }
}

# A port's own metal: the rectangles on the label's level joined to
# the label's centre, in the child. Returns the level, that metal and
# the level's other rectangles.
proc port_metal {cell port} {
    global mag_rects mag_labels port_cache
    if {[info exists port_cache($cell,$port)]} {return $port_cache($cell,$port)}
    if {![dict exists $mag_labels($cell) $port]} {error "port_metal: $cell has no label $port"}
    lassign [dict get $mag_labels($cell) $port] layer lx1 ly1 lx2 ly2
    if {![string match metal? $layer]} {error "port_metal: $cell $port is labelled on $layer"}
    set level [string index $layer end]
    set lx [expr {($lx1+$lx2)/2.0}]
    set ly [expr {($ly1+$ly2)/2.0}]
    set seed [list $lx $ly $lx $ly]
    set front {}
    set rest {}
    foreach r $mag_rects($cell,$level) {
        if {[spacing $r $seed] <= 0} {lappend front $r} else {lappend rest $r}
    }
    set metal {}
    while {[llength $front]} {
        set next {}
        foreach r $front {
            lappend metal $r
            set keep {}
            foreach s $rest {
                if {[spacing $r $s] <= 0} {lappend next $s} else {lappend keep $s}
            }
            set rest $keep
        }
        set front $next
    }
    if {![llength $metal]} {error "port_metal: no metal under $cell $port"}
    set port_cache($cell,$port) [list $level $metal $rest]
    return $port_cache($cell,$port)
}

# whether a parent point lies on a child's port metal
proc on_port {name port x y} {
    global inst
    lassign [port_metal [lindex $inst($name) 0] $port] level metal
    lassign [to_child $name $x $y] u v
    foreach r $metal {
        if {[spacing $r [list $u $v $u $v]] <= 0.0001} {return 1}
    }
    return 0
}

# metal1 strap of one net, w wide, along a straight line between two
# points that must lie on the given children's port metal
proc strap {net w name1 port1 x1 y1 name2 port2 x2 y2} {
    foreach {name port x y} [list $name1 $port1 $x1 $y1 $name2 $port2 $x2 $y2] {
        if {![on_port $name $port $x $y]} {error "strap: ($x $y) is not on $name $port"}
    }
    if {$x1 != $x2 && $y1 != $y2} {error "strap: $net bends between ($x1 $y1) and ($x2 $y2)"}
    set h [expr {$w / 2.0}]
    shape $net 1 [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# Via stack from a child's port up to m4, at the clear point of the
# port's own metal nearest to prefer (a parent point; the label when
# empty). Returns the point in the parent.
proc access {net name port {prefer {}}} {
    lassign [access_find $net $name $port $prefer] x y choice
    return [stack_draw $net $name $x $y $choice]
}

# the point that access would take, drawing nothing
proc access_point {name port {prefer {}}} {
    lassign [access_find "" $name $port $prefer] x y
    return [to_parent $name $x $y]
}

proc access_find {net name port prefer} {
    global inst mag_rects mag_labels mag_space draw_shapes
    set cell [lindex $inst($name) 0]
    lassign [port_metal $cell $port] from metal rest
    lassign [dict get $mag_labels($cell) $port] layer lx1 ly1 lx2 ly2
    set lx [expr {($lx1+$lx2)/2.0}]
    set ly [expr {($ly1+$ly2)/2.0}]

    # obstacles near the preferred point, in the child
    if {$prefer eq ""} {
        set px $lx; set py $ly
    } else {
        lassign [to_child $name {*}$prefer] px py
    }
    set pads [stack_pads $from]
    foreach radius {2 6 20} {
        set window [list [expr {$px-$radius-1}] [expr {$py-$radius-1}] [expr {$px+$radius+1}] [expr {$py+$radius+1}]]
        foreach {level options} $pads {
            set near($level) {}
            set source [expr {$level == $from ? $rest : $mag_rects($cell,$level)}]
            foreach r $source {
                if {[spacing $r $window] < 0} {lappend near($level) $r}
            }
            foreach s $draw_shapes {
                lassign $s other level2 x1 y1 x2 y2
                if {$level2 != $level || $other eq $net} continue
                set r [list {*}[to_child $name $x1 $y1] {*}[to_child $name $x2 $y2]]
                set r [list [expr {min([lindex $r 0],[lindex $r 2])}] [expr {min([lindex $r 1],[lindex $r 3])}] \
                            [expr {max([lindex $r 0],[lindex $r 2])}] [expr {max([lindex $r 1],[lindex $r 3])}]]
                if {[spacing $r $window] < 0} {lappend near($level) $r}
            }
        }

        # candidates on the port metal, nearest first
        set points [list [list 0 [snap5 $px] [snap5 $py]]]
        set step 0.05
        foreach r $metal {
            lassign $r x1 y1 x2 y2
            set x1 [expr {max($x1, [lindex $window 0])}]
            set y1 [expr {max($y1, [lindex $window 1])}]
            set x2 [expr {min($x2, [lindex $window 2])}]
            set y2 [expr {min($y2, [lindex $window 3])}]
            for {set i [expr {int(ceil($x1/$step))}]} {$i * $step <= $x2} {incr i} {
                for {set j [expr {int(ceil($y1/$step))}]} {$j * $step <= $y2} {incr j} {
                    set x [snap5 [expr {$i * $step}]]
                    set y [snap5 [expr {$j * $step}]]
                    lappend points [list [expr {hypot($x-$px, $y-$py)}] $x $y]
                }
            }
        }
        foreach candidate [lsort -real -index 0 $points] {
            lassign $candidate distance x y
            set on 0
            foreach r $metal {
                if {[spacing $r [list $x $y $x $y]] <= 0} {set on 1; break}
            }
            if {!$on} continue
            set choice {}
            foreach {level options} $pads {
                set found ""
                foreach option $options {
                    lassign $option hx hy
                    set pad [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]]
                    set clear 1
                    foreach r $near($level) {
                        if {[spacing $r $pad] < $mag_space($level)} {set clear 0; break}
                    }
                    if {$clear} {set found $option; break}
                }
                if {$found eq ""} break
                lappend choice $level $found
            }
            if {[llength $choice] == [llength $pads]} {
                return [list $x $y $choice]
            }
        }
    }
    error "access: no clear stack on $cell $port near ($px $py)"
}

# stack on a child's port under a parent line along y at x, with a
# metal4 jog along x when the clear point lies beside the line
proc tie {net name port x y} {
    lassign [access $net $name $port [list $x $y]] u v
    if {$u != $x || $v != $y} {path $net [list $u $v $x $v]}
}

proc stack_draw {net name x y choice} {
    global inst
    set turned [expr {[lindex $inst($name) 1] == 0}]
    lassign [to_parent $name $x $y] u v
    array set cut {1 {via1 0.13} 2 {via2 0.14} 3 {via3 0.16}}
    foreach {level option} $choice {
        lassign $option hx hy
        if {$turned} {lassign [list $hy $hx] hx hy}
        shape $net $level [expr {$u-$hx}] [expr {$v-$hy}] [expr {$u+$hx}] [expr {$v+$hy}]
        if {[info exists cut($level)]} {
            lassign $cut($level) type h
            rect $type [expr {$u-$h}] [expr {$v-$h}] [expr {$u+$h}] [expr {$v+$h}]
        }
    }
    return [list $u $v]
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

proc label_net {name layer x y} {
    global draw_dx
    box values [expr {$draw_dx+$x-0.13}] [expr {$y-0.13}] [expr {$draw_dx+$x+0.13}] [expr {$y+0.13}]
    label $name c $layer
}

# Magic's DRC count, then the cell and the subcells that this run made
# or changed; drawn children placed from their own files stay as they are
proc finish {cell outdir} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
    file mkdir $outdir
    foreach c [cellname list modified] {
        if {$c eq "(UNNAMED)" || [info exists ::mag_read_from($c)]} continue
        load $c
        save $outdir/$c
    }
    quit -noprompt
}
