* ------------------------------------------------------------------
* top_fixture.spice  --  nowsem_top with real source impedances
* ------------------------------------------------------------------
* The including deck defines the .params used here and drives the
* nodes RAIL_S0..3, LGND_S0..3 and CLR_S. v_start is the supply at
* t = 0 (equal to vdd, or 0 for a power-up run that ramps in t_ramp).
.include circuits/nowsem_head.spice
.include circuits/nowsem_top.spice
.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply
* ------------------------------------------------------------------
vvdda vdda_s 0 pwl(0 {v_start} {t_ramp} {vdd})
rvdda vdda_s vdda 1
cvdda vdda   0    100p

* ------------------------------------------------------------------
* sense pins, 100 ohm
* ------------------------------------------------------------------
rrail0 rail_s0 rail0 100
rrail1 rail_s1 rail1 100
rrail2 rail_s2 rail2 100
rrail3 rail_s3 rail3 100
rlgnd0 lgnd_s0 lgnd0 100
rlgnd1 lgnd_s1 lgnd1 100
rlgnd2 lgnd_s2 lgnd2 100
rlgnd3 lgnd_s3 lgnd3 100

* ------------------------------------------------------------------
* references, 10 kohm and 2 pF
* ------------------------------------------------------------------
vvrh0 vrh_s0 0 {vrh0}
vvrh1 vrh_s1 0 {vrh1}
vvrh2 vrh_s2 0 {vrh2}
vvrh3 vrh_s3 0 {vrh3}
vvrl0 vrl_s0 0 {vrl0}
vvrl1 vrl_s1 0 {vrl1}
vvrl2 vrl_s2 0 {vrl2}
vvrl3 vrl_s3 0 {vrl3}
rvrh0 vrh_s0 vrefh0 10k
rvrh1 vrh_s1 vrefh1 10k
rvrh2 vrh_s2 vrefh2 10k
rvrh3 vrh_s3 vrefh3 10k
rvrl0 vrl_s0 vrefl0 10k
rvrl1 vrl_s1 vrefl1 10k
rvrl2 vrl_s2 vrefl2 10k
rvrl3 vrl_s3 vrefl3 10k
cvrh0 vrefh0 0 2p
cvrh1 vrefh1 0 2p
cvrh2 vrefh2 0 2p
cvrh3 vrefh3 0 2p
cvrl0 vrefl0 0 2p
cvrl1 vrefl1 0 2p
cvrl2 vrefl2 0 2p
cvrl3 vrefl3 0 2p

* ------------------------------------------------------------------
* configuration pins, static in a run, 1 kohm
* ------------------------------------------------------------------
ven0  en_s0  0 pwl(0 {en0*v_start}  {t_ramp} {en0*vdd})
ven1  en_s1  0 pwl(0 {en1*v_start}  {t_ramp} {en1*vdd})
ven2  en_s2  0 pwl(0 {en2*v_start}  {t_ramp} {en2*vdd})
ven3  en_s3  0 pwl(0 {en3*v_start}  {t_ramp} {en3*vdd})
vsel0 sel_s0 0 pwl(0 {sel0*v_start} {t_ramp} {sel0*vdd})
vsel1 sel_s1 0 pwl(0 {sel1*v_start} {t_ramp} {sel1*vdd})
vsel2 sel_s2 0 pwl(0 {sel2*v_start} {t_ramp} {sel2*vdd})
vsel3 sel_s3 0 pwl(0 {sel3*v_start} {t_ramp} {sel3*vdd})
vpol0 pol_s0 0 pwl(0 {pol0*v_start} {t_ramp} {pol0*vdd})
vpol1 pol_s1 0 pwl(0 {pol1*v_start} {t_ramp} {pol1*vdd})
vpol2 pol_s2 0 pwl(0 {pol2*v_start} {t_ramp} {pol2*vdd})
vpol3 pol_s3 0 pwl(0 {pol3*v_start} {t_ramp} {pol3*vdd})
ren0  en_s0  en0  1k
ren1  en_s1  en1  1k
ren2  en_s2  en2  1k
ren3  en_s3  en3  1k
rsel0 sel_s0 sel0 1k
rsel1 sel_s1 sel1 1k
rsel2 sel_s2 sel2 1k
rsel3 sel_s3 sel3 1k
rpol0 pol_s0 pol0 1k
rpol1 pol_s1 pol1 1k
rpol2 pol_s2 pol2 1k
rpol3 pol_s3 pol3 1k
rclr  clr_s  clr  1k

* ------------------------------------------------------------------
* device under test and its loads
* ------------------------------------------------------------------
xdut vdda 0 rail0 rail1 rail2 rail3 lgnd0 lgnd1 lgnd2 lgnd3
+ vrefh0 vrefh1 vrefh2 vrefh3 vrefl0 vrefl1 vrefl2 vrefl3
+ en0 en1 en2 en3 sel0 sel1 sel2 sel3 pol0 pol1 pol2 pol3 clr
+ flag0 flag1 flag2 flag3 any nowsem_top
xload0 flag0 vdda 0 stdload
xload1 flag1 vdda 0 stdload
xload2 flag2 vdda 0 stdload
xload3 flag3 vdda 0 stdload
xloada any   vdda 0 stdload
