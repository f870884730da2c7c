Nowsem design review findings
=============================

1. Findings and their coverage
------------------------------

The plan was read against the specification before any design work, and
each finding was given a test or a run. The table below lists every
finding with its failing case, its severity, the fix taken, and the test
or run that covers it. Rows 9 and 10 come from a second reading of the
plan. Rows 11 to 16 come from the review of the architecture change
(per-head references, hand-over cases, bias interface, DC trip search),
and rows 17 to 20 from the review of the comparator's second cut (regular
NMOS pair, PMOS pair well at VDDA). Both reviews read the specification,
the plan and the change alone, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Rail falls from 1.80 V to 1.51 V at ss -40 C 1.62 V. The NMOS
       follower at 0.25 uA slews its load in 55 to 105 ns and the delay
       total reaches 300 to 325 ns against the 300 ns row.
     - blocker
     - Only the selected follower pair is biased, split 4:1 from one unit
       (0.8 uA signal, 0.2 uA replica at the same density). The delay
       budget carries a follower line.
     - pulse bench: every excursion starts from the nominal level or
       100 mV inside the threshold, and the follower lag is printed beside
       the delay (pulse.missed at every corner).
   * - 2
     - With the LVT PMOS pair coefficient of 15.4 mV um, small ground
       followers and comparator PMOS pair push the ground trip error past
       30 mV at three sigma.
     - blocker
     - Minimum areas per contributor: LVT PMOS follower units 12 um2 or
       more, comparator LVT PMOS pair 13 um2 or more a device, mirrors
       sized like the pairs.
     - trip bench, 30 seeds at every corner (trip_error_* rows).
   * - 3
     - At ss -40 C 1.62 V the NMOS LVT pair needs about 0.70 V and the
       PMOS LVT pair stops near 0.65 V, so a rail near 1.56 to 1.60 V or
       a ground near 0 V lands in a dead band.
     - major
     - The plan tied the comparator PMOS pair's well to its common
       source. The second cut of the comparator ties it to VDDA and uses
       long NMOS diodes instead (see the design notes), and holds the
       hand-over by measurement at every corner.
     - trip bench figures rail_1v58, gnd_0v00 and gnd_0v05 and the pulse
       bench hand-over cases (see rows 9 and 10).
   * - 4
     - With its body at VSSA the NMOS follower gain is about 0.84, so a
       40 mV rail overdrive reaches the comparator as about 34 mV and the
       comparator offset is magnified by 1/0.84 at the rail.
     - minor
     - The comparator delay is budgeted at 34 mV overdrive, and trip
       errors are measured at the pin, so the gain is inside every
       figure.
     - pulse bench (40 mV at the pin) and trip bench.
   * - 5
     - A bias that settles at 14.9 us leaves comparators moving at the
       clear release at 15 us, and a head can latch a false flag.
     - major
     - The bias must be within 5% 2 us after the ramp ends and every head
       settled by 14 us.
     - startup bench (startup.armed_us, startup.false_flags) and bias
       bench at 1, 10 and 100 us ramps (bias.start_us).
   * - 6
     - Two heads that trip within the lockout delay (1 to 2 ns) both
       latch, and the controller could report either as first.
     - major
     - The controller reports the lowest index and sets MULTI. The
       datasheet states the window.
     - order bench: two excursions 10 ns apart on two heads in the same
       mode, in both orders. capture bench (Icarus, head model): ties
       inside the lockout window report the lowest index and MULTI (rows
       capture_index and capture_bench), and the planted fault
       capture_tie_priority (reversed priority) fails capture_index.
   * - 7
     - A clock or flag entering d_cosim through an adc_bridge with a gap
       between in_low and in_high reads X on a slow edge, and the counter
       can step twice.
     - major
     - Clock and reset as XSPICE digital sources, flags through
       adc_bridge with in_low equal to in_high at half of VDDA, and the
       wrapper stops on any X or Z.
     - cosim bench at tt: clock and CPU interface from d_source, flags
       through adc_bridge at half of VDDA, controller outputs through
       dac_bridge and kit-device buffers, the wrapper halting the run on
       any X or Z (rows cosim and cosim_checks, 0 errors in 161 checks).
       The reset test prints capture.reset_unknowns (row capture_reset).
   * - 8
     - Four trip rows with 30 seeds at three corners on the whole top
       would exceed 30 minutes of CI on 8 cores.
     - minor
     - Trip and tempco benches simulate one head with the bias, by DC
       sweeps, coarse then fine.
     - CI time table in the README, from the last full run.
   * - 9
     - A single VREFH and VREFL are shared by all heads. With rails idle
       at 1.80 V, a head armed for undershoot at 1.65 V and one armed for
       overshoot at 1.95 V cannot both be armed: one sees its rail on the
       tripped side, latches at the clear release and locks out the rest.
     - major
     - nowsem_top has one reference pair per head (VREFH0 to VREFH3,
       VREFL0 to VREFL3).
     - function bench arms four heads in mixed modes at once with every
       rail at 1.80 V and every ground at 0 V.
   * - 10
     - No binding row tested the comparator hand-over band. At ss -40 C
       1.62 V a ground threshold of 0.05 V puts the shifted reference near
       0.77 V, between the pairs, where delay and offset are least
       certain, yet none of the eight pulse cases lands there.
     - major
     - Rail 1.58 V and ground 0 V and 0.05 V, in both polarities, are
       counted in pulse.missed, and their trip errors are binding project
       rows at 30 mV.
     - pulse bench (14 cases), trip bench rows trip_error_rail_1v58,
       trip_error_gnd_0v00 and trip_error_gnd_0v05.
   * - 11
     - With fixed-seed mismatch at the slow corner a trip-point
       difference of about 2.7 mV between two heads costs the 10 ns
       spacing of the function bench's run B, so the later head could
       latch in one order.
     - major
     - The function rows run without mismatch draws, where the two
       heads of run B are identical. Over 10 mismatch seeds at tt the
       later head first latched in 6 seeds, because the delay spread
       from head to head reached 35.1 ns (order bench, extracted head,
       the earlier sign-off run). Most of it came from the
       comparator's first starved inverter, whose 0.2 uA pull-up less
       the 0.1 uA keeper set the rise of y. Its pull-up xmsp is now
       drawn at L = 0.5 um (about 2.6 uA), and every seed latches only
       the earlier head, with a largest difference of 8.0 ns (order
       bench, extracted head, CI run of commit b55871a), and 12.0 ns on
       the previous cell's draws (scratch rerun of its extracted
       netlist, doc/design_notes.rst section 1.6). The datasheet gives
       an ordering window of about 14 ns.
     - order bench at every corner (nominal, row order) and over 10
       mismatch seeds at tt (row order_mismatch).
   * - 12
     - A 5 mV/us ramp reads the static trip point late by the
       comparator's delay at the ramp's own small overdrive (estimated
       4 to 6 mV), so each excursion lands about 46 mV past the true trip
       point and the delay margin is overstated.
     - major
     - The pulse bench finds the static trip point by a DC search of the
       same top-level netlist at the head's comparator output (5 mV,
       0.5 mV, then 50 uV steps in the trip direction).
     - pulse bench (pulse.NAME_trip_mv beside each delay).
   * - 13
     - The comparator hand-over band moves with the corner (ground near
       0.16 to 0.22 V at ff 85 C), so hand-over rows at fixed thresholds
       miss it at some corners.
     - major
     - The trip bench steps the rail every 100 mV (and at 1.58 V) and the
       ground every 50 mV over the whole range, and the worst of each
       range is a binding project row. The pulse cases stay at fixed
       thresholds.
     - trip bench rows trip_error_rail_range and trip_error_gnd_range,
       30 seeds at every corner. These two rows were replaced by one row
       a threshold (row 25).
   * - 14
     - A DC search assumes one operating point. Hysteresis above the fine
       window, or a bias core resting in its zero-current state, could
       give no crossing or a plausible but false one.
     - major
     - A bisection whose ends are not on opposite sides fails the run,
       and so does a last bracket wider than 50 uV. The bench reads the
       head's bias current at its operating point and fails below
       0.1 uA. The first circuit's comparator had no positive feedback.
       The third cut's output latch has some, and its hysteresis is
       taken from a transient (row 21).
     - trip bench (ibias_ua). The up and down figures were dropped: in
       the sign-off tool's HSPICE compatibility every operating point
       solves from scratch, so no static search can show hysteresis
       (see row 26 and the design notes). A fault that removes the
       start-up is not planted.
   * - 15
     - At a 0 V ground threshold the nominal ground is on neither side,
       so a head with a small negative error latches at the clear release
       and the search reads its start as the trip point.
     - minor
     - Already handled. Both 0 V cases start 100 mV inside the
       threshold, and the trip search sweeps from 100 mV outside.
     - pulse cases gnd_0v00_under and gnd_0v00_over, trip row
       trip_error_gnd_0v00.
   * - 16
     - The 4:1 follower current sources were missing from the mismatch
       budget, and in weak inversion their mismatch refers to the input
       nearly one to one.
     - minor
     - Already handled in the circuit. The sinks and sources are L = 8 um
       mirror units, and the block's 30-seed run that included them gave
       2.3 mV (rail) and 3.7 mV (ground) one sigma.
     - trip bench rows (every device draws its own mismatch).
   * - 17
     - At ff 85 C a -0.15 V ground threshold reaches the comparator near
       0.19 V, where the PMOS pair with its well at VDDA is leaving
       saturation (13 mV systematic offset at 0.15 V, 4.9 mV at 0.20 V),
       and at ff 85 C 1.62 V the region moves up. Estimated trip error
       33 mV and drift 10 to 13 mV there.
     - blocker (estimate)
     - No change was needed. With the third cut of the comparator (its
       PMOS pair's well on the pair's common source) the CI run of
       2026-12-24 gave -19.4 mV at ff 85 C 1.98 V and -19.3 mV at
       ff 85 C 1.62 V for the -0.15 V ground threshold (30 seeds,
       extracted head) and a drift of at most 0.2 mV, so the estimate
       did not hold.
     - trip_error_gnd_m0v15, trip_error_gnd_m0v10 and trip_drift at
       ff_085C_1v98 and ff_085C_1v62, both locked corners.
   * - 18
     - The comparator's LVT PMOS loads (0.7/6 um) are far smaller than its
       pairs, so its spread (up to 4.7 mV rail side, 5.8 mV at 0.15 V)
       exceeds the plan's allocation, and it was measured at tt only.
     - major
     - None beyond the second cut. The binding figure is the head's trip
       error over 30 seeds at every corner, which includes this spread.
     - trip bench rows, 30 seeds at all three corners.
   * - 19
     - The regular NMOS pair needs about 0.76 V at ss -40 C, so the pair
       overlap shrinks to about 0 to 90 mV and moves to rail 1.64 to
       1.72 V and ground 0.03 to 0.13 V.
     - minor (unproven)
     - The trip bench steps the ground every 50 mV and the rail every
       100 mV with mismatch, which reaches the moved band, and the pulse
       bench's ground 0.05 V cases lie inside it.
     - trip_error_rail_range and trip_error_gnd_range at ss_n40C_1v62.
   * - 20
     - The block figures of the second cut used ideal bias references,
       while the beta multiplier moves the tails by -26% to +32% over the
       corners.
     - minor (unproven)
     - Every project bench runs the comparator from the real bias core
       and head bias.
     - trip, tempco and pulse benches (one head with nowsem_bias, or the
       whole top).

2. Review of the first circuit
------------------------------

The first circuit (every block on transistors, schematic, three
corners) was read as a design review and probed by simulation on cases
that its benches did not run. Its six findings are rows 21 to 26, in
the order of that review (its findings 9 to 14). Rows 27 and 28 come
from the review of the resulting architecture change (follower bias
switched at the sinks and sources, folded-cascode comparator with a
latching output, bisected trip search), which read the specification,
the plan and a description of the change alone and simulated small
device groups of its own. Figures name their run. Schematic means the
leaves' schematics; extracted means the drawn leaves' netlists from
Magic, with the bias core and the lockout still schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 21
     - At tt a head with its input swept through its trip point drew
       about 37 uA at the peak, and 60 to 80 uA at ff 85 C 1.98 V,
       because the comparator's output inverter and the head logic's
       first gates rested at mid-rail.
     - major
     - The comparator's output is two current-starved inverters closed
       into a latch by a 0.1 uA keeper, then a buffer, so CMP always
       sits at a rail and no gate draws more than its starved current.
       The latch's hysteresis, worked out from the first stage's gain,
       is 60 to 280 uV at the input.
     - iq_trip bench: project row trip_current (at most 22 uA at tt)
       and a stretch row of the same figure at every corner.
   * - 22
     - At ff 85 C 1.62 V the ground -0.15 V threshold read +12.6 mV
       systematic and 34.6 mV mean plus three sigma, and its drift from
       27 to 85 C was 12.64 mV, because the PMOS pair ran into triode.
     - major
     - The PMOS pair's well is tied to its common source and its drains
       fold into NMOS cascodes over a sink mirror held near 0.2 V, which
       keeps the pair saturated down to 0.15 V at that corner. The
       followers' higher current also lifts GS at low ground levels.
     - every locked row at ff_085C_1v62 (trip rows with 30 seeds,
       tempco drift).
   * - 23
     - At ss -40 C 1.62 V the ground 0.25 V overshoot took 245 ns, 145
       ns of it follower lag, about 1 ns per fF on the shifted nets.
     - major
     - Follower units at 0.35 uA (1.4 uA signal, 0.35 uA replica) and
       comparator input pairs of 8 and 24 um2 (from 32 and 72 um2).
     - pulse bench: project row delay_margin (worst 300 ns delay at
       most 210 ns at every corner), with lag_worst_ns printed.
   * - 24
     - A +150 mV VDDA step in 10 ns at ss moved a rail head's INS minus
       INR from 42.6 to 2.5 mV of its 50 mV idle margin.
     - major
     - The kick capacitors on the follower bias lines are gone, the
       unselected pair is cut at its sinks' or sources' common node, and
       the comparator's PMOS pair no longer has its well at VDDA (about
       128 fF from VDDA to each input before).
     - supply_step bench: project row supply_step (no false flag at
       every corner), with the margin of each head printed.
   * - 25
     - The range rows took each seed's worst over the thresholds, so a
       threshold with a wide spread could hide behind one with a large
       offset.
     - minor
     - One three-sigma row for each of the 15 thresholds of the trip
       bench; the range figures are printed only.
     - trip bench, 30 seeds at every corner (4 locked rows and 11
       project rows).
   * - 26
     - The pulse bench's run at ss took about 20 minutes and CI 38 to
       40 minutes, over the 30 minutes aimed at.
     - major
     - The static trip point is bisected on operating points (17 a trip
       point) instead of three dc sweeps, which under the tool's HSPICE
       compatibility each solved every point from scratch, and the pulse
       transient is 5 us instead of 11.5 us.
     - README CI table, from the last full run.
   * - 27
     - The order bench expects the earlier-excited of two heads to
       latch at a 10 ns lead. With mismatch, two heads' delays differ by
       about 1 ns per mV of overdrive, about 7 ns one sigma, so one of
       ten seeds inverting is likely. A rail head and a ground head in
       their fast and slow directions differ by 50 to 60 ns.
     - major
     - No mutual exclusion element is added. The order bench pairs two
       heads of the same mode and prints each order's comparator lead,
       and the datasheet states the ordering window as the lockout delay
       plus the head-to-head delay spread, not 1 to 2 ns. The spread was
       cut by the stronger pull-up of row 11.
     - order bench: project rows order (nominal, every corner) and
       order_mismatch (ten seeds at tt), lead_first_ns and
       lead_second_ns printed.
   * - 28
     - The comparator's fold-source gate vpa carries about 49 um2 of
       gate from a 0.1 uA feed. With the head's bias current arriving at
       12 us, CMP was correct only at 13.9 us and the fold current
       settled at 15.9 us, after the clear's release at 15 us.
     - minor
     - None. The bias core reaches 5% of its current about 1.2 us after
       a 10 us ramp at ss, not at the plan's 12 us limit, and the
       startup bench shows every head armed with no false flag.
     - startup bench (startup_armed, startup_false_flags) at every
       corner.

3. Review of the model, controller and d_cosim changes
------------------------------------------------------

The changes to the head model (slew in both directions, separate rising
and falling comparator terms), the controller (configuration applied a
cycle after the write, reset synchroniser) and the d_cosim bridging were
reviewed against the specification and the plan alone. The reviewer's
figures come from a scratch Python model of the changed equations, not
from the project's benches. A row marked Open has no fix yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 29
     - A pulse that just reaches the detection limit (rail 1.55 V,
       122.8 to 123.6 ns wide) makes the model schedule a falling CMP
       edge that lands after a later, earlier-landing rising edge, so
       CMP sticks low and the flag is set again at every clear.
     - major
     - CMP follows the decision through an inertial delay with the t0
       of each edge, so a new decision cancels a pending opposite edge
       and the edges land in decision order. The model bench refuses a
       run that leaves CMP off its idle level or FLAG set after a clear.
     - tests/test_model.py (widths across the detection limit): four
       modes, round parameters with the two t0 in both orders, lengths
       from 1 ns short of the closed-form limit to 15 ns past it in
       0.1 and 0.5 ns steps. It failed on the unfixed model in every
       mode in one of the two orders, from the limit to 0.4 to 1.4 ns
       past it, and passes on the fixed model (pytest, Icarus).
   * - 30
     - The two C values of the directions driven by the comparator's
       kick on INR need the comparator in the follower runs. The
       comparison covers only the four largest steps.
     - major
     - The follower runs do carry the real selector and comparator
       load, so the kick is inside them. The model bench now compares
       all 14 cases of the pulse bench (both ends of each threshold
       range in every mode, and the hand-over band), with each mode's
       offset the mean over its cases.
     - model bench at tt_027C_1v80 (signoff sim, model against the
       extracted head, 98 s on two cores): errors from -13.3% (ground
       -0.15 V over) to +11.1% (rail 1.55 V under). The model is faster
       in every case that starts 100 mV inside its threshold (-1.3 to
       -13.3%). In the CI run after the comparator's pull-up change
       (commit b55871a, model against the extracted head) the errors ran from -15.3% (ground -0.15 V
       over) to +16.4% (rail 1.55 V under).
   * - 31
     - The capture bench has no route to the fitted parameters and an
       absent plusarg reads 0.
     - major
     - The model stops with $fatal when a parameter is unset or not
       positive. The capture bench uses round bench settings, stated
       as such, because its rows are measured from the flag edge.
     - tests/test_model.py (unset parameters fail), capture bench.
   * - 32
     - Bias currents cannot be fitted jointly with C and Q.
     - minor
     - None needed. I is taken from the runs' operating points, not
       fitted.
     - model bench figures follow_i_* and compare_i_ua.
   * - 33
     - A CONFIG write while an event is held clears the heads but keeps
       the old event, so a later head can be reported as MULTI with the
       old index.
     - major
     - None needed. The RTL already cleared EVENT, HEAD, MULTI and
       TIMESTAMP in every cycle in which CLR is high, whatever started
       the clear, so a CONFIG write clears the event one cycle after the
       write.
     - capture bench: head 0's event is held through a CONFIG write,
       then head 2 trips 20 cycles after the clear and must be reported
       alone, with HEAD 2, no MULTI and a new TIMESTAMP 0 to 3 cycles
       after its own flag edge. The RTL passed (signoff sim capture,
       0 failures, 0 index errors). A scratch copy of the RTL that kept
       the event through a CONFIG clear failed it with 1 index error,
       2 failed checks and a latency of 65509 cycles.
   * - 34
     - An asynchronous reset changes EN, SEL and POL in the same event
       as CLR rises.
     - minor
     - EN, SEL and POL now reset synchronously, at the first clock edge
       under reset, while CLR is still set at once by the reset. The
       clock must run during reset.
     - reset test: the clock runs through two resets, one asserted from
       an unknown level and one in the high half of a clock phase after
       a CONFIG write. X and Z bits are counted once the reset has seen
       a clock edge (capture_reset), and the project row
       capture_reset_modes counts EN, SEL or POL changing in the time
       step where CLR rose, or off their reset values after that edge.
       Both read 0 (signoff sim capture). The previous RTL gave 2 such
       changes. The flow bench stayed clean (0 violations, setup slack
       55.4 ns, hold slack 0.092 ns).
   * - 35
     - The 16-bit counter wraps after 6.55 ms, so a late timestamp
       aliases an early one.
     - minor
     - None. The specification asks for a 16-bit counter. The datasheet
       states the wrap.
     - capture bench (counter wrap).
   * - 36
     - The wrapper's $fatal fires 1 ns after an X, before the HALT bit
       leaves Icarus with its 5 ns delay.
     - minor
     - The wrapper calls $fatal 10 ns after HALT, later than the 5 ns
       output delay, half the bridge's 1 ns edge and one 2 ns step
       together, so HALT stops the transient first. The deck then quits
       ngspice with status 1, because $fatal inside d_cosim does not
       change ngspice's exit status.
     - tests/test_capture_cosim.py (the $fatal follows the X by more
       than the deck's delay, half edge and largest step), and one
       scratch cosim run with rdata forced to X at 2 us: the transient
       stopped at 2.0056 us, ngspice exited with status 1 and Icarus
       printed no FATAL line (18 s).
   * - 37
     - The maximum time step is not bounded in every d_cosim bench.
     - minor
     - Only the cosim bench uses d_cosim. Its deck now runs
       tran 2n 26.6u 0 2n, so every step stays under the 5 ns output
       delay and d_cosim never cuts a step back. ngspice had already
       held every step to 2 ns without the bound. The bench now fails a
       run whose largest step exceeds 2 ns.
     - cosim bench at tt: largest step 2.000 ns both without and with
       the bound (16706 and 16622 time points), 2.1 and 2.3 minutes when
       both were run side by side on a loaded machine.
   * - 38
     - CPU lines changing at the rising clock edge race it.
     - minor
     - The capture bench and the d_cosim vectors already changed the
       CPU lines at the falling edge, and both are now checked. The
       capture bench fails a change of addr, wdata or we off a falling
       edge, and the cosim bench refuses vectors whose CPU lines change
       other than half a period from the nearest rising edge. The reset
       test sweeps the address only in the low half of the clock.
     - capture bench (0 failures), tests/test_cosim.py (the published
       vectors pass, the same vectors moved to the rising edges fail at
       every change).
   * - 39
     - The clear length was stated as 33 cycles after a write.
     - minor
     - The RTL now holds CLR for exactly 32 cycles.
     - capture bench (configuration write).

4. Review of the drawn leaves, the model and the controller
-----------------------------------------------------------

The landed design with its six head leaves drawn was read as a design
review, with the logs of a clean-clone sign-off run, and probed on cases
that its benches did not run. The rows below give each finding with
the fix taken and the run that covers it. Every figure comes from the
clean-clone `.ci/run` of 2026-12-25 (commit 2bd3cd8) unless the row
names another run.

.. list-table::
   :header-rows: 1

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 40
     - The head's own wiring, the bias core and the lockout were not
       drawn, the head carried estimated loads of 6 to 10 fF on its
       shifted nets, and the report labelled every transistor row "on
       the schematic".
     - blocker
     - nowsem_head is drawn as one cell that places the six drawn
       leaves and wires them from their own port positions, with RS and
       RR, GS and GR, INS and INR each on metal4 as a pair of equal
       length (11.56, 18.24 and 14.52 um) with a VSSA shield outside
       each net. The bias core and the lockout are drawn from the kit's
       generators, the resistors from the poly resistor generator and
       the start-up capacitor from the MIM generator. The head has lost
       its estimates, and every drawn cell has its layout key.
     - signoff/head.toml: DRC and LVS of all nine cells, block rows
       head_pulse_delay (172.4 ns at ss against 210 ns), bias_core_floor
       (0.148 uA at ss against 0.14 uA), bias_core_ceiling, bias_core_startup
       (1.26 us against 2 us), lockout_delay (0.49 ns against 1 ns) and
       lockout_release (1.35 ns against 2 ns). The main configuration's
       report labels every transistor row "configured", its word for
       netlists taken from the layout keys, and none "on the
       schematic".
   * - 41
     - The comparator's input pairs were single devices mirrored about
       one axis, and its fold sources and sink mirror 25.3 and 16.6 um
       apart, so a linear gradient would give an offset that no
       fixed-seed row shows.
     - major
     - Each device of the two pairs, the fold sources and the sink
       mirror is two fingers on separate device lines. The NMOS and
       PMOS pairs stand in A B B A rows with dummies at the ends, the
       sink mirror and the fold sources as cross-coupled quads.
       Rerouting the split cell kept b2 at 4.5 fF and a2 at 6.2 fF,
       which a first cut had raised to 7.3 and 7.8 fF (design notes,
       section 1.5).
     - tests/test_layout.py reads build/layout/nowsem_comparator.mag
       and fails unless each group's centroids lie within 0.1 um, and
       its reader is tested on hand-written cells. DRC and LVS of the
       comparator, the comparator row (127.0 ns at ss against 200 ns)
       and the 15 trip rows (worst 19.0 mV at ff 85 C 1.98 V).
   * - 42
     - No circuit fault moved a figure of the model, and the comparator
       tail fault only stopped the model bench.
     - major
     - The model bench prints every fitted parameter, and the project
       row model_offset_rail holds the rail undershoot mode's fitted
       offset within 10 mV at tt. The fault replica_wide_follower draws
       the rail replica follower 1.5 um wide instead of 1 um. A block
       run without a decision fails the bench with a message that names
       the edge and the overdrive.
     - faults check: model_offset_rail reads 30.7 mV with the fault
       and 0.28 mV without it. tests/test_fit.py: synthetic comparator
       runs give a 100 ns delay at every decision, and runs with one
       decision missing fail with "no fall decision at 15 mV" or "no
       rise decision at 80 mV".
   * - 43
     - A trip bracket could rest on an operating point that ngspice
       reached through its transient fallback, with the head's bias
       checked only once before the search.
     - minor
     - The trip and tempco searches check the head's bias current at
       every operating point and the pulse search checks the voltage
       across each head's bias diode, failing the run below 0.1 uA or
       0.15 V. The post-processing refuses a run whose log holds
       "Transient op started". With that refusal in place, the first
       sign-off run of the drawn head failed at the trip bench's
       ff 85 C 1.62 V seed 27 and at the tempco bench with the replica
       fault. A DC iteration limit of 400 and a 1 Tohm shunt on every
       node let both converge without the fallback.
     - tests/test_post.py: the trip, tempco and pulse cases with the
       fallback lines of tests/cases/fallback_log.txt, put first or
       last in the log, fail with no figure, and with the gmin-stepping
       lines of tests/cases/gmin_log.txt they pass. The trip bench at
       ff 85 C 1.62 V over 30 samples (signoff sim) logged no fallback.
   * - 44
     - The delay margin was judged without mismatch, while the head
       bias's 3.4 um2 mirrors spread the unit current by about 7%.
     - minor (estimate)
     - The head bias's mirrors are now 0.84/16 um LVT PMOS and
       0.88/16 um NMOS at the old W/L, which took the unit current's
       spread at ss from 9.5% to 7.9% (rail) and from 8.4% to 7.3%
       (ground) one sigma (head_bias bench, 30 samples, extracted). The
       bias core's own output carries 7.2% of it.
     - project rows pulse_mismatch and pulse_mismatch_delay: the pulse
       bench's slowest case (ground 0.25 V overshoot, only = 7) at
       ss -40 C 1.62 V over 10 samples, no miss and 204.1 ns at three
       sigma against 300 ns. The ten delays run from 153.1 to 185.2 ns
       and are printed by each sample's run.
   * - 45
     - `make sim`, the README's first command, failed on a fresh clone
       because nothing had drawn the layout yet.
     - major
     - Every make target that simulates depends on `make layout`, and
       the unit tests run after it.
     - `.ci/run` runs `make sim` in its fresh clone before `make test`
       and fails if it fails. It passed in the clean-clone run.
   * - 46
     - Datasheet gave excursion delays and the 14 ns ordering rule
       without their benches' conditions, and nothing on flags after
       VDDA loss.
     - minor
     - Datasheet sections 4 and 7, README section 2 state them.
     - None: documents only.
