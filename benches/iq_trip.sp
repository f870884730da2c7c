Nowsem trip current bench: supply current with one input at its trip point
* ------------------------------------------------------------------
* iq_trip.sp  --  stepped operating points through a trip point
* ------------------------------------------------------------------
* One head's input is stepped through its static trip point while the
* other three heads idle in their modes. Coarse 1 mV steps find the flip
* of the head's CMP, a bisection centres it, and 1 uV steps then cross
* 30 uV either side. The rail head and then a ground head are swept,
* so both input pairs of the comparator are covered.
*
* The clear is held for the whole run. An operating point solves from
* scratch, so an armed latch could settle in either state and set the
* lockout. TRIP still follows CMP through the XOR.

.param v_start = {vdd}
.param t_ramp  = 1n

.include benches/common/armed_modes.spice
.include benches/common/top_fixture.spice
.include benches/common/idle_inputs.spice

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
let level = 0
let inside = 0
let outside = 0
let middle = 0
let start = 0
let count = 0
let flipped = 0
let out = 0
let i = 0
let mode_head = 0
let mode_thr = 0
let mode_idle = 0

* cases: head 0 on its rail under 1.65 V, head 3 on ground under
* -0.10 V, both tripping on a falling input, where CMP falls
set names = ( rail_1v65 gnd_m0v10 )
compose case_head values 0    3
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
  let mode_head = case_head[i]
  let mode_thr = case_thr[i]
  let mode_idle = case_idle[i]
  set h = $&mode_head
  if i = 0
    set source = vrail0
  else
    set source = vlgnd3
  end
  let case_peak = 0

  * coarse steps from 5 mV inside the threshold
  let level = mode_thr + 5m
  let flipped = 0
  let count = 0
  while count lt 40
    alter $source dc = $&level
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
      let flipped = 1
      break
    end
    let level = level - 1m
    let count = count + 1
  end
  if flipped = 0
    echo "iq_trip: $name never flipped within 35 mV past its threshold"
    quit 1
  end

  * bisection of the last coarse step to 1 uV
  let inside = level + 1m
  let outside = level
  let count = 0
  while count lt 10
    let middle = (inside + outside) / 2
    alter $source dc = $&middle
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
      let outside = middle
    else
      let inside = middle
    end
    let count = count + 1
  end
  let middle = (inside + outside) / 2
  let out = (middle - mode_thr) * 1e3
  echo "flip_{$name}_mv = $&out"

  * 1 uV steps across 30 uV either side of the flip
  let start = middle + 30u
  let count = 0
  while count lt 61
    let level = start - count * 1u
    alter $source dc = $&level
    op
    let total = -i(vvdda)
    foreach pin $pins
      let total = total + abs(i($pin))
    end
    if total gt case_peak
      let case_peak = total
    end
    let count = count + 1
  end
  alter $source dc = $&mode_idle

  let out = case_peak * 1e6
  echo "peak_{$name}_ua = $&out"
  if case_peak gt peak
    let peak = case_peak
  end
  let i = i + 1
end

let out = peak * 1e6
echo "peak_ua = $&out"
.endc
.end
