Nowsem function bench: published sequence over four heads
* ------------------------------------------------------------------
* function.sp  --  clear, hot head, lockout, clear, four heads
* ------------------------------------------------------------------
* Heads are armed in mixed modes at once, every rail idle at 1.80 V
* and every ground at 0 V. Each round excites the hot head, then a
* second head, then clears.

.param v_start = {vdd}
.param t_ramp  = 1n

.include benches/common/armed_modes.spice

* excursions 70 mV past each threshold, 300 ns
.param ramp0=-0.22 ramp1=0.17 ramp2=0    ramp3=0
.param gamp0=0     gamp1=0    gamp2=0.17 gamp3=-0.17
.param width=300n

* hot time ta and second-head time tb of each head
.param ta0=4u  tb0=26.5u
.param ta1=11u tb1=5.5u
.param ta2=18u tb2=12.5u
.param ta3=25u tb3=19.5u
.param first0={min(ta0,tb0)} second0={max(ta0,tb0)}
.param first1={min(ta1,tb1)} second1={max(ta1,tb1)}
.param first2={min(ta2,tb2)} second2={max(ta2,tb2)}
.param first3={min(ta3,tb3)} second3={max(ta3,tb3)}

.include benches/common/top_fixture.spice

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------
vrail0 rail_s0 0 pwl(0 1.8 {first0} 1.8 {first0+10n} {1.8+ramp0} {first0+width} {1.8+ramp0} {first0+width+10n} 1.8
+                    {second0} 1.8 {second0+10n} {1.8+ramp0} {second0+width} {1.8+ramp0} {second0+width+10n} 1.8)
vrail1 rail_s1 0 pwl(0 1.8 {first1} 1.8 {first1+10n} {1.8+ramp1} {first1+width} {1.8+ramp1} {first1+width+10n} 1.8
+                    {second1} 1.8 {second1+10n} {1.8+ramp1} {second1+width} {1.8+ramp1} {second1+width+10n} 1.8)
vrail2 rail_s2 0 pwl(0 1.8 {first2} 1.8 {first2+10n} {1.8+ramp2} {first2+width} {1.8+ramp2} {first2+width+10n} 1.8
+                    {second2} 1.8 {second2+10n} {1.8+ramp2} {second2+width} {1.8+ramp2} {second2+width+10n} 1.8)
vrail3 rail_s3 0 pwl(0 1.8 {first3} 1.8 {first3+10n} {1.8+ramp3} {first3+width} {1.8+ramp3} {first3+width+10n} 1.8
+                    {second3} 1.8 {second3+10n} {1.8+ramp3} {second3+width} {1.8+ramp3} {second3+width+10n} 1.8)
vlgnd0 lgnd_s0 0 pwl(0 0 {first0} 0 {first0+10n} {gamp0} {first0+width} {gamp0} {first0+width+10n} 0
+                    {second0} 0 {second0+10n} {gamp0} {second0+width} {gamp0} {second0+width+10n} 0)
vlgnd1 lgnd_s1 0 pwl(0 0 {first1} 0 {first1+10n} {gamp1} {first1+width} {gamp1} {first1+width+10n} 0
+                    {second1} 0 {second1+10n} {gamp1} {second1+width} {gamp1} {second1+width+10n} 0)
vlgnd2 lgnd_s2 0 pwl(0 0 {first2} 0 {first2+10n} {gamp2} {first2+width} {gamp2} {first2+width+10n} 0
+                    {second2} 0 {second2+10n} {gamp2} {second2+width} {gamp2} {second2+width+10n} 0)
vlgnd3 lgnd_s3 0 pwl(0 0 {first3} 0 {first3+10n} {gamp3} {first3+width} {gamp3} {first3+width+10n} 0
+                    {second3} 0 {second3+10n} {gamp3} {second3+width} {gamp3} {second3+width+10n} 0)

* clear: 3 us after start, then 3 us in every round
vclr clr_s 0 pwl(0 {vdd} 3u {vdd} 3.005u 0
+   7u 0 7.005u {vdd} 10u {vdd} 10.005u 0
+  14u 0 14.005u {vdd} 17u {vdd} 17.005u 0
+  21u 0 21.005u {vdd} 24u {vdd} 24.005u 0
+  28u 0 28.005u {vdd} 31u {vdd} 31.005u 0)

.save v(flag0) v(flag1) v(flag2) v(flag3) v(vdda)

.control
set num_threads=1
let errors = 0
let checks = 0

* ------------------------------------------------------------------
* each head hot in turn, the next one locked out
* ------------------------------------------------------------------
echo "run A: head 0 rail under 1.65 V, head 1 rail over 1.90 V, head 2 ground over 0.10 V, head 3 ground under -0.10 V"
tran 2n 32u
compose check_t values 5u 6.5u 10.5u 12u 13.5u 17.5u 19u 20.5u 24.5u 26u 27.5u 31.5u
compose want0   values 1  1    0     0   0     0     0   0     0     0   0     0
compose want1   values 0  0    0     1   1     0     0   0     0     0   0     0
compose want2   values 0  0    0     0   0     0     1   1     0     0   0     0
compose want3   values 0  0    0     0   0     0     0   0     0     1   1     0
meas tran supply find v(vdda) at=2u
let half = supply / 2
let i = 0
while i lt length(check_t)
  let when = check_t[i]
  meas tran f0 find v(flag0) at=$&when
  meas tran f1 find v(flag1) at=$&when
  meas tran f2 find v(flag2) at=$&when
  meas tran f3 find v(flag3) at=$&when
  let b0 = f0 gt half
  let b1 = f1 gt half
  let b2 = f2 gt half
  let b3 = f3 gt half
  let w0 = want0[i]
  let w1 = want1[i]
  let w2 = want2[i]
  let w3 = want3[i]
  let wrong = abs(b0 - w0) + abs(b1 - w1) + abs(b2 - w2) + abs(b3 - w3)
  let errors = errors + wrong
  let checks = checks + 1
  let at_us = when * 1e6
  echo "check $&checks at $&at_us us: flags $&b0 $&b1 $&b2 $&b3, expected $&w0 $&w1 $&w2 $&w3"
  let i = i + 1
end

echo "errors = $&errors"
echo "checks = $&checks"
.endc
.end
