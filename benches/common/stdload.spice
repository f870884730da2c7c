* ------------------------------------------------------------------
* stdload.spice  --  standard-cell input load for output pins
* ------------------------------------------------------------------
* Sized as the kit's sky130_fd_sc_hd__inv_1 input pair.
.subckt stdload A VDDA VSSA
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stdload
