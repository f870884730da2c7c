Nowsem model bench: follower steps at one and two bias units
* ------------------------------------------------------------------
* follower.sp  --  shifted pair after input steps, two bias currents
* ------------------------------------------------------------------
* Two copies of the head's front end share the bias core. The first
* takes one core output and the second two outputs tied together, so
* the followers run at one and at two units of the core current. The
* bench driver sets sel and writes VRAIL, VLGND, VVRH and VVRL. The
* selected pin steps from its nominal level past its reference and
* back, and the reference moves between steps while the pin idles, so
* every step crosses the comparator's balance point as an excursion in
* the head does.

.include benches/model/front_end.spice
.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply and bias core
* ------------------------------------------------------------------
vvdda  vdda_s 0 {vdd}
rvdda  vdda_s vdda 1
cvdda  vdda   0    100p

xcore  vdda 0 ibias1 ibias2 ibias2 spare nowsem_bias
rsp    spare  vdda  1k
cwib1  ibias1 0     40f
cwib2  ibias2 0     40f

vsel   sel_s  0 {sel*vdd}
rsel1  sel_s  sel1  1k
rsel2  sel_s  sel2  1k

* ------------------------------------------------------------------
* source impedances
* ------------------------------------------------------------------
rrail1 rail_s rail1  100
rrail2 rail_s rail2  100
rlgnd1 lgnd_s lgnd1  100
rlgnd2 lgnd_s lgnd2  100
rvrh1  vrh_s  vrefh1 10k
rvrh2  vrh_s  vrefh2 10k
rvrl1  vrl_s  vrefl1 10k
rvrl2  vrl_s  vrefl2 10k
cvrh1  vrefh1 0      2p
cvrh2  vrefh2 0      2p
cvrl1  vrefl1 0      2p
cvrl2  vrefl2 0      2p

* ------------------------------------------------------------------
* front ends, ammeters and CMP loads
* ------------------------------------------------------------------
xfe1   vdda 0 rail1 lgnd1 vrefh1 vrefl1 ibias1 sel1 cmp1
+      nsink1 nsink_b1 psource1 psource_b1 nbias1 nbias_b1 model_front_end
xfe2   vdda 0 rail2 lgnd2 vrefh2 vrefl2 ibias2 sel2 cmp2
+      nsink2 nsink_b2 psource2 psource_b2 nbias2 nbias_b2 model_front_end
vns1   nsink1     nsink_b1 0
vns2   nsink2     nsink_b2 0
vps1   psource_b1 psource1 0
vps2   psource_b2 psource2 0
vnb1   nbias_b1   nbias1   0
vnb2   nbias_b2   nbias2   0
xld1   cmp1 vdda 0 stdload
xld2   cmp2 vdda 0 stdload

.tran 1n {t_stop}

.save v(rail_s) v(lgnd_s) v(xfe1.ins) v(xfe1.inr) v(xfe2.ins) v(xfe2.inr)
.save i(vns1) i(vns2) i(vps1) i(vps2) i(vnb1) i(vnb2)

.control
set num_threads=1
run
let shifted1 = v(xfe1.ins) - v(xfe1.inr)
let shifted2 = v(xfe2.ins) - v(xfe2.inr)
let sink1 = i(vns1) + i(vps1)
let sink2 = i(vns2) + i(vps2)
wrdata follower_waves.txt v(rail_s) v(lgnd_s) shifted1 shifted2
wrdata follower_currents.txt sink1 sink2 i(vnb1) i(vnb2)
echo "model_deck_done follower"
.endc
.end
