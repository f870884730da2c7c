Nowsem start-up bench: 10 us supply ramp, clear held until 15 us
* ------------------------------------------------------------------
* startup.sp  --  power-up of the whole monitor to armed
* ------------------------------------------------------------------
* CLR follows the supply while it ramps, as the controller's buffers
* would, and falls at 15 us. The bias lines and each head's TRIP node
* are recorded for the post-processing. The drawn head is extracted
* flat, so the logic's TRIP node is the head's net xlogic_trip.

.param v_start = 0
.param t_ramp  = 10u

.include benches/common/armed_modes.spice
.include benches/common/top_fixture.spice
.include benches/common/idle_inputs.spice

vclr clr_s 0 pwl(0 0 10u {vdd} 15u {vdd} 15.005u 0)

.save v(vdda) v(flag0) v(flag1) v(flag2) v(flag3)
.save v(xdut.ibias0) v(xdut.ibias1) v(xdut.ibias2) v(xdut.ibias3)
.save v(xdut.xhead0.xlogic_trip) v(xdut.xhead1.xlogic_trip) v(xdut.xhead2.xlogic_trip) v(xdut.xhead3.xlogic_trip)

.control
set num_threads=1
tran 5n 25u
let vsg0 = v(vdda) - v(xdut.ibias0)
let vsg1 = v(vdda) - v(xdut.ibias1)
let vsg2 = v(vdda) - v(xdut.ibias2)
let vsg3 = v(vdda) - v(xdut.ibias3)
wrdata startup_bias.txt vsg0 vsg1 vsg2 vsg3
wrdata startup_trip.txt v(xdut.xhead0.xlogic_trip) v(xdut.xhead1.xlogic_trip) v(xdut.xhead2.xlogic_trip) v(xdut.xhead3.xlogic_trip)
wrdata startup_flag.txt v(flag0) v(flag1) v(flag2) v(flag3)
.endc
.end
