Nowsem head pulse bench: one head alone, 300 ns ground excursion
* ------------------------------------------------------------------
* head_pulse.sp  --  drawn head alone, slowest 300 ns case
* ------------------------------------------------------------------
* The pulse bench's slowest 300 ns case, gnd_0v25_over: ground watched
* (SEL high), POL low, VREFL at 0.25 V, LGND idle at 0 V. The static
* trip point at CMP is bisected between operating points 100 mV either
* side of the threshold, as in the pulse bench, and after a clear a
* 300 ns excursion goes 40 mV past its untripped end.
*
* IBIAS takes the drawn bias core's output at the corner from a bench
* current source: 0.1483 uA at -40 C (ss), 0.2015 uA at 27 C (tt) and
* 0.2606 uA at 85 C (ff, the smaller of its two supplies), as the
* bias_core and head_bias benches measure them. Each locked corner has
* its own temperature, so the source keys on it, and the run prints the
* current it used.

.include circuits/nowsem_head.spice
.include benches/common/stdload.spice

.param pa       = 0

* ------------------------------------------------------------------
* supply and bias current
* ------------------------------------------------------------------
vvdda  vdda_s  0      {vdd}
rvdda  vdda_s  vdda   1
cvdda  vdda    0      100p
vibias ibias   ibsrc  0
bibias ibsrc   0      i = temper < 0 ? 0.1483u : (temper > 50 ? 0.2606u : 0.2015u)

* ------------------------------------------------------------------
* sense pins, 100 ohm; LGND idle level and excursion in series
* ------------------------------------------------------------------
vri    rail_s  0      1.8
rrail  rail_s  rail   100
vgi    lgnd_s  gp     0
vgp    gp      0      pwl(0 0 1.5u 0 1.51u {pa} 1.8u {pa} 1.81u 0)
rlgnd  lgnd_s  lgnd   100

* ------------------------------------------------------------------
* references, 10 kohm and 2 pF
* ------------------------------------------------------------------
vvrh   vrh_s   0      1.55
vvrl   vrl_s   0      0.25
rvrh   vrh_s   vrefh  10k
rvrl   vrl_s   vrefl  10k
cvrh   vrefh   0      2p
cvrl   vrefl   0      2p

* ------------------------------------------------------------------
* logic pins, 1 kohm: ground pair, rising trip, clear until 1 us
* ------------------------------------------------------------------
ven    en_s    0      {vdd}
vsel   sel_s   0      {vdd}
vpol   pol_s   0      0
vlock  lock_s  0      {vdd}
vclr   clr_s   0      pwl(0 {vdd} 1u {vdd} 1.005u 0)
ren    en_s    en     1k
rsel   sel_s   sel    1k
rpol   pol_s   pol    1k
rlock  lock_s  lockn  1k
rclr   clr_s   clr    1k

* ------------------------------------------------------------------
* head and its flag load
* ------------------------------------------------------------------
xdut   vdda 0 rail lgnd vrefh vrefl ibias en sel pol clr lockn flag nowsem_head
xload  flag vdda 0 stdload

.save v(vdda) v(vrefl) v(lgnd) v(flag) v(xdut.ins) v(xdut.inr) v(xdut.cmp) i(vibias)

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and
* so survive every later analysis
let thr = 0
let ibias_ua = 0
let supply = 0
let half = 0
let idle_end = 0
let trip_end = 0
let middle = 0
let out_idle = 0
let out_trip = 0
let out_middle = 0
let count = 0
let excursion = 0
let bracket_in = vector(2)
let bracket_out = vector(2)

* ------------------------------------------------------------------
* static trip point, bisected from 100 mV either side
* ------------------------------------------------------------------
op
let ibias_ua = i(vibias) * 1e6
echo "ibias_ua = $&ibias_ua"
let thr = v(vrefl)
let idle_end = thr - 0.1
alter vgi dc = idle_end
op
let supply = v(vdda)
let half = supply / 2
let idle_end = v(lgnd)
let out_idle = v(xdut.cmp)
let trip_end = thr + 0.1
alter vgi dc = trip_end
op
let trip_end = v(lgnd)
let out_trip = v(xdut.cmp)
if out_idle gt half
  echo "head_pulse: tripped 100 mV inside the threshold"
  quit 1
end
if out_trip lt half
  echo "head_pulse: not tripped 100 mV past the threshold"
  quit 1
end
let count = 0
while count lt 11
  let middle = (idle_end + trip_end) / 2
  alter vgi dc = middle
  op
  let middle = v(lgnd)
  let out_middle = v(xdut.cmp)
  if out_middle gt half
    let trip_end = middle
    let out_trip = out_middle
  else
    let idle_end = middle
    let out_idle = out_middle
  end
  let count = count + 1
end
let bracket_in[0] = idle_end
let bracket_in[1] = trip_end
let bracket_out[0] = out_idle
let bracket_out[1] = out_trip
let trip_in = bracket_in
let trip_out = bracket_out
setscale trip_in
wrdata head_pulse_trip.txt trip_out

* ------------------------------------------------------------------
* 300 ns excursion 40 mV past the untripped end, after a clear
* ------------------------------------------------------------------
let excursion = idle_end + 0.04
alterparam pa = $&excursion
reset
tran 1n 2.6u
wrdata head_pulse.txt v(lgnd) v(xdut.ins) v(xdut.inr) v(flag)
echo "head_pulse_case rise $&thr"
.endc
.end
