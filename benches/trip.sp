Nowsem trip bench: static trip point of one head against its threshold
* ------------------------------------------------------------------
* trip.sp  --  bisection of the operating point at each threshold
* ------------------------------------------------------------------
* signoff runs ngspice in HSPICE compatibility, where every dc sweep
* point and every op solves from scratch with gmin stepping. A sweep
* therefore neither follows a state nor saves time, so the trip point
* is bisected between two operating points 50 mV either side of the
* threshold. The last bracket goes to file for the post-processing.

.include benches/common/head_fixture.spice

vrail rail_s 0 1.8
vlgnd lgnd_s 0 0
vvrh  vrh_s    0 1.55
vvrl  vrl_s    0 -0.15
vsel  sel_s    0 0

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and
* so survive every later analysis of the loop
let supply = 0
let half = 0
let i = 0
let mode_sel = 0
let mode_thr = 0
let ibias_ua = 0
let low = 0
let high = 0
let middle = 0
let out_low = 0
let out_high = 0
let out_middle = 0
let count = 0
let bracket_in = vector(2)
let bracket_out = vector(2)
set names = ( rail_1v55 rail_1v58 rail_1v65 rail_1v75 rail_1v85 rail_1v95 gnd_m0v15 gnd_m0v10 gnd_m0v05 gnd_0v00 gnd_0v05 gnd_0v10 gnd_0v15 gnd_0v20 gnd_0v25 )
compose case_sel values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
compose case_thr values 1.55 1.58 1.65 1.75 1.85 1.95 (-0.15) (-0.10) (-0.05) 0 0.05 0.10 0.15 0.20 0.25
op
let supply = v(vdda)
let half = supply / 2
let ibias_ua = i(vibias) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua lt 0.1
  echo "trip: bias core did not start"
  quit 1
end

* ------------------------------------------------------------------
* thresholds: rail every 100 mV and 1.58 V, ground every 50 mV
* ------------------------------------------------------------------
let i = 0
foreach name $names
  let mode_sel = case_sel[i]
  let mode_thr = case_thr[i]
  if mode_sel = 0
    set source = vrail
    set node = rail_s
    alter vsel dc = 0
    alter vvrh dc = $&mode_thr
    alter vlgnd dc = 0
  else
    set source = vlgnd
    set node = lgnd_s
    alter vsel dc = $&supply
    alter vvrl dc = $&mode_thr
    alter vrail dc = 1.8
  end

  * bracket ends
  let low = mode_thr - 0.05
  alter $source dc = low
  op
  if i(vibias) lt 1e-7
    echo "trip: head bias under 0.1 uA at an operating point of $name"
    quit 1
  end
  let low = v($node)
  let out_low = v(xhead.cmp)
  let high = mode_thr + 0.05
  alter $source dc = high
  op
  if i(vibias) lt 1e-7
    echo "trip: head bias under 0.1 uA at an operating point of $name"
    quit 1
  end
  let high = v($node)
  let out_high = v(xhead.cmp)
  if out_low gt half
    echo "trip: $name is tripped 50 mV below its threshold"
    quit 1
  end
  if out_high lt half
    echo "trip: $name is not tripped 50 mV above its threshold"
    quit 1
  end

  * 10 halvings of the 100 mV bracket, 98 uV. The source takes the
  * vector itself, because a $& substitution keeps only six digits.
  let count = 0
  while count lt 10
    let middle = (low + high) / 2
    alter $source dc = middle
    op
    if i(vibias) lt 1e-7
      echo "trip: head bias under 0.1 uA at an operating point of $name"
      quit 1
    end
    let middle = v($node)
    let out_middle = v(xhead.cmp)
    if out_middle gt half
      let high = middle
      let out_high = out_middle
    else
      let low = middle
      let out_low = out_middle
    end
    let count = count + 1
  end

  * last bracket to file, the input as its scale
  let bracket_in[0] = low
  let bracket_in[1] = high
  let bracket_out[0] = out_low
  let bracket_out[1] = out_high
  let trip_in = bracket_in
  let trip_out = bracket_out
  setscale trip_in
  wrdata trip_{$name}.txt trip_out
  echo "trip_case $name $&mode_sel $&mode_thr"
  let i = i + 1
end
.endc
.end
