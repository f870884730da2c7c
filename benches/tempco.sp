Nowsem tempco bench: trip point at -40, 27 and 85 C
* ------------------------------------------------------------------
* tempco.sp  --  trip point of one head at three temperatures
* ------------------------------------------------------------------
* The temperature is set inside the run, so the log line before each
* analysis shows which one it ran at.

.include benches/common/head_fixture.spice

vrail rail_s 0 1.8
vlgnd lgnd_s 0 0
vvrh  vrh_s  0 1.55
vvrl  vrl_s  0 -0.15
vsel  sel_s  0 0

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
set names = ( rail_1v55 rail_1v95 gnd_m0v15 gnd_0v25 )
compose case_sel values 0    0    1     1
compose case_thr values 1.55 1.95 (-0.15) 0.25
op
let supply = v(vdda)
let half = supply / 2

foreach celsius -40 27 85
  option temp=$celsius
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

    * coarse 5 mV, medium 0.5 mV, then 50 uV steps upwards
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
    wrdata tempco_{$name}_{$celsius}.txt v(xhead.cmp)
    echo "tempco_case $name $celsius $&mode_thr"
    let i = i + 1
  end
end
.endc
.end
