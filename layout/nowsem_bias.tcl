# ------------------------------------------------------------------
# nowsem_bias.tcl  --  beta-multiplier bias core layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_bias
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# From the bottom: the VSSA rail, the four resistor strips inside their
# guard ring, a second VSSA rail on the ring's top side, the NMOS pair
# row with the cascodes and the start-up devices at its right end, a
# channel of tracks, a third VSSA rail, the output mirror row, and the
# n-well with the PMOS mirror row on the left, the weak pull-up stack
# as a four by four serpentine on the right and the VDDA rail on top.
# The kick capacitor stands over the pull-up stack and the output row.

set width        121.50

set vssa_y       0.24
set res_y        2.225
set res_x        50.00
set vssa2_y      4.21
set t_vr         5.00
set pair_y       8.00
set t_vd         11.00
set t_vn         11.64
set t_vnc        12.28
set t_vp         12.92
set t_x          13.56
set vssa3_y      14.30
set out_y        15.70
set port_y       17.30
set well_y       18.00
set pmos_y       20.50
set vdda_y       26.60
set height       27.10

set pair_pitch   5.20
set out_pitch    17.20
set pmos_pitch   9.20
set stack_pitch  17.20
set stack_x      56.00
set stack_row    2.00
set stack_y      19.00

set cap_x        106.00
set cap_y        19.40

proc slot {x0 pitch k} {
    return [expr {$x0 + $k * $pitch}]
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

set nfet    sky130_fd_pr__nfet_01v8
set nlvt    sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8
set plvt    sky130_fd_pr__pfet_01v8_lvt

# sizes as in the schematic; dummies are named xd*

# pair row: xm1 in the middle of the eight xm2 units, a dummy at each
# end, then the cascodes and the kick devices
set k 0
foreach name {xd0 xm2a xm2b xm2c xm2d xm1 xm2e xm2f xm2g xm2h xd1} {
    device $name $nfet 4 4 [slot 4.00 $pair_pitch $k] $pair_y
    incr k
}
#      name   model  w     l    x       y
device xmc2   $nlvt  4     2    61.00   $pair_y
device xmc1   $nlvt  4     2    64.20   $pair_y
device xms    $nfet  0.42  2    67.80   $pair_y
device xmd    $nfet  1     1    71.00   $pair_y

# output mirror: xmo in the middle of its four outputs, dummies at the ends
set k 0
foreach name {xd2 xo0 xo1 xmo xo2 xo3 xd3} {
    device $name $nfet 1 16 [slot 9.00 $out_pitch $k] $out_y
    incr k
}

# pmos mirror: the diode xm3 between xm4 and xm5, dummies at the ends
set k 0
foreach name {xd4 xm4 xm3 xm5 xd5} {
    device $name $plvt 2 8 [slot 5.00 $pmos_pitch $k] $pmos_y
    incr k
}

# weak pull-up stack: rows run alternately right and left, xmw0 at the
# top left next to the VDDA rail, xmw15 at the bottom left
for {set i 0} {$i < 16} {incr i} {
    set row    [expr {$i / 4}]
    set column [expr {$row % 2 == 0 ? $i % 4 : 3 - $i % 4}]
    set y      [expr {$stack_y + (3 - $row) * $stack_row}]
    device xmw$i $pfet 0.42 16 [slot $stack_x $stack_pitch $column] $y
}

# degeneration resistor, its strips along x, and the kick capacitor
generated xr  sky130_fd_pr__res_high_po_0p35 $res_x $res_y 90 \
    w 0.35 l 89 nx 4 m 1 guard 1 snake 0
generated xcs sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y 0 w 8 l 8

# ------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------
# The resistor's guard ring is the tap under the first two VSSA rails
# where they cross it. A separate tap there would crowd the resistor
# strips, so the rails only add contacts to metal1 over the ring.

set ring_x1 [expr {$res_x - 47.145}]
set ring_x2 [expr {$res_x + 47.145}]

foreach y [list $vssa_y $vssa2_y] {
    rect m1    0.00  [expr {$y-0.24}]  $width  [expr {$y+0.24}]
    rect viali [expr {$ring_x1+0.30}]  [expr {$y-0.085}]  [expr {$ring_x2-0.30}]  [expr {$y+0.085}]
}
tap psd [expr {$ring_x2+0.40}] 0.00 $width 0.48

tap  psd 0.00 [expr {$vssa3_y-0.24}] $width [expr {$vssa3_y+0.24}]
rect m1  0.00 0.00 0.48 $vssa3_y

rect nwell 0.00 $well_y $width $height
rect m1    0.00 [expr {$vdda_y-0.24}] $width [expr {$vdda_y+0.24}]
tap  nsd   0.20 [expr {$vdda_y-0.24}] [expr {$width-0.20}] [expr {$vdda_y+0.24}]

# ------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------
# Strips s0 to s3 from the bottom, their ends 45.5 um either side of
# the centre. VR enters s3 on the left; s3 and s2 meet on the right,
# s2 and s1 on the left, s1 and s0 on the right, and s0 ends on VSSA.

set res_left  [expr {$res_x - 45.50}]
set res_right [expr {$res_x + 45.50}]
set strip [list [expr {$res_y-1.245}] [expr {$res_y-0.415}] [expr {$res_y+0.415}] [expr {$res_y+1.245}]]

proc end_join {x ya yb} {
    rect m1 [expr {$x-1.05}] [expr {$ya-0.125}] [expr {$x+1.05}] [expr {$yb+0.125}]
}
end_join $res_right [lindex $strip 2] [lindex $strip 3]
end_join $res_left  [lindex $strip 1] [lindex $strip 2]
end_join $res_right [lindex $strip 0] [lindex $strip 1]
rect m1 [expr {$res_left-1.05}] [expr {$vssa_y}] [expr {$res_left+1.05}] [expr {[lindex $strip 0]+0.125}]

set x_vr [expr {$res_left - 0.50}]
via1  $x_vr [lindex $strip 3]
lane  $x_vr [lindex $strip 3] $t_vr
via2  $x_vr $t_vr

# ------------------------------------------------------------------
# Pair row
# ------------------------------------------------------------------
# The xm2 units alternate their source side, so that neighbours share
# VR or VD on a bridge and the row is symmetric about xm1.

dummy xd0 $vssa2_y
dummy xd1 $vssa2_y

# VN: top gate strap, xm1 as the diode
gate_strap xm2a xm2h t
diode xm1 l t
riser xm1 r $vssa2_y via1

# VR: outer pads and the bridges between them, down to their track
foreach {left right} {xm2b xm2c  xm2f xm2g} {
    set x [bridge $left $right $pair_y]
    via1 $x $pair_y
    lane $x $pair_y $t_vr
    via2 $x $t_vr
}
foreach {dev end} {xm2a l  xm2d r  xm2e l  xm2h r} {
    riser $dev $end $t_vr via2
}
track $t_vr $x_vr [lindex $pad(xm2h,r) 0]

# VD: bridges up to their track
set x_vd_first ""
foreach {left right} {xm2a xm2b  xm2c xm2d  xm2e xm2f  xm2g xm2h} {
    set x [bridge $left $right $pair_y]
    via1 $x $pair_y
    lane $x $pair_y $t_vd
    via2 $x $t_vd
    if {$x_vd_first eq ""} {set x_vd_first $x}
}

# ------------------------------------------------------------------
# Cascodes and kick devices
# ------------------------------------------------------------------

# VD and VP from xmc2
set x_vd [riser xmc2 l $t_vd via2]
track $t_vd $x_vd_first $x_vd
riser xmc2 r $t_vp via2

# VNC: xmc1 as the diode, both cascode gates strapped
gate_strap xmc2 xmc1 t
diode xmc1 l t
set x_vnc [expr {[lindex $pad(xmc1,c) 0] - 0.60}]
via1  $x_vnc [lindex $pad(xmc1,t) 1]
lane  $x_vnc [lindex $pad(xmc1,t) 1] $t_vnc
via2  $x_vnc $t_vnc

# VN: the pair's gate strap and the xmc1 to xms bridge
set x_vn_pair [expr {[lindex $pad(xm2h,c) 0] + 1.20}]
via1  $x_vn_pair [lindex $pad(xm2h,t) 1]
lane  $x_vn_pair [lindex $pad(xm2h,t) 1] $t_vn
via2  $x_vn_pair $t_vn
set x [bridge xmc1 xms $pair_y]
via1  $x $pair_y
lane  $x $pair_y $t_vn
via2  $x $t_vn
track $t_vn $x_vn_pair $x

# VP from xms, X on its gate and on xmd's drain, xmd's source to VSSA
set x_vp_ms [riser xms r $t_vp via2]
lassign $pad(xms,t) x y
via1  $x $y
lane  $x $y $t_x
via2  $x $t_x
riser xmd l $t_x via2
riser xmd r $vssa2_y via1

# VO on xmd's gate, up to the bottom gate pad of xo2 above it
lassign $pad(xmd,t) x y
via1  $x $y
lane  $x $y [lindex $pad(xo2,b) 1]
via1  $x [lindex $pad(xo2,b) 1]

# ------------------------------------------------------------------
# Output mirror
# ------------------------------------------------------------------

dummy xd2 $vssa3_y
dummy xd3 $vssa3_y

# VO: top gate strap, xmo as the diode
gate_strap xo0 xo3 t
diode xmo l t

# VSSA
foreach {left right} {xo0 xo1  xmo xo2} {
    set x [bridge $left $right $out_y]
    via1 $x $out_y
    lane $x $out_y $vssa3_y
    via1 $x $vssa3_y
}
riser xo3 r $vssa3_y via1

# outputs rise to their port labels
set x_ib0 [riser xo0 l $port_y]
set x_ib1 [riser xo1 r $port_y]
set x_ib2 [riser xo2 r $port_y]
set x_ib3 [riser xo3 l $port_y]

# ------------------------------------------------------------------
# PMOS mirror
# ------------------------------------------------------------------

dummy xd4 $vdda_y
dummy xd5 $vdda_y

# VP: bottom gate strap, xm3 as the diode, down to its track
gate_strap xm4 xm5 b
diode xm3 r b
set x_vp [riser xm3 r $t_vp via2]
track $t_vp $x_vp $x_vp_ms

# VDDA
set x [bridge xm4 xm3 $pmos_y]
via1 $x $pmos_y
lane $x $pmos_y $vdda_y
via1 $x $vdda_y
riser xm5 l $vdda_y via1

# VNC from xm4 down to its track
set x [riser xm4 l $t_vnc via2]
track $t_vnc $x $x_vnc

# VO from xm5 down onto the output gate strap
riser xm5 r [lindex $pad(xo0,t) 1] via1

# ------------------------------------------------------------------
# Weak pull-up stack
# ------------------------------------------------------------------
# Series nodes W1 to W15 join on bridges along each row and on metal2
# jogs at the row ends. Every gate is on VSSA: metal1 fills the space
# between the rows over all gate pads, and one lane drops to the rail.

riser xmw0 l $vdda_y via1
for {set i 0} {$i < 15} {incr i} {
    set j [expr {$i + 1}]
    if {$i % 4 == 3} {
        set side [expr {($i / 4) % 2 == 0 ? "r" : "l"}]
        set x [riser xmw$i $side [lindex $pad(xmw$j,c) 1]]
        via1 $x [lindex $pad(xmw$j,c) 1]
    } elseif {($i / 4) % 2 == 0} {
        bridge xmw$i xmw$j [lindex $pad(xmw$i,c) 1]
    } else {
        bridge xmw$j xmw$i [lindex $pad(xmw$i,c) 1]
    }
}

set fill_x1 [expr {$stack_x - 7.98}]
set fill_x2 [expr {[slot $stack_x $stack_pitch 3] + 7.98}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$stack_y + $row * $stack_row}]
    rect m1 $fill_x1 [expr {$y+0.50}] $fill_x2 [expr {$y+1.50}]
}
lassign $pad(xmw15,b) x y
via1  $x $y
lane  $x $y $vssa3_y
via1  $x $vssa3_y

# X: the stack's end down to its track
set x [riser xmw15 l $t_x via2]
track $t_x $x [expr {$cap_x - 2.00}]

# ------------------------------------------------------------------
# Kick capacitor
# ------------------------------------------------------------------
# Top plate on X through a metal4 strap onto the track, bottom plate on
# VDDA through a metal3 tab above the capacitor.

set x_top [expr {$cap_x - 2.00}]
via3  $x_top $t_x
rect  m4 [expr {$x_top-0.20}] [expr {$t_x-0.17}] [expr {$x_top+0.20}] [expr {$cap_y-3.60}]

set x_bottom [expr {$cap_x - 4.00}]
set y_tab    [expr {$cap_y + 4.80}]
rect  m3 [expr {$x_bottom-0.30}] [expr {$cap_y+4.00}] [expr {$x_bottom+0.30}] [expr {$y_tab+0.25}]
via2  $x_bottom $y_tab
lane  $x_bottom $y_tab $vdda_y
via1  $x_bottom $vdda_y

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

label_port VDDA    m1  0.30    $vdda_y
label_port VSSA    m1  0.30    $vssa_y
label_port IBIAS0  m2  $x_ib0  $port_y
label_port IBIAS1  m2  $x_ib1  $port_y
label_port IBIAS2  m2  $x_ib2  $port_y
label_port IBIAS3  m2  $x_ib3  $port_y

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
