* ------------------------------------------------------------------
* nowsem_bias.spice  --  beta-multiplier current reference, four sinks
* ------------------------------------------------------------------
.subckt nowsem_bias VDDA VSSA IBIAS0 IBIAS1 IBIAS2 IBIAS3

* ------------------------------------------------------------------
* core
* ------------------------------------------------------------------
* pmos mirror
xm3   VP     VP   VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low Vt for headroom at 1.62 V, 16 um2 for match
xm4   VNC    VP   VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5   VO     VP   VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes
* xm2 runs in weak inversion, where its drain current rises about 10 % per volt
* of Vds. The cascode holds its drain near VN, so VDDA no longer moves the core.
xmc1  VNC    VNC  VN     VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low Vt leaves xm4 0.4 V at ss 1.62 V
xmc2  VP     VNC  VD     VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as xmc1 so xm2 Vds tracks xm1

* nmos pair, ratio 8
xm1   VN     VN   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ weak inversion, 16 um2 per unit
xm2a  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h  VD     VN   VR     VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration resistor
xr0   VR     R1     VSSA   sky130_fd_pr__res_high_po_0p35 l=89   $ 4 x 89 um sets 0.2 uA at tt
xr1   R1     R2     VSSA   sky130_fd_pr__res_high_po_0p35 l=89
xr2   R2     R3     VSSA   sky130_fd_pr__res_high_po_0p35 l=89
xr3   R3     VSSA   VSSA   sky130_fd_pr__res_high_po_0p35 l=89

* ------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------
xmo   VO     VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong inversion, long L for match and rout
xo0   IBIAS0 VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1   IBIAS1 VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2   IBIAS2 VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3   IBIAS3 VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------
* kick and detector
xms   VP     X    VN     VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off with Vgs = -VN once the core runs
xmd   X      VO   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sinks microamps, overrides the pull-up

* weak pull-up
* Gates go to VSSA, not to a core node, because the stack's gate capacitance
* would couple the VDDA ramp into that node and hold the kick off. Each device
* is l=16 because the ss model rejects a w=0.42 l=20 pfet.
xmw0  W1     VSSA VDDA   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 16 in series, tens of nA
xmw1  W2     VSSA W1     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw2  W3     VSSA W2     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw3  W4     VSSA W3     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw4  W5     VSSA W4     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw5  W6     VSSA W5     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw6  W7     VSSA W6     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw7  W8     VSSA W7     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw8  W9     VSSA W8     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw9  W10    VSSA W9     VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw10 W11    VSSA W10    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw11 W12    VSSA W11    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw12 W13    VSSA W12    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw13 W14    VSSA W13    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw14 W15    VSSA W14    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw15 X      VSSA W15    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp coupling
* The stack alone needs several microseconds to lift X, so the capacitor
* lifts X with the VDDA ramp and the kick starts during the ramp.
xcs   X      VDDA   sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ 128 fF, well above the rest of X
.ends nowsem_bias
