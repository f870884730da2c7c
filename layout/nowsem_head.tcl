# ------------------------------------------------------------------
# nowsem_head.tcl  --  probe head from its six drawn leaves
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_head
set outdir  build/layout

addpath $outdir
source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------
# The selector sits under the comparator's inputs, upside down so that
# its follower ports face down and its outputs face up. Both shifters
# stand under it upside down, outputs up, the rail pair to the left and
# the ground pair to the right. The head bias stands on end left of the
# rail shifter, under the comparator, its switch and bias outputs at
# the top; the logic sits over the comparator's output. Every position
# below follows from the leaves' sizes and ports as they are drawn.

# leaf to leaf, wells and supply straps; the head bias's bias lines
set gap       2.00
set channel   4.00

# trial frames at the origin, to read sizes and ports before placing
foreach {name leaf orient} {cmp   nowsem_comparator   N
                            sel   nowsem_select       FS
                            rail  nowsem_shift_rail   FS
                            gnd   nowsem_shift_ground FS
                            bias  nowsem_head_bias    R90
                            logic nowsem_head_logic   FN} {
    frame $name $leaf 0 0 $orient
    lassign [inst_box $name] x1 y1 x2 y2
    set width($name)  [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
    set leaf_of($name) $leaf
    set orient_of($name) $orient
}

# comparator and selector ends of INS and INR, as they are reached
lassign [access_point cmp INS] ci_x ci_y
lassign [access_point cmp INR] cr_x cr_y
lassign [access_point sel INS] si_x si_y
lassign [access_point sel INR] sr_x sr_y
foreach net {RS RR GS GR} {
    lassign [port_xy sel $net] sel_x($net) sel_y($net)
}
if {$sel_y(RS) != $sel_y(RR) || $sel_y(RS) != $sel_y(GS) || $sel_y(RS) != $sel_y(GR)} {
    error "nowsem_head: the selector's follower ports are not in one row"
}

# shield pitch: half the selector's port pitch, so that one shield
# runs between neighbouring ports
set pitch [expr {($sel_x(RR) - $sel_x(RS)) / 2.0}]
if {$pitch < 0.62} {error "nowsem_head: selector ports too close for shields"}

# Vertical: shifter tops at 0, the selector a gap above, the comparator
# a shielded level above that, the head bias's top a gap under the
# comparator and the logic a gap over it.
set top_y     0.00
set sel_y0    [expr {$top_y + $gap}]
set level_gap [expr {2*$pitch + 1.20}]
set cmp_y0    [expr {$sel_y0 + $height(sel) + $level_gap}]
set bias_top  [expr {$cmp_y0 - $gap}]
set bias_y0   [expr {$bias_top - $height(bias)}]
set rail_y0   [expr {$top_y - $height(rail)}]
set gnd_y0    [expr {$top_y - $height(gnd)}]

# Horizontal: the selector's offset from the comparator makes INS and
# INR equal in length; the head bias is flush with the comparator's
# left edge and the rail shifter a channel to its right. The shifters
# would share the pairs' length equally, unless the channel needs the
# rail shifter further right.
set cmp_x0  0.00
set sel_x0  [snap5 [expr {$cmp_x0 + (($cr_y - $ci_y) + ($si_y - $sr_y) + $ci_x + $cr_x - $si_x - $sr_x) / 2.0}]]
set bias_x0 $cmp_x0
lassign [port_xy rail RS] rs_x rs_y
lassign [port_xy gnd GS] gs_x gs_y
set balanced [expr {$sel_x0 - ($rs_x + $width(rail) + $gap + $gs_x - $sel_x(RS) - $sel_x(GS)) / 2.0}]
set rail_x0 [snap5 [expr {max($balanced, $bias_x0 + $width(bias) + $channel)}]]
set gnd_x0  [expr {$rail_x0 + $width(rail) + $gap}]

# the logic's CMP port straight over the comparator's output
lassign [access_point cmp CMP] cmpo_x cmpo_y
lassign [port_xy logic CMP] lc_x lc_y
set logic_y0 [expr {$cmp_y0 + $height(cmp) + $gap}]
set logic_x0 [expr {$cmp_x0 + $cmpo_x - $lc_x}]

# ------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------

place cmp   $leaf_of(cmp)   $cmp_x0   $cmp_y0   $orient_of(cmp)
place sel   $leaf_of(sel)   $sel_x0   $sel_y0   $orient_of(sel)
place rail  $leaf_of(rail)  $rail_x0  $rail_y0  $orient_of(rail)
place gnd   $leaf_of(gnd)   $gnd_x0   $gnd_y0   $orient_of(gnd)
place bias  $leaf_of(bias)  $bias_x0  $bias_y0  $orient_of(bias)
place logic $leaf_of(logic) $logic_x0 $logic_y0 $orient_of(logic)

set left   $bias_x0
set bottom [expr {min($bias_y0, $gnd_y0)}]
set top    [expr {$logic_y0 + $height(logic)}]

# ------------------------------------------------------------------
# Follower pairs
# ------------------------------------------------------------------
# Each pair leaves the selector downwards and turns out to its shifter,
# the outer net on the upper level. A VSSA shield runs outside each
# net at one pitch; inside, each net has its partner. The shifters'
# ports stand closer than the selector's, so the outer net is the
# shorter, and it is reached further down its own port line by the
# difference, so that both nets of a pair have the same length.

foreach net {RS RR GS GR} {
    lassign [access $net sel $net] a($net) sel_port_y
}
set outer_y [expr {$sel_port_y - 2*$pitch}]
set inner_y [expr {$outer_y - 2*$pitch}]

proc pair_paths {outer inner} {
    global a b depth outer_y inner_y sel_port_y
    set po [list $a($outer) $sel_port_y $a($outer) $outer_y $b($outer) $outer_y $b($outer) $depth($outer)]
    set pi [list $a($inner) $sel_port_y $a($inner) $inner_y $b($inner) $inner_y $b($inner) $depth($inner)]
    return [list $po $pi]
}

foreach {outer inner name} {RS RR rail  GR GS gnd} {
    lassign [access $inner $name $inner] b($inner) depth($inner)
    lassign [port_at $name $outer] layer b($outer) depth($outer)
    lassign [pair_paths $outer $inner] po pi
    set extra [expr {[path_length $pi] - [path_length $po]}]
    if {$extra < 0} {error "nowsem_head: $outer is the longer of its pair"}
    lassign [access $outer $name $outer [list $b($outer) [expr {$depth($outer) - $extra}]]] b($outer) depth($outer)
    lassign [pair_paths $outer $inner] po pi
    if {abs([path_length $po] - [path_length $pi]) > 0.001} {
        error "nowsem_head: $outer and $inner differ in length"
    }
    set route($outer) $po
    set route($inner) $pi
    puts [format "nowsem_head: %s and %s %.3f um each" $outer $inner [path_length $po]]
}
if {!($b(RS) < $b(RR) && $b(RR) < $a(RS) && $a(GR) < $b(GS) && $b(GS) < $b(GR))} {
    error "nowsem_head: follower ports out of order for the pair routes"
}
foreach net {RS RR GS GR} {
    path $net $route($net)
}

# outer shields; the RR and GS shields meet between the pairs
set shield(RS) [offset $route(RS) [expr {-$pitch}]]
set shield(RR) [offset $route(RR) $pitch]
set shield(GS) [offset $route(GS) [expr {-$pitch}]]
set shield(GR) [offset $route(GR) $pitch]
foreach net {RS RR GS GR} {
    path VSSA $shield($net)
}

# ------------------------------------------------------------------
# Comparator inputs
# ------------------------------------------------------------------
# INS and INR rise from the selector, turn apart on one level in the
# gap under the comparator and rise to its inputs, with a VSSA shield
# on each side. The shield between them is shared up to the level.

lassign [access INS sel INS] xi yi
lassign [access INR sel INR] xr yr
lassign [access INS cmp INS] xic yic
lassign [access INR cmp INR] xrc yrc
set in_y [expr {$sel_y0 + $height(sel) + $level_gap / 2.0}]
set route(INS) [list $xi $yi $xi $in_y $xic $in_y $xic $yic]
set route(INR) [list $xr $yr $xr $in_y $xrc $in_y $xrc $yrc]
if {abs([path_length $route(INS)] - [path_length $route(INR)]) > 0.006} {
    error "nowsem_head: INS and INR differ in length"
}
if {abs(($xr - $xi) - 2*$pitch) > 0.001} {
    error "nowsem_head: selector outputs not two shield pitches apart"
}
puts [format "nowsem_head: INS %.3f um, INR %.3f um" [path_length $route(INS)] [path_length $route(INR)]]
path INS $route(INS)
path INR $route(INR)
path VSSA [offset $route(INS) $pitch]
path VSSA [offset $route(INS) [expr {-$pitch}]]
path VSSA [offset $route(INR) $pitch]
path VSSA [offset $route(INR) [expr {-$pitch}]]

# ------------------------------------------------------------------
# Head bias outputs
# ------------------------------------------------------------------
# The switch and comparator bias outputs stand at the head bias's top.
# NBIAS and PBIAS rise along its left side to the comparator, NSINK and
# PSOURCE cross to the channel and drop to their shifters' port lines
# below the pair stacks, SEL runs over to the selector.

set depth_nsink   3.50
set depth_psource 5.00
set depth_ibias   15.00
set pitch_m4      0.65

lassign [access SEL bias SEL] x_sel y_sel
lassign [access PSOURCE bias PSOURCE] x_psrc y_psrc
lassign [access NSINK bias NSINK] x_nsink y_nsink
lassign [access NBIAS bias NBIAS] x_nbias y_nbias
lassign [access PBIAS bias PBIAS] x_pbias y_pbias

set lane_nbias [expr {min($x_nsink, $x_pbias) - $pitch_m4}]
set lane_pbias [expr {$lane_nbias - $pitch_m4}]
set lane_psrc  [expr {$bias_x0 + $width(bias) + 1.00}]
set lane_nsink [expr {$lane_psrc + 1.00}]

lassign [access NBIAS cmp NBIAS [list $lane_nbias [lindex [port_xy cmp NBIAS] 1]]] xc yc
set route(NBIAS) [list $x_nbias $y_nbias $lane_nbias $y_nbias $lane_nbias $yc $xc $yc]
path NBIAS $route(NBIAS)

lassign [access PBIAS cmp PBIAS [list $lane_pbias [lindex [port_xy cmp PBIAS] 1]]] xc yc
set route(PBIAS) [list $x_pbias $y_pbias $lane_pbias $y_pbias $lane_pbias $yc $xc $yc]
path PBIAS $route(PBIAS)

# NSINK steps up between the PSOURCE and SEL stacks before it turns
lassign [access NSINK rail NSINK [list [lindex [port_xy rail NSINK] 0] [expr {$top_y - $depth_nsink}]]] xs ys
set up [expr {($y_psrc + $y_sel) / 2.0}]
set route(NSINK) [list $x_nsink $y_nsink $x_nsink $up $lane_nsink $up $lane_nsink $ys $xs $ys]
path NSINK $route(NSINK)

lassign [access PSOURCE gnd PSOURCE [list [lindex [port_xy gnd PSOURCE] 0] [expr {$top_y - $depth_psource}]]] xs ys
set route(PSOURCE) [list $x_psrc $y_psrc $lane_psrc $y_psrc $lane_psrc $ys $xs $ys]
path PSOURCE $route(PSOURCE)

lassign [access SEL sel SEL] xs ys
path SEL [list $x_sel $y_sel $xs $y_sel $xs $ys]
set sel_label [list [expr {($x_sel + $xs) / 2.0}] $y_sel]

# ------------------------------------------------------------------
# Shifter inputs and follower bias
# ------------------------------------------------------------------
# The rail shifter's inputs leave by its bottom edge to the head's left
# edge, the ground shifter's by its bottom edge to the head's bottom.
# IBIAS runs from the left edge past the head bias's output and rises
# beside NFOLLOW onto the ground shifter's source gate line.

lassign [access RAIL rail RAIL] x_rail y
path RAIL [list $x_rail $y $left $y]
set rail_pin [list [expr {$left + 0.15}] $y]

lassign [access VREFH rail VREFH] x_vrefh y
set down [expr {$y - 2*$pitch_m4}]
path VREFH [list $x_vrefh $y $x_vrefh $down $left $down]
set vrefh_pin [list [expr {$left + 0.15}] $down]

lassign [access NFOLLOW rail NFOLLOW] xs ys
lassign [access NFOLLOW bias NFOLLOW] x y
set route(NFOLLOW) [list $x $y $xs $y $xs $ys]
path NFOLLOW $route(NFOLLOW)

# IBIAS rises midway between VREFH and NFOLLOW
set lane_ibias [snap5 [expr {($x_vrefh + $xs) / 2.0}]]
lassign [access IBIAS bias IBIAS] x y
lassign [access IBIAS gnd PFOLLOW [list [lindex [port_xy gnd PFOLLOW] 0] [expr {$top_y - $depth_ibias}]]] xg yg
path IBIAS [list $left $y $lane_ibias $y $lane_ibias $yg $xg $yg]
set ibias_pin [list [expr {$left + 0.15}] $y]

foreach net {LGND VREFL} {
    lassign [access $net gnd $net] x y
    path $net [list $x $y $x $bottom]
    set pin($net) [list $x [expr {$bottom + 0.15}]]
}

# ------------------------------------------------------------------
# Comparator output and logic pins
# ------------------------------------------------------------------

lassign [access CMP cmp CMP] x y
lassign [access CMP logic CMP] xl yl
set pin_x(CMP) $xl
set middle [expr {$cmp_y0 + $height(cmp) + $gap / 2.0}]
set route(CMP) [list $x $y $x $middle $xl $middle $xl $yl]
path CMP $route(CMP)

foreach net {POL EN CLR LOCKN FLAG} {
    lassign [access $net logic $net] x y
    path $net [list $x $y $x $top]
    set pin($net) [list $x [expr {$top - 0.15}]]
    set pin_x($net) $x
}

# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------
# Facing rails of like supply are strapped on metal1 across the gaps.
# The head bias's VDDA rises on metal4 from above its SEL line to the
# comparator's rail, and the logic's rails drop on metal4 to the
# comparator's.

# rail centres and ends, from the leaves' supply labels
lassign [inst_box rail] rx1 ry1 rx2 ry2
lassign [inst_box gnd]  gx1 gy1 gx2 gy2
lassign [inst_box sel]  sx1 sy1 sx2 sy2
lassign [port_xy bias VSSA] bias_vssa_x bias_vssa_y
lassign [port_xy bias VDDA] bias_vdda_x bias_vdda_y
lassign [port_xy cmp VSSA]  cmp_vssa_x cmp_vssa_y
lassign [port_xy sel VSSA]  sel_vssa_x sel_vssa_y
lassign [port_xy sel VDDA]  sel_vdda_x sel_vdda_y
lassign [port_xy rail VSSA] rail_vssa_x rail_vssa_y
lassign [port_xy rail VDDA] rail_vdda_x rail_vdda_y
lassign [port_xy gnd VSSA]  gnd_vssa_x gnd_vssa_y
lassign [port_xy gnd VDDA]  gnd_vdda_x gnd_vdda_y
set gnd_bottom_vdda [expr {$gy1 + $gy2 - $gnd_vdda_y}]
set rail_side_vssa  [expr {$rx2 - 0.24}]
set strap_w 0.46

# VSSA: head bias, selector and rail shifter up to the comparator's
# bottom rail, the rail shifter across to the ground shifter
strap VSSA $strap_w bias VSSA $bias_vssa_x [expr {$bias_vssa_y - 0.5}] cmp VSSA $bias_vssa_x $cmp_vssa_y
foreach x [list [expr {$sx1 + 0.35}] [expr {$sx2 - 0.35}]] {
    strap VSSA $strap_w sel VSSA $x $sel_vssa_y cmp VSSA $x $cmp_vssa_y
}
set x [expr {$rail_vssa_x + 0.45}]
strap VSSA $strap_w rail VSSA $x $rail_vssa_y cmp VSSA $x $cmp_vssa_y
foreach dy {3 9 15} {
    set y [expr {$top_y - $dy}]
    strap VSSA $strap_w rail VSSA $rail_side_vssa $y gnd VSSA $gnd_vssa_x $y
}

# VDDA: head bias to the rail shifter's strip and the ground shifter's
# bottom rail, the selector round to the ground shifter's top rail
foreach dy {2 9 16} {
    set y [expr {$top_y - $dy}]
    strap VDDA $strap_w bias VDDA $bias_vdda_x $y rail VDDA $rail_vdda_x $y
}
set x [expr {$gx1 + 0.75}]
strap VDDA $strap_w bias VDDA $bias_vdda_x $gnd_bottom_vdda gnd VDDA $x $gnd_bottom_vdda
if {![on_port sel VDDA [expr {$sx2 - 0.35}] $sel_vdda_y] || ![on_port gnd VDDA $x $gnd_vdda_y]} {
    error "nowsem_head: the VDDA strap misses the selector's or ground shifter's rail"
}
set h [expr {$strap_w / 2.0}]
shape VDDA 1 [expr {$sx2 - 0.60}] [expr {$sel_vdda_y - $h}] [expr {$x + $h}] [expr {$sel_vdda_y + $h}]
shape VDDA 1 [expr {$x - $h}] $gnd_vdda_y [expr {$x + $h}] $sel_vdda_y

# metal4 from the head bias's VDDA, above its SEL line, to the
# comparator's rail, and from the logic's rails to the comparator's
lassign [inst_box bias] bx1 by1 bx2 by2
lassign [inst_box cmp]  cx1 cy1 cx2 cy2
lassign [access VDDA bias VDDA [list $bias_vdda_x [expr {$by2 - 0.30}]]] x y
lassign [access VDDA cmp VDDA [list $x [lindex [port_xy cmp VDDA] 1]]] xc yc
path VDDA [list $x $y $x $yc $xc $yc]

# the logic's rails drop in the widest gap between its pin lines
set columns [lsort -real [lmap net {POL EN CLR LOCKN FLAG CMP} {lindex $pin_x($net)}]]
set widest 0
foreach x1 [lrange $columns 0 end-1] x2 [lrange $columns 1 end] {
    if {$x2 - $x1 > $widest} {set widest [expr {$x2 - $x1}]; set middle_x [expr {($x1 + $x2) / 2.0}]}
}
foreach net {VDDA VSSA} dx [list $pitch_m4 [expr {-$pitch_m4}]] {
    set x [snap5 [expr {$middle_x + $dx}]]
    lassign [access $net logic $net [list $x [lindex [port_xy logic $net] 1]]] x y
    lassign [access $net cmp $net [list $x $cy2]] xc yc
    path $net [list $x $y $x $yc $xc $yc]
}

# shields tied to the rails they cross
tie VSSA rail VSSA [lindex $shield(RS) end-1] $rail_vssa_y
tie VSSA rail VSSA [lindex $shield(RR) end-1] $rail_vssa_y
foreach side {1 -1} {
    foreach x [list $xic $xrc] {
        tie VSSA cmp VSSA [expr {$x + $side * $pitch}] $cmp_vssa_y
    }
}
set gr_x [lindex $shield(GR) 0]
path VSSA [list $gr_x [lindex $shield(GR) 1] $gr_x $cmp_vssa_y]
tie VSSA cmp VSSA $gr_x $cmp_vssa_y

clash_check

# ------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------

label_port VDDA   m1  [expr {$bias_vdda_x + 0.60}]  [expr {$top_y - 2}]
label_port VSSA   m1  $bias_vssa_x  [expr {$by2 + 1.0}]
label_port RAIL   m4  {*}$rail_pin
label_port LGND   m4  {*}$pin(LGND)
label_port VREFH  m4  {*}$vrefh_pin
label_port VREFL  m4  {*}$pin(VREFL)
label_port IBIAS  m4  {*}$ibias_pin
label_port EN     m4  {*}$pin(EN)
label_port SEL    m4  {*}$sel_label
label_port POL    m4  {*}$pin(POL)
label_port CLR    m4  {*}$pin(CLR)
label_port LOCKN  m4  {*}$pin(LOCKN)
label_port FLAG   m4  {*}$pin(FLAG)

foreach net {RS RR GS GR INS INR NFOLLOW NSINK PSOURCE NBIAS PBIAS CMP} {
    label_net $net m4 {*}[lrange $route($net) 2 3]
}

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
