# ------------------------------------------------------------------
# nowsem_comparator.tcl  --  complementary-input comparator layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_comparator
set outdir  build/layout

units microns
snap internal
drc off
cellname create $cell
load $cell
source layout/draw.tcl

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Every x below is taken from the axis of the input pairs, which rect
# shifts right by x0. From the bottom: the VSSA rail, the NMOS pair
# between its tails and the output sinks, the INS and INR buses, the
# PMOS pair as a quad in its own well on sp, a second VSSA rail under
# the sink mirror quad, the PMOS tails, the VDDA rail, the fold source
# quad and the fold reference stack above it. The bias diodes and the
# cascode reference fill the left. The output stage stands on the right
# as its own block: switch rows either side of a short channel, sinks
# stacked below and sources to the right. The four cascodes stand in
# two columns at its left edge, so c2 reaches it in about 1 um.

set x0           24.50
set draw_dx      $x0
set xmin        -24.50
set xmax         27.10

set vssa_y       0.24
set nmos_y       1.30
set a1_y         1.60
set sn_y         2.70
set a2_y         3.10
set t_inr        4.20
set t_nb         4.90
set t_ins        5.60
set pair_low     8.60
set pair_high    12.90
set t_vcn        13.20
set t_b1         14.30
set t_b2         15.45
set sp_y         15.15
set vssa2_y      15.94
set vssa2_end    8.60
set mirror_low   17.05
set mirror_high  18.65
set cascode_n    17.85
set t_c1         19.14
set well_y       19.50
set t_vpa        22.59
set t_a1         23.50
set fold_y       24.00
set t_pb         24.32
set vdda_y       24.94
set t_a2         24.96
set t_a1_fold    25.60
set source_low   26.05
set source_high  27.75
set reference_y  25.80
set stack_y      29.20
set height       31.00

# output block: sinks, switch rows and the channel levels between them
set sink_high    16.00
set sink_low     12.80
set switch_n     17.60
set switch_p     19.90
set block_well   19.30
set level_low    18.20
set level_high   19.25
set t_c2         18.62

# row of each device: base y and how the device stands on it
array set base  [list nmos $nmos_y fold $fold_y reference $reference_y stack $stack_y \
                      pair_low $pair_low pair_high $pair_high \
                      mirror_low $mirror_low mirror_high $mirror_high cascode_n $cascode_n \
                      source_low $source_low source_high $source_high \
                      vcm_low 8.20 vcm_high 10.00 fold_sink 12.60 \
                      switch_n $switch_n switch_p $switch_p sink_high $sink_high sink_low $sink_low]
array set align {nmos bottom fold top reference bottom stack bottom
                 pair_low centre pair_high centre mirror_low centre mirror_high centre
                 cascode_n centre source_low centre source_high centre
                 vcm_low centre vcm_high centre fold_sink centre
                 switch_n top switch_p bottom sink_high top sink_low top}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# kit device standing on a row, at x from the axis
proc place {name model w l x row} {
    global base align
    switch $align($row) {
        bottom  {set y [expr {$base($row) + $w/2.0}]}
        top     {set y [expr {$base($row) - $w/2.0}]}
        default {set y $base($row)}
    }
    device $name $model $w $l $x $y
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

set nfet    sky130_fd_pr__nfet_01v8
set nlvt    sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8
set plvt    sky130_fd_pr__pfet_01v8_lvt

# sizes as in the schematic; dummies are named xd*. Each matched group
# is a common-centroid quad or row with a dummy at both ends of a row.
#     name    model  w     l            x   row
# nmos pair A B B A, tails and bias diode
place xdn0    $nfet  2     2        -7.95   nmos
place xmn1a   $nfet  2     2        -4.77   nmos
place xmn2a   $nfet  2     2        -1.59   nmos
place xmn2b   $nfet  2     2         1.59   nmos
place xmn1b   $nfet  2     2         4.77   nmos
place xdn1    $nfet  2     2         7.95   nmos
place xmnt2   $nfet  2     2       -12.48   nmos
place xmnt1   $nfet  2     2       -15.66   nmos
place xmnt0   $nfet  2     2       -18.84   nmos
place xmnb    $nfet  4     2       -22.02   nmos

# cascode reference and fold reference sink, left of the pmos pair
place xmcr1   $nfet  0.42  10      -18.30   vcm_low
place xmcr0   $nfet  0.42  10      -18.30   vcm_high
place xmas    $nfet  2     2       -21.50   fold_sink

# pmos pair quad in its own well
place xdp0    $plvt  3     4        -7.77   pair_low
place xmp3a   $plvt  3     4        -2.59   pair_low
place xmp4a   $plvt  3     4         2.59   pair_low
place xdp1    $plvt  3     4         7.77   pair_low
place xdp2    $plvt  3     4        -7.77   pair_high
place xmp4b   $plvt  3     4        -2.59   pair_high
place xmp3b   $plvt  3     4         2.59   pair_high
place xdp3    $plvt  3     4         7.77   pair_high

# sink mirror quad
place xdb0    $nfet  0.42  6       -16.37   mirror_low
place xmb1a   $nfet  0.42  6        -9.19   mirror_low
place xmb2a   $nfet  0.42  6        -2.01   mirror_low
place xdb1    $nfet  0.42  6         5.17   mirror_low
place xdb2    $nfet  0.42  6       -16.37   mirror_high
place xmb2b   $nfet  0.42  6        -9.19   mirror_high
place xmb1b   $nfet  0.42  6        -2.01   mirror_high
place xdb3    $nfet  0.42  6         5.17   mirror_high

# cascodes beside the output block, nmos below pmos
place xmc3    $nlvt  1     0.5       9.72   cascode_n
place xmc4    $nlvt  1     0.5      11.40   cascode_n
place xmc1    $plvt  1     0.5       9.72   fold
place xmc2    $plvt  1     0.5      11.40   fold

# pmos tails
place xmpt0   $plvt  4     2        -4.77   fold
place xmpt1   $plvt  4     2        -1.59   fold
place xmpt2   $plvt  4     2         1.59   fold
place xmpt3   $plvt  4     2         4.77   fold

# fold source quad under the fold reference stack, on its pitch
place xdf0    $plvt  0.5   8       -13.06   source_low
place xma2a   $plvt  0.5   8        -3.88   source_low
place xma1a   $plvt  0.5   8         5.30   source_low
place xdf1    $plvt  0.5   8        14.48   source_low
place xdf2    $plvt  0.5   8       -13.06   source_high
place xma1b   $plvt  0.5   8        -3.88   source_high
place xma2b   $plvt  0.5   8         5.30   source_high
place xdf3    $plvt  0.5   8        14.48   source_high

# output switches, one column a gate net: c2, z (keeper), y, z, w
place xmin    $nfet  0.42  0.15     13.00   switch_n
place xmkm    $nfet  0.42  0.15     14.40   switch_n
place xmjn    $nfet  0.42  0.15     15.80   switch_n
place xmwn    $nfet  0.42  0.15     17.20   switch_n
place xmon    $nfet  0.42  0.15     18.60   switch_n
place xmip    $pfet  0.42  0.15     13.00   switch_p
place xmkq    $plvt  0.42  0.35     14.40   switch_p
place xmjp    $pfet  0.42  0.15     15.80   switch_p
place xmwp    $pfet  0.84  0.15     17.20   switch_p
place xmop    $pfet  0.84  0.15     18.60   switch_p

# output sinks under the switches, sources right of them
place xmkn    $nfet  2     2       15.765   sink_high
place xmtn    $nfet  8     2       18.945   sink_high
place xmsn    $nfet  10    2       15.765   sink_low
place xmkp    $plvt  2     2        18.84   fold
place xmsp    $plvt  4     0.5      22.02   fold
place xmtp    $plvt  4     2        25.20   fold

# cascode gate source, pbias diode and fold reference stack
place xmcs    $plvt  2     2       -22.41   reference
place xmpb    $plvt  4     2       -19.23   reference
place xmar0   $plvt  1     8       -13.06   stack
place xmar1   $plvt  1     8        -3.88   stack
place xmar2   $plvt  1     8         5.30   stack
place xmar3   $plvt  1     8        14.48   stack

# ------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------

# VSSA rails over substrate taps, joined along the left edge; the
# second rail stops short of the cascodes
tap   psd  $xmin  0.00                   $xmax       0.48
tap   psd  $xmin  [expr {$vssa2_y-0.24}] $vssa2_end  [expr {$vssa2_y+0.24}]
tap   psd  $xmin  0.62                   [expr {$xmin+0.48}]  [expr {$vssa2_y-0.38}]
rect  m1   $xmin  0.00                   [expr {$xmin+0.48}]  $vssa2_y

# VDDA rail over an n-tap strip; one well for the pmos rows and the
# output block
rect  nwell $xmin  $well_y  $xmax  $height
rect  nwell 12.40  $block_well   $xmax  $well_y
rect  m1    $xmin  [expr {$vdda_y-0.24}]  $xmax  [expr {$vdda_y+0.24}]
tap   nsd   [expr {$xmin+0.20}]  [expr {$vdda_y-0.24}]  [expr {$xmax-0.20}]  [expr {$vdda_y+0.24}]

# well of the pmos pair, tapped at both ends and tied to sp by a strap
# over the quad
set y1 [expr {$pair_low - 2.30}]
set y2 [expr {$pair_high + 2.30}]
rect  nwell -11.25  $y1  11.25  $y2
foreach x {-10.75 10.75} {
    tap nsd [expr {$x-0.24}] [expr {$y1+0.50}] [expr {$x+0.24}] [expr {$y2-0.50}]
    rect m1 [expr {$x-0.13}] [expr {$y2-0.60}] [expr {$x+0.13}] $sp_y
}
rect  m1  -10.99  [expr {$sp_y-0.13}]  10.99  [expr {$sp_y+0.13}]

# ------------------------------------------------------------------
# NMOS pair
# ------------------------------------------------------------------
# The B fingers share a2 in the middle, each A finger shares sn with
# its B neighbour, and the two A drains meet under the row on metal2.

dummy xdn0  $vssa_y
dummy xdn1  $vssa_y

foreach {left right} {xmn1a xmn2a  xmn2b xmn1b} {
    via1 [bridge $left $right $sn_y] $sn_y
}
via1  [bridge xmn2a xmn2b $a2_y] $a2_y
via1  [lindex $pad(xmn1a,l) 0] $a1_y
via1  [lindex $pad(xmn1b,r) 0] $a1_y
hline $a1_y [lindex $pad(xmn1a,l) 0] [lindex $pad(xmn1b,r) 0]

# ------------------------------------------------------------------
# INS and INR
# ------------------------------------------------------------------
# Each input has one bus across the pairs, two nmos gates and one gate
# of the lower pmos row from below. Through that gate's poly it reaches
# the diagonal gate of the upper row in the gap between the rows, INS
# on metal1 and INR on metal3, so that a2 passes on metal2. The buses
# have equal length either side of the NBIAS track. INR's crossing is
# wider by what its risers are shorter, so that both inputs run
# 17.4 um of wire.

set x_bus [lindex $pad(xmn1b,c) 0]
foreach {bus n1 n2 low} [list $t_ins xmn1a xmn1b xmp3a  $t_inr xmn2a xmn2b xmp4a] {
    foreach dev [list $n1 $n2] {
        gate $dev t $bus
    }
    lassign $pad($low,b) x y
    via1  $x $y
    lane  $x $bus $y
    via2  $x $bus
    track $bus [expr {-$x_bus}] $x_bus
}

set yl [expr {[lindex $pad(xmp3a,t) 1] + 0.115}]
set yu [expr {[lindex $pad(xmp3b,b) 1] - 0.115}]
set ym [expr {($yl + $yu) / 2.0}]
rect    m1 -1.13 [expr {$yl-0.23}] -0.87 [expr {$ym+0.07}]
rect    m1 -1.13 [expr {$ym-0.07}]  1.13 [expr {$ym+0.07}]
rect    m1  0.87 [expr {$ym-0.07}]  1.13 [expr {$yu+0.23}]
stack    1.70 [lindex $pad(xmp4a,t) 1]
stack   -1.70 [lindex $pad(xmp4b,b) 1]
track_y  1.70 [lindex $pad(xmp4a,t) 1] $ym
track   $ym -1.70 1.70
track_y -1.70 $ym [lindex $pad(xmp4b,b) 1]

# ------------------------------------------------------------------
# PMOS pair
# ------------------------------------------------------------------
# sp joins the inner pads of each row in the middle, the lower row's
# on a line under the quad to the dummies, the upper row's up to the
# strap, which also ties the dummies and the well. The lower row's
# drains rise from their pads, the upper row's from stubs just outside
# them, and b1 and b2 cross on metal3 above the quad.

foreach {left right y} [list xmp3a xmp4a $pair_low  xmp4b xmp3b $pair_high] {
    bridge $left $right $y
}
set y_sp_low [expr {[lindex $pad(xmp3a,b) 1] - 0.43}]
rect  m1  -0.13  $y_sp_low   0.13  $pair_low
rect  m1  -0.13  $pair_high  0.13  $sp_y
set x [lindex $pad(xdp1,l) 0]
rect  m1  [expr {-$x}]  [expr {$y_sp_low-0.13}]  $x  [expr {$y_sp_low+0.13}]

foreach {low high x} {xdp0 xdp2 -10.75  xdp1 xdp3 10.75} {
    dummy $low  $pair_high $x
    dummy $low  $y_sp_low
    dummy $high $sp_y      $x
}

foreach {dev end track} [list xmp3a l $t_b1  xmp4a r $t_b2] {
    riser $dev $end $track via2
}
foreach {dev end x track} [list xmp4b l -5.20 $t_b2  xmp3b r 5.20 $t_b1] {
    stub $dev $end $x
    lane $x $pair_high $track
    via2 $x $track
}

# ------------------------------------------------------------------
# Sink mirror and nmos cascodes
# ------------------------------------------------------------------

# VSSA: outer pads to the dummies, dummies down to the rail
foreach {dummy_low dummy_high} {xdb0 xdb2  xdb1 xdb3} {
    dummy $dummy_low  $vssa2_y
    dummy $dummy_high $mirror_low
}
foreach {left right y} [list xdb0 xmb1a $mirror_low  xmb2a xdb1 $mirror_low \
                             xdb2 xmb2b $mirror_high xmb1b xdb3 $mirror_high] {
    bridge $left $right $y
}

# c1 on every gate: both columns, then across the upper row
gate_pair xmb1a xmb2b
gate_pair xmb2a xmb1b
set yg [lindex $pad(xmb1b,t) 1]
rect  m1 [lindex $pad(xmb2b,t) 0] [expr {$yg-0.115}] [lindex $pad(xmb1b,t) 0] [expr {$yg+0.115}]
stack -1.00 $yg
track $t_c1 -1.00 [lindex $pad(xmc3,r) 0]

# b1 crosses on metal2, b2 on metal3
set xl [lindex $pad(xmb1a,r) 0]
set xr [lindex $pad(xmb2a,l) 0]
cross   $xl $xr $mirror_low $mirror_high
lane    $xl $t_b1 $mirror_low
via2    $xl $t_b1
track_y $xr $t_b2 $mirror_low
track   $t_b1 $xl [lindex $pad(xmc3,l) 0]
track   $t_b2 -5.20 [lindex $pad(xmc4,l) 0]

# cascodes: vcn on a strap under both, sources from the b tracks
lassign $pad(xmc3,b) x3 yb
lassign $pad(xmc4,b) x4
rect  m1 [expr {$x3-0.23}] [expr {$yb-0.115}] [expr {$x4+0.23}] [expr {$yb+0.115}]
set x_vcn [expr {($x3 + $x4) / 2.0}]
via1  $x_vcn $yb
lane  $x_vcn $t_vcn $yb
via2  $x_vcn $t_vcn
foreach {dev track} [list xmc3 $t_b1  xmc4 $t_b2] {
    lassign $pad($dev,l) x y
    via2 $x $track
    lane $x $track $y
    via1 $x $y
}

# c1 and c2 rise from the nmos cascodes to the pmos ones
set yt [lindex $pad(xmc1,c) 1]
foreach {low high} {xmc3 xmc1  xmc4 xmc2} {
    lassign $pad($low,r) x y
    via1 $x $y
    lane $x $y $yt
    via1 $x $yt
}
via2  [lindex $pad(xmc3,r) 0] $t_c1

# c2 to the output block, about 1 um
set x_c2 [lindex $pad(xmc4,r) 0]
via2  $x_c2 $t_c2
track $t_c2 $x_c2 [lindex $pad(xmin,c) 0]
stack [lindex $pad(xmin,c) 0] $t_c2

# ------------------------------------------------------------------
# Tails and bias diode
# ------------------------------------------------------------------

set yb [expr {$nmos_y + 0.70}]
set gb [lindex $pad(xmnb,b) 1]

# NBIAS: bottom gate strap, xmnb as the diode
rect  m1  -23.30  [expr {$gb-0.115}]  -10.77  [expr {$gb+0.115}]
diode xmnb l b
via1  -23.00  $gb
lane  -23.00  $gb  $t_nb
via2  -23.00  $t_nb

# VSSA
foreach {left right} {xmnb xmnt0  xmnt1 xmnt2} {
    set x [bridge $left $right $yb]
    via1 $x $yb
    lane $x $vssa_y $yb
    via1 $x $vssa_y
}

# sn runs on metal2 along the row to the pair
via1  [bridge xmnt0 xmnt1 $sn_y] $sn_y
via1  [lindex $pad(xmnt2,r) 0] $sn_y
hline $sn_y [lindex $pad(xmnt0,r) 0] 3.18

# ------------------------------------------------------------------
# Cascode and fold references
# ------------------------------------------------------------------

# vcn: xmcr0 diode, both gates joined between the rows
diode     xmcr0 l t
gate_pair xmcr1 xmcr0
via1      {*}$pad(xmcr0,r)
via1      {*}$pad(xmcr1,r)
lane      [lindex $pad(xmcr0,r) 0] [lindex $pad(xmcr1,r) 1] [lindex $pad(xmcr0,r) 1]
lassign   $pad(xmcr0,t) x y
via1      -14.00 $y
lane      -14.00 $y $t_vcn
via2      -14.00 $t_vcn
track     $t_vcn [lindex $pad(xmcs,l) 0] $x_vcn

# VSSA to the left edge
foreach dev {xmcr1 xmas} {
    lassign $pad($dev,l) x y
    rect m1 [expr {$xmin+0.24}] [expr {$y-0.13}] [expr {$x+0.115}] [expr {$y+0.13}]
}

# xmas: NBIAS from below, vpa up to its track
lassign $pad(xmas,b) x y
via1  $x $y
lane  $x $t_nb $y
via2  $x $t_nb
riser xmas r $t_vpa via2

# ------------------------------------------------------------------
# PMOS tails and cascodes
# ------------------------------------------------------------------

set yp [expr {$fold_y - 0.50}]

# sp: the tails' shared drains drop to the strap over the pair
foreach {left right} {xmpt0 xmpt1  xmpt2 xmpt3} {
    set x [bridge $left $right $yp]
    via1 $x $yp
    lane $x $sp_y $yp
    via1 $x $sp_y
}

# VDDA: the middle bridge straight up, the outer pads stepped out
set x [bridge xmpt1 xmpt2 $yp]
rect  m1 -0.13 $yp 0.13 $vdda_y
foreach {dev end x} {xmpt0 l -6.37  xmpt3 r 6.37} {
    lassign $pad($dev,$end) xp
    rect m1 [expr {min($xp,$x)-0.115}] [expr {$yp-0.13}] [expr {max($xp,$x)+0.13}] [expr {$yp+0.13}]
    rect m1 [expr {$x-0.13}] $yp [expr {$x+0.13}] $vdda_y
}

# vpa on the cascode gates
foreach dev {xmc1 xmc2} {
    gate $dev b $t_vpa
}
track $t_vpa [lindex $pad(xmas,r) 0] [lindex $pad(xmc2,c) 0]

# ------------------------------------------------------------------
# a1 and a2
# ------------------------------------------------------------------
# Both rise on metal2 from the nmos pair, a1 beside the pmos quad and
# a2 on its axis, past the tails and the VDDA rail to the fold source
# quad, and reach the pmos cascodes on metal3 on the way.

set x_a1 [lindex $pad(xmn1b,r) 0]
lane  $x_a1 $a1_y $t_a1_fold
lane  0 $a2_y [expr {$source_low - 0.65}]

lassign $pad(xmc1,l) x y
via2  $x_a1 $t_a1
track $t_a1 $x_a1 $x
stack $x $y

lassign $pad(xmc2,l) x y
via2  0 $t_a2
track $t_a2 0 $x
via2  $x $t_a2
lane  $x $y $t_a2
via1  $x $y

# ------------------------------------------------------------------
# Fold source quad
# ------------------------------------------------------------------
# The dummies take VDDA from the rail below and pass it to the outer
# pads. The gates join the fold reference stack's lower gate pads, and
# the drains cross in the middle, a2 on metal2 and a1 on metal3.

foreach {dummy_low dummy_high} {xdf0 xdf2  xdf1 xdf3} {
    dummy $dummy_low  $vdda_y
    dummy $dummy_high $source_low
}
foreach {left right y} [list xdf0 xma2a $source_low  xma1a xdf1 $source_low \
                             xdf2 xma1b $source_high xma2b xdf3 $source_high] {
    bridge $left $right $y
}
foreach {low high top} {xma2a xma1b xmar1  xma1a xma2b xmar2} {
    gate_pair $low $high
    gate_pair $high $top
}

set xl [lindex $pad(xma2a,r) 0]
set xr [lindex $pad(xma1a,l) 0]
cross   $xl $xr $source_low $source_high
hline   [expr {$source_low - 0.65}] 0 $xl
lane    $xl [expr {$source_low - 0.65}] $source_low
via2    $x_a1 $t_a1_fold
track   $t_a1_fold $xr $x_a1
track_y $xr $t_a1_fold $source_low

# ------------------------------------------------------------------
# Output block
# ------------------------------------------------------------------
# One metal1 line joins each column's nmos and pmos gates across the
# channel. The drains of y meet on a strap between the bridges, those
# of z, w and CMP on straps in the gaps right of their columns, and y,
# z and w cross the channel on metal2 at separate levels. The starved
# nodes y and z each cost several ns per fF, so nothing else enters
# the channel.

set yns [lindex $pad(xmin,c) 1]
set yps [lindex $pad(xmip,c) 1]
set ypw [lindex $pad(xmwp,c) 1]

foreach col {xmin xmkm xmjn xmwn xmon} top {xmip xmkq xmjp xmwp xmop} {
    gate_pair $col $top
}

# y
set x_y [bridge xmin xmkm $yns]
bridge xmip xmkq $yps
via1  $x_y $yns
via1  $x_y $yps
lane  $x_y $yns $yps
hline $level_low $x_y [lindex $pad(xmjn,c) 0]
via1  [lindex $pad(xmjn,c) 0] $level_low

# z
foreach dev {xmjn xmjp} {
    stub $dev r 16.50
}
lane  16.50 $yns $yps
hline $level_high [lindex $pad(xmkm,c) 0] [lindex $pad(xmwn,c) 0]
via1  [lindex $pad(xmkm,c) 0] $level_high
via1  [lindex $pad(xmwn,c) 0] $level_high

# w and CMP
foreach {n p x} {xmwn xmwp 17.90  xmon xmop 19.30} {
    stub $n r $x
    stub $p r $x
    lane $x [lindex $pad($n,r) 1] [lindex $pad($p,r) 1]
}
hline $level_low 17.90 [lindex $pad(xmon,c) 0]
via1  [lindex $pad(xmon,c) 0] $level_low

# supplies of the switches
riser xmwp l $vdda_y via1
riser xmop l $vdda_y via1
set x_vssa [riser xmwn l [lindex $pad(xmkn,r) 1]]
via1  {*}$pad(xmkn,r)
lane  $x_vssa [lindex $pad(xmkn,r) 1] $vssa_y
via1  [lindex $pad(xmsn,r) 0] [pad_y xmsn 4.6]
via1  $x_vssa $vssa_y
riser xmon l $vssa_y via1

# d1, k2 and d2 down to their sinks
set x_d1 [riser xmin l [pad_y xmsn 4.6]]
hline [pad_y xmsn 4.6] $x_d1 [lindex $pad(xmsn,l) 0]
via1  [lindex $pad(xmsn,l) 0] [pad_y xmsn 4.6]
riser xmkm r [pad_y xmkn 0.8]
via1  [lindex $pad(xmkm,r) 0] [pad_y xmkn 0.8]
stack {*}$pad(xmjn,l)
set x_d2 [lindex $pad(xmtn,r) 0]
track $yns [lindex $pad(xmjn,l) 0] $x_d2
via2  $x_d2 $yns
lane  $x_d2 [pad_y xmtn 3.8] $yns
via1  $x_d2 [pad_y xmtn 3.8]

# sinks: NBIAS on the bottom gate pads, VSSA to the bottom rail
foreach dev {xmsn xmkn} {
    via1 {*}$pad($dev,b)
}
set x_nb [lindex $pad(xmsn,c) 0]
lane  $x_nb [lindex $pad(xmsn,b) 1] [lindex $pad(xmkn,b) 1]
via2  $x_nb $t_nb
lassign $pad(xmtn,b) x y
via1  $x $y
lane  $x $y $t_nb
via2  $x $t_nb
track $t_nb -23.00 $x
riser xmtn l $vssa_y via1 -3.8

# u1, k1 and u2 up to their sources
foreach {sw end src y} [list xmip l xmsp 21.00  xmkq r xmkp 21.64  xmjp l xmtp 22.28] {
    set x  [riser $sw $end $y]
    via2  $x $y
    set xs [lindex $pad($src,l) 0]
    track $y $x $xs
    via2  $xs $y
    lane  $xs $y [expr {max($y, [pad_y $src -2])}]
    via1  $xs [expr {max($y, [pad_y $src -2])}]
}

# source supplies and PBIAS on the top gate pads
foreach dev {xmkp xmsp xmtp} {
    riser $dev r $vdda_y via1
}
foreach dev {xmpt0 xmpt1 xmpt2 xmpt3 xmkp xmsp xmtp} {
    stack {*}$pad($dev,t)
}
set x_pb [lindex $pad(xmpb,r) 0]
via2  $x_pb $t_pb
track $t_pb $x_pb [lindex $pad(xmtp,c) 0]

# ------------------------------------------------------------------
# Cascode gate source, pbias diode and fold reference stack
# ------------------------------------------------------------------

set y3 [expr {$stack_y + 0.50}]
foreach {left right} {xmar0 xmar1  xmar1 xmar2  xmar2 xmar3} {
    bridge $left $right $y3
}
riser xmar0 l $vdda_y via1

# vpa: gate strap over the top pads, xmar3 as the diode, down to the
# track past the fold source quad's left dummy
set yg [lindex $pad(xmar0,t) 1]
rect  m1 [expr {[lindex $pad(xmar0,l) 0]+0.06}] [expr {$yg-0.115}] [lindex $pad(xmar3,c) 0] [expr {$yg+0.115}]
diode xmar3 r t
via1  -10.00 $yg
lane  -10.00 $t_vpa $yg
via2  -10.00 $t_vpa

# vcn from xmcs down to its track
riser xmcs l $t_vcn via2 -0.5

# VDDA shared by xmcs and xmpb
set y4 [expr {$reference_y + 0.50}]
set x [bridge xmcs xmpb $y4]
via1  $x $y4
lane  $x $vdda_y $y4
via1  $x $vdda_y

# PBIAS: xmpb diode, xmcs gate over the top, drop to the track
diode xmpb r t
lassign $pad(xmcs,t) x y
lassign $pad(xmpb,t) xp yp2
rect  m1 [expr {$x-0.13}] [expr {$y-0.115}] [expr {$x+0.13}] [expr {$yp2+0.115}]
rect  m1 [expr {$x-0.13}] [expr {$yp2-0.115}] $xp [expr {$yp2+0.115}]
via1  $x_pb $y4
lane  $x_pb $t_pb $y4

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set y_in [expr {[lindex $pad(xmn1a,t) 1] + 0.40}]
label_port VDDA   m1  [expr {$xmin+1.00}]  $vdda_y
label_port VSSA   m1  [expr {$xmin+1.00}]  $vssa_y
label_port INS    m1  -4.77                $y_in
label_port INR    m1  -1.59                $y_in
label_port NBIAS  m3   0.00                $t_nb
label_port PBIAS  m3   10.00               $t_pb
label_port CMP    m2   19.30               [expr {($yns + $ypw) / 2.0}]

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
