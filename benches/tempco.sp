Nowsem tempco bench: trip point at -40, 27 and 85 C
* ------------------------------------------------------------------
* tempco.sp  --  trip point of one head at three temperatures
* ------------------------------------------------------------------
* The temperature is set inside the run, so the log line before each
* analysis shows which one it ran at. Each trip point is bisected
* between operating points 100 mV either side of the threshold.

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
let middle = 0
let out_low = 0
let out_high = 0
let out_middle = 0
let count = 0
let bracket_in = vector(2)
let bracket_out = vector(2)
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
    let low = mode_thr - 0.1
    alter $source dc = low
    op
    if i(vibias) lt 1e-7
      echo "tempco: head bias under 0.1 uA at an operating point of $name at $celsius C"
      quit 1
    end
    let low = v($node)
    let out_low = v(xhead.cmp)
    let high = mode_thr + 0.1
    alter $source dc = high
    op
    if i(vibias) lt 1e-7
      echo "tempco: head bias under 0.1 uA at an operating point of $name at $celsius C"
      quit 1
    end
    let high = v($node)
    let out_high = v(xhead.cmp)
    if out_low gt half
      echo "tempco: $name is tripped 100 mV below its threshold at $celsius C"
      quit 1
    end
    if out_high lt half
      echo "tempco: $name is not tripped 100 mV above its threshold at $celsius C"
      quit 1
    end

    * 11 halvings of the 200 mV bracket, 98 uV
    let count = 0
    while count lt 11
      let middle = (low + high) / 2
      alter $source dc = middle
      op
      if i(vibias) lt 1e-7
        echo "tempco: head bias under 0.1 uA at an operating point of $name at $celsius C"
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

    let bracket_in[0] = low
    let bracket_in[1] = high
    let bracket_out[0] = out_low
    let bracket_out[1] = out_high
    let trip_in = bracket_in
    let trip_out = bracket_out
    setscale trip_in
    wrdata tempco_{$name}_{$celsius}.txt trip_out
    echo "tempco_case $name $celsius $&mode_thr"
    let i = i + 1
  end
end
.endc
.end
