Nowsem lockout bench: FLAG to LOCKN delay, one flag at a time
* ------------------------------------------------------------------
* lockout_delay.sp  --  lockout NOR4 delay, both edges, four inputs
* ------------------------------------------------------------------
* Each FLAG comes from a copy of the head's flag buffer, whose input is
* an inverter fed with 10 ns edges.

* ------------------------------------------------------------------
* supply
* ------------------------------------------------------------------
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
cvdda vdda   0    100p

.include benches/common/stdload.spice

* ------------------------------------------------------------------
* flag drivers
* ------------------------------------------------------------------
* The buffer is sized as xon and xop in nowsem_head_logic, its input
* inverter as the latch gate that drives it.
.subckt flagdriver IN FLAG VDDA VSSA
xn1 FLAGB IN    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 FLAGB IN    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon FLAG  FLAGB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xop FLAG  FLAGB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends flagdriver

* flag k high from k + 0.5 to k + 1 us, the others low
vf0   f0_s 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.0u {vdd} 1.01u 0)
vf1   f1_s 0 pwl(0 0 1.5u 0 1.51u {vdd} 2.0u {vdd} 2.01u 0)
vf2   f2_s 0 pwl(0 0 2.5u 0 2.51u {vdd} 3.0u {vdd} 3.01u 0)
vf3   f3_s 0 pwl(0 0 3.5u 0 3.51u {vdd} 4.0u {vdd} 4.01u 0)
rf0   f0_s f0_in 1k
rf1   f1_s f1_in 1k
rf2   f2_s f2_in 1k
rf3   f3_s f3_in 1k
xdrv0 f0_in flag0 vdda 0 flagdriver
xdrv1 f1_in flag1 vdda 0 flagdriver
xdrv2 f2_in flag2 vdda 0 flagdriver
xdrv3 f3_in flag3 vdda 0 flagdriver

* flag wires and pin loads, as in the top level
cwf0  flag0 0 15f
cwf1  flag1 0 15f
cwf2  flag2 0 15f
cwf3  flag3 0 15f
xldf0 flag0 vdda 0 stdload
xldf1 flag1 vdda 0 stdload
xldf2 flag2 vdda 0 stdload
xldf3 flag3 vdda 0 stdload

* ------------------------------------------------------------------
* lockout and its loads
* ------------------------------------------------------------------
xdut  vdda 0 flag0 flag1 flag2 flag3 lockn any nowsem_lockout

* LOCKN gates of four idle heads, xsp3 and xsn3 of nowsem_head_logic.
* Idle, SETB sits at VDDA and the NMOS stack's nodes at VSSA, so each
* device is tied there.
.subckt lockload LOCKN VDDA VSSA
xsp3 VDDA LOCKN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn3 VSSA LOCKN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lockload

xll0  lockn vdda 0 lockload
xll1  lockn vdda 0 lockload
xll2  lockn vdda 0 lockload
xll3  lockn vdda 0 lockload
cwl   lockn 0 30f
cwa   any   0 5f
xlda  any   vdda 0 stdload

.save v(vdda) v(flag0) v(flag1) v(flag2) v(flag3) v(lockn) v(any)

.control
set num_threads=1
tran 10p 4.5u 0 50p

let supply = -1
meas tran supply find v(vdda) at=0.2u
if supply le 0
  echo "lockout_delay: no supply"
  quit 1
end
let half = supply / 2

* ------------------------------------------------------------------
* levels: LOCKN low and ANY high while one flag is high
* ------------------------------------------------------------------
compose at_us    values 0.25 0.75 1.25 1.75 2.25 2.75 3.25 3.75 4.25
compose expected values 0    1    0    1    0    1    0    1    0
let errors = 0
let i = 0
while i < 9
  let when = at_us[i] * 1e-6
  meas tran lock_level find v(lockn) at=$&when
  meas tran any_level  find v(any)   at=$&when
  let lock_bit = lock_level gt half
  let any_bit = any_level gt half
  let want = expected[i]
  if lock_bit eq want or any_bit ne want
    let errors = errors + 1
  end
  let check_us = at_us[i]
  echo "check at $&check_us us: lockn $&lock_bit, any $&any_bit, expected any $&want"
  let i = i + 1
end
if errors gt 0
  echo "lockout_delay: $&errors level checks failed"
  quit 1
end

* ------------------------------------------------------------------
* delays, FLAG at half VDDA to LOCKN at half VDDA
* ------------------------------------------------------------------
* A failed measure keeps its old value, so each is preset to a value
* that the check refuses.
let fall_worst_ns = 0
let rise_worst_ns = 0
foreach k 0 1 2 3
  let start = ($k + 0.4) * 1e-6
  let middle = ($k + 0.75) * 1e-6
  let flag_up = -1
  let flag_down = -1
  let lock_down = -1
  let lock_up = -1
  meas tran flag_up   when v(flag$k)=$&half rise=1 td=$&start
  meas tran lock_down when v(lockn)=$&half  fall=1 td=$&start
  meas tran flag_down when v(flag$k)=$&half fall=1 td=$&middle
  meas tran lock_up   when v(lockn)=$&half  rise=1 td=$&middle
  if flag_up lt 0 or lock_down lt 0 or flag_down lt 0 or lock_up lt 0
    echo "lockout_delay: an edge of flag$k or LOCKN was not found"
    quit 1
  end

  let fall_ns = (lock_down - flag_up) * 1e9
  let rise_ns = (lock_up - flag_down) * 1e9
  if fall_ns le 0 or rise_ns le 0
    echo "lockout_delay: LOCKN moved before flag$k"
    quit 1
  end
  echo "lockn_fall_{$k}_ns = $&fall_ns"
  echo "lockn_rise_{$k}_ns = $&rise_ns"
  let fall_worst_ns = max(fall_worst_ns, fall_ns)
  let rise_worst_ns = max(rise_worst_ns, rise_ns)
end

let delay_ns = max(fall_worst_ns, rise_worst_ns)
echo "fall_worst_ns = $&fall_worst_ns"
echo "rise_worst_ns = $&rise_worst_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
