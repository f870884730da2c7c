* ------------------------------------------------------------------
* nowsem_comparator.spice  --  complementary-input two-stage comparator
* ------------------------------------------------------------------
.subckt nowsem_comparator VDDA VSSA INS INR NBIAS PBIAS CMP

* ==================================================================
* Bias
* ==================================================================
* reference diodes
xmnb  NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ weak inversion, tail headroom
xmpb  PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58

* nmos tail, 0.4 uA
xmnt1 sn    NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ 0.1 V saturation at ss cold
xmnt2 sn    NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58

* pmos tail, 0.4 uA
xmpt1 sp    PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ 0.1 V saturation at ss cold
xmpt2 sp    PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=2 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ==================================================================
* Input stage
* ==================================================================
* nmos pair
xmn1  p1    INS   sn   VSSA sky130_fd_pr__nfet_01v8     w=8    l=4 ad=2.32   as=2.32   pd=16.58 ps=16.58   $ regular vt, 32 um2 for offset, load headroom
xmn2  p2    INR   sn   VSSA sky130_fd_pr__nfet_01v8     w=8    l=4 ad=2.32   as=2.32   pd=16.58 ps=16.58

* The pmos pair well goes to VDDA, not to the common source. The body
* effect raises its source at low common mode so that the long nmos
* diodes below it keep the pair saturated down to 0.15 V.
xmp3  n3    INS   sp   VDDA sky130_fd_pr__pfet_01v8_lvt w=24   l=3 ad=6.96   as=6.96   pd=48.58 ps=48.58   $ 72 um2 for offset, wide for gm
xmp4  n4    INR   sp   VDDA sky130_fd_pr__pfet_01v8_lvt w=24   l=3 ad=6.96   as=6.96   pd=48.58 ps=48.58

* pmos diode loads and summing mirror
xmd1  p1    p1    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.7  l=6 ad=0.203  as=0.203  pd=1.98  ps=1.98    $ long l, low gm/I for matching
xms1  n4    p1    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.7  l=6 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmd2  p2    p2    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.7  l=6 ad=0.203  as=0.203  pd=1.98  ps=1.98

* nmos diode loads and summing mirror
xmd3  n3    n3    VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=6 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ regular vt, long l for matching
xms3  p2    n3    VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=6 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmd4  n4    n4    VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=6 ad=0.29   as=0.29   pd=2.58  ps=2.58

* Keep every diode load at about 0.04 uA so that the idle side does not
* collapse to a rail. Recovery from deep saturation is then set by the
* diode time constants rather than by slewing a rail-to-rail swing.
xbn1  p1    NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=2    l=5 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ one fifth of the reference, area for matching
xbn2  p2    NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=2    l=5 ad=0.58   as=0.58   pd=4.58  ps=4.58
xbp3  n3    PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=5 ad=0.58   as=0.58   pd=4.58  ps=4.58
xbp4  n4    PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=5 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ==================================================================
* Output stage
* ==================================================================
* push-pull current comparison
xmo2  x     p2    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.7  l=6 ad=0.203  as=0.203  pd=1.98  ps=1.98    $ matched to its diode
xmo4  x     n4    VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=6 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output inverter
xmio  CMP   x     VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long l limits crossing current
xmin  CMP   x     VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
