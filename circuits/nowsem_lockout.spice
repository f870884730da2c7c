* ------------------------------------------------------------------
* nowsem_lockout.spice  --  NOR4 of the flags, lockout and ANY
* ------------------------------------------------------------------

.subckt nowsem_lockout VDDA VSSA FLAG0 FLAG1 FLAG2 FLAG3 LOCKN ANY

* ------------------------------------------------------------------
* LOCKN = not (FLAG0 or FLAG1 or FLAG2 or FLAG3)
* ------------------------------------------------------------------
xp0   P0    FLAG0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ 4x width, four in series
xp1   P1    FLAG1 P0   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2   P2    FLAG2 P1   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp3   LOCKN FLAG3 P2   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn0   LOCKN FLAG0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1   LOCKN FLAG1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2   LOCKN FLAG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3   LOCKN FLAG3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------
* ANY, buffered for the pin
* ------------------------------------------------------------------
xan   ANY   LOCKN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xap   ANY   LOCKN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nowsem_lockout
