Nowsem pulse bench: 300 ns and 100 ns excursions past the static trip point
* ------------------------------------------------------------------
* pulse.sp  --  static trip point, then short excursions
* ------------------------------------------------------------------
* Each case runs on head (index mod 4) while the other heads stay
* armed on their rails, idle at 1.80 V against 1.55 V. A DC sweep of
* the input in the trip direction finds the static trip point at the
* head's comparator output, in three steps from 5 mV to 50 uV. A transient then sends a
* 300 ns and a 100 ns excursion 40 mV past it, each after a clear.
* A slow transient ramp would read late by the comparator's delay at
* the ramp's small overdrive, and so overstate the excursion.

.param v_start = {vdd}
.param t_ramp  = 1n

* ------------------------------------------------------------------
* case under test (set from .control)
* ------------------------------------------------------------------
.param hd=0 csel=0 cpol=1 cthr=1.55 cidle=1.8
.param pa=0 pb=0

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
vrp0 rp0 0 pwl(0 0 4u 0 4.01u {rail0*pa} 4.3u {rail0*pa} 4.31u 0 10u 0 10.01u {rail0*pb} 10.1u {rail0*pb} 10.11u 0)
vrp1 rp1 0 pwl(0 0 4u 0 4.01u {rail1*pa} 4.3u {rail1*pa} 4.31u 0 10u 0 10.01u {rail1*pb} 10.1u {rail1*pb} 10.11u 0)
vrp2 rp2 0 pwl(0 0 4u 0 4.01u {rail2*pa} 4.3u {rail2*pa} 4.31u 0 10u 0 10.01u {rail2*pb} 10.1u {rail2*pb} 10.11u 0)
vrp3 rp3 0 pwl(0 0 4u 0 4.01u {rail3*pa} 4.3u {rail3*pa} 4.31u 0 10u 0 10.01u {rail3*pb} 10.1u {rail3*pb} 10.11u 0)

vgi0 lgnd_s0 gp0 {gnd0 ? cidle : 0}
vgi1 lgnd_s1 gp1 {gnd1 ? cidle : 0}
vgi2 lgnd_s2 gp2 {gnd2 ? cidle : 0}
vgi3 lgnd_s3 gp3 {gnd3 ? cidle : 0}
vgp0 gp0 0 pwl(0 0 4u 0 4.01u {gnd0*pa} 4.3u {gnd0*pa} 4.31u 0 10u 0 10.01u {gnd0*pb} 10.1u {gnd0*pb} 10.11u 0)
vgp1 gp1 0 pwl(0 0 4u 0 4.01u {gnd1*pa} 4.3u {gnd1*pa} 4.31u 0 10u 0 10.01u {gnd1*pb} 10.1u {gnd1*pb} 10.11u 0)
vgp2 gp2 0 pwl(0 0 4u 0 4.01u {gnd2*pa} 4.3u {gnd2*pa} 4.31u 0 10u 0 10.01u {gnd2*pb} 10.1u {gnd2*pb} 10.11u 0)
vgp3 gp3 0 pwl(0 0 4u 0 4.01u {gnd3*pa} 4.3u {gnd3*pa} 4.31u 0 10u 0 10.01u {gnd3*pb} 10.1u {gnd3*pb} 10.11u 0)

* clear until 3 us, and again from 6 to 9 us
vclr clr_s 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 6u 0 6.005u {vdd} 9u {vdd} 9.005u 0)

.save v(vdda) v(rail0) v(rail1) v(rail2) v(rail3) v(lgnd0) v(lgnd1) v(lgnd2) v(lgnd3)
.save v(flag0) v(flag1) v(flag2) v(flag3)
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
let trip_level = 0
let supply = 0
let sweep_from = 0
let sweep_to = 0
let sweep_step = 0
let coarse = 0
let medium = 0
let fine = 0
let i = 0
foreach name $names
  let mode_head = i - 4 * floor(i / 4)
  let mode_sel = case_sel[i]
  let mode_pol = case_pol[i]
  let mode_thr = case_thr[i]
  let mode_idle = case_idle[i]
  let mode_dir = 1 - 2 * mode_pol
  set h = $&mode_head
  if mode_sel = 0
    set pin = rail
    set source = vri$h
  else
    set pin = lgnd
    set source = vgi$h
  end
  if mode_pol = 0
    set edge = rise
  else
    set edge = fall
  end

  * static trip point, swept in the trip direction
  alterparam hd = $&mode_head
  alterparam csel = $&mode_sel
  alterparam cpol = $&mode_pol
  alterparam cthr = $&mode_thr
  alterparam cidle = $&mode_idle
  alterparam pa = 0
  alterparam pb = 0
  reset
  let sweep_from = mode_thr - mode_dir * 0.1
  let sweep_to = mode_thr + mode_dir * 0.1
  let sweep_step = mode_dir * 5m
  dc $source $&sweep_from $&sweep_to $&sweep_step
  let supply = v(vdda)[0]
  let half = supply / 2
  meas dc coarse when v(xdut.xhead{$h}.cmp)=$&half $edge=1
  let sweep_from = coarse - mode_dir * 5m
  let sweep_to = coarse + mode_dir * 5m
  let sweep_step = mode_dir * 0.5m
  dc $source $&sweep_from $&sweep_to $&sweep_step
  meas dc medium when v(xdut.xhead{$h}.cmp)=$&half $edge=1
  let sweep_from = medium - mode_dir * 0.5m
  let sweep_to = medium + mode_dir * 0.5m
  let sweep_step = mode_dir * 50u
  dc $source $&sweep_from $&sweep_to $&sweep_step
  meas dc fine when v(xdut.xhead{$h}.cmp)=$&half $edge=1
  let trip_level = fine

  * excursions 40 mV past it
  let excursion = trip_level + mode_dir * 0.04 - mode_idle
  alterparam pa = $&excursion
  alterparam pb = $&excursion
  reset
  tran 1n 11.5u
  wrdata pulse_{$name}.txt v({$pin}{$h}) v(xdut.xhead{$h}.ins) v(xdut.xhead{$h}.inr) v(flag{$h})
  echo "pulse_case $name $&mode_head $&mode_sel $edge $&mode_thr $&trip_level"
  let i = i + 1
end
.endc
.end
