* ------------------------------------------------------------------
* cmpload.spice  --  comparator input gates on one selector output
* ------------------------------------------------------------------
* Sized as one input of nowsem_comparator. Sources and drains sit on
* the rails, so each gate sees its full oxide capacitance over most of
* the window, more than the pair in the comparator, whose common
* source follows the input.
.subckt cmpload IN VDDA VSSA
xn VSSA IN VSSA VSSA sky130_fd_pr__nfet_01v8     w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp VDDA IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends cmpload
