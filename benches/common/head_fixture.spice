* ------------------------------------------------------------------
* head_fixture.spice  --  one head with the shared bias
* ------------------------------------------------------------------
* The including deck drives the nodes RAIL_S, LGND_S, VRH_S, VRL_S and
* SEL_S. The three spare bias outputs sink into VDDA as they would into
* their own heads. VIBIAS is a 0 V ammeter on the head's bias line.
.include circuits/nowsem_head.spice
.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
cvdda vdda   0    100p
xbias vdda 0 ibias_core spare1 spare2 spare3 nowsem_bias
vibias ibias ibias_core 0
rsp1  spare1 vdda 1k
rsp2  spare2 vdda 1k
rsp3  spare3 vdda 1k
cwib  ibias  0    40f

* ------------------------------------------------------------------
* source impedances
* ------------------------------------------------------------------
rrail rail_s rail  100
rlgnd lgnd_s lgnd  100
rvrh  vrh_s  vrefh 10k
rvrl  vrl_s  vrefl 10k
cvrh  vrefh  0     2p
cvrl  vrefl  0     2p
rsel  sel_s  sel   1k

* ------------------------------------------------------------------
* head, armed for rising trips, lockout released
* ------------------------------------------------------------------
ven   en_s   0 {vdd}
vpol  pol_s  0 0
vclr  clr_s  0 0
vlock lock_s 0 {vdd}
ren   en_s   en    1k
rpol  pol_s  pol   1k
rclr  clr_s  clr   1k
rlock lock_s lockn 1k
xhead vdda 0 rail lgnd vrefh vrefl ibias en sel pol clr lockn flag nowsem_head
xload flag vdda 0 stdload
