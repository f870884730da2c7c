* ------------------------------------------------------------------
* nowsem_head_bias.spice  --  head bias mirrors and follower line switches
* ------------------------------------------------------------------
.subckt nowsem_head_bias VDDA VSSA IBIAS SEL NBIAS PBIAS NFOLLOW PFOLLOW
* select complement
xinvp   SELB     SEL      VDDA     VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinvn   SELB     SEL      VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* reference diode and always-on outputs
xpd     IBIAS    IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ ground source unit, lvt for IBIAS headroom
xpn     NBIAS    IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpr     NREF     IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnd     NREF     NREF     VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58   $ rail sink unit
xnp     PBIAS    NREF     VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=8    ad=0.145  as=0.145  pd=1.58  ps=1.58

* rail line, on at SEL = 0
xrn     NFOLLOW  SELB     NREF     VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ standard Vt, no leakage at VGS = 0
xrp     NFOLLOW  SEL      NREF     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt to conduct at ss cold
xrd     NFOLLOW  SEL      VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ground line, on at SEL = 1
xgn     PFOLLOW  SEL      IBIAS    VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt to conduct at ss cold
xgp     PFOLLOW  SELB     IBIAS    VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ standard Vt, no leakage at VGS = 0
xgu     PFOLLOW  SEL      VDDA     VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* line charge compensation
* SELB steps each line toward its bias through a MIM cap when the line is
* connected. The 0.2 uA diodes alone took over 1 us to recharge the lines.
xcn     NFOLLOW  SELB     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                         $ about 40 fF, sized at tt
xcp     PFOLLOW  SELB     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
