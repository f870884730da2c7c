# ------------------------------------------------------------------
# nowsem_select.tcl  --  transmission-gate selector layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_select
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Each device is one kit generator cell with gate contacts at both ends,
# so its origin is the gate centre. Gates leave to the outer channels
# and drains and sources to the inner channel.

set pitch     1.70
set x0        1.60
set strap_x   0.75
set width     9.30

set vssa_y    0.24
set n_sel     0.90
set n_selb    1.54
set row_n     2.60
set t_ins     3.60
set t_inr     4.24
set t_shift   4.88
set row_p     6.00
set p_selb    7.10
set p_sel     7.74
set vdda_y    8.44
set height    8.92

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# Column 0 is the SEL inverter. Each further column holds one
# transmission gate, its NMOS under its PMOS, with the left pads on the
# comparator side and the right pads on the follower side.

set k0 $x0
set k1 [expr {$x0 + 1*$pitch}]
set k2 [expr {$x0 + 2*$pitch}]
set k3 [expr {$x0 + 3*$pitch}]
set k4 [expr {$x0 + 4*$pitch}]

# sizes as in the schematic
#      name   model                        w     l    x    y
device xinvn sky130_fd_pr__nfet_01v8      0.42  0.5  $k0  $row_n
device xinvp sky130_fd_pr__pfet_01v8      0.42  0.5  $k0  $row_p
device xrsn  sky130_fd_pr__nfet_01v8_lvt  0.42  0.5  $k1  $row_n
device xrsp  sky130_fd_pr__pfet_01v8_lvt  0.42  0.5  $k1  $row_p
device xrrn  sky130_fd_pr__nfet_01v8_lvt  0.42  0.5  $k2  $row_n
device xrrp  sky130_fd_pr__pfet_01v8_lvt  0.42  0.5  $k2  $row_p
device xgsn  sky130_fd_pr__nfet_01v8_lvt  0.42  0.5  $k3  $row_n
device xgsp  sky130_fd_pr__pfet_01v8_lvt  0.42  0.5  $k3  $row_p
device xgrn  sky130_fd_pr__nfet_01v8_lvt  0.42  0.5  $k4  $row_n
device xgrp  sky130_fd_pr__pfet_01v8_lvt  0.42  0.5  $k4  $row_p

# ------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------

# VSSA rail over a substrate tap strip
rect psd      0.20  [expr {$vssa_y-0.17}]  [expr {$width-0.20}]  [expr {$vssa_y+0.17}]
rect li       0.20  [expr {$vssa_y-0.085}] [expr {$width-0.20}]  [expr {$vssa_y+0.085}]
rect m1       0.00  [expr {$vssa_y-0.24}]  $width                [expr {$vssa_y+0.24}]
rect psc      0.32  [expr {$vssa_y-0.085}] [expr {$width-0.32}]  [expr {$vssa_y+0.085}]
rect viali    0.32  [expr {$vssa_y-0.085}] [expr {$width-0.32}]  [expr {$vssa_y+0.085}]

# VDDA rail over an n-well tap strip, one well for the PMOS row
rect nwell    0.00  [expr {$row_p-1.00}]   $width                $height
rect nsd      0.20  [expr {$vdda_y-0.17}]  [expr {$width-0.20}]  [expr {$vdda_y+0.17}]
rect li       0.20  [expr {$vdda_y-0.085}] [expr {$width-0.20}]  [expr {$vdda_y+0.085}]
rect m1       0.00  [expr {$vdda_y-0.24}]  $width                [expr {$vdda_y+0.24}]
rect nsc      0.32  [expr {$vdda_y-0.085}] [expr {$width-0.32}]  [expr {$vdda_y+0.085}]
rect viali    0.32  [expr {$vdda_y-0.085}] [expr {$width-0.32}]  [expr {$vdda_y+0.085}]

# ------------------------------------------------------------------
# Supplies and SELB
# ------------------------------------------------------------------

riser xinvn r $vssa_y
via1  [lindex $pad(xinvn,r) 0] $vssa_y
riser xinvp r $vdda_y
via1  [lindex $pad(xinvp,r) 0] $vdda_y

# one riser joins both inverter drains and reaches both SELB tracks
riser xinvn l $n_selb
riser xinvn l $row_p
riser xinvp l $p_selb
via2  [lindex $pad(xinvn,l) 0] $n_selb
via2  [lindex $pad(xinvn,l) 0] $p_selb

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------

gate  xinvn b $n_sel
gate  xinvp t $p_sel
gate  xrsn  b $n_selb
gate  xrsp  t $p_sel
gate  xrrn  b $n_selb
gate  xrrp  t $p_sel
gate  xgsn  b $n_sel
gate  xgsp  t $p_selb
gate  xgrn  b $n_sel
gate  xgrp  t $p_selb

track $n_sel   $strap_x                 $k4
track $n_selb  [lindex $pad(xinvn,l) 0] $k2
track $p_selb  [lindex $pad(xinvn,l) 0] $k4
track $p_sel   $strap_x                 $k2

# SEL strap left of the inverter
rect  m2 [expr {$strap_x-0.07}] $n_sel [expr {$strap_x+0.07}] $p_sel
via2  $strap_x $n_sel
via2  $strap_x $p_sel

# ------------------------------------------------------------------
# Switched pairs
# ------------------------------------------------------------------
# Each transmission gate's NMOS and PMOS pads are joined by one riser
# that lands on its net's track in the inner channel.

foreach {n p side y} [list \
        xrsn xrsp l $t_ins  xrsn xrsp r $t_shift \
        xrrn xrrp l $t_inr  xrrn xrrp r $t_shift \
        xgsn xgsp l $t_ins  xgsn xgsp r $t_shift \
        xgrn xgrp l $t_inr  xgrn xgrp r $t_shift] {
    riser $n $side [lindex $pad($p,$side) 1]
    via1  {*}$pad($p,$side)
    via2  [lindex $pad($n,$side) 0] $y
}

track $t_ins [lindex $pad(xrsn,l) 0] [lindex $pad(xgsn,l) 0]
track $t_inr [lindex $pad(xrrn,l) 0] [lindex $pad(xgrn,l) 0]
foreach dev {xrsn xrrn xgsn xgrn} {
    set x [lindex $pad($dev,r) 0]
    track $t_shift [expr {$x-0.19}] [expr {$x+0.19}]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

label_port VDDA  m1  0.30      $vdda_y
label_port VSSA  m1  0.30      $vssa_y
label_port SEL   m3  $strap_x  $n_sel
foreach {net dev side y} [list RS xrsn r $t_shift  RR xrrn r $t_shift  GS xgsn r $t_shift \
                               GR xgrn r $t_shift  INS xrsn l $t_ins  INR xrrn l $t_inr] {
    label_port $net m3 [lindex $pad($dev,$side) 0] $y
}

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
