* ------------------------------------------------------------------
* nowsem_shift_ground.spice  --  LVT PMOS ground follower and replica, 4:1
* ------------------------------------------------------------------
.subckt nowsem_shift_ground VDDA VSSA LGND VREFL PFOLLOW PSOURCE GS GR
* signal follower, four units
xfs0    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 12 um2 for VGS match, no larger for slew
xfs1    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xfs2    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xfs3    VSSA     LGND     GS       GS    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58

* replica follower, one unit
xfr     VSSA     VREFL    GR       GR    sky130_fd_pr__pfet_01v8_lvt  w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58   $ one signal unit, so VSG cancels at equal density

* sources, four units and one
* The sources share PSOURCE, which the head bias switches to VDDA, so the
* switch drop leaves signal and replica at the same current density.
xss0    GS       PFOLLOW  PSOURCE  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.73 l=8    ad=0.2117 as=0.2117 pd=2.04  ps=2.04   $ 0.35 uA a unit for slew, long L for current match
xss1    GS       PFOLLOW  PSOURCE  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.73 l=8    ad=0.2117 as=0.2117 pd=2.04  ps=2.04
xss2    GS       PFOLLOW  PSOURCE  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.73 l=8    ad=0.2117 as=0.2117 pd=2.04  ps=2.04
xss3    GS       PFOLLOW  PSOURCE  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.73 l=8    ad=0.2117 as=0.2117 pd=2.04  ps=2.04
xsr     GR       PFOLLOW  PSOURCE  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.73 l=8    ad=0.2117 as=0.2117 pd=2.04  ps=2.04   $ one signal unit for equal density
.ends
