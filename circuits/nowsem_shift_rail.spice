* ------------------------------------------------------------------
* nowsem_shift_rail.spice  --  NMOS rail follower and replica, 4:1
* ------------------------------------------------------------------
.subckt nowsem_shift_rail VDDA VSSA RAIL VREFH NFOLLOW RS RR
* signal follower, four units
xfs0    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 4 um2 for VGS match, narrow to keep RS below 1.2 V
xfs1    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xfs2    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xfs3    VDDA     RAIL     RS       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58

* replica follower, one unit
xfr     VDDA     VREFH    RR       VSSA  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58

* sinks, four units and one
xss0    RS       NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58   $ long L for current match, small gate for line settling
xss1    RS       NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xss2    RS       NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xss3    RS       NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xsr     RR       NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends
