* ------------------------------------------------------------------
* nowsem_shift_ground.spice  --  LVT PMOS ground follower and replica, 4:1
* ------------------------------------------------------------------
.subckt nowsem_shift_ground VDDA VSSA LGND VREFL PFOLLOW GS GR
* signal follower, four units
xfs0    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 12 um2 for VGS match, no larger for slew
xfs1    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xfs2    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xfs3    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58

* replica follower, one unit
xfr     VSSA     VREFL    GR       GR    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58

* sources, four units and one
xss0    GS       PFOLLOW  VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L for current match, small gate for line settling
xss1    GS       PFOLLOW  VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xss2    GS       PFOLLOW  VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xss3    GS       PFOLLOW  VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsr     GR       PFOLLOW  VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends
