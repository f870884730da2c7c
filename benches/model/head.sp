Nowsem model bench: static trip point and 300 ns excursion of one head
* ------------------------------------------------------------------
* head.sp  --  bisected trip point, then one excursion past it
* ------------------------------------------------------------------
* One head with the bias core, in the mode that the bench driver sets
* (csel, cpol, threshold cthr, idle level cidle). The static trip point
* at CMP is bisected between operating points 100 mV either side of
* the threshold, as in the pulse bench, and a transient then sends a
* 300 ns excursion 40 mV past the bracket's untripped end after a
* clear. The driver writes the idle source VIDLE of the stepped pin in
* series with VEXC, whose amplitude is pa, and holds the other pin at
* its nominal level.

.param pa   = 0
.param vrh  = {csel == 0 ? cthr : 1.55}
.param vrl  = {csel == 1 ? cthr : -0.15}
.csparam mode_sel  = {csel}
.csparam mode_dir  = {1 - 2 * cpol}
.csparam mode_thr  = {cthr}
.csparam mode_idle = {cidle}

.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------
vvdda  vdda_s 0 {vdd}
rvdda  vdda_s vdda 1
cvdda  vdda   0    100p
xcore  vdda 0 ibias spare1 spare2 spare3 nowsem_bias
rsp1   spare1 vdda 1k
rsp2   spare2 vdda 1k
rsp3   spare3 vdda 1k
cwib   ibias  0    40f

* ------------------------------------------------------------------
* source impedances
* ------------------------------------------------------------------
vvrh   vrh_s  0 {vrh}
vvrl   vrl_s  0 {vrl}
rrail  rail_s rail  100
rlgnd  lgnd_s lgnd  100
rvrh   vrh_s  vrefh 10k
rvrl   vrl_s  vrefl 10k
cvrh   vrefh  0     2p
cvrl   vrefl  0     2p

* ------------------------------------------------------------------
* controls: clear until 1 us, lockout released
* ------------------------------------------------------------------
ven    en_s   0 {vdd}
vsel   sel_s  0 {csel * vdd}
vpol   pol_s  0 {cpol * vdd}
vclr   clr_s  0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vlock  lock_s 0 {vdd}
ren    en_s   en    1k
rsel   sel_s  sel   1k
rpol   pol_s  pol   1k
rclr   clr_s  clr   1k
rlock  lock_s lockn 1k

* ------------------------------------------------------------------
* head and FLAG load
* ------------------------------------------------------------------
xhead  vdda 0 rail lgnd vrefh vrefl ibias en sel pol clr lockn flag nowsem_head
xload  flag vdda 0 stdload

.save v(vdda) v(rail) v(lgnd) v(flag) v(xhead.ins) v(xhead.inr) v(xhead.cmp)

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and
* so survive every later analysis
let half = 0
let idle_end = 0
let trip_end = 0
let middle = 0
let out_idle = 0
let out_trip = 0
let out_middle = 0
let excursion = 0
let count = 0
let bracket_in = vector(2)
let bracket_out = vector(2)

* ------------------------------------------------------------------
* static trip point, bisected from 100 mV either side
* ------------------------------------------------------------------
let idle_end = mode_thr - mode_dir * 0.1
alter vidle dc = idle_end
op
let half = v(vdda) / 2
let idle_end = (1 - mode_sel) * v(rail) + mode_sel * v(lgnd)
let out_idle = v(xhead.cmp)
let trip_end = mode_thr + mode_dir * 0.1
alter vidle dc = trip_end
op
let trip_end = (1 - mode_sel) * v(rail) + mode_sel * v(lgnd)
let out_trip = v(xhead.cmp)
if mode_dir * (out_idle - half) gt 0
  echo "model: the head is tripped 100 mV inside its threshold"
  quit 1
end
if mode_dir * (out_trip - half) lt 0
  echo "model: the head is not tripped 100 mV past its threshold"
  quit 1
end

* 11 halvings of the 200 mV bracket. The source takes the vector
* itself, because a $& substitution keeps only six digits.
let count = 0
while count lt 11
  let middle = (idle_end + trip_end) / 2
  alter vidle dc = middle
  op
  let middle = (1 - mode_sel) * v(rail) + mode_sel * v(lgnd)
  let out_middle = v(xhead.cmp)
  if mode_dir * (out_middle - half) gt 0
    let trip_end = middle
    let out_trip = out_middle
  else
    let idle_end = middle
    let out_idle = out_middle
  end
  let count = count + 1
end

* bracket to file in rising input, where CMP always rises
if mode_dir gt 0
  let bracket_in[0] = idle_end
  let bracket_in[1] = trip_end
  let bracket_out[0] = out_idle
  let bracket_out[1] = out_trip
else
  let bracket_in[0] = trip_end
  let bracket_in[1] = idle_end
  let bracket_out[0] = out_trip
  let bracket_out[1] = out_idle
end
let trip_in = bracket_in
let trip_out = bracket_out
setscale trip_in
wrdata head_trip.txt trip_out

* ------------------------------------------------------------------
* excursion 40 mV past the bracket's untripped end
* ------------------------------------------------------------------
let excursion = idle_end + mode_dir * 0.04 - mode_idle
alterparam pa = $&excursion
reset
tran 1n 2.2u
let pin = (1 - mode_sel) * v(rail) + mode_sel * v(lgnd)
wrdata head_waves.txt pin v(xhead.ins) v(xhead.inr) v(xhead.cmp) v(flag)
echo "model_deck_done head"
.endc
.end
