# ------------------------------------------------------------------
# nowsem_shift_rail.tcl  --  NMOS rail follower and replica layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_shift_rail
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Followers stand in the left column and sinks in the right one, each
# unit in its own row, ordered D S S R S S D from the bottom. Each
# follower's source and its sink's drain face each other across the
# channel, where one metal1 line joins them and drops onto the RS or RR
# track. Dummies are shorted to VSSA and join the top and bottom rails.

set pitch     2.40
set row0      1.70
set x_follow  3.20
set x_sink    11.40
set x_rs      6.00
set x_rr      6.80
set x_rail    2.20
set x_vrefh   4.20
set x_nsink   15.545
set x_tap     16.50
set vdda_x    0.24
set vssa_y    0.24
set width     16.74
set height    17.84

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

set order {d s s r s s d}
for {set i 0} {$i < 7} {incr i} {
    set y($i) [expr {$row0 + $i * $pitch}]
}

# sizes as in the schematic
#      name   model                    w     l   x          y
device xdf0   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(0)
device xfs0   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(1)
device xfs1   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(2)
device xfr    sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(3)
device xfs2   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(4)
device xfs3   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(5)
device xdf1   sky130_fd_pr__nfet_01v8  1     4   $x_follow  $y(6)
device xds0   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(0)
device xss0   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(1)
device xss1   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(2)
device xsr    sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(3)
device xss2   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(4)
device xss3   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(5)
device xds1   sky130_fd_pr__nfet_01v8  0.87  8   $x_sink    $y(6)

set follower  {xdf0 xfs0 xfs1 xfr xfs2 xfs3 xdf1}
set sink      {xds0 xss0 xss1 xsr xss2 xss3 xds1}

# ------------------------------------------------------------------
# Taps and supplies
# ------------------------------------------------------------------

# VSSA rails over substrate taps, top, bottom and right
tap   psd  0.00                  0.00                      $width               0.48
tap   psd  0.00                  [expr {$height-0.48}]     $width               $height
tap   psd  [expr {$x_tap-0.24}]  0.00                      [expr {$x_tap+0.24}] $height

# VDDA strip, clear of the VSSA rails
rect  m1  0.00  0.62  0.48  [expr {$height-0.62}]

# dummies
dummy xdf0  $vssa_y
dummy xds0  $vssa_y
dummy xdf1  [expr {$height-0.24}]
dummy xds1  [expr {$height-0.24}]

# follower drains
foreach dev [lrange $follower 1 5] {
    lassign $pad($dev,l) x yc
    rect m1 $vdda_x [expr {$yc-0.13}] [expr {$x+0.115}] [expr {$yc+0.13}]
}

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
# RS gathers its four rows on one track and RR leaves the centre row
# on the track beside it, so both reach the bottom edge side by side.
# RR gets no more wire than that, because one unit's current charges it.

for {set i 1} {$i < 6} {incr i} {
    set f [lindex $follower $i]
    set s [lindex $sink $i]
    lassign $pad($f,r) x1 yc
    lassign $pad($s,l) x2
    rect m1 [expr {$x1-0.115}] [expr {$yc-0.13}] [expr {$x2+0.115}] [expr {$yc+0.13}]
    if {[lindex $order $i] eq "r"} {via1 $x_rr $yc} else {via1 $x_rs $yc}
}
lane  $x_rs     0.00  [expr {$y(5)+0.16}]  0.13
lane  $x_rr     0.00  [expr {$y(3)+0.16}]  0.13

# sink sources
foreach dev [lrange $sink 1 5] {
    via1 {*}$pad($dev,r)
}
lane  $x_nsink  0.00  [expr {$y(5)+0.16}]  0.13

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------

foreach dev [lrange $follower 1 5] kind [lrange $order 1 5] {
    lassign $pad($dev,t) x yc
    if {$kind eq "r"} {via1 $x_vrefh $yc} else {via1 $x_rail $yc}
}
foreach dev [lrange $sink 1 5] {
    via1 {*}$pad($dev,t)
}
lane  $x_rail   [expr {[lindex $pad(xfs0,t) 1]-0.16}]  $height  0.13
lane  $x_vrefh  [expr {[lindex $pad(xfr,t) 1]-0.16}]   $height  0.13
lane  $x_sink   [expr {[lindex $pad(xss0,t) 1]-0.16}]  $height  0.13

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

label_port VDDA     m1  $vdda_x    [expr {$height/2.0}]
label_port VSSA     m1  0.60       $vssa_y
label_port RAIL     m2  $x_rail    [expr {$height-0.24}]
label_port VREFH    m2  $x_vrefh   [expr {$height-0.24}]
label_port NFOLLOW  m2  $x_sink    [expr {$height-0.24}]
label_port NSINK    m2  $x_nsink   0.24
label_port RS       m2  $x_rs      0.24
label_port RR       m2  $x_rr      0.24

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
