Nowsem supply-step bench: 150 mV VDDA steps with every input near its threshold
* ------------------------------------------------------------------
* supply_step.sp  --  VDDA steps against armed heads, no flag
* ------------------------------------------------------------------
* The steps pass through the fixture's 1 ohm and 100 pF. Their direction
* follows the corner's supply, so that VDDA stays within 1.62 to 1.98 V.

.param v_start = {vdd}
.param t_ramp  = 1n

.include benches/common/armed_modes.spice
.include benches/common/top_fixture.spice

* ------------------------------------------------------------------
* inputs 50 mV inside each threshold
* ------------------------------------------------------------------
vrail0 rail_s0 0 1.70
vrail1 rail_s1 0 1.85
vrail2 rail_s2 0 1.80
vrail3 rail_s3 0 1.80
vlgnd0 lgnd_s0 0 0
vlgnd1 lgnd_s1 0 0
vlgnd2 lgnd_s2 0 0.05
vlgnd3 lgnd_s3 0 -0.05

* clear until 3 us
vclr clr_s 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)

.save v(vdda) v(flag0) v(flag1) v(flag2) v(flag3)
.save v(xdut.xhead0.ins) v(xdut.xhead1.ins) v(xdut.xhead2.ins) v(xdut.xhead3.ins)
.save v(xdut.xhead0.inr) v(xdut.xhead1.inr) v(xdut.xhead2.inr) v(xdut.xhead3.inr)

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and
* so survive the later ones
let supply = 0
let high = 0
let low = 0
let stop = 0
let flags = 0
let worst = 1e3
let pre_mv = 0
compose side values 1 (-1) (-1) 1

* ------------------------------------------------------------------
* steps: up from 1.62 V, down from 1.98 V, both from 1.80 V
* ------------------------------------------------------------------
op
let supply = v(vdda)
let high = supply + 0.15
let low = supply - 0.15
if supply lt 1.71
  alter @vvdda[pwl] = [ 0 $&supply 5u $&supply 5.01u $&high 9u $&high 9.01u $&supply ]
  let stop = 13u
  echo "steps: $&supply V up 150 mV and back"
else
  if supply gt 1.89
    alter @vvdda[pwl] = [ 0 $&supply 5u $&supply 5.01u $&low 9u $&low 9.01u $&supply ]
    let stop = 13u
    echo "steps: $&supply V down 150 mV and back"
  else
    alter @vvdda[pwl] = [ 0 $&supply 5u $&supply 5.01u $&high 9u $&high 9.01u $&supply 13u $&supply 13.01u $&low 17u $&low 17.01u $&supply ]
    let stop = 21u
    echo "steps: $&supply V up 150 mV and back, then down and back"
  end
end
tran 2n $&stop

* a run stopped short has no figures
let last = time[length(time) - 1]
if last lt stop - 1n
  echo "supply_step: transient ended at $&last s"
  quit 1
end

* ------------------------------------------------------------------
* flags after the clear and margins from the first step on
* ------------------------------------------------------------------
* Heads 0 and 3 trip when INS falls below INR, heads 1 and 2 when it
* rises above.
let half = supply / 2
let released = time gt 3.1u
let stepped = time gt 4.9u
foreach h 0 1 2 3
  let flag_peak = vecmax(v(flag{$h}) * released)
  if flag_peak gt half
    echo "supply_step: head $h latched"
    let flags = flags + 1
  end
end

foreach h 0 1 2 3
  let margin = side[$h] * (v(xdut.xhead{$h}.ins) - v(xdut.xhead{$h}.inr)) * 1e3
  let pre_mv = 1e9
  meas tran pre_mv find margin at=4.9u
  if pre_mv gt 1e8
    echo "supply_step: no margin before the first step on head $h"
    quit 1
  end
  let margin_mv = vecmin(margin * stepped + 1e3 * (1 - stepped))
  echo "h{$h}_idle_mv = $&pre_mv"
  echo "h{$h}_margin_mv = $&margin_mv"
  if margin_mv lt worst
    let worst = margin_mv
  end
end
echo "margin_mv = $&worst"
echo "false_flags = $&flags"
.endc
.end
