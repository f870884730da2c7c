Nowsem trip bench: static trip point of one head against its threshold
* ------------------------------------------------------------------
* trip.sp  --  stepped DC search at each threshold
* ------------------------------------------------------------------
* The comparator output of the head is swept through its decision
* point, up and then down, so that any hysteresis shows as two trip
* points. The worst of the two is the figure, and the worst over each
* range is the range figure.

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
let low = 0
let high = 0
let coarse = 0
let medium = 0
let ibias_ua = 0
set names = ( rail_1v55 rail_1v58 rail_1v65 rail_1v75 rail_1v85 rail_1v95 gnd_m0v15 gnd_m0v10 gnd_m0v05 gnd_0v00 gnd_0v05 gnd_0v10 gnd_0v15 gnd_0v20 gnd_0v25 )
compose case_sel values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
compose case_thr values 1.55 1.58 1.65 1.75 1.85 1.95 (-0.15) (-0.10) (-0.05) 0 0.05 0.10 0.15 0.20 0.25
op
let supply = v(vdda)
let half = supply / 2
let ibias_ua = i(vibias) * 1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua lt 0.1
  echo "trip: bias core did not ramp_start"
  quit 1
end

* ------------------------------------------------------------------
* thresholds: rail every 100 mV and 1.58 V, ground every 50 mV
* ------------------------------------------------------------------
* The comparator's pairs hand over at a common mode that moves with the
* corner, so both ranges are stepped rather than a few fixed points.

let i = 0
foreach name $names
  let mode_sel = case_sel[i]
  let mode_thr = case_thr[i]
  if mode_sel = 0
    set source = vrail
    alter vsel dc = 0
    alter vvrh dc = $&mode_thr
    alter vlgnd dc = 0
  else
    set source = vlgnd
    alter vsel dc = $&supply
    alter vvrl dc = $&mode_thr
    alter vrail dc = 1.8
  end

  * coarse 5 mV, medium 0.5 mV, then 50 uV steps up and down
  let low = mode_thr - 0.1
  let high = mode_thr + 0.1
  dc $source $&low $&high 5m
  meas dc coarse when v(xhead.cmp)=$&half rise=1
  let low = coarse - 5m
  let high = coarse + 5m
  dc $source $&low $&high 0.5m
  meas dc medium when v(xhead.cmp)=$&half rise=1
  let low = medium - 0.5m
  let high = medium + 0.5m
  dc $source $&low $&high 50u
  wrdata trip_{$name}_up.txt v(xhead.cmp)
  let low = coarse - 5m
  let high = coarse + 5m
  dc $source $&high $&low -0.5m
  meas dc medium when v(xhead.cmp)=$&half fall=1
  let low = medium - 0.5m
  let high = medium + 0.5m
  dc $source $&high $&low -50u
  wrdata trip_{$name}_down.txt v(xhead.cmp)
  echo "trip_case $name $&mode_sel $&mode_thr"
  let i = i + 1
end
.endc
.end
