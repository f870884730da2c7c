Nowsem order bench: two heads tripped 10 ns apart, in both orders
* ------------------------------------------------------------------
* order.sp  --  first head latches, the later one is locked out
* ------------------------------------------------------------------
* Heads 0 and 1 watch their rails for undershoot at 1.65 V and get
* the same 220 mV excursion, head 0 first by 10 ns, then after a
* clear head 1 first by 10 ns. Heads 2 and 3 stay armed on their
* grounds. With mismatch the two heads' delays differ, so the 10 ns
* lead is the margin under test.

.param v_start = {vdd}
.param t_ramp  = 1n

.param en0=1     en1=1     en2=1    en3=1
.param sel0=0    sel1=0    sel2=1   sel3=1
.param pol0=1    pol1=1    pol2=0   pol3=1
.param vrh0=1.65 vrh1=1.65 vrh2=1.55 vrh3=1.55
.param vrl0=-0.15 vrl1=-0.15 vrl2=0.10 vrl3=-0.10

.include benches/common/top_fixture.spice

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------
* 300 ns excursions to 1.58 V: head 0 at 4 us and 9.51 us, head 1 at
* 4.01 us and 9.50 us
vrail0 rail_s0 0 pwl(0 1.8 4u 1.8 4.01u 1.58 4.3u 1.58 4.31u 1.8
+                    9.51u 1.8 9.52u 1.58 9.81u 1.58 9.82u 1.8)
vrail1 rail_s1 0 pwl(0 1.8 4.01u 1.8 4.02u 1.58 4.31u 1.58 4.32u 1.8
+                    9.5u 1.8 9.51u 1.58 9.8u 1.58 9.81u 1.8)

vrail2 rail_s2 0 1.8
vrail3 rail_s3 0 1.8
vlgnd0 lgnd_s0 0 0
vlgnd1 lgnd_s1 0 0
vlgnd2 lgnd_s2 0 0
vlgnd3 lgnd_s3 0 0

* clear until 3 us, and again from 5.5 to 8.5 us
vclr clr_s 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 5.5u 0 5.505u {vdd} 8.5u {vdd} 8.505u 0)

.save v(flag0) v(flag1) v(flag2) v(flag3) v(vdda) v(xdut.xhead0.cmp) v(xdut.xhead1.cmp)

.control
set num_threads=1
let errors = 0
let checks = 0
echo "run B: heads 0 and 1 rail under 1.65 V, head 0 first by 10 ns, then head 1 first by 10 ns"
tran 2n 11u
compose check_t values 5u 9u 10.5u
compose want0   values 1  0  0
compose want1   values 0  0  1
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
  let wrong = abs(b0 - w0) + abs(b1 - w1) + b2 + b3
  let errors = errors + wrong
  let checks = checks + 1
  let at_us = when * 1e6
  echo "check $&checks at $&at_us us: flags $&b0 $&b1 $&b2 $&b3, expected $&w0 $&w1 0 0"
  let i = i + 1
end

* ------------------------------------------------------------------
* comparator lead of the first head in each order
* ------------------------------------------------------------------
* CMP falls on both heads, because the lockout gates only the latch.
* A failed measure keeps its old value, so each is preset to a value
* that no crossing can give and checked.
let cross0 = -1
let cross1 = -1
meas tran cross0 when v(xdut.xhead0.cmp)=$&half fall=1 from=4u to=5.5u
meas tran cross1 when v(xdut.xhead1.cmp)=$&half fall=1 from=4u to=5.5u
if cross0 lt 0
  echo "order: head 0 comparator did not fall in the first order"
  quit 1
end
if cross1 lt 0
  echo "order: head 1 comparator did not fall in the first order"
  quit 1
end
let lead_first = (cross1 - cross0) * 1e9
let cross0 = -1
let cross1 = -1
meas tran cross0 when v(xdut.xhead0.cmp)=$&half fall=1 from=9.4u to=11u
meas tran cross1 when v(xdut.xhead1.cmp)=$&half fall=1 from=9.4u to=11u
if cross0 lt 0
  echo "order: head 0 comparator did not fall in the second order"
  quit 1
end
if cross1 lt 0
  echo "order: head 1 comparator did not fall in the second order"
  quit 1
end
let lead_second = (cross0 - cross1) * 1e9
echo "lead_first_ns = $&lead_first"
echo "lead_second_ns = $&lead_second"
echo "errors = $&errors"
echo "checks = $&checks"
.endc
.end
