# ------------------------------------------------------------------
# nowsem_shift_ground.tcl  --  LVT PMOS ground follower and replica layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_shift_ground
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Followers stand in the left column and sources in the right one, each
# unit in its own row, ordered D S S R S S D from the bottom. Every
# follower has its own n-well, with a tap beside its source, so the
# row pitch is the well spacing. The sources share one VDDA well.
# Dummies are shorted to VDDA and join the top and bottom rails.

set pitch     5.40
set row0      2.40
set x_follow  3.40
set x_source  12.50
set x_gs      7.00
set x_gr      7.80
set x_lgnd    2.40
set x_vrefl   4.40
set x_psrc    16.645
set x_tap     17.40
set vssa_x    0.24
set vdda_y    0.24
set width     17.80
set height    37.54

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# follower's own n-well, widened over a tap right of its source pad,
# which the output line crosses; x2 is the tap's right edge
proc follower_well {name} {
    global pad
    lassign $pad($name,c) x y
    rect nwell [expr {$x-2.47}] [expr {$y-2.00}] [expr {$x+3.10}] [expr {$y+2.00}]
    tap  nsd   [expr {$x+2.49}] [expr {$y-1.20}] [expr {$x+2.97}] [expr {$y+1.20}]
    set pad($name,x2) [expr {$x+2.97}]
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

set order {d s s r s s d}
for {set i 0} {$i < 7} {incr i} {
    set y($i) [expr {$row0 + $i * $pitch}]
}

# sizes as in the schematic
#      name   model                        w     l   x          y
device xdf0   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(0)
device xfs0   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(1)
device xfs1   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(2)
device xfr    sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(3)
device xfs2   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(4)
device xfs3   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(5)
device xdf1   sky130_fd_pr__pfet_01v8_lvt  3     4   $x_follow  $y(6)
device xds0   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(0)
device xss0   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(1)
device xss1   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(2)
device xsr    sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(3)
device xss2   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(4)
device xss3   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(5)
device xds1   sky130_fd_pr__pfet_01v8_lvt  0.73  8   $x_source  $y(6)

set follower  {xdf0 xfs0 xfs1 xfr xfs2 xfs3 xdf1}
set source    {xds0 xss0 xss1 xsr xss2 xss3 xds1}

# ------------------------------------------------------------------
# Wells, taps and supplies
# ------------------------------------------------------------------

# one well a follower: GS for the signal units, GR for the replica
foreach dev $follower {
    follower_well $dev
}

# VDDA well of the sources, its tap strip on the right edge
rect  nwell  [expr {$x_source-4.47}]  0.00  $width  $height
tap   nsd    [expr {$x_tap-0.24}]  0.18  [expr {$x_tap+0.24}]  [expr {$height-0.18}]

# VDDA rails, bottom and top
rect  m1  0.00  0.00                   $width  0.48
rect  m1  0.00  [expr {$height-0.48}]  $width  $height

# VSSA strip over a substrate tap, clear of the VDDA rails
tap   psd    [expr {$vssa_x-0.24}]  0.62  [expr {$vssa_x+0.24}]  [expr {$height-0.62}]

# dummies
dummy xdf0  $vdda_y                  $pad(xdf0,x2)
dummy xds0  $vdda_y
dummy xdf1  [expr {$height-0.24}]  $pad(xdf1,x2)
dummy xds1  [expr {$height-0.24}]

# follower drains
foreach dev [lrange $follower 1 5] {
    lassign $pad($dev,l) x yc
    rect m1 $vssa_x [expr {$yc-0.13}] [expr {$x+0.115}] [expr {$yc+0.13}]
}

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
# GS and GR reach the bottom edge side by side, GR from the centre row
# only, as in the rail shifter.

for {set i 1} {$i < 6} {incr i} {
    set f [lindex $follower $i]
    set s [lindex $source $i]
    lassign $pad($f,r) x1 yc
    lassign $pad($s,l) x2
    rect m1 [expr {$x1-0.115}] [expr {$yc-0.13}] [expr {$x2+0.115}] [expr {$yc+0.13}]
    if {[lindex $order $i] eq "r"} {via1 $x_gr $yc} else {via1 $x_gs $yc}
}
lane  $x_gs      0.00  [expr {$y(5)+0.16}]  0.13
lane  $x_gr      0.00  [expr {$y(3)+0.16}]  0.13

# source sources
foreach dev [lrange $source 1 5] {
    via1 {*}$pad($dev,r)
}
lane  $x_psrc    0.00  [expr {$y(5)+0.16}]  0.13

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------

foreach dev [lrange $follower 1 5] kind [lrange $order 1 5] {
    lassign $pad($dev,t) x yc
    if {$kind eq "r"} {via1 $x_vrefl $yc} else {via1 $x_lgnd $yc}
}
foreach dev [lrange $source 1 5] {
    via1 {*}$pad($dev,t)
}
lane  $x_lgnd    [expr {[lindex $pad(xfs0,t) 1]-0.16}]  $height  0.13
lane  $x_vrefl   [expr {[lindex $pad(xfr,t) 1]-0.16}]   $height  0.13
lane  $x_source  [expr {[lindex $pad(xss0,t) 1]-0.16}]  $height  0.13

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

label_port VDDA     m1  0.60       $vdda_y
label_port VSSA     m1  $vssa_x    [expr {$height/2.0}]
label_port LGND     m2  $x_lgnd    [expr {$height-0.24}]
label_port VREFL    m2  $x_vrefl   [expr {$height-0.24}]
label_port PFOLLOW  m2  $x_source  [expr {$height-0.24}]
label_port PSOURCE  m2  $x_psrc    0.24
label_port GS       m2  $x_gs      0.24
label_port GR       m2  $x_gr      0.24

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
