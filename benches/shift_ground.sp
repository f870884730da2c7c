Nowsem ground shifter bench: follower pair offset at equal inputs
* ------------------------------------------------------------------
* shift_ground.sp  --  GS minus GR over the ground threshold range
* ------------------------------------------------------------------
* LGND and VREFL come from one source through their own impedances, so
* the two followers settle to the same gate voltage, as at the trip
* point. The source steps through the thresholds with 10 ns edges and
* GS minus GR is read at the end of each 2 us step. The bias core feeds
* the head bias, which sources the pair and drives its PFOLLOW gates
* from the IBIAS line as in the head, and the selector passes GS and GR
* to two copies of the comparator's input gates.

.include circuits/nowsem_bias.spice
.include benches/common/cmpload.spice
.include benches/common/biasload.spice

* ------------------------------------------------------------------
* supply, bias core and head bias
* ------------------------------------------------------------------
vvdda  vdda_s 0 {vdd}
rvdda  vdda_s vdda 1
cvdda  vdda   0    100p

xcore  vdda 0 ibias_core spare1 spare2 spare3 nowsem_bias
vibias ibias  ibias_core 0
rsp1   spare1 vdda 1k
rsp2   spare2 vdda 1k
rsp3   spare3 vdda 1k
cwib   ibias  0    40f

vsel   sel_s  0 {vdd}
rsel   sel_s  sel  1k
xbias  vdda 0 ibias sel nbias pbias nfollow nsink psource nowsem_head_bias
xcmpb  nbias pbias vdda 0 biasload

* ------------------------------------------------------------------
* inputs, one staircase through both impedances
* ------------------------------------------------------------------
vin    in_s   0 pwl(0 -0.15 2u -0.15 2.01u -0.10 4u -0.10 4.01u -0.05 6u -0.05 6.01u 0
+                    8u 0 8.01u 0.05 10u 0.05 10.01u 0.10 12u 0.10 12.01u 0.15
+                    14u 0.15 14.01u 0.20 16u 0.20 16.01u 0.25)
rlgnd  in_s   lgnd  100
rvrl   in_s   vrefl 10k
cvrl   vrefl  0     2p

* ------------------------------------------------------------------
* ground pair, selector and comparator gates
* ------------------------------------------------------------------
* The unselected rail pair is modelled by its follower output
* resistances, as in the selector bench.
xdut   vdda 0 lgnd vrefl ibias psource gs gr nowsem_shift_ground
vrail  rail_s 0 1.0
rrs    rail_s rs    23k
rrr    rail_s rr    92k
xsel   vdda 0 sel rs rr gs gr ins inr nowsem_select
xlds   ins    vdda 0 cmpload
xldr   inr    vdda 0 cmpload

.save v(gs) v(gr) v(lgnd) v(vrefl) i(vibias)

.control
set num_threads=1
tran 2n 18u

meas tran ibias find i(vibias) at=1u
let ibias_ua = ibias * 1e6
if ibias_ua lt 0.1
  echo "shift_ground: bias core did not start"
  quit 1
end

* ------------------------------------------------------------------
* GS minus GR at the end of each step
* ------------------------------------------------------------------
compose level values (-0.15) (-0.10) (-0.05) 0 0.05 0.10 0.15 0.20 0.25
let offset_mv = 0
let worst_level = 0
let i = 0
while i < 9
  let when = (i + 1) * 2e-6 - 20e-9
  meas tran gs_end find v(gs) at=$&when
  meas tran gr_end find v(gr) at=$&when
  let offset = (gs_end - gr_end) * 1000
  let threshold = level[i]
  echo "step $&threshold V: gs $&gs_end V, gs - gr $&offset mV"
  if abs(offset) ge abs(offset_mv)
    let offset_mv = offset
    let worst_level = level[i]
  end
  if i = 0
    let gs_low_v = gs_end
  end
  let i = i + 1
end
let gs_high_v = gs_end

echo "shift_ground: worst offset at $&worst_level V"
echo "ibias_ua = $&ibias_ua"
echo "gs_low_v = $&gs_low_v"
echo "gs_high_v = $&gs_high_v"
echo "offset_mv = $&offset_mv"
.endc
.end
