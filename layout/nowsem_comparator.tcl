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
# shifts right by x0. From the bottom: the VSSA rail, the NMOS pair with
# its tails, the PMOS pair in its own well on sp, a second VSSA rail
# under the sink mirror and the NMOS cascodes, the fold sources and
# PMOS tails, the VDDA rail, and the fold reference stack above it. The
# bias diodes and the cascode reference fill the left. The output stage
# stands on the right as its own block: switch rows either side of a
# short channel, sinks stacked below and sources to the right.

set x0           24.50
set draw_dx      $x0
set xmin        -24.50
set xmax         27.10

set vssa_y       0.24
set nmos_y       1.30
set t_sn         6.20
set t_nb         6.84
set pair_y       10.80
set t_sp         14.90
set t_jog        15.54
set vssa2_y      16.24
set vssa2_end    12.00
set mirror_y     17.20
set fold_y       24.00
set t_pb         24.32
set vdda_y       24.94
set reference_y  25.80
set well_y       19.50
set height       30.60

# channel tracks between the sink mirror and the fold sources
set t_c2         18.62
set t_vcn        19.26
set t_sp2        20.03
set t_c1         21.31
set t_a          21.95
set t_vpa        22.59

# output block: sinks, switch rows and the channel levels between them
set sink_high    16.00
set sink_low     12.80
set switch_n     17.60
set switch_p     19.90
set block_well   19.30
set level_low    18.20
set level_high   19.25

# row of each device: base y and how the device stands on it
array set base  [list nmos $nmos_y mirror $mirror_y pair $pair_y fold $fold_y reference $reference_y \
                      vcm_low 8.20 vcm_high 10.00 fold_sink 12.60 \
                      switch_n $switch_n switch_p $switch_p sink_high $sink_high sink_low $sink_low]
array set align {nmos bottom mirror bottom pair centre fold top reference bottom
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

# sizes as in the schematic; dummies are named xd*
#     name    model  w     l            x   row
# nmos pair, tails and bias diode
place xdn0    $nfet  4     2        -9.00   nmos
place xmn1    $nfet  4     2        -3.00   nmos
place xmn2    $nfet  4     2         3.00   nmos
place xdn1    $nfet  4     2         9.00   nmos
place xmnt2   $nfet  2     2       -12.48   nmos
place xmnt1   $nfet  2     2       -15.66   nmos
place xmnt0   $nfet  2     2       -18.84   nmos
place xmnb    $nfet  4     2       -22.02   nmos

# cascode reference and fold reference sink, left of the pmos pair
place xmcr1   $nfet  0.42  10      -18.30   vcm_low
place xmcr0   $nfet  0.42  10      -18.30   vcm_high
place xmas    $nfet  2     2       -21.50   fold_sink

# pmos pair in its own well
place xdp0    $plvt  6     4        -9.00   pair
place xmp3    $plvt  6     4        -3.00   pair
place xmp4    $plvt  6     4         3.00   pair
place xdp1    $plvt  6     4         9.00   pair

# sink mirror and nmos cascodes
place xmb1    $nfet  0.84  6        -8.29   mirror
place xmc3    $nlvt  1     0.5      -3.80   mirror
place xmc4    $nlvt  1     0.5       3.80   mirror
place xmb2    $nfet  0.84  6         8.29   mirror

# fold sources, pmos cascodes and pmos tails
place xma1    $plvt  1     8       -12.63   fold
place xmc1    $plvt  1     0.5      -7.20   fold
place xmpt0   $plvt  4     2        -4.77   fold
place xmpt1   $plvt  4     2        -1.59   fold
place xmpt2   $plvt  4     2         1.59   fold
place xmpt3   $plvt  4     2         4.77   fold
place xmc2    $plvt  1     0.5       7.20   fold
place xma2    $plvt  1     8        12.63   fold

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
place xmar0   $plvt  1     8       -13.06   reference
place xmar1   $plvt  1     8        -3.88   reference
place xmar2   $plvt  1     8         5.30   reference
place xmar3   $plvt  1     8        14.48   reference

# ------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------

# VSSA rails over substrate taps, joined along the left edge; the
# second rail stops short of the output block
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

# well of the pmos pair, tied to sp at both ends
rect  nwell -12.50  [expr {$pair_y-3.60}]  12.50  [expr {$pair_y+3.60}]
foreach x {-12.00 12.00} {
    tap nsd [expr {$x-0.24}] [expr {$pair_y-3.10}] [expr {$x+0.24}] [expr {$pair_y+3.10}]
    rect m1 [expr {$x-0.13}] [expr {$pair_y+3.00}] [expr {$x+0.13}] [expr {$t_sp+0.16}]
    stack $x $t_sp
}

# ------------------------------------------------------------------
# Input pairs
# ------------------------------------------------------------------
# Both pairs stand side by side, mirrored about x = 0, with a dummy at
# each end. Their common sources meet in the middle, their drains leave
# outwards, and INS and INR run straight up from one gate to the other.

# dummies: nmos to VSSA, pmos to sp and the well taps
dummy xdn0  $vssa_y
dummy xdn1  $vssa_y
dummy xdp0  $pair_y
dummy xdp1  $pair_y
rect  m1  -11.76  [expr {$pair_y-0.13}]  -11.20  [expr {$pair_y+0.13}]
rect  m1   11.20  [expr {$pair_y-0.13}]   11.76  [expr {$pair_y+0.13}]

# INS and INR
gate_pair xmn1 xmp3
gate_pair xmn2 xmp4

# sn
set yn [lindex $pad(xmn1,c) 1]
bridge xmn1 xmn2 $yn
via1  0  $yn
lane  0  $yn $t_sn
via2  0  $t_sn

# sp rises straight from the pair to the middle of the pmos tails
set yt [lindex $pad(xmpt0,c) 1]
bridge xmp3 xmp4 $pair_y
via1  0  $pair_y
lane  0  $pair_y $yt
via2  0  $t_sp
via2  0  $t_sp2
track $t_sp  -12.00  12.00

# a1 and a2 rise through the gaps beside the pmos pair, then step in
# between the sink mirror and the nmos cascodes
foreach side {-1 1} dev {xmn1 xmn2} end {l r} {
    set x  [expr {$side * 6.00}]
    set xj [expr {$side * 4.60}]
    stub  $dev $end $x
    lane  $x $yn $t_jog
    via2  $x $t_jog
    track $t_jog [expr {min($x,$xj)}] [expr {max($x,$xj)}]
    via2  $xj $t_jog
    lane  $xj $t_jog $t_a
    via2  $xj $t_a
}

# b1 and b2 straight up to the sink mirror drains
foreach dev {xmp3 xmp4} mirror {xmb1 xmb2} end {l r} {
    riser $dev $end [lindex $pad($mirror,c) 1]
}
foreach dev {xmb1 xmb2} end {r l} {
    via1 {*}$pad($dev,$end)
}

# ------------------------------------------------------------------
# Tails and bias diode
# ------------------------------------------------------------------

set yb [expr {$nmos_y + 0.70}]
set gb [lindex $pad(xmnb,b) 1]

# NBIAS: bottom gate strap, xmnb as the diode
rect  m1  -23.30  [expr {$gb-0.115}]  -10.77  [expr {$gb+0.115}]
diode xmnb l b
via1  -10.90  $gb
lane  -10.90  $gb  $t_nb
via2  -10.90  $t_nb

# VSSA
foreach {left right} {xmnb xmnt0  xmnt1 xmnt2} {
    set x [bridge $left $right $yb]
    via1 $x $yb
    lane $x $vssa_y $yb
    via1 $x $vssa_y
}

# sn
set x [bridge xmnt0 xmnt1 $yb]
via1  $x $yb
lane  $x $yb $t_sn
via2  $x $t_sn
riser xmnt2 r $t_sn via2
track $t_sn $x 6.40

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
# Sink mirror and nmos cascodes
# ------------------------------------------------------------------

set y2 [lindex $pad(xmb1,c) 1]
bridge xmb1 xmc3 $y2
bridge xmc4 xmb2 $y2
riser xmb1 l $vssa2_y via1
riser xmb2 r $vssa2_y via1

# c1 on the mirror gates, vcn on the cascode gates
gate  xmb1 t $t_c1
gate  xmb2 t $t_c1
gate  xmc3 t $t_vcn
gate  xmc4 t $t_vcn
riser xmc3 r $t_c1 via2
riser xmc4 l $t_c2 via2
track $t_vcn [lindex $pad(xmcs,l) 0] [lindex $pad(xmc4,c) 0]
track $t_c1  -8.29   8.29

# ------------------------------------------------------------------
# Fold sources, pmos cascodes and pmos tails
# ------------------------------------------------------------------

set yp [expr {$fold_y - 0.50}]

# a1 and a2 land on the source and cascode bridges
foreach {left right side} {xma1 xmc1 -1  xmc2 xma2 1} {
    set x [bridge $left $right $yp]
    set xj [expr {$side * 4.60}]
    track $t_a [expr {min($x,$xj)}] [expr {max($x,$xj)}]
    via2  $x $t_a
    lane  $x $t_a $yp
    via1  $x $yp
}

# c1 and c2 down to their tracks
riser xmc1 r $t_c1 via2
riser xmc2 l $t_c2 via2

# vpa on the source and cascode gates
foreach dev {xma1 xmc1 xmc2 xma2} {
    gate $dev b $t_vpa
}
track $t_vpa [lindex $pad(xmas,r) 0] [lindex $pad(xma2,c) 0]

# sp: the middle tail drains meet the pair's riser, the outer ones drop
# to a track that it crosses
bridge xmpt1 xmpt2 $yt
via1  0 $yt
foreach dev {xmpt0 xmpt3} end {l r} {
    lassign $pad($dev,$end) x
    via1  $x $yt
    lane  $x $t_sp2 $yt
    via2  $x $t_sp2
}
track $t_sp2 [lindex $pad(xmpt0,l) 0] [lindex $pad(xmpt3,r) 0]

# VDDA
foreach {left right} {xmpt0 xmpt1  xmpt2 xmpt3} {
    set x [bridge $left $right $yt]
    via1 $x $yt
    lane $x $yt $vdda_y
    via1 $x $vdda_y
}
riser xma1 l $vdda_y via1
riser xma2 r $vdda_y via1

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

# c2 runs alone on its track, which passes the channel
track $t_c2 [lindex $pad(xmc4,l) 0] [lindex $pad(xmin,c) 0]
stack [lindex $pad(xmin,c) 0] $t_c2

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
track $t_nb -21.50 $x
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

set y3 [expr {$reference_y + 0.50}]
foreach {left right} {xmar0 xmar1  xmar1 xmar2  xmar2 xmar3} {
    bridge $left $right $y3
}
riser xmar0 l $vdda_y via1

# vpa: gate strap over the top pads, xmar3 as the diode
set yg [lindex $pad(xmar0,t) 1]
rect  m1 [expr {[lindex $pad(xmar0,l) 0]+0.06}] [expr {$yg-0.115}] [lindex $pad(xmar3,c) 0] [expr {$yg+0.115}]
diode xmar3 r t
via1  10.00 $yg
lane  10.00 $t_vpa $yg
via2  10.00 $t_vpa

# vcn from xmcs down to its track
riser xmcs l $t_vcn via2 -0.5

# VDDA shared by xmcs and xmpb
set x [bridge xmcs xmpb $y3]
via1  $x $y3
lane  $x $vdda_y $y3
via1  $x $vdda_y

# PBIAS: xmpb diode, xmcs gate over the top, drop to the track
diode xmpb r t
lassign $pad(xmcs,t) x y
lassign $pad(xmpb,t) xp yp2
rect  m1 [expr {$x-0.13}] [expr {$y-0.115}] [expr {$x+0.13}] [expr {$yp2+0.115}]
rect  m1 [expr {$x-0.13}] [expr {$yp2-0.115}] $xp [expr {$yp2+0.115}]
via1  $x_pb $y3
lane  $x_pb $t_pb $y3

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set y_in [expr {($t_sn + $t_nb) / 2.0}]
label_port VDDA   m1  [expr {$xmin+1.00}]  $vdda_y
label_port VSSA   m1  [expr {$xmin+1.00}]  $vssa_y
label_port INS    m1  -3.00                $y_in
label_port INR    m1   3.00                $y_in
label_port NBIAS  m3   0.00                $t_nb
label_port PBIAS  m3   10.00               $t_pb
label_port CMP    m2   19.30               [expr {($yns + $ypw) / 2.0}]

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
