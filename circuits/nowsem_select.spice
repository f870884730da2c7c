* ------------------------------------------------------------------
* nowsem_select.spice  --  transmission-gate selector for the shifted pair
* ------------------------------------------------------------------
.subckt nowsem_select VDDA VSSA SEL RS RR GS GR INS INR
* select complement
xinvp   SELB     SEL      VDDA     VDDA  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, static after the clear
xinvn   SELB     SEL      VSSA     VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, as the pull-up

* INS, rail at SEL = 0, ground at SEL = 1
xrsn    INS      SELB     RS       VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, 82 kohm worst at ss cold
xrsp    INS      SEL      RS       VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, carries the window's upper end
xgsn    INS      SEL      GS       VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgsp    INS      SELB     GS       VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* INR, rail at SEL = 0, ground at SEL = 1
xrrn    INR      SELB     RR       VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ same gates as INS to balance the loads
xrrp    INR      SEL      RR       VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgrn    INR      SEL      GR       VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgrp    INR      SELB     GR       VDDA  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends
