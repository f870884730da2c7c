Nowsem comparator bench: decision delay at 34 mV overdrive
* ------------------------------------------------------------------
* comparator.sp  --  delay after a deep idle, two common modes
* ------------------------------------------------------------------
* The bias core feeds the head bias, whose NBIAS and PBIAS bias the
* comparator. INS and INR are driven through the follower output
* resistance plus the selector's 80 kohm at the slow corner (23 + 80
* and 92 + 80 kohm), used at every corner. INS idles 250 mV on one
* side of INR for 2 us, then steps with a 10 ns edge to 34 mV past
* it, in both directions, with INR at 0.4 V and then at 1.0 V.

.include circuits/nowsem_bias.spice
.include benches/common/stdload.spice

* ------------------------------------------------------------------
* supply, bias core and head bias
* ------------------------------------------------------------------
vvdda  vdda_s 0 {vdd}
rvdda  vdda_s vdda 1
cvdda  vdda   0    100p

xcore  vdda 0 ibias spare1 spare2 spare3 nowsem_bias
rsp1   spare1 vdda 1k
rsp2   spare2 vdda 1k
rsp3   spare3 vdda 1k
cwib   ibias  0    40f

* The rail pair is selected. Its sink and the idle ground pair's
* source are tied to their rails, since no follower hangs on them here.
vsel   sel_s  0 0
rsel   sel_s  sel  1k
xbias  vdda 0 ibias sel nbias pbias nfollow 0 vdda nowsem_head_bias

* ------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------
* edges: rise at 4 and 13 us, fall at 8 and 17 us, common mode moves at 10 us
vins   ins_s  0 pwl(0 0.15 4u 0.15 4.01u 0.434 6u 0.434 6.01u 0.65 8u 0.65 8.01u 0.366
+                   10u 0.366 10.01u 0.75 13u 0.75 13.01u 1.034 15u 1.034 15.01u 1.25
+                   17u 1.25 17.01u 0.966)
vinr   inr_s  0 pwl(0 0.4 10u 0.4 10.01u 1.0)
rins   ins_s  ins  103k
rinr   inr_s  inr  172k

* ------------------------------------------------------------------
* comparator, wires between blocks and the head logic input
* ------------------------------------------------------------------
xdut   vdda 0 ins inr nbias pbias cmp nowsem_comparator
cwins  ins    0    6f
cwinr  inr    0    6f
cwcmp  cmp    0    2f
xload  cmp    vdda 0 stdload

.save v(vdda) v(ins) v(inr) v(cmp) v(nbias) v(pbias)

.control
set num_threads=1
tran 1n 19u

meas tran supply find v(vdda)  at=3.9u
meas tran nbias  find v(nbias) at=3.9u
meas tran pbias  find v(pbias) at=3.9u
let half = supply / 2
if nbias lt 0.15 or supply - pbias lt 0.15
  echo "comparator: bias did not start"
  quit 1
end

* ------------------------------------------------------------------
* delays, INS crossing INR to CMP at half supply
* ------------------------------------------------------------------
let diff = v(ins) - v(inr)
compose edge_us values 4 8 13 17
compose rising  values 1 0 1  0
set names = ( rise_0v40 fall_0v40 rise_1v00 fall_1v00 )
let delay_ns = 0
let errors = 0
let i = 0
foreach name $names
  let start = edge_us[i] * 1e-6
  let before = start - 10e-9
  let t_in = 0
  let t_out = 0
  meas tran idle find v(cmp) at=$&before
  if rising[i] = 1
    if idle gt half
      let errors = errors + 1
    end
    meas tran t_in  when diff=0     rise=1 td=$&start
    meas tran t_out when v(cmp)=$&half rise=1 td=$&start
  else
    if idle lt half
      let errors = errors + 1
    end
    meas tran t_in  when diff=0     fall=1 td=$&start
    meas tran t_out when v(cmp)=$&half fall=1 td=$&start
  end
  let delay = (t_out - t_in) * 1e9
  let early = (t_in - start) * 1e6
  let late = (t_out - start) * 1e6
  if early le 0 or delay le 0 or late ge 1.9
    let errors = errors + 1
  end
  echo "delay_{$name}_ns = $&delay"
  let delay_ns = max(delay_ns, delay)
  let i = i + 1
end

* a wrong idle level or a missed decision voids the delays
if errors gt 0
  echo "comparator: $&errors decisions wrong or missing"
  quit 1
end

echo "nbias_v = $&nbias"
echo "pbias_v = $&pbias"
echo "delay_ns = $&delay_ns"
.endc
.end
