# ------------------------------------------------------------------
# nowsem_comparator.tcl  --  complementary-input comparator layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_comparator
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Every x below is taken from the axis of the nmos pair, which rect
# shifts right by x0. From the bottom: the VSSA rail, the NMOS pair
# between its tails and the output sinks, the INS and INR buses, the
# PMOS pair as one row in its own well on sp, a second VSSA rail under
# the sink mirror quad, the PMOS tails, the VDDA rail, the fold source
# quad and the fold reference stack above it. The bias diodes, the
# cascode reference and the cascodes of c1 fill the left. The output
# stage stands on the right as its own block: switch rows either side
# of a short channel, sinks stacked below and sources to the right.
# The cascodes of c2 stand in a column at its left edge, so c2 reaches
# it in about 1 um. b2 and a2 are kept short and clear of b1, a1 and
# c1, because their capacitance, to those nets most of all, sets the
# delay at a high common mode.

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
set a2_step      6.00
set pair_y       8.60
set sp_y         10.95
set t_b1_join    10.80
set t_vcn        13.20
set t_b2         15.60
set vssa2_y      15.94
set vssa2_end    8.60
set mirror_low   17.05
set mirror_high  18.65
set cascode_n    17.85
set t_c1         19.14
set well_y       19.30
set t_b1         19.70
set cascode_p    20.10
set t_sp         21.00
set t_a1         21.00
set t_a2         21.60
set t_vpa        22.59
set fold_y       24.00
set t_pb         24.32
set vdda_y       24.94
set source_low   26.05
set source_high  27.75
set reference_y  25.80
set stack_y      29.20
set height       31.00

# centres of the sink mirror, the pmos pair row and the fold source
# quad, and the column of a1; the pmos pair's b2 lies right under the
# mirror's lower right drain
set x_mirror    -3.90
set x_pair      [expr {$x_mirror + 0.445}]
set x_fold_quad  4.30
set x_a1        -8.30

# output block: sinks, switch rows and the channel levels between them
set sink_high    16.00
set sink_low     12.80
set switch_n     17.60
set switch_p     19.90
set level_low    18.20
set level_high   19.25
set t_c2         18.62

# row of each device: base y and how the device stands on it
array set base  [list nmos $nmos_y fold $fold_y reference $reference_y stack $stack_y \
                      pair $pair_y mirror_low $mirror_low mirror_high $mirror_high \
                      cascode_n $cascode_n cascode_p $cascode_p \
                      source_low $source_low source_high $source_high \
                      vcm_low 12.50 vcm_high 14.30 fold_sink 8.60 \
                      switch_n $switch_n switch_p $switch_p sink_high $sink_high sink_low $sink_low]
array set align {nmos bottom fold top reference bottom stack bottom
                 pair centre mirror_low centre mirror_high centre
                 cascode_n centre cascode_p centre source_low centre source_high centre
                 vcm_low centre vcm_high centre fold_sink centre
                 switch_n top switch_p bottom sink_high top sink_low top}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# kit device standing on a row, at x from the axis, with its gate
# contacts at both ends unless contacts names one (t or b)
proc place {name model w l x row {contacts tb}} {
    global base align
    switch $align($row) {
        bottom  {set y [expr {$base($row) + $w/2.0}]}
        top     {set y [expr {$base($row) - $w/2.0}]}
        default {set y $base($row)}
    }
    device $name $model $w $l $x $y 1 $contacts
}

# end dummies of a 2x2 quad: the lower pair shorted down to the rail,
# the upper pair to the lower row, each bridged to the outer pad of its
# row's end finger (lower left, lower right, upper left, upper right)
proc quad_ends {dummies ends rail low high} {
    lassign $dummies d0 d1 d2 d3
    lassign $ends e0 e1 e2 e3
    dummy  $d0 $rail
    dummy  $d2 $low
    dummy  $d1 $rail
    dummy  $d3 $low
    bridge $d0 $e0 $low
    bridge $e1 $d1 $low
    bridge $d2 $e2 $high
    bridge $e3 $d3 $high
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
place xmas    $nfet  2     2       -21.70   fold_sink

# pmos pair A B B A in its own well, gates fed from below only
foreach {name x contacts} {xdp0 -12.95 tb  xmp3a -7.77 b  xmp4a -2.59 b
                           xmp4b  2.59 b   xmp3b  7.77 b  xdp1  12.95 tb} {
    place $name $plvt 3 4 [expr {$x_pair + $x}] pair $contacts
}

# sink mirror quad, gate contacts on the outer side only, so that no
# c1 metal lies between the rows where b2 crosses
foreach {name x row contacts} {xdb0 -10.77 mirror_low  tb  xmb1a -3.59 mirror_low  b
                               xmb2a  3.59 mirror_low  b   xdb1  10.77 mirror_low  tb
                               xdb2 -10.77 mirror_high tb  xmb2b -3.59 mirror_high t
                               xmb1b  3.59 mirror_high t   xdb3  10.77 mirror_high tb} {
    place $name $nfet 0.42 6 [expr {$x_mirror + $x}] $row $contacts
}

# cascodes, nmos below pmos: c2's beside the output block, c1's at the
# left edge, so that b1, c1 and a1 stay clear of b2 and a2
place xmc3    $nlvt  1     0.5     -22.00   cascode_n
place xmc1    $plvt  1     0.5     -22.00   cascode_p
place xmc4    $nlvt  1     0.5      11.40   cascode_n
place xmc2    $plvt  1     0.5      11.40   cascode_p

# pmos tails
place xmpt0   $plvt  4     2        -4.77   fold
place xmpt1   $plvt  4     2        -1.59   fold
place xmpt2   $plvt  4     2         1.59   fold
place xmpt3   $plvt  4     2         4.77   fold

# fold source quad under the fold reference stack, on its pitch
foreach {name x row} {xdf0 -13.77 source_low   xma2a -4.59 source_low
                      xma1a  4.59 source_low   xdf1  13.77 source_low
                      xdf2 -13.77 source_high  xma1b -4.59 source_high
                      xma2b  4.59 source_high  xdf3  13.77 source_high} {
    place $name $plvt 0.5 8 [expr {$x_fold_quad + $x}] $row
}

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
foreach {name x} {xmar0 -13.77  xmar1 -4.59  xmar2 4.59  xmar3 13.77} {
    place $name $plvt 1 8 [expr {$x_fold_quad + $x}] stack
}

# ------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------

# VSSA rails over substrate taps, joined along the left edge; the
# second rail stops short of c2's cascodes
tap   psd  $xmin  0.00                   $xmax       0.48
tap   psd  $xmin  [expr {$vssa2_y-0.24}] $vssa2_end  [expr {$vssa2_y+0.24}]
tap   psd  $xmin  0.62                   [expr {$xmin+0.48}]  [expr {$vssa2_y-0.38}]
rect  m1   $xmin  0.00                   [expr {$xmin+0.48}]  $vssa2_y

# VDDA rail over an n-tap strip; one well for the pmos rows, the pmos
# cascodes and the output block
rect  nwell $xmin  $well_y  $xmax  $height
rect  m1    $xmin  [expr {$vdda_y-0.24}]  $xmax  [expr {$vdda_y+0.24}]
tap   nsd   [expr {$xmin+0.20}]  [expr {$vdda_y-0.24}]  [expr {$xmax-0.20}]  [expr {$vdda_y+0.24}]

# well of the pmos pair, tied to sp by a tap strip along the row, which
# keeps every drain within the latch-up distance of a tap
set x_tap [expr {[lindex $pad(xdp0,l) 0] - 0.70}]
set x_end [expr {[lindex $pad(xdp1,r) 0] + 0.70}]
set y1 [expr {$pair_y - 2.30}]
set y2 [expr {$sp_y + 0.51}]
rect  nwell [expr {$x_tap-0.60}]  $y1  $x_end  $y2
tap   nsd [expr {$x_tap-0.24}] [expr {$sp_y-0.24}] [lindex $pad(xdp1,r) 0] [expr {$sp_y+0.24}]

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
set x_sn  [expr {([lindex $pad(xmn2b,r) 0] + [lindex $pad(xmn1b,l) 0]) / 2.0}]
via1  [bridge xmn2a xmn2b $a2_y] $a2_y
via1  [lindex $pad(xmn1a,l) 0] $a1_y
via1  [lindex $pad(xmn1b,r) 0] $a1_y
hline $a1_y $x_a1 [lindex $pad(xmn1b,r) 0]

# ------------------------------------------------------------------
# INS and INR
# ------------------------------------------------------------------
# Each input has one bus under the pairs, two nmos gates from above and
# two pmos gates from below. INR's bus runs as far as INS's, beyond its
# own gates, so that both inputs carry the same 22.4 um of wire: INS
# has the longer nmos stubs and INR the longer pmos ones.

set x_left  [expr {min([lindex $pad(xmp3a,c) 0], [lindex $pad(xmn1a,c) 0])}]
set x_right [expr {max([lindex $pad(xmp3b,c) 0], [lindex $pad(xmn1b,c) 0])}]
foreach {bus nmos pmos} [list $t_ins {xmn1a xmn1b} {xmp3a xmp3b} \
                               $t_inr {xmn2a xmn2b} {xmp4a xmp4b}] {
    foreach dev $nmos {
        gate $dev t $bus
    }
    foreach dev $pmos {
        gate $dev b $bus
    }
    track $bus $x_left $x_right
}

# ------------------------------------------------------------------
# PMOS pair
# ------------------------------------------------------------------
# The B fingers share b2 in the middle, which rises straight to its
# metal4 track. Each A finger shares sp with its B neighbour, and sp
# rises from both to the tap strip over the row. The A drains at the row's
# ends meet on metal3 over the row, from which b1 rises on metal2 past
# the cascode reference to its line through the sink mirror, and over
# the right dummy to the mirror's upper right drain.

foreach {left right} {xmp3a xmp4a  xmp4b xmp3b} {
    set x [bridge $left $right $pair_y]
    rect m1 [expr {$x-0.13}] $pair_y [expr {$x+0.13}] $sp_y
}
dummy xdp0 $sp_y
dummy xdp1 $sp_y

set y [pad_y xmp4a 1.20]
set x_b2 [bridge xmp4a xmp4b $y]
via1  $x_b2 $y
lane  $x_b2 $y $t_b2
via2  $x_b2 $t_b2

foreach dev {xmp3a xmp3b} end {l r} {
    set x [lindex $pad($dev,$end) 0]
    stack   $x $y
    track_y $x $y $t_b1_join
}
set x_b1_left  [expr {[lindex $pad(xmcr0,r) 0] + 0.55}]
set x_b1_right [lindex $pad(xdp1,c) 0]
track $t_b1_join [lindex $pad(xmp3a,l) 0] $x_b1_right
foreach {x top} [list $x_b1_left $mirror_low  $x_b1_right $t_b1] {
    via2 $x $t_b1_join
    lane $x $t_b1_join $top
    via2 $x $top
}

# ------------------------------------------------------------------
# Sink mirror
# ------------------------------------------------------------------

# VSSA: outer pads to the dummies, dummies down to the rail
quad_ends {xdb0 xdb1 xdb2 xdb3} {xmb1a xmb2a xmb2b xmb1b} $vssa2_y $mirror_low $mirror_high

# c1 on every gate: up each column on metal2, across the upper row and
# out to the left on metal3
foreach {low high} {xmb1a xmb2b  xmb2a xmb1b} {
    lassign $pad($low,b) x y
    set yt [lindex $pad($high,t) 1]
    via1 $x $y
    lane $x $y $yt
    via1 $x $yt
}
lassign $pad(xmb2b,t) x_c1 yg
set x_c1 [expr {$x_c1 - $pad(xmb2b,length) / 2.0 + 0.30}]
rect  m1 $x_c1 [expr {$yg-0.115}] [lindex $pad(xmb1b,t) 0] [expr {$yg+0.115}]
stack $x_c1 $yg
track $t_c1 [lindex $pad(xmc3,r) 0] $x_c1

# b2's drains cross in the middle on metal3 and drop to the metal4
# track, which the pmos pair's b2 riser joins. b1's drains do not
# cross: the lower left one takes b1 on metal3 through the channel of
# its own finger, the upper right one from above, from b1's right
# riser.
set xl [lindex $pad(xmb1a,r) 0]
set xr [lindex $pad(xmb2a,l) 0]
set ym [expr {($mirror_low + $mirror_high) / 2.0}]
stack   $xr $mirror_low
stack   $xl $mirror_high
track_y $xr $mirror_low $ym
track   $ym $xl $xr
track_y $xl $ym $mirror_high
via1    $xl $mirror_low
via1    $xr $mirror_high

track_y $xr $t_b2 $mirror_low
track   $t_b2 $xr $x_b2
via3    $xr $t_b2
track   $t_b2 $xr [lindex $pad(xmc4,l) 0] m4

via2    $xl $mirror_low
track   $mirror_low [lindex $pad(xmc3,l) 0] $xl
track   $t_b1 $xr $x_b1_right
via2    $xr $t_b1
lane    $xr $mirror_high $t_b1

# ------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------

# c2's: vcn from its track, b2 down from metal4, c2 up to the pmos
# cascode and across to the output block, about 1 um
lassign $pad(xmc4,b) x y
via1  $x $y
lane  $x $t_vcn $y
via2  $x $t_vcn
lassign $pad(xmc4,l) x y
track_y $x $t_b2 $y m4
via3  $x $y
stack $x $y
track $y $x $x

lassign $pad(xmc4,r) x_c2 y
via1  $x_c2 $y
lane  $x_c2 $y [lindex $pad(xmc2,r) 1]
via1  $x_c2 [lindex $pad(xmc2,r) 1]
via2  $x_c2 $t_c2
track $t_c2 $x_c2 [lindex $pad(xmin,c) 0]
stack [lindex $pad(xmin,c) 0] $t_c2

# c1's: vcn from its track, b1 from its line, c1 up to the pmos
# cascode and down from its track
lassign $pad(xmc3,b) x y
via1  $x $y
lane  $x $t_vcn $y
via2  $x $t_vcn
lassign $pad(xmc3,l) x y
track_y $x $mirror_low $y
stack $x $y

lassign $pad(xmc3,r) x y
via1  $x $y
lane  $x $y [lindex $pad(xmc1,r) 1]
via1  $x [lindex $pad(xmc1,r) 1]
via2  $x $t_c1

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
hline $sn_y [lindex $pad(xmnt0,r) 0] $x_sn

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
track     $t_vcn [lindex $pad(xmcs,l) 0] [lindex $pad(xmc4,c) 0]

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

# sp: the tails' shared drains meet on metal3 over the tails and drop
# to the tap strip over the pair between the b2 riser and a2
set x_right [bridge xmpt2 xmpt3 $yp]
set x_left  [bridge xmpt0 xmpt1 $yp]
foreach x [list $x_left $x_right] {
    via1 $x $yp
    lane $x $t_sp $yp
    via2 $x $t_sp
}
track $t_sp $x_left $x_right
set x_sp 0.90
via2  $x_sp $t_sp
lane  $x_sp $sp_y $t_sp
via1  $x_sp $sp_y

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
    gate $dev t $t_vpa
}
track $t_vpa [lindex $pad(xmc1,c) 0] [lindex $pad(xmc2,c) 0]

# ------------------------------------------------------------------
# a1 and a2
# ------------------------------------------------------------------
# a2 rises on metal2 from the middle of the nmos row, steps out under
# the pmos row and climbs past it and over the sink mirror's right
# dummy straight into the fold source quad's crossing. It reaches its
# pmos cascode on metal4. a1 rises at the pmos row's left side, hops
# over sn on metal3 and reaches its cascode at the left edge.

set x_a2   [expr {([lindex $pad(xma2a,r) 0] + [lindex $pad(xma1a,l) 0]) / 2.0}]
set y_fold [expr {($source_low + $source_high) / 2.0}]

lane  0 $a2_y $a2_step
hline $a2_step 0 $x_a2
lane  $x_a2 $a2_step $y_fold
lassign $pad(xmc2,l) x y
foreach xv [list $x_a2 $x] {
    via2  $xv $t_a2
    via3  $xv $t_a2
    track $t_a2 $xv $xv
}
track $t_a2 $x_a2 $x m4
lane  $x $y $t_a2
via1  $x $y

set y_hop [expr {$t_inr - 0.75}]
via2    $x_a1 $a1_y
track_y $x_a1 $a1_y $y_hop
via2    $x_a1 $y_hop
lassign $pad(xma1b,r) xt yt
lane    $x_a1 $y_hop $yt
hline   $yt $x_a1 $xt
lassign $pad(xmc1,l) x y
via2    $x_a1 $t_a1
track   $t_a1 $x $x_a1
track_y $x $t_a1 $y
stack   $x $y

# ------------------------------------------------------------------
# Fold source quad
# ------------------------------------------------------------------
# The dummies take VDDA from the rail below and pass it to the outer
# pads. The gates join the fold reference stack's lower gate pads, and
# the drains cross in the middle, a2 on metal2 and a1 on metal3.

quad_ends {xdf0 xdf1 xdf2 xdf3} {xma2a xma1a xma1b xma2b} $vdda_y $source_low $source_high
foreach {low high top} {xma2a xma1b xmar1  xma1a xma2b xmar2} {
    gate_pair $low $high
    gate_pair $high $top
}
cross [lindex $pad(xma2a,r) 0] [lindex $pad(xma1a,l) 0] $source_low $source_high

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
