Nowsem quiescent current: four heads armed and idle
* ------------------------------------------------------------------
* iq.sp  --  power-up, clear, then 2 us of idle current
* ------------------------------------------------------------------
* Taken from a transient after the clear, because an operating point
* can leave the latches and the bias in any state.

.param v_start = 0
.param t_ramp  = 10u

.include benches/common/armed_modes.spice
.include benches/common/top_fixture.spice
.include benches/common/idle_inputs.spice

vclr clr_s 0 pwl(0 0 10u {vdd} 15u {vdd} 15.005u 0)

.save v(flag0) v(flag1) v(flag2) v(flag3) i(vvdda)
.save i(vrail0) i(vrail1) i(vrail2) i(vrail3) i(vlgnd0) i(vlgnd1) i(vlgnd2) i(vlgnd3)
.save i(vvrh0) i(vvrh1) i(vvrh2) i(vvrh3) i(vvrl0) i(vvrl1) i(vvrl2) i(vvrl3)

.control
set num_threads=1
tran 5n 18u

* ------------------------------------------------------------------
* average currents, 16 to 18 us
* ------------------------------------------------------------------
meas tran i_vdda avg i(vvdda) from=16u to=18u
let pins = 0
foreach source vrail0 vrail1 vrail2 vrail3 vlgnd0 vlgnd1 vlgnd2 vlgnd3 vvrh0 vvrh1 vvrh2 vvrh3 vvrl0 vvrl1 vvrl2 vvrl3
  meas tran i_pin avg i($source) from=16u to=18u
  let pins = pins + abs(i_pin)
end
meas tran f0 max v(flag0) from=16u to=18u
meas tran f1 max v(flag1) from=16u to=18u
meas tran f2 max v(flag2) from=16u to=18u
meas tran f3 max v(flag3) from=16u to=18u

* a head that latched is not idle, so the figure is refused
let latched = (f0 gt 0.5) + (f1 gt 0.5) + (f2 gt 0.5) + (f3 gt 0.5)
if latched gt 0
  echo "iq: $&latched flags set during the idle window"
  quit 1
end

let vdda_ua = -i_vdda * 1e6
let pins_na = pins * 1e9
let total_ua = vdda_ua + pins * 1e6
echo "vdda_ua = $&vdda_ua"
echo "pins_na = $&pins_na"
echo "total_ua = $&total_ua"
.endc
.end
