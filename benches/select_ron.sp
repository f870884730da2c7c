Nowsem selector bench: on-resistance over the comparator input window
* ------------------------------------------------------------------
* select_ron.sp  --  selected-path resistance and SEL settling
* ------------------------------------------------------------------
* Each selected path is measured pin to pin with a 1 A small-signal
* current into INS and INR at 1 Hz, so the source resistances drop out.
* The transient then switches SEL with a real edge and times the
* settling of INS and INR onto the newly selected pair.

.param lev    = 0.6
.param selhi  = 0
.param t_edge = 10n

.include benches/common/cmpload.spice

* ------------------------------------------------------------------
* supply and SEL
* ------------------------------------------------------------------
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
cvdda vdda   0    100p

vsel  sel_s 0 pwl(0 {selhi*vdd} 1u {selhi*vdd} {1u+t_edge} {(1-selhi)*vdd})
rsel  sel_s sel 1k

* ------------------------------------------------------------------
* shifted pairs, follower output resistance estimates
* ------------------------------------------------------------------
* Signal followers run at 1.4 uA and replicas at 0.35 uA, about 23 and
* 92 kohm in weak inversion. The ground pair idles 0.3 V from the rail
* pair so that the transient has a step to settle.
vrs   rs_s  0 {lev}
vrr   rr_s  0 {lev}
vgs   gs_s  0 {lev-0.3}
vgr   gr_s  0 {lev-0.3}
rrs   rs_s  rs  23k
rrr   rr_s  rr  92k
rgs   gs_s  gs  23k
rgr   gr_s  gr  92k

* ------------------------------------------------------------------
* selector, comparator gates and small-signal test currents
* ------------------------------------------------------------------
xdut  vdda 0 sel rs rr gs gr ins inr nowsem_select
xlds  ins  vdda 0 cmpload
xldr  inr  vdda 0 cmpload
iins  0    ins  dc 0 ac 1
iinr  0    inr  dc 0 ac 1

.control
set num_threads=1

* ------------------------------------------------------------------
* on-resistance, rail pair then ground pair, 0.15 to 1.20 V
* ------------------------------------------------------------------
let ron_max = 0
let worst_level = 0
let points = 0
foreach sel 0 1
  alterparam selhi = $sel
  foreach level 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
    if $sel = 0
      alterparam lev = $level
      set sig = rs
      set rep = rr
    else
      alterparam lev = $level + 0.3
      set sig = gs
      set rep = gr
    end
    reset
    ac lin 1 1 1
    let ron_sig = mag(v(ins) - v($sig)) / 1000
    let ron_rep = mag(v(inr) - v($rep)) / 1000
    let ron = max(ron_sig, ron_rep)
    if ron > ron_max
      let ron_max = ron
      let worst_level = $level
    end
    let points = points + 1
  end
end
echo "select_ron: $&points points, worst at $&worst_level V"
echo "ron_max_kohm = $&ron_max"

* ------------------------------------------------------------------
* SEL edge at 1 us: rail pair at 1.0 V to ground pair at 0.7 V
* ------------------------------------------------------------------
alterparam selhi = 0
alterparam lev = 1.0
reset
tran 1n 3u
meas tran ins_end find v(ins) at=2.9u
meas tran inr_end find v(inr) at=2.9u
let ins_high = ins_end + 0.001
let inr_high = inr_end + 0.001
meas tran t_ins when v(ins)=$&ins_high fall=last
meas tran t_inr when v(inr)=$&inr_high fall=last
let settle_ns = (max(t_ins, t_inr) - 1u) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
