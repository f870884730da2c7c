* ------------------------------------------------------------------
* biasload.spice  --  comparator bias diodes on NBIAS and PBIAS
* ------------------------------------------------------------------
* Sized as the reference diodes of nowsem_comparator. The tail and
* load gates on the same lines draw no DC current and are left out.
.subckt biasload NBIAS PBIAS VDDA VSSA
xn NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends biasload
