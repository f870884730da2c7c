Nowsem rail shifter bench: follower pair offset at equal inputs
* ------------------------------------------------------------------
* shift_rail.sp  --  RS minus RR over the rail threshold range
* ------------------------------------------------------------------
* RAIL and VREFH come from one source through their own impedances, so
* the two followers settle to the same gate voltage, as at the trip
* point. The source steps through the thresholds with 10 ns edges and
* RS minus RR is read at the end of each 2 us step. The bias core feeds
* the head bias, which biases the pair, and the selector passes RS and
* RR to two copies of the comparator's input gates.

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

vsel   sel_s  0 0
rsel   sel_s  sel  1k
xbias  vdda 0 ibias sel nbias pbias nfollow nsink psource nowsem_head_bias
xcmpb  nbias pbias vdda 0 biasload

* ------------------------------------------------------------------
* inputs, one staircase through both impedances
* ------------------------------------------------------------------
vin    in_s   0 pwl(0 1.55 2u 1.55 2.01u 1.60 4u 1.60 4.01u 1.65 6u 1.65 6.01u 1.70
+                    8u 1.70 8.01u 1.75 10u 1.75 10.01u 1.80 12u 1.80 12.01u 1.85
+                    14u 1.85 14.01u 1.90 16u 1.90 16.01u 1.95)
rrail  in_s   rail  100
rvrh   in_s   vrefh 10k
cvrh   vrefh  0     2p

* ------------------------------------------------------------------
* rail pair, selector and comparator gates
* ------------------------------------------------------------------
* The unselected ground pair is modelled by its follower output
* resistances, as in the selector bench.
xdut   vdda 0 rail vrefh nfollow nsink rs rr nowsem_shift_rail
vgnd   gnd_s  0 0.5
rgs    gnd_s  gs    23k
rgr    gnd_s  gr    92k
xsel   vdda 0 sel rs rr gs gr ins inr nowsem_select
xlds   ins    vdda 0 cmpload
xldr   inr    vdda 0 cmpload

.save v(rs) v(rr) v(rail) v(vrefh) i(vibias)

.control
set num_threads=1
tran 2n 18u

meas tran ibias find i(vibias) at=1u
let ibias_ua = ibias * 1e6
if ibias_ua lt 0.1
  echo "shift_rail: bias core did not start"
  quit 1
end

* ------------------------------------------------------------------
* RS minus RR at the end of each step
* ------------------------------------------------------------------
compose level values 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95
let offset_mv = 0
let worst_level = 0
let i = 0
while i < 9
  let when = (i + 1) * 2e-6 - 20e-9
  meas tran rs_end find v(rs) at=$&when
  meas tran rr_end find v(rr) at=$&when
  let offset = (rs_end - rr_end) * 1000
  let threshold = level[i]
  echo "step $&threshold V: rs $&rs_end V, rs - rr $&offset mV"
  if abs(offset) ge abs(offset_mv)
    let offset_mv = offset
    let worst_level = level[i]
  end
  if i = 0
    let rs_low_v = rs_end
  end
  let i = i + 1
end
let rs_high_v = rs_end

echo "shift_rail: worst offset at $&worst_level V"
echo "ibias_ua = $&ibias_ua"
echo "rs_low_v = $&rs_low_v"
echo "rs_high_v = $&rs_high_v"
echo "offset_mv = $&offset_mv"
.endc
.end
