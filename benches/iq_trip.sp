Nowsem trip current bench: supply current with one input at its trip point
* ------------------------------------------------------------------
* iq_trip.sp  --  operating points through a trip point
* ------------------------------------------------------------------
* One head's input is moved through its static trip point while the
* other three heads idle in their modes. A bisection brackets the flip
* of the head's CMP to 50 uV, and a small source in series with the
* input then steps 3 uV at a time across 30 uV either side of the
* bracket. The series source keeps the fine steps exact, because alter
* writes a value with six significant digits. The rail head and then a
* ground head are swept, so both input pairs of the comparator are
* covered.
*
* The clear is held for the whole run. An operating point solves from
* scratch, so an armed latch could settle in either state and set the
* lockout. TRIP still follows CMP through the XOR.

.param v_start = {vdd}
.param t_ramp  = 1n

.include benches/common/armed_modes.spice
.include benches/common/top_fixture.spice

* ------------------------------------------------------------------
* inputs, head 0 rail and head 3 ground with fine sources
* ------------------------------------------------------------------
vrail0 rail_s0 rail_f0 1.8
vfine0 rail_f0 0       0
vrail1 rail_s1 0       1.8
vrail2 rail_s2 0       1.8
vrail3 rail_s3 0       1.8
vlgnd0 lgnd_s0 0       0
vlgnd1 lgnd_s1 0       0
vlgnd2 lgnd_s2 0       0
vlgnd3 lgnd_s3 lgnd_f3 0
vfine3 lgnd_f3 0       0

vclr clr_s 0 {vdd}

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and
* so survive every later analysis of the loop
let supply = 0
let half = 0
let total = 0
let idle_ua = 0
let peak = 0
let case_peak = 0
let idle_end = 0
let trip_end = 0
let middle = 0
let offset = 0
let count = 0
let out = 0
let middling = 0
let i = 0
let mode_thr = 0
let mode_idle = 0

* cases: head 0 on its rail under 1.65 V, head 3 on ground under
* -0.10 V, both tripping on a falling input, where CMP falls
set names = ( rail_1v65 gnd_m0v10 )
compose case_thr  values 1.65 (-0.10)
compose case_idle values 1.8  0
set pins = ( vrail0 vrail1 vrail2 vrail3 vlgnd0 vlgnd1 vlgnd2 vlgnd3 vvrh0 vvrh1 vvrh2 vvrh3 vvrl0 vvrl1 vvrl2 vvrl3 )

* ------------------------------------------------------------------
* idle, every input at its nominal level
* ------------------------------------------------------------------
op
let supply = v(vdda)
let half = supply / 2
let total = -i(vvdda)
foreach pin $pins
  let total = total + abs(i($pin))
end
let idle_ua = total * 1e6
echo "idle_ua = $&idle_ua"
if idle_ua lt 5
  echo "iq_trip: idle current of $&idle_ua uA, the bias core is not running"
  quit 1
end
if v(xdut.xhead0.cmp) lt half
  echo "iq_trip: head 0 is tripped at idle"
  quit 1
end
if v(xdut.xhead3.cmp) lt half
  echo "iq_trip: head 3 is tripped at idle"
  quit 1
end

* ------------------------------------------------------------------
* sweeps
* ------------------------------------------------------------------
let i = 0
foreach name $names
  let mode_thr = case_thr[i]
  let mode_idle = case_idle[i]
  if i = 0
    set h = 0
    set source = vrail0
    set fine = vfine0
  else
    set h = 3
    set source = vlgnd3
    set fine = vfine3
  end
  let case_peak = 0

  * bracket ends, 100 mV either side of the threshold
  let idle_end = mode_thr + 0.1
  let trip_end = mode_thr - 0.1
  alter $source dc = idle_end
  op
  let out = v(xdut.xhead{$h}.cmp)
  if out lt half
    echo "iq_trip: $name is tripped 100 mV inside its threshold"
    quit 1
  end
  alter $source dc = trip_end
  op
  let out = v(xdut.xhead{$h}.cmp)
  if out gt half
    echo "iq_trip: $name is not tripped 100 mV past its threshold"
    quit 1
  end

  * 12 halvings of the 200 mV bracket
  let count = 0
  while count lt 12
    let middle = (idle_end + trip_end) / 2
    alter $source dc = middle
    op
    let total = -i(vvdda)
    foreach pin $pins
      let total = total + abs(i($pin))
    end
    if total gt case_peak
      let case_peak = total
    end
    let out = v(xdut.xhead{$h}.cmp)
    if out lt half
      let trip_end = middle
    else
      let idle_end = middle
    end
    let count = count + 1
  end
  let out = (idle_end - mode_thr) * 1e3
  echo "flip_{$name}_mv = $&out"

  * 3 uV steps of the series source from 30 uV inside the bracket's
  * idle end to 30 uV past its tripped end
  alter $source dc = idle_end
  let count = 0
  while count lt 31
    let offset = 30u - count * 3u
    alter $fine dc = offset
    op
    let total = -i(vvdda)
    foreach pin $pins
      let total = total + abs(i($pin))
    end
    if total gt case_peak
      let case_peak = total
    end
    let out = v(xdut.xhead{$h}.cmp)
    if abs(out - half) lt 0.8 * half
      let middling = middling + 1
    end
    let count = count + 1
  end
  alter $fine dc = 0
  alter $source dc = mode_idle

  let out = case_peak * 1e6
  echo "peak_{$name}_ua = $&out"
  if case_peak gt peak
    let peak = case_peak
  end
  let i = i + 1
end

* fine steps that left CMP between 10 and 90 % of VDDA
echo "cmp_middle_steps = $&middling"
let out = peak * 1e6
echo "peak_ua = $&out"
.endc
.end
