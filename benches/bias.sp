Nowsem bias bench: bias start-up into four heads at three ramp rates
* ------------------------------------------------------------------
* bias.sp  --  bias core start-up with head loads
* ------------------------------------------------------------------
* Each bias line reaches its head through a 0 V source that serves
* only as an ammeter. Two heads sit on their rails and two on their
* grounds, so both follower mirrors load the core.

.param t_ramp = 10u

vvdda vdda_s 0 pwl(0 0 {t_ramp} {vdd})
rvdda vdda_s vdda 1
cvdda vdda   0    100p

.include circuits/nowsem_head.spice

* ------------------------------------------------------------------
* bias core and its loads
* ------------------------------------------------------------------
xbias vdda 0 ib0 ib1 ib2 ib3 nowsem_bias
vam0 ib0 line0 0
vam1 ib1 line1 0
vam2 ib2 line2 0
vam3 ib3 line3 0
cwl0 line0 0 40f
cwl1 line1 0 40f
cwl2 line2 0 40f
cwl3 line3 0 40f

* heads idle, cleared, configuration pins following the supply
vsel  sel_s  0 pwl(0 0 {t_ramp} {vdd})
vclr  clr_s  0 pwl(0 0 {t_ramp} {vdd})
vrail rail_s 0 1.8
vlgnd lgnd_s 0 0
vvrh  vrh_s  0 1.65
vvrl  vrl_s  0 0.10
rsel  sel_s  sel   1k
rclr  clr_s  clr   1k
rrail rail_s rail  100
rlgnd lgnd_s lgnd  100
rvrh  vrh_s  vrefh 10k
rvrl  vrl_s  vrefl 10k
cvrh  vrefh  0     2p
cvrl  vrefl  0     2p
xhead0 vdda 0 rail lgnd vrefh vrefl line0 clr 0   clr clr clr flag0 nowsem_head
xhead1 vdda 0 rail lgnd vrefh vrefl line1 clr 0   clr clr clr flag1 nowsem_head
xhead2 vdda 0 rail lgnd vrefh vrefl line2 clr sel clr clr clr flag2 nowsem_head
xhead3 vdda 0 rail lgnd vrefh vrefl line3 clr sel clr clr clr flag3 nowsem_head

.save i(vam0) i(vam1) i(vam2) i(vam3) v(vdda)

.control
set num_threads=1
foreach ramp 1u 10u 100u
  alterparam t_ramp = $ramp
  reset
  let stop = $ramp + 20u
  let step = stop / 4000
  tran $&step $&stop
  wrdata bias_{$ramp}.txt i(vam0) i(vam1) i(vam2) i(vam3)
  echo "bias_case $ramp"
end
.endc
.end
