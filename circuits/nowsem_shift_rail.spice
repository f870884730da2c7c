* ------------------------------------------------------------------
* nowsem_shift_rail.spice  --  NMOS rail follower and replica, 4:1
* ------------------------------------------------------------------
.subckt nowsem_shift_rail VDDA VSSA RAIL VREFH NFOLLOW NSINK RS RR
* signal follower, four units
xfs0    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 4 um2 for VGS match, narrow to keep RS below 1.2 V
xfs1    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xfs2    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xfs3    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58

* replica follower, one unit
xfr     VDDA     VREFH    RR       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ one signal unit, so VGS cancels at equal density

* sinks, four units and one
* The sinks share NSINK, which the head bias switches to VSSA, so the
* switch drop leaves signal and replica at the same current density.
xss0    RS       NFOLLOW  NSINK    VSSA  sky130_fd_pr__nfet_01v8      w=0.87 l=8    ad=0.2523 as=0.2523 pd=2.32  ps=2.32   $ 0.35 uA a unit for slew, long L for current match
xss1    RS       NFOLLOW  NSINK    VSSA  sky130_fd_pr__nfet_01v8      w=0.87 l=8    ad=0.2523 as=0.2523 pd=2.32  ps=2.32
xss2    RS       NFOLLOW  NSINK    VSSA  sky130_fd_pr__nfet_01v8      w=0.87 l=8    ad=0.2523 as=0.2523 pd=2.32  ps=2.32
xss3    RS       NFOLLOW  NSINK    VSSA  sky130_fd_pr__nfet_01v8      w=0.87 l=8    ad=0.2523 as=0.2523 pd=2.32  ps=2.32
xsr     RR       NFOLLOW  NSINK    VSSA  sky130_fd_pr__nfet_01v8      w=0.87 l=8    ad=0.2523 as=0.2523 pd=2.32  ps=2.32   $ one signal unit for equal density
.ends
