# ------------------------------------------------------------------
# nowsem_head_logic.tcl  --  polarity XOR, set gate and latch layout
# ------------------------------------------------------------------
# make layout runs this from the project root, which its paths assume.

set cell    nowsem_head_logic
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

# m3 track of one net, at least long enough for the minimum area
proc track {y x1 x2} {
    if {$x2 - $x1 < 0.4} {set x1 [expr {$x1-0.2}]; set x2 [expr {$x2+0.2}]}
    rect m3 [expr {$x1-0.17}] [expr {$y-0.17}] [expr {$x2+0.17}] [expr {$y+0.17}]
}

proc column {k} {
    global x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

# centre of the gap on the right of column k
proc gap {k} {
    global pitch
    return [expr {[column $k] + $pitch / 2.0}]
}

# kit device centred in column k of a row; pads are kept for the wiring
proc device {name model w k y} {
    global pad
    set x [column $k]
    box values $x $y $x $y
    magic::gencell sky130::$model $name w $w l 0.15 nf 1 m 1 guard 0 topc 1 botc 1
    select cell $name
    set bb [box values]
    move e [expr {$x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    move n [expr {$y - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    select clear
    if {[string match *pfet* $model]} {set gy 0.32} else {set gy 0.275}
    set gy [expr {$w / 2.0 + $gy}]
    set pad($name,l) [list [expr {$x - 0.22}] $y]
    set pad($name,r) [list [expr {$x + 0.22}] $y]
    set pad($name,t) [list $x [expr {$y + $gy}]]
    set pad($name,b) [list $x [expr {$y - $gy}]]

    # gate pads grow outwards to the minimum metal1 area
    rect m1 [expr {$x-0.145}] [expr {$y+$gy-0.115}] [expr {$x+0.145}] [expr {$y+$gy+0.175}]
    rect m1 [expr {$x-0.145}] [expr {$y-$gy-0.175}] [expr {$x+0.145}] [expr {$y-$gy+0.115}]
}

# m2 riser from a drain or source pad to a rail, on the pad's outer edge
proc rail {name side y} {
    global pad
    lassign $pad($name,$side) x py
    if {$side eq "l"} {set x1 [expr {$x-0.13}]; set x2 [expr {$x+0.01}]} \
    else              {set x1 [expr {$x-0.01}]; set x2 [expr {$x+0.13}]}
    rect m2 $x1 [expr {min($py,$y)}] $x2 [expr {max($py,$y)}]
    via1 $x $py
    via1 $x $y
}

# m1 stub from a gate pad to a track, with a via stack onto the track
proc gate {name side y} {
    global pad
    lassign $pad($name,$side) x py
    rect m1 [expr {$x-0.13}] [expr {min($py,$y)}] [expr {$x+0.13}] [expr {max($py,$y)}]
    via1 $x $y
    via2 $x $y
}

# m1 from the right pad of one device to the left pad of its neighbour
proc bridge {left right} {
    global pad
    lassign $pad($left,r) x1 y
    lassign $pad($right,l) x2
    rect m1 [expr {$x1-0.115}] [expr {$y-0.16}] [expr {$x2+0.115}] [expr {$y+0.16}]
}

# m1 from a drain or source pad into the neighbouring gap, with via1
proc stub {name side} {
    global pad pitch
    lassign $pad($name,$side) x y
    if {$side eq "l"} {set g [expr {$x + 0.22 - $pitch/2.0}]} \
    else              {set g [expr {$x - 0.22 + $pitch/2.0}]}
    rect m1 [expr {min($x,$g)-0.115}] [expr {$y-0.16}] [expr {max($x,$g)+0.115}] [expr {$y+0.16}]
    via1 $g $y
}

# m2 strap in a gap, with via2 on each track it names
proc strap {x y1 y2 args} {
    rect m2 [expr {$x-0.07}] $y1 [expr {$x+0.07}] $y2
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
#      name   model                    w     column  row
device xcmpn  sky130_fd_pr__nfet_01v8  0.42   0  $row_n
device xcmpp  sky130_fd_pr__pfet_01v8  0.84   0  $row_p
device xpoln  sky130_fd_pr__nfet_01v8  0.42   1  $row_n
device xpolp  sky130_fd_pr__pfet_01v8  0.84   1  $row_p
device xxn1   sky130_fd_pr__nfet_01v8  0.42   2  $row_n
device xxn2   sky130_fd_pr__nfet_01v8  0.42   3  $row_n
device xxp3   sky130_fd_pr__pfet_01v8  0.84   3  $row_p
device xxn4   sky130_fd_pr__nfet_01v8  0.42   4  $row_n
device xxp4   sky130_fd_pr__pfet_01v8  0.84   4  $row_p
device xxn3   sky130_fd_pr__nfet_01v8  0.42   5  $row_n
device xxp2   sky130_fd_pr__pfet_01v8  0.84   5  $row_p
device xxp1   sky130_fd_pr__pfet_01v8  0.84   6  $row_p
device xsn1   sky130_fd_pr__nfet_01v8  0.84   7  $row_n
device xsp1   sky130_fd_pr__pfet_01v8  0.84   7  $row_p
device xsn2   sky130_fd_pr__nfet_01v8  0.84   8  $row_n
device xsp2   sky130_fd_pr__pfet_01v8  0.84   8  $row_p
device xsn3   sky130_fd_pr__nfet_01v8  0.84   9  $row_n
device xsp3   sky130_fd_pr__pfet_01v8  0.84   9  $row_p
device xsn4   sky130_fd_pr__nfet_01v8  0.84  10  $row_n
device xsp4   sky130_fd_pr__pfet_01v8  0.84  10  $row_p
device xclrn  sky130_fd_pr__nfet_01v8  0.42  11  $row_n
device xclrp  sky130_fd_pr__pfet_01v8  0.84  11  $row_p
device xhn1   sky130_fd_pr__nfet_01v8  0.42  12  $row_n
device xhp1   sky130_fd_pr__pfet_01v8  0.84  12  $row_p
device xhn2   sky130_fd_pr__nfet_01v8  0.42  13  $row_n
device xhp2   sky130_fd_pr__pfet_01v8  0.84  13  $row_p
device xfn1   sky130_fd_pr__nfet_01v8  0.84  14  $row_n
device xfp1   sky130_fd_pr__pfet_01v8  0.84  14  $row_p
device xfn2   sky130_fd_pr__nfet_01v8  0.84  15  $row_n
device xfp2   sky130_fd_pr__pfet_01v8  0.84  15  $row_p
device xon    sky130_fd_pr__nfet_01v8  0.84  16  $row_n
device xop    sky130_fd_pr__pfet_01v8  1.68  16  $row_p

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
bridge xxn1  xxn2
bridge xxn2  xxn4
bridge xxn4  xxn3
bridge xsn1  xsn2
bridge xsn2  xsn3
bridge xsn3  xsn4
bridge xhn1  xhn2
bridge xfn1  xfn2
bridge xfn2  xon
foreach {dev side} {xcmpn r  xpoln r  xxn2 r  xsn4 r  xclrn r  xhn2 r  xfn2 r} {
    rail $dev $side $vssa_y
}

# PMOS row
bridge xxp3  xxp4
bridge xxp4  xxp2
bridge xxp2  xxp1
bridge xsp1  xsp2
bridge xsp2  xsp3
bridge xsp3  xsp4
bridge xhp1  xhp2
bridge xfp1  xfp2
bridge xfp2  xop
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
stub  xcmpn l
stub  xcmpp l
strap [gap -1] $row_n $row_p $t1
track $t1 [gap -1] [column 6]

# POLB
stub  xpoln l
stub  xpolp l
strap [gap 0] $row_n $row_p $t4
track $t4 [gap 0] [column 4]

# TRIP: both NMOS ends rise to the track, which drops to the PMOS bridge
stub  xxn1 l
stub  xxn3 r
strap [gap 1] $row_n $t5 $t5
strap [gap 5] $row_n $t5 $t5
strap [gap 4] $t5 $row_p $t5
via1  [gap 4] $row_p
track $t5 [gap 1] [column 7]

# SETB
stub  xsn1 l
strap [gap 6] $row_n $t2 $t2
strap [gap 7] $t2 $row_p $t2
strap [gap 9] $t2 $row_p $t2
via1  [gap 7] $row_p
via1  [gap 9] $row_p
track $t2 [gap 6] [column 12]

# CLRB
stub  xclrn l
stub  xclrp l
strap [gap 10] $row_n $row_p $t4
track $t4 [column 10] [column 15]

# HOLD
stub  xhn1 l
strap [gap 11] $row_n $t3 $t3
strap [gap 12] $t3 $row_p $t3
via1  [gap 12] $row_p
track $t3 [gap 11] [column 14]

# FLAGB
stub  xfn1 l
strap [gap 13] $row_n $t1 $t1
strap [gap 14] $t1 $row_p $t1
via1  [gap 14] $row_p
track $t1 [column 13] [column 16]

# FLAG
stub  xon r
stub  xop r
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
