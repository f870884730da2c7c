* ------------------------------------------------------------------
* nowsem_head_bias.spice  --  head bias mirrors and follower pair switches
* ------------------------------------------------------------------
.subckt nowsem_head_bias VDDA VSSA IBIAS SEL NBIAS PBIAS NFOLLOW NSINK PSOURCE
* select complement
xinvp   SELB     SEL      VDDA     VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, drives two switch gates only
xinvn   SELB     SEL      VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, as the pull-up

* reference diode and mirrors
xpd     IBIAS    IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=16   ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ W/L of 0.42/8 against 0.73/8 sources, 13 um2 so the unit current spreads half as much, lvt for IBIAS headroom
xpn     NBIAS    IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=16   ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 1:1, 0.2 uA to the comparator nmos bias
xpr     NFOLLOW  IBIAS    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=16   ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 1:1, 0.2 uA to the rail sink diode, as xpd for match
xnd     NFOLLOW  NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.88 l=16   ad=0.2552 as=0.2552 pd=2.34  ps=2.34   $ 0.88/16 against 0.87/8 sinks sets 0.35 uA a unit, 14 um2
xnp     PBIAS    NFOLLOW  VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.88 l=16   ad=0.2552 as=0.2552 pd=2.34  ps=2.34   $ 1:1, 0.2 uA to the comparator pmos bias

* follower pair switches
* The unselected pair is cut at its sinks' or sources' common node, not
* at the gate lines. Both lines then hold their level through a SEL
* change, and no kick capacitor couples a VDDA step into them.
xrs     NSINK    SELB     VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ wide, drop below 1 mV at 1.75 uA
xgs     PSOURCE  SELB     VDDA     VDDA  sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ wide, drop under 1.5 mV at 1.75 uA
.ends
