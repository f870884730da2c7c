Nowsem model bench: comparator delay against overdrive at two bias units
* ------------------------------------------------------------------
* comparator.sp  --  decision delays after a deep idle, two currents
* ------------------------------------------------------------------
* Two comparators, each with its own head bias, share the bias core.
* The first head bias takes one core output and the second two outputs
* tied together. INS and INR are driven as in the comparator block
* bench, through the follower and selector resistance (103 and
* 172 kohm). The bench driver writes VINS, which idles 250 mV on one
* side of INR and then steps with a 10 ns edge to each overdrive past
* it, and VINR at the common mode.

.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply, bias core and head biases
* ------------------------------------------------------------------
vvdda  vdda_s 0 {vdd}
rvdda  vdda_s vdda 1
cvdda  vdda   0    100p

xcore  vdda 0 ibias1 ibias2 ibias2 spare nowsem_bias
rsp    spare  vdda  1k
cwib1  ibias1 0     40f
cwib2  ibias2 0     40f

* The rail pair is selected. Its sink and the idle ground pair's
* source are tied to their rails, since no follower hangs on them here.
vsel   sel_s  0 0
rsel   sel_s  sel  1k
xbias1 vdda 0 ibias1 sel nbias_b1 pbias1 nfollow1 0 vdda nowsem_head_bias
xbias2 vdda 0 ibias2 sel nbias_b2 pbias2 nfollow2 0 vdda nowsem_head_bias
vnb1   nbias_b1 nbias1 0
vnb2   nbias_b2 nbias2 0

* ------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------
rins1  ins_s  ins1  103k
rins2  ins_s  ins2  103k
rinr1  inr_s  inr1  172k
rinr2  inr_s  inr2  172k

* ------------------------------------------------------------------
* comparators, wires between blocks and the head logic input
* ------------------------------------------------------------------
xcmp1  vdda 0 ins1 inr1 nbias1 pbias1 cmp1 nowsem_comparator
xcmp2  vdda 0 ins2 inr2 nbias2 pbias2 cmp2 nowsem_comparator
cwins1 ins1   0    6f
cwins2 ins2   0    6f
cwinr1 inr1   0    6f
cwinr2 inr2   0    6f
cwcmp1 cmp1   0    2f
cwcmp2 cmp2   0    2f
xld1   cmp1   vdda 0 stdload
xld2   cmp2   vdda 0 stdload

.tran 1n {t_stop}

.save v(ins1) v(inr1) v(ins2) v(inr2) v(cmp1) v(cmp2) i(vnb1) i(vnb2)

.control
set num_threads=1
run
let diff1 = v(ins1) - v(inr1)
let diff2 = v(ins2) - v(inr2)
wrdata comparator_waves.txt diff1 diff2 v(cmp1) v(cmp2)
wrdata comparator_currents.txt i(vnb1) i(vnb2)
echo "model_deck_done comparator"
.endc
.end
