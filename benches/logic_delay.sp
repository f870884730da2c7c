Nowsem head logic bench: CMP to FLAG delay in both polarities, clear checks
* ------------------------------------------------------------------
* logic_delay.sp  --  trip delay, latching and clear dominance
* ------------------------------------------------------------------
* CMP comes from a copy of the comparator's output inverter, whose input
* gets 10 ns edges. FLAG drives the real lockout, whose LOCKN returns
* to the head as in the top level, and a standard-cell input.

.include circuits/nowsem_lockout.spice
.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply
* ------------------------------------------------------------------
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
cvdda vdda   0    100p

* ------------------------------------------------------------------
* comparator output stage and control pins
* ------------------------------------------------------------------
* x falls at 2, 4.4 and 8 us and rises at 3, 6 and 8.5 us.
vx    x_s   0 pwl(0 {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd} 4.4u {vdd} 4.41u 0
+                   6u 0 6.01u {vdd} 8u {vdd} 8.01u 0 8.5u 0 8.51u {vdd})
rx    x_s   x     1k
xmio  cmp   x     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin  cmp   x     0    0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwcmp cmp   0     2f

* clear until 1 us, from 4 to 5 us and from 7 to 9.5 us; POL high from 4.2 us
vclr  clr_s 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0
+                   7u 0 7.01u {vdd} 9.5u {vdd} 9.51u 0)
vpol  pol_s 0 pwl(0 0 4.2u 0 4.21u {vdd})
ven   en_s  0 {vdd}
rclr  clr_s clr   1k
rpol  pol_s pol   1k
ren   en_s  en    1k

* ------------------------------------------------------------------
* head logic, lockout and pin load
* ------------------------------------------------------------------
xdut  vdda 0 cmp pol en clr lockn flag nowsem_head_logic
cwfl  flag  0     3f
xlock vdda 0 flag 0 0 0 lockn any nowsem_lockout
xldf  flag  vdda 0 stdload
xlda  any   vdda 0 stdload

.save v(vdda) v(cmp) v(flag) v(clr) v(pol) v(lockn)

.control
set num_threads=1
tran 0.1n 10.5u

meas tran supply find v(vdda) at=0.5u
let half = supply / 2

* ------------------------------------------------------------------
* delays, CMP at half supply to FLAG at half supply
* ------------------------------------------------------------------
meas tran cmp_rise  when v(cmp)=$&half  rise=1 td=1.5u
meas tran flag_pol0 when v(flag)=$&half rise=1 td=1.5u
meas tran cmp_fall  when v(cmp)=$&half  fall=1 td=5.5u
meas tran flag_pol1 when v(flag)=$&half rise=1 td=5.5u
let delay_pol0_ns = (flag_pol0 - cmp_rise) * 1e9
let delay_pol1_ns = (flag_pol1 - cmp_fall) * 1e9

* ------------------------------------------------------------------
* flag checkpoints
* ------------------------------------------------------------------
compose at_us    values 1.5 3.5 4.5 5.5 6.5 7.5 9.2 10.2
compose expected values 0   1   0   0   1   0   0   1
let errors = 0
let i = 0
while i < 8
  let when = at_us[i] * 1e-6
  meas tran level find v(flag) at=$&when
  let bit = level gt half
  if bit ne expected[i]
    let errors = errors + 1
  end
  let check_us = at_us[i]
  let check_bit = expected[i]
  echo "check at $&check_us us: flag $&bit, expected $&check_bit"
  let i = i + 1
end

* a wrong flag voids the delays
if errors gt 0
  echo "logic_delay: $&errors flag checks failed"
  quit 1
end
if delay_pol0_ns le 0 or delay_pol1_ns le 0
  echo "logic_delay: a delay was not measured"
  quit 1
end

let delay_ns = max(delay_pol0_ns, delay_pol1_ns)
echo "delay_pol0_ns = $&delay_pol0_ns"
echo "delay_pol1_ns = $&delay_pol1_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
