# ------------------------------------------------------------------
# nowsem_lockout.tcl  --  flag NOR4 and ANY inverter layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_lockout
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# One column a gate net: FLAG0 to FLAG3, then LOCKN on the inverter.
# The NOR's series PMOS chain runs along the top row, its parallel
# NMOS share drains in pairs below, and LOCKN gathers on one metal2
# line in the channel.

set pitch     1.40
set x0        1.00
set width     8.40

set vssa_y    0.24
set row_n     1.70
set t_lock    2.80
set well_y    3.20
set row_p     4.80
set vdda_y    6.80
set height    7.28

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

set nfet    sky130_fd_pr__nfet_01v8
set pfet    sky130_fd_pr__pfet_01v8

# sizes as in the schematic
#      name  model  w     l     x            y
device xn0   $nfet  0.42  0.15  [column 0]   $row_n
device xp0   $pfet  1.68  0.15  [column 0]   $row_p
device xn1   $nfet  0.42  0.15  [column 1]   $row_n
device xp1   $pfet  1.68  0.15  [column 1]   $row_p
device xn2   $nfet  0.42  0.15  [column 2]   $row_n
device xp2   $pfet  1.68  0.15  [column 2]   $row_p
device xn3   $nfet  0.42  0.15  [column 3]   $row_n
device xp3   $pfet  1.68  0.15  [column 3]   $row_p
device xan   $nfet  0.84  0.15  [column 4]   $row_n
device xap   $pfet  1.68  0.15  [column 4]   $row_p

# ------------------------------------------------------------------
# Wells and rails
# ------------------------------------------------------------------

tap   psd    0.00  0.00     $width  0.48
rect  nwell  0.00  $well_y  $width  $height
rect  m1     0.00  [expr {$vdda_y-0.24}]  $width  [expr {$vdda_y+0.24}]
tap   nsd    0.20  [expr {$vdda_y-0.24}]  [expr {$width-0.20}]  [expr {$vdda_y+0.24}]

# ------------------------------------------------------------------
# NOR4
# ------------------------------------------------------------------

# gates: one metal1 line a column
foreach n {xn0 xn1 xn2 xn3 xan} p {xp0 xp1 xp2 xp3 xap} {
    gate_pair $n $p
}

# series PMOS chain, P0 to P2 on the bridges
bridge xp0 xp1 $row_p
bridge xp1 xp2 $row_p
bridge xp2 xp3 $row_p
riser  xp0 l $vdda_y via1

# NMOS in pairs: LOCKN on the outer bridges, VSSA between
foreach {left right} {xn0 xn1  xn1 xn2  xn2 xn3  xn3 xan} {
    bridge $left $right $row_n
}
riser xn0 l $vssa_y via1
foreach k {1 3} {
    via1 [gap $k] $row_n
    lane [gap $k] $vssa_y $row_n
    via1 [gap $k] $vssa_y
}

# LOCKN: both NMOS bridges and the chain's end meet on the channel line,
# which ends on the inverter's gate line
foreach k {0 2} {
    via1 [gap $k] $row_n
    lane [gap $k] $row_n $t_lock
}
riser xp3 r $t_lock
hline $t_lock [gap 0] [column 4]
via1  [column 4] $t_lock

# ------------------------------------------------------------------
# ANY inverter
# ------------------------------------------------------------------

set x_any [expr {[column 4] + 0.75}]
riser xap l $vdda_y via1
stub  xan r $x_any
stub  xap r $x_any
lane  $x_any $row_n $row_p

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set y_flag [expr {($t_lock + $well_y) / 2.0 + 0.15}]
label_port VDDA   m1  0.30         $vdda_y
label_port VSSA   m1  0.30         $vssa_y
label_port FLAG0  m1  [column 0]   $y_flag
label_port FLAG1  m1  [column 1]   $y_flag
label_port FLAG2  m1  [column 2]   $y_flag
label_port FLAG3  m1  [column 3]   $y_flag
label_port LOCKN  m2  [gap 1]      $t_lock
label_port ANY    m2  $x_any       [expr {($row_n + $row_p) / 2.0}]

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
