# ------------------------------------------------------------------
# nowsem_head_logic.tcl  --  polarity XOR, set gate and latch layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_head_logic
set outdir  build/layout

source layout/draw.tcl
start_cell $cell

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
# Each device is one kit generator cell with gate contacts at both ends,
# so its origin is the gate centre. Gates leave to the inner channel,
# drains and sources stay in their row or rise to a rail, and straps in
# the gaps between columns join the rows and the channel.

set pitch     1.40
set x0        1.00
set width     24.60

set vssa_y    0.24
set row_n     1.60
set t1        2.70
set t2        3.34
set t3        3.98
set t4        4.62
set t5        5.26
set well_y    5.20
set row_p     6.60
set vdda_y    8.35
set height    8.85

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# minimum-length kit device centred in column k of a row
proc place {name model w k y} {
    device $name $model $w 0.15 [column $k] $y
}

# m2 riser from a drain or source pad to a rail, via1 at both ends
proc rail {name side y} {
    global pad
    riser $name $side $y
    via1 [lindex $pad($name,$side) 0] $y
}

# m1 between neighbouring pads at their own height
proc link {left right} {
    global pad
    bridge $left $right [lindex $pad($left,r) 1]
}

# m1 from a drain or source pad into the neighbouring gap, with via1
proc gap_stub {name side} {
    global pad pitch
    lassign $pad($name,$side) x y
    if {$side eq "l"} {set g [expr {$x + 0.22 - $pitch/2.0}]} \
    else              {set g [expr {$x - 0.22 + $pitch/2.0}]}
    rect m1 [expr {min($x,$g)-0.115}] [expr {$y-0.16}] [expr {max($x,$g)+0.115}] [expr {$y+0.16}]
    via1 $g $y
}

# m2 strap in a gap, with via2 on each track it names
proc strap {x y1 y2 args} {
    lane $x $y1 $y2
    foreach y $args {via2 $x $y}
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# Columns 0 and 1 invert CMP and POL, 2 to 6 hold the XOR (its PMOS
# one column to the right, so that no column carries two gate nets in
# the wrong order), 7 to 10 the set NAND, 11 inverts CLR, 12 to 15
# hold the latch and 16 the output buffer.

# sizes as in the schematic
#      name    model                    w     column  row
place  xcmpn  sky130_fd_pr__nfet_01v8  0.42   0  $row_n
place  xcmpp  sky130_fd_pr__pfet_01v8  0.84   0  $row_p
place  xpoln  sky130_fd_pr__nfet_01v8  0.42   1  $row_n
place  xpolp  sky130_fd_pr__pfet_01v8  0.84   1  $row_p
place  xxn1   sky130_fd_pr__nfet_01v8  0.42   2  $row_n
place  xxn2   sky130_fd_pr__nfet_01v8  0.42   3  $row_n
place  xxp3   sky130_fd_pr__pfet_01v8  0.84   3  $row_p
place  xxn4   sky130_fd_pr__nfet_01v8  0.42   4  $row_n
place  xxp4   sky130_fd_pr__pfet_01v8  0.84   4  $row_p
place  xxn3   sky130_fd_pr__nfet_01v8  0.42   5  $row_n
place  xxp2   sky130_fd_pr__pfet_01v8  0.84   5  $row_p
place  xxp1   sky130_fd_pr__pfet_01v8  0.84   6  $row_p
place  xsn1   sky130_fd_pr__nfet_01v8  0.84   7  $row_n
place  xsp1   sky130_fd_pr__pfet_01v8  0.84   7  $row_p
place  xsn2   sky130_fd_pr__nfet_01v8  0.84   8  $row_n
place  xsp2   sky130_fd_pr__pfet_01v8  0.84   8  $row_p
place  xsn3   sky130_fd_pr__nfet_01v8  0.84   9  $row_n
place  xsp3   sky130_fd_pr__pfet_01v8  0.84   9  $row_p
place  xsn4   sky130_fd_pr__nfet_01v8  0.84  10  $row_n
place  xsp4   sky130_fd_pr__pfet_01v8  0.84  10  $row_p
place  xclrn  sky130_fd_pr__nfet_01v8  0.42  11  $row_n
place  xclrp  sky130_fd_pr__pfet_01v8  0.84  11  $row_p
place  xhn1   sky130_fd_pr__nfet_01v8  0.42  12  $row_n
place  xhp1   sky130_fd_pr__pfet_01v8  0.84  12  $row_p
place  xhn2   sky130_fd_pr__nfet_01v8  0.42  13  $row_n
place  xhp2   sky130_fd_pr__pfet_01v8  0.84  13  $row_p
place  xfn1   sky130_fd_pr__nfet_01v8  0.84  14  $row_n
place  xfp1   sky130_fd_pr__pfet_01v8  0.84  14  $row_p
place  xfn2   sky130_fd_pr__nfet_01v8  0.84  15  $row_n
place  xfp2   sky130_fd_pr__pfet_01v8  0.84  15  $row_p
place  xon    sky130_fd_pr__nfet_01v8  0.84  16  $row_n
place  xop    sky130_fd_pr__pfet_01v8  1.68  16  $row_p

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
# Rows: series nodes, shared pads and rail risers
# ------------------------------------------------------------------

# NMOS row
link   xxn1  xxn2
link   xxn2  xxn4
link   xxn4  xxn3
link   xsn1  xsn2
link   xsn2  xsn3
link   xsn3  xsn4
link   xhn1  xhn2
link   xfn1  xfn2
link   xfn2  xon
foreach {dev side} {xcmpn r  xpoln r  xxn2 r  xsn4 r  xclrn r  xhn2 r  xfn2 r} {
    rail $dev $side $vssa_y
}

# PMOS row
link   xxp3  xxp4
link   xxp4  xxp2
link   xxp2  xxp1
link   xsp1  xsp2
link   xsp2  xsp3
link   xsp3  xsp4
link   xhp1  xhp2
link   xfp1  xfp2
link   xfp2  xop
foreach {dev side} {xcmpp r  xpolp r  xxp3 l  xxp1 r  xsp1 l  xsp2 r  xsp4 r
                    xclrp r  xhp1 l  xhp2 r  xfp1 l  xfp2 r} {
    rail $dev $side $vdda_y
}

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------
# Track order CMPB < POL < CMP keeps the two gate stubs apart in
# columns 3 and 5, where the NMOS and PMOS gates differ.

# NMOS gates rise, PMOS gates drop
foreach {dev end track} [list \
        xcmpn t $t3  xpoln t $t2  xxn1  t $t3  xxn2  t $t2  xxn4 t $t4  xxn3 t $t1 \
        xsn1  t $t5  xsn2  t $t1  xsn3  t $t3  xsn4  t $t4  xclrn t $t1 \
        xhn1  t $t2  xhn2  t $t1  xfn1  t $t3  xfn2  t $t4  xon  t $t1 \
        xcmpp b $t3  xpolp b $t2  xxp3  b $t3  xxp4  b $t4  xxp2 b $t2  xxp1 b $t1 \
        xsp1  b $t5  xsp2  b $t1  xsp3  b $t3  xsp4  b $t4  xclrp b $t1 \
        xhp1  b $t2  xhp2  b $t1  xfp1  b $t3  xfp2  b $t4  xop  b $t1] {
    gate $dev $end $track
}

# ------------------------------------------------------------------
# Outputs: pad stubs, straps and tracks
# ------------------------------------------------------------------

# CMPB
gap_stub xcmpn l
gap_stub xcmpp l
strap [gap -1] $row_n $row_p $t1
track $t1 [gap -1] [column 6]

# POLB
gap_stub xpoln l
gap_stub xpolp l
strap [gap 0] $row_n $row_p $t4
track $t4 [gap 0] [column 4]

# TRIP: both NMOS ends rise to the track, which drops to the PMOS bridge
gap_stub xxn1 l
gap_stub xxn3 r
strap [gap 1] $row_n $t5 $t5
strap [gap 5] $row_n $t5 $t5
strap [gap 4] $t5 $row_p $t5
via1  [gap 4] $row_p
track $t5 [gap 1] [column 7]

# SETB
gap_stub xsn1 l
strap [gap 6] $row_n $t2 $t2
strap [gap 7] $t2 $row_p $t2
strap [gap 9] $t2 $row_p $t2
via1  [gap 7] $row_p
via1  [gap 9] $row_p
track $t2 [gap 6] [column 12]

# CLRB
gap_stub xclrn l
gap_stub xclrp l
strap [gap 10] $row_n $row_p $t4
track $t4 [column 10] [column 15]

# HOLD
gap_stub xhn1 l
strap [gap 11] $row_n $t3 $t3
strap [gap 12] $t3 $row_p $t3
via1  [gap 12] $row_p
track $t3 [gap 11] [column 14]

# FLAGB
gap_stub xfn1 l
strap [gap 13] $row_n $t1 $t1
strap [gap 14] $t1 $row_p $t1
via1  [gap 14] $row_p
track $t1 [column 13] [column 16]

# FLAG
gap_stub xon r
gap_stub xop r
strap [gap 16] $row_n $row_p $t2
track $t2 [gap 16] [gap 16]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# CMP, POL, EN, LOCKN and CLR
track $t3 [column 0]  [column 3]
track $t2 [column 1]  [column 5]
track $t1 [column 8]  [column 8]
track $t3 [column 9]  [column 9]
track $t1 [column 11] [column 11]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

label_port VDDA   m1  0.30         $vdda_y
label_port VSSA   m1  0.30         $vssa_y
label_port CMP    m3  [column 0]   $t3
label_port POL    m3  [column 1]   $t2
label_port EN     m3  [column 8]   $t1
label_port CLR    m3  [column 11]  $t1
label_port LOCKN  m3  [column 9]   $t3
label_port FLAG   m3  [gap 16]     $t2

# ------------------------------------------------------------------
# Check and save
# ------------------------------------------------------------------

finish $cell $outdir
