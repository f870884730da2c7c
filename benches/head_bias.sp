Nowsem head bias bench: follower unit currents and switch drops
* ------------------------------------------------------------------
* head_bias.sp  --  unit currents of both follower pairs, SEL edge
* ------------------------------------------------------------------
* The bias core feeds the head bias, which drives both shifters, the
* comparator's bias diodes and, through the selector, two copies of the
* comparator's input gates. SEL selects the rail pair, then the ground
* pair from 5 us, with a 10 ns edge. Zero-volt sources serve only as
* ammeters on the switched nodes and the comparator bias lines.

.include circuits/nowsem_bias.spice
.include benches/common/cmpload.spice
.include benches/common/biasload.spice

* ------------------------------------------------------------------
* supply, bias core and SEL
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

vsel   sel_s  0 pwl(0 0 5u 0 5.01u {vdd})
rsel   sel_s  sel  1k

* ------------------------------------------------------------------
* head bias and its ammeters
* ------------------------------------------------------------------
xdut   vdda 0 ibias sel nbias_out pbias_out nfollow nsink_out psource_out nowsem_head_bias
vns    nsink      nsink_out   0
vps    psource_out psource    0
vnb    nbias_out  nbias       0
vpb    pbias      pbias_out   0
xcmpb  nbias pbias vdda 0 biasload

* ------------------------------------------------------------------
* inputs, 50 mV inside their thresholds
* ------------------------------------------------------------------
vrail  rail_s 0 1.80
vvrh   vrh_s  0 1.75
vlgnd  lgnd_s 0 0
vvrl   vrl_s  0 0.05
rrail  rail_s rail  100
rvrh   vrh_s  vrefh 10k
cvrh   vrefh  0     2p
rlgnd  lgnd_s lgnd  100
rvrl   vrl_s  vrefl 10k
cvrl   vrefl  0     2p

* ------------------------------------------------------------------
* shifters, selector and comparator gates
* ------------------------------------------------------------------
xrail  vdda 0 rail vrefh nfollow nsink rs rr        nowsem_shift_rail
xgnd   vdda 0 lgnd vrefl ibias psource gs gr        nowsem_shift_ground
xsel   vdda 0 sel rs rr gs gr ins inr               nowsem_select
xlds   ins    vdda 0 cmpload
xldr   inr    vdda 0 cmpload

.save v(vdda) v(nsink_out) v(psource_out) i(vns) i(vps) i(vnb) i(vpb) i(vibias)

.control
set num_threads=1
tran 2n 10u

meas tran ibias find i(vibias) at=4.9u
let ibias_ua = ibias * 1e6
if ibias_ua lt 0.1
  echo "head_bias: bias core did not start"
  quit 1
end

* ------------------------------------------------------------------
* rail pair selected, end of the first 5 us
* ------------------------------------------------------------------
meas tran sink_on    find i(vns)          at=4.9u
meas tran source_off find i(vps)          at=4.9u
meas tran nsink_v    find v(nsink_out)    at=4.9u
meas tran nbias_i    find i(vnb)          at=4.9u
meas tran pbias_i    find i(vpb)          at=4.9u

* ------------------------------------------------------------------
* ground pair selected, end of the run
* ------------------------------------------------------------------
meas tran source_on  find i(vps)          at=9.9u
meas tran sink_off   find i(vns)          at=9.9u
meas tran supply     find v(vdda)         at=9.9u
meas tran psource_v  find v(psource_out)  at=9.9u

* ground unit current within 1% of its end value after the SEL edge
let settled = source_on * 0.99
meas tran source_up  when i(vps)=$&settled cross=last

let rail_unit_ua    = sink_on / 5 * 1e6
let ground_unit_ua  = source_on / 5 * 1e6
let unit_min_ua     = min(rail_unit_ua, ground_unit_ua)
let unit_max_ua     = max(rail_unit_ua, ground_unit_ua)
let nsink_drop_mv   = nsink_v * 1000
let psource_drop_mv = (supply - psource_v) * 1000
let off_sink_na     = sink_off * 1e9
let off_source_na   = source_off * 1e9
let nbias_ua        = nbias_i * 1e6
let pbias_ua        = pbias_i * 1e6
let settle_ns       = (source_up - 5u) * 1e9

if rail_unit_ua le 0 or ground_unit_ua le 0
  echo "head_bias: a follower pair carries no current"
  quit 1
end

echo "ibias_ua = $&ibias_ua"
echo "rail_unit_ua = $&rail_unit_ua"
echo "ground_unit_ua = $&ground_unit_ua"
echo "nsink_drop_mv = $&nsink_drop_mv"
echo "psource_drop_mv = $&psource_drop_mv"
echo "off_sink_na = $&off_sink_na"
echo "off_source_na = $&off_source_na"
echo "nbias_ua = $&nbias_ua"
echo "pbias_ua = $&pbias_ua"
echo "settle_ns = $&settle_ns"
echo "unit_max_ua = $&unit_max_ua"
echo "unit_min_ua = $&unit_min_ua"
.endc
.end
