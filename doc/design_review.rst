Nowsem design review findings
=============================

1. Findings and their coverage
------------------------------

The plan was read against the specification before any design work, and
each finding was given a test or a run. The table below lists every
finding with its failing case, its severity, the fix taken, and the test
or run that covers it. Rows 9 and 10 come from a second reading of the
plan. Rows from 11 on come from the review of the architecture change
(per-head references, hand-over cases, bias interface, DC trip search),
which was read against the specification and the plan alone.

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
     - The comparator PMOS pair has its well tied to its common source,
       and both tails saturate within about 0.1 V.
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
     - function bench, run B: two excursions 10 ns apart on two heads in
       the same mode, in both orders. The controller's tie test is not
       built yet and stands in signoff/pending.
   * - 7
     - A clock or flag entering d_cosim through an adc_bridge with a gap
       between in_low and in_high reads X on a slow edge, and the counter
       can step twice.
     - major
     - Clock and reset as XSPICE digital sources, flags through
       adc_bridge with in_low equal to in_high at half of VDDA, and the
       wrapper stops on any X or Z.
     - Not run yet. The controller, its d_cosim wrapper and the reset test
       (capture_reset) are not built and stand in signoff/pending.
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
