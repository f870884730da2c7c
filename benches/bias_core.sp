Nowsem bias core bench: output currents and start-up into head loads
* ------------------------------------------------------------------
* bias_core.sp  --  bias core alone, 10 us VDDA ramp
* ------------------------------------------------------------------
* Each output reaches its load through a 0 V source that serves only
* as an ammeter.

* ------------------------------------------------------------------
* supply and bias core
* ------------------------------------------------------------------
vvdda vdda_s 0 pwl(0 0 10u {vdd})
rvdda vdda_s vdda 1
cvdda vdda   0    100p

xdut  vdda 0 ib0 ib1 ib2 ib3 nowsem_bias

* ------------------------------------------------------------------
* head loads
* ------------------------------------------------------------------
* Each head takes its bias line on an LVT PMOS diode and the gates of
* the two 1:1 mirrors beside it, sized as in nowsem_head_bias. The
* mirror devices are tied as capacitors, drain on VDDA.
.subckt headload LINE VDDA
xpd LINE LINE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn VDDA LINE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr VDDA LINE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends headload

vi0   line0 ib0 0
vi1   line1 ib1 0
vi2   line2 ib2 0
vi3   line3 ib3 0
cwl0  line0 0   40f
cwl1  line1 0   40f
cwl2  line2 0   40f
cwl3  line3 0   40f
xld0  line0 vdda headload
xld1  line1 vdda headload
xld2  line2 vdda headload
xld3  line3 vdda headload

.save i(vi0) i(vi1) i(vi2) i(vi3) v(vdda)

.control
set num_threads=1
tran 5n 30u

* ------------------------------------------------------------------
* settled current and start-up of each output
* ------------------------------------------------------------------
* A failed measure keeps its old value, so each is preset to a value
* that the checks below refuse. The settled current is the mean of the
* last 2 us, and the start-up time is the last time the output was
* more than 5% off it, counted from the end of the ramp.
let startup_us = 0
let current_min_ua = 1e9
let current_max_ua = 0
foreach name i0 i1 i2 i3
  let settled = -1
  meas tran settled avg i(v$name) from=28u to=30u
  if settled le 0
    echo "bias_core: output $name carries no current"
    quit 1
  end

  let deviation = abs(i(v$name) / settled - 1)
  let out_last = -1
  meas tran out_last when deviation=0.05 cross=last
  if out_last lt 0
    echo "bias_core: output $name never came within 5%"
    quit 1
  end
  let end_deviation = 1
  meas tran end_deviation find deviation at=30u
  if end_deviation ge 0.05
    echo "bias_core: output $name still moving at the end of the run"
    quit 1
  end

  let current_ua = settled * 1e6
  let settle_us = max(0, (out_last - 10u) * 1e6)
  echo "{$name}_ua = $&current_ua"
  echo "{$name}_settle_us = $&settle_us"
  let startup_us = max(startup_us, settle_us)
  let current_min_ua = min(current_min_ua, current_ua)
  let current_max_ua = max(current_max_ua, current_ua)
end

echo "current_min_ua = $&current_min_ua"
echo "current_max_ua = $&current_max_ua"
echo "startup_us = $&startup_us"
.endc
.end
