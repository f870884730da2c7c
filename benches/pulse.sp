Nowsem pulse bench: 300 ns and 100 ns excursions past the static trip point
* ------------------------------------------------------------------
* pulse.sp  --  static trip point, then short excursions
* ------------------------------------------------------------------
* Each case runs on head (index mod 4) while the other heads stay
* armed on their rails, idle at 1.80 V against 1.55 V. The static trip
* point at the head's comparator output is bisected between operating
* points 100 mV either side of the threshold, and a transient then
* sends a 300 ns and a 100 ns excursion 40 mV past it, each after a
* clear. A slow transient ramp would read late by the comparator's
* delay at the ramp's small overdrive, and so overstate the excursion.

.param v_start = {vdd}
.param t_ramp  = 1n

* ------------------------------------------------------------------
* case under test (set from .control)
* ------------------------------------------------------------------
.param hd=0 csel=0 cpol=1 cthr=1.55 cidle=1.8
.param pa=0 pb=0

* one case alone when only is its index, every case when it is -1; a
* row's own value of only comes earlier in the run deck, and ngspice
* keeps the first definition of a parameter
.param only=-1
.csparam only={only}

.param en0=1 en1=1 en2=1 en3=1
.param sel0={hd==0 ? csel : 0} sel1={hd==1 ? csel : 0} sel2={hd==2 ? csel : 0} sel3={hd==3 ? csel : 0}
.param pol0={hd==0 ? cpol : 1} pol1={hd==1 ? cpol : 1} pol2={hd==2 ? cpol : 1} pol3={hd==3 ? cpol : 1}
.param rail0={(hd==0 && csel==0) ? 1 : 0} rail1={(hd==1 && csel==0) ? 1 : 0}
.param rail2={(hd==2 && csel==0) ? 1 : 0} rail3={(hd==3 && csel==0) ? 1 : 0}
.param gnd0={(hd==0 && csel==1) ? 1 : 0} gnd1={(hd==1 && csel==1) ? 1 : 0}
.param gnd2={(hd==2 && csel==1) ? 1 : 0} gnd3={(hd==3 && csel==1) ? 1 : 0}
.param vrh0={rail0 ? cthr : 1.55} vrh1={rail1 ? cthr : 1.55} vrh2={rail2 ? cthr : 1.55} vrh3={rail3 ? cthr : 1.55}
.param vrl0={gnd0 ? cthr : -0.15} vrl1={gnd1 ? cthr : -0.15} vrl2={gnd2 ? cthr : -0.15} vrl3={gnd3 ? cthr : -0.15}

.include benches/common/top_fixture.spice

* ------------------------------------------------------------------
* inputs: idle level and excursions in series
* ------------------------------------------------------------------
vri0 rail_s0 rp0 {rail0 ? cidle : 1.8}
vri1 rail_s1 rp1 {rail1 ? cidle : 1.8}
vri2 rail_s2 rp2 {rail2 ? cidle : 1.8}
vri3 rail_s3 rp3 {rail3 ? cidle : 1.8}
vrp0 rp0 0 pwl(0 0 1.5u 0 1.51u {rail0*pa} 1.8u {rail0*pa} 1.81u 0 4u 0 4.01u {rail0*pb} 4.1u {rail0*pb} 4.11u 0)
vrp1 rp1 0 pwl(0 0 1.5u 0 1.51u {rail1*pa} 1.8u {rail1*pa} 1.81u 0 4u 0 4.01u {rail1*pb} 4.1u {rail1*pb} 4.11u 0)
vrp2 rp2 0 pwl(0 0 1.5u 0 1.51u {rail2*pa} 1.8u {rail2*pa} 1.81u 0 4u 0 4.01u {rail2*pb} 4.1u {rail2*pb} 4.11u 0)
vrp3 rp3 0 pwl(0 0 1.5u 0 1.51u {rail3*pa} 1.8u {rail3*pa} 1.81u 0 4u 0 4.01u {rail3*pb} 4.1u {rail3*pb} 4.11u 0)

vgi0 lgnd_s0 gp0 {gnd0 ? cidle : 0}
vgi1 lgnd_s1 gp1 {gnd1 ? cidle : 0}
vgi2 lgnd_s2 gp2 {gnd2 ? cidle : 0}
vgi3 lgnd_s3 gp3 {gnd3 ? cidle : 0}
vgp0 gp0 0 pwl(0 0 1.5u 0 1.51u {gnd0*pa} 1.8u {gnd0*pa} 1.81u 0 4u 0 4.01u {gnd0*pb} 4.1u {gnd0*pb} 4.11u 0)
vgp1 gp1 0 pwl(0 0 1.5u 0 1.51u {gnd1*pa} 1.8u {gnd1*pa} 1.81u 0 4u 0 4.01u {gnd1*pb} 4.1u {gnd1*pb} 4.11u 0)
vgp2 gp2 0 pwl(0 0 1.5u 0 1.51u {gnd2*pa} 1.8u {gnd2*pa} 1.81u 0 4u 0 4.01u {gnd2*pb} 4.1u {gnd2*pb} 4.11u 0)
vgp3 gp3 0 pwl(0 0 1.5u 0 1.51u {gnd3*pa} 1.8u {gnd3*pa} 1.81u 0 4u 0 4.01u {gnd3*pb} 4.1u {gnd3*pb} 4.11u 0)

* clear until 1 us, and again from 2.6 to 3.6 us
vclr clr_s 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 2.6u 0 2.605u {vdd} 3.6u {vdd} 3.605u 0)

.save v(vdda) v(rail0) v(rail1) v(rail2) v(rail3) v(lgnd0) v(lgnd1) v(lgnd2) v(lgnd3)
.save v(flag0) v(flag1) v(flag2) v(flag3)
.save v(xdut.ibias0) v(xdut.ibias1) v(xdut.ibias2) v(xdut.ibias3)
.save v(xdut.xhead0.ins) v(xdut.xhead1.ins) v(xdut.xhead2.ins) v(xdut.xhead3.ins)
.save v(xdut.xhead0.inr) v(xdut.xhead1.inr) v(xdut.xhead2.inr) v(xdut.xhead3.inr)
.save v(xdut.xhead0.cmp) v(xdut.xhead1.cmp) v(xdut.xhead2.cmp) v(xdut.xhead3.cmp)

.control
set num_threads=1

* ------------------------------------------------------------------
* cases: threshold ends, then the comparator hand-over band
* ------------------------------------------------------------------
set names = ( rail_1v55_under rail_1v55_over rail_1v95_under rail_1v95_over gnd_m0v15_under gnd_m0v15_over gnd_0v25_under gnd_0v25_over rail_1v58_under rail_1v58_over gnd_0v00_under gnd_0v00_over gnd_0v05_under gnd_0v05_over )
compose case_sel  values 0    0    0    0    1     1     1    1    0    0    1    1     1    1
compose case_pol  values 1    0    1    0    1     0     1    0    1    0    1    0     1    0
compose case_thr  values 1.55 1.55 1.95 1.95 (-0.15) (-0.15) 0.25 0.25 1.58 1.58 0    0     0.05 0.05
compose case_idle values 1.80 1.45 2.05 1.80 0     (-0.25) 0.35 0    1.80 1.48 0.10 (-0.10) 0.15 0

* vectors made before the first analysis live in the const plot and
* so survive every later analysis of the loop
let half = 0
let excursion = 0
let supply = 0
let idle_end = 0
let trip_end = 0
let middle = 0
let out_idle = 0
let out_trip = 0
let out_middle = 0
let count = 0
let index = 0
let bracket_in = vector(2)
let bracket_out = vector(2)
let i = 0
foreach name $names
  let index = i
  let i = i + 1
  if only ge 0
    if index ne only
      continue
    end
  end
  let mode_head = index - 4 * floor(index / 4)
  let mode_sel = case_sel[index]
  let mode_pol = case_pol[index]
  let mode_thr = case_thr[index]
  let mode_idle = case_idle[index]
  let mode_dir = 1 - 2 * mode_pol
  set h = $&mode_head
  if mode_sel = 0
    set pin = rail
    set source = vri$h
    set node = rail$h
  else
    set pin = lgnd
    set source = vgi$h
    set node = lgnd$h
  end
  if mode_pol = 0
    set edge = rise
  else
    set edge = fall
  end

  * static trip point, bisected from 100 mV either side; every operating
  * point must find the head's bias diode conducting, because one that
  * ngspice reached from a dead core would decide the bracket wrongly
  alterparam hd = $&mode_head
  alterparam csel = $&mode_sel
  alterparam cpol = $&mode_pol
  alterparam cthr = $&mode_thr
  alterparam cidle = $&mode_idle
  alterparam pa = 0
  alterparam pb = 0
  reset
  let idle_end = mode_thr - mode_dir * 0.1
  alter $source dc = idle_end
  op
  let supply = v(vdda)
  let half = supply / 2
  if v(vdda) - v(xdut.ibias$h) lt 0.15
    echo "pulse: bias line of head $h off at an operating point of $name"
    quit 1
  end
  let idle_end = v($node)
  let out_idle = v(xdut.xhead{$h}.cmp)
  let trip_end = mode_thr + mode_dir * 0.1
  alter $source dc = trip_end
  op
  if v(vdda) - v(xdut.ibias$h) lt 0.15
    echo "pulse: bias line of head $h off at an operating point of $name"
    quit 1
  end
  let trip_end = v($node)
  let out_trip = v(xdut.xhead{$h}.cmp)
  if mode_dir * (out_idle - half) gt 0
    echo "pulse: $name is tripped 100 mV inside its threshold"
    quit 1
  end
  if mode_dir * (out_trip - half) lt 0
    echo "pulse: $name is not tripped 100 mV past its threshold"
    quit 1
  end
  let count = 0
  while count lt 11
    let middle = (idle_end + trip_end) / 2
    alter $source dc = middle
    op
    if v(vdda) - v(xdut.ibias$h) lt 0.15
      echo "pulse: bias line of head $h off at an operating point of $name"
      quit 1
    end
    let middle = v($node)
    let out_middle = v(xdut.xhead{$h}.cmp)
    if mode_dir * (out_middle - half) gt 0
      let trip_end = middle
      let out_trip = out_middle
    else
      let idle_end = middle
      let out_idle = out_middle
    end
    let count = count + 1
  end

  * bracket to file in rising input, where CMP always rises
  if mode_dir gt 0
    let bracket_in[0] = idle_end
    let bracket_in[1] = trip_end
    let bracket_out[0] = out_idle
    let bracket_out[1] = out_trip
  else
    let bracket_in[0] = trip_end
    let bracket_in[1] = idle_end
    let bracket_out[0] = out_trip
    let bracket_out[1] = out_idle
  end
  let trip_in = bracket_in
  let trip_out = bracket_out
  setscale trip_in
  wrdata pulse_{$name}_trip.txt trip_out

  * excursions 40 mV past the bracket's untripped end. Steps of up to
  * 4 ns halve the run, and the step control still resolves the edges:
  * two cases at ss moved by 0.34 and 0.55 ns against 1 ns steps.
  let excursion = idle_end + mode_dir * 0.04 - mode_idle
  alterparam pa = $&excursion
  alterparam pb = $&excursion
  reset
  tran 1n 5u 0 4n
  wrdata pulse_{$name}.txt v({$pin}{$h}) v(xdut.xhead{$h}.ins) v(xdut.xhead{$h}.inr) v(flag{$h})
  echo "pulse_case $name $&mode_head $&mode_sel $edge $&mode_thr"
end
.endc
.end
