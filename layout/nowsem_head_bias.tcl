# ------------------------------------------------------------------
# nowsem_head_bias.tcl  --  head bias mirrors and follower switches layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_head_bias
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# NMOS below, PMOS above, one column a device pair: the SEL inverter,
# the two follower switches, then the long mirrors. Gates of the
# inverter and the switches meet in the channel. The mirror gates are
# strapped along the outer edge of each row, and the NFOLLOW line
# drops through the channel from the pmos mirror to the nmos diode.

set x0        1.00
set x1        2.60
set x2        12.10
set x3        29.30
set x4        46.50
set width     55.50

set vssa_y    0.24
set row_n     2.10
set selb_y    4.00
set well_y    4.20
set row_p     6.95
set vdda_y    9.90
set height    10.38

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

# sizes as in the schematic
#      name   model                        w     l     x    y
device xinvn  sky130_fd_pr__nfet_01v8      0.42  0.5   $x0  $row_n
device xinvp  sky130_fd_pr__pfet_01v8      0.42  0.5   $x0  $row_p
device xrs    sky130_fd_pr__nfet_01v8      2     0.15  $x1  $row_n
device xgs    sky130_fd_pr__pfet_01v8      4     0.15  $x1  $row_p
device xpn    sky130_fd_pr__pfet_01v8_lvt  0.84  16    $x2  $row_p
device xpd    sky130_fd_pr__pfet_01v8_lvt  0.84  16    $x3  $row_p
device xnp    sky130_fd_pr__nfet_01v8      0.88  16    $x3  $row_n
device xpr    sky130_fd_pr__pfet_01v8_lvt  0.84  16    $x4  $row_p
device xnd    sky130_fd_pr__nfet_01v8      0.88  16    $x4  $row_n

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
rect nwell    0.00  $well_y                $width                $height
rect nsd      0.20  [expr {$vdda_y-0.17}]  [expr {$width-0.20}]  [expr {$vdda_y+0.17}]
rect li       0.20  [expr {$vdda_y-0.085}] [expr {$width-0.20}]  [expr {$vdda_y+0.085}]
rect m1       0.00  [expr {$vdda_y-0.24}]  $width                [expr {$vdda_y+0.24}]
rect nsc      0.32  [expr {$vdda_y-0.085}] [expr {$width-0.32}]  [expr {$vdda_y+0.085}]
rect viali    0.32  [expr {$vdda_y-0.085}] [expr {$width-0.32}]  [expr {$vdda_y+0.085}]

# ------------------------------------------------------------------
# SEL inverter and follower switches
# ------------------------------------------------------------------

# supplies
riser xinvn r $vssa_y via1
riser xinvp r $vdda_y via1
riser xrs   r $vssa_y via1
riser xgs   l $vdda_y via1

# SEL and SELB gates meet in the channel
gate_pair xinvn xinvp
gate_pair xrs   xgs

# SELB: the inverter drains rise to one m2 line, which turns to the
# switch gates along the channel
riser xinvn l $row_p via1
rect  m2 [expr {[lindex $pad(xinvn,l) 0]-0.13}] [expr {$selb_y-0.13}] [expr {$x1+0.13}] [expr {$selb_y+0.13}]
via1  $x1 $selb_y

# switched nodes
via1  {*}$pad(xrs,l)
via1  {*}$pad(xgs,r)

# ------------------------------------------------------------------
# Mirrors
# ------------------------------------------------------------------

# IBIAS: pmos gates along the top, xpd as the diode
gate_strap xpn xpr t
diode      xpd r t

# VDDA: xpn and xpd share a riser in the gap between them
lassign $pad(xpn,r) xa ya
lassign $pad(xpd,l) xb
rect  m1 [expr {$xa-0.115}] [expr {$ya-0.13}] [expr {$xb+0.115}] [expr {$ya+0.13}]
set   x_gap [expr {($xa + $xb) / 2.0}]
rect  m2 [expr {$x_gap-0.13}] $ya [expr {$x_gap+0.13}] $vdda_y
via1  $x_gap $ya
via1  $x_gap $vdda_y
riser xpr r $vdda_y via1

# NFOLLOW: xpr drain drops to the nmos diode, gates along the bottom
riser      xpr l $row_n
via1       {*}$pad(xnd,l)
gate_strap xnp xnd b
diode      xnd l b

# VSSA
riser xnp r $vssa_y via1
riser xnd r $vssa_y via1

# outputs
via1  {*}$pad(xpn,l)
via1  {*}$pad(xnp,l)

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set x_ibias [expr {$x3 + 4.60}]
set y_ibias [lindex $pad(xpd,t) 1]
set y_sel   [expr {($row_n + $row_p) / 2.0}]

label_port VDDA     m1  0.30      $vdda_y
label_port VSSA     m1  0.30      $vssa_y
label_port SEL      m1  $x0       $y_sel
label_port IBIAS    m1  $x_ibias  $y_ibias
label_port NBIAS    m2  {*}$pad(xpn,l)
label_port PBIAS    m2  {*}$pad(xnp,l)
label_port NFOLLOW  m2  {*}$pad(xnd,l)
label_port NSINK    m2  {*}$pad(xrs,l)
label_port PSOURCE  m2  {*}$pad(xgs,r)

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
