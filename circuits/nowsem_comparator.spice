* ------------------------------------------------------------------
* nowsem_comparator.spice  --  complementary-input folded-cascode comparator
* ------------------------------------------------------------------
.subckt nowsem_comparator VDDA VSSA INS INR NBIAS PBIAS CMP

* ==================================================================
* Bias
* ==================================================================
* reference diodes
xmnb  NBIAS NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ weak inversion, tail headroom
xmpb  PBIAS PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ weak inversion, tail headroom

* nmos tail, 0.3 uA
xmnt0 sn    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ half units, 0.1 V saturation at ss cold
xmnt1 sn    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xmnt2 sn    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* pmos tail, 0.8 uA
xmpt0 sp    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ four units, gm against the sink mismatch
xmpt1 sp    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xmpt2 sp    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xmpt3 sp    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58

* fold current reference, 0.1 uA into four units in series
xmas  vpa   NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ half a reference unit
xmar0 vr0   vpa   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58    $ same unit as the fold sources
xmar1 vr1   vpa   vr0   VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmar2 vr2   vpa   vr1   VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
xmar3 vpa   vpa   vr2   VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58

* nmos cascode gate, 0.1 uA
xmcs  vcn   PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ half a reference unit
xmcr0 vcn   vcn   vcm   VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ two in series, strong inversion, 0.2 V on the sinks
xmcr1 vcm   vcn   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ==================================================================
* Input stage
* ==================================================================
* nmos pair, two fingers a side in common centroid
xmn1a a1    INS   sn    VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ 8 um2 a side regular vt, small gate load
xmn1b a1    INS   sn    VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn2a a2    INR   sn    VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn2b a2    INR   sn    VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* pmos pair, well on its common source, two fingers a side
xmp3a b1    INS   sp    sp    sky130_fd_pr__pfet_01v8_lvt w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58    $ 24 um2 a side for offset, well bootstraps the gate load
xmp3b b1    INS   sp    sp    sky130_fd_pr__pfet_01v8_lvt w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xmp4a b2    INR   sp    sp    sky130_fd_pr__pfet_01v8_lvt w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58
xmp4b b2    INR   sp    sp    sky130_fd_pr__pfet_01v8_lvt w=3    l=4    ad=0.87   as=0.87   pd=6.58  ps=6.58

* ==================================================================
* Folded cascode summing
* ==================================================================
* The fold sources carry about 1.5 times the nmos tail, so the cascode
* on the idle side never cuts off and the sink mirror stays alive after
* deep saturation.
xma1a a1    vpa   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58    $ strong inversion, low gm for matching, two fingers a side
xma1b a1    vpa   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xma2a a2    vpa   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xma2b a2    vpa   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58

* cascodes
xmc1  c1    vpa   a1    VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ weak inversion, shares the source gate
xmc2  c2    vpa   a2    VDDA  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmc3  c1    vcn   b1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ small source load on the pmos drains
xmc4  c2    vcn   b2    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* The sink mirror holds the pmos drains near 0.2 V, so the pmos pair
* stays saturated down to 0.15 V at ff 85 C 1.62 V.
xmb1a b1    c1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ 5 um2 a side, offset against the settling of c1
xmb1b b1    c1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmb2a b2    c1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmb2b b2    c1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ==================================================================
* Output stage
* ==================================================================
* The two inverters after c2 are starved from the bias lines and y and
* z form a latch. An input held at its trip point therefore leaves y,
* z and CMP at the rails, and no gate draws more than the starved
* current while c2 passes the threshold.

* starved inverter, about 2.6 uA up and 0.5 uA down
* The pull-up sets how fast y rises against the keeper, and that edge
* is the one that names the first head. At one reference unit the net
* 0.1 uA into y carried most of the head-to-head delay spread.
xmsp  u1    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58    $ short, 12 units at tt, so the keeper barely slows y
xmip  y     c2    u1    VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ regular vt, off with c2 high
xmin  y     c2    d1    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmsn  d1    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58   $ 2.5 units, beats the keeper

* keeper, 0.1 uA each way
xmkp  k1    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ half a unit, below the net pull-down
xmkq  y     z     k1    VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ switch only, xmkp sets the current
xmkm  y     z     k2    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmkn  k2    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58    $ below the pull-up of the starved inverter

* starved inverter, 0.2 uA up and 0.4 uA down
xmtp  u2    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one reference unit
xmjp  z     y     u2    VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum, small load on y
xmjn  z     y     d2    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmtn  d2    NBIAS VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ twice the pull-up, threshold set by xmjn

* output buffer
xmwp  w     z     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ minimum inverter, small load on z
xmwn  w     z     VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmop  CMP   w     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ drives the head logic in about 1 ns
xmon  CMP   w     VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends
