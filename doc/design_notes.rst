Nowsem design notes
===================

1. Design failures and their fixes
----------------------------------

Each entry gives a failure met while the first circuits were designed,
its cause and its fix. All were seen in schematic simulations with the
kit's models at the corner named. Figures in sections 1.1 to 1.3 come
from block-level scratch decks run while each block was designed, which
are not kept in the repository, unless the entry names the trip bench
or the full sign-off run.

1.1 Comparator
~~~~~~~~~~~~~~

Shared summing node
  Both input pairs first drove one summing node. That node cannot go
  below the NMOS pair's source or above the PMOS pair's source, so no
  output threshold served every common mode and trips below 0.45 V
  failed. Each pair now has diode loads and the two are summed through
  mirrors.

Regular PMOS loads
  pfet_01v8 loads need about 1.0 V of VSG at 0.1 uA and pushed the NMOS
  pair into triode. The loads are LVT PMOS, whose larger mismatch
  coefficient (about 15.6 mV um) now dominates the comparator's offset
  spread.

Collapsed idle-side diodes
  After deep saturation two collapsed diodes in series gave 145 ns of
  delay at tt. Every diode load now carries a bleed of about 0.04 uA, so
  the idle side never falls to a rail. The tt delay came down to 54 to
  102 ns.

Larger loads for matching
  Loads of 12 to 16 um2 raised the gate capacitance and cut gm, and the
  tt delay grew to 198 ns. The change was reverted.

Long bleed devices
  Bleeds of 0.42/8 um (strong inversion) moved the offset by 3 to 19 mV
  without lowering the spread. The change was reverted.

Parameter named ln
  A netlist parameter named ln collided with ngspice's logarithm
  function. It was renamed.

Trip error over mismatch (first cut)
  With LVT loads and mirrors at 4/2 um in weak inversion, the head's trip
  error over 30 seeds had a one-sigma of about 8.5 mV and a mean of about
  -4 mV at the pin. Mean plus or minus three sigma reached -29.5 mV
  (rail) and 33 mV (ground) at tt, and -31 to -38 mV at ss -40 C 1.62 V
  (trip bench, signoff sim with 30 samples, schematic). The loads'
  threshold mismatch referred to the input nearly one to one.

Second cut for matching
  The NMOS pair became regular threshold at 8/4 um and the LVT PMOS pair
  24/3 um. The loads and mirrors run at lower gm/I (LVT PMOS 0.7/6 um,
  regular NMOS 1/6 um) and the bleeds grew to 2/5 um. The comparator's
  own one-sigma offset fell to 2.7 to 4.7 mV from 0.45 to 1.2 V common
  mode (5.8 mV at 0.15 V), against 6.9 to 11.6 mV before, and the tt
  systematic offset at low common mode fell from about +6 mV to below
  0.7 mV. The worst tt delay in the block bench rose to 149 ns.

Trip error over mismatch (second cut)
  With the second cut every trip-error row met its limit at all three
  corners in the full sign-off run (worst -20.9 mV on the rail range at
  ss -40 C 1.62 V and 24.7 mV on the ground range at ff 85 C 1.98 V,
  30 seeds, schematic). The first cut was the first recorded attempt and
  this is the second.

Stretch row lost
  The second cut's slower recovery raised the worst 300 ns detection
  delay to 192 ns at tt and 245 ns at ss -40 C 1.62 V (full sign-off
  run, schematic), still inside the 300 ns row, but 11 of the 14 cases
  now miss the 100 ns stretch excursion at tt, against 1 with the first
  cut. Speed was traded for the binding trip-error rows.

PMOS pair well
  In the second cut the PMOS pair's well is tied to VDDA rather than to
  its common source. The body effect lifts the pair's source at low
  common mode, so the long NMOS diodes below it leave the pair
  saturated down to 0.15 V. This reverses the plan's fix for the slow
  cold hand-over, so the hand-over is held by measurement instead: the
  block's systematic offset at ss -40 C 1.62 V stays within 0.8 mV from
  0.10 to 1.25 V, and the trip bench's hand-over and range rows cover
  it at every corner.

Wide PMOS pair in triode
  A 48/2 um PMOS pair left only 0.02 V across the pair at ff 85 C and
  0.15 V common mode, the delay grew to 636 ns and the output inverter
  drew 17.8 uA. The 24/3 um pair restores 46 mV, which is still the
  tightest headroom in the comparator and is why the ff offset grows
  below 0.2 V (13 mV at 0.15 V).

Long slow loads
  L = 8 um loads gave 4.3 mV of spread at 0.15 V but 254 ns of tt
  delay, because long low-gm diodes recover slowly from the idle side.
  The loads were shortened to L = 6 um.

Near-trip supply current (closed)
  With the input held within 1 mV of the trip point, the second cut's
  internal node rested near mid-rail and its output inverter drew about
  12 uA, the head logic's first gates about 12 uA more (37 uA a head at
  tt). The third cut below ends in two current-starved inverters closed
  into a latch, so CMP always sits at a rail. With one head held at its
  flip the whole monitor draws 18.33 uA against 17.67 uA idle at tt
  (iq_trip bench, extracted leaves), and no 3 uV step left CMP between
  10 and 90% of VDDA.

Third cut: folded cascode and latching output
  The second cut's 104 um2 of input gates loaded the followers (about
  90% of their lag) and its PMOS pair, with its well at VDDA, ran into
  triode at ff 85 C 1.62 V. The third cut has an 8 um2 NMOS pair and a
  24 um2 LVT PMOS pair with its well on its common source, summed in a
  folded cascode whose sink mirror holds the PMOS drains near 0.2 V.
  With the first circuit's shifters its worst trip error was 21.4 mV,
  rail 1.95 V at ss (trip bench, 30 seeds, schematic). Merged with the 1.4 uA followers it gave 152 ns
  with 71 ns of lag at ss (pulse bench, schematic), 17.67 uA at tt
  (iq bench, schematic) and 34.5 mV of the 50 mV step margin at ss
  (supply_step bench, schematic).

A faster output stage not taken
  A further cut with a weaker keeper and a starved buffer was simulated
  with the first circuit's shifters only. It was not taken, because the
  drawn third cut meets every row and the change would have needed the
  output block redrawn. Its figures are not kept here.

PMOS tail halved
  Drawing the comparator's PMOS tail units at half width moved the worst
  300 ns delay at ss -40 C 1.62 V by 0.02 ns (199.52 against 199.54 ns,
  pulse bench, extracted leaves). The worst case is set by the
  follower lag and the starved output stage, not by the input pair's
  tail, so the planted tail fault makes the tail too short instead and
  is caught by the supply current (42.3 uA against 22 uA at tt, iq_trip
  bench, extracted).

1.2 Level shifters, selector and head bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Model limits on long devices
  nfet_01v8 at W = 0.42 um and L = 20 um aborted at ss (negative Pclm),
  and pfet_01v8_lvt has no model above L = 20 um. The mirrors first
  used 0.5/8 um NMOS and 0.42/8 um LVT PMOS, and now 0.88/16 um and
  0.84/16 um (see section 1.5).

Standard PMOS bias diode
  A pfet_01v8 diode needed 1.2 to 1.3 V of VSG and left the bias core's
  output about 0.3 V of headroom at ss. The head's bias input diode is
  LVT.

Follower bias settling after SEL
  The 0.2 uA diodes took 0.91 to 1.02 us to recharge about 200 fF of
  mirror gates after a SEL change. A 40 fF MIM capacitor from SEL's
  complement to each line supplies most of that charge, and the worst
  settling to 1 mV is now 658 ns.

Leaking line switch
  The LVT device of each switched-off follower line leaked about 14 nA
  at ff 85 C and moved the rail bias by 7% with SEL. The device whose
  gate sits at the line's off-state rail is now standard threshold.

Ground follower area against slew
  A 36 um2 LVT PMOS follower unit took 136 ns to slew because of its
  gate-to-well capacitance. It was cut to the 12 um2 matching minimum
  (80 ns at tt). The ground follower still misses the 30 ns slew budget
  (69 to 88 ns over the corners).

Rail follower width
  Rail followers with W/L of 1 or more put RS at 1.22 to 1.30 V for a
  1.99 V rail at ff 85 C, above the comparator window. The 1/4 um unit
  gives 1.19 V.

Mirror length against mismatch
  With L = 4 um mirrors the input-referred spread was 3.5 mV (rail) and
  5.3 mV (ground). L = 8 um brought it to 2.3 and 3.7 mV.

Follower lag at 0.2 uA a unit
  At ss -40 C 1.62 V the ground 0.25 V overshoot took 245 ns, 145 ns of
  it follower lag (pulse bench, schematic). Halving the comparator's
  input pairs in a scratch copy cut that lag from 144 to 79 ns, so the
  comparator's input was about 90% of the load. A selector widened
  four times cut its own share from 27 to 6 ns but added 9 ns of switch
  capacitance to the follower. Each follower unit now carries 0.35 uA
  (signal 1.4 uA, replica 0.35 uA, sinks 0.87/8 um, sources 0.73/8 um).
  A first step to 0.9/8 and 0.76/8 um gave 17.75 uA at tt and was
  trimmed (iq bench, schematic).

Gate-line switching at the higher current
  With the bias lines switched at their gates and the kick capacitors
  removed, a SEL change took 0.97 us (rail) and 1.30 us (ground) to
  settle at ss, against 0.52 and 0.89 us before (scratch deck, one head
  with the bias). The unselected pair is now cut at the common node of
  its sinks or sources (NSINK, PSOURCE), so both lines keep their level
  through a SEL change. The switch drops are 0.55 to 0.97 mV and 1.35 to
  1.84 mV, equal for signal and replica.

Kick capacitors and supply steps
  In rail mode the 40 fF capacitor from SEL's complement tied the rail
  bias line to VDDA. A +150 mV step at ss lifted that line by 36 mV and
  left head 0 with 1.3 mV of its 50 mV margin (supply_step bench,
  schematic, first circuit). Removing the capacitors gave 6.0 mV. A
  200 fF capacitor from IBIAS to VDDA helped one head by 0.2 mV and cost
  another 2.4 mV, and was dropped.

Comparator well as a supply path
  The comparator's PMOS pair with its well at VDDA coupled about 128 fF
  from VDDA to each of INS and INR at ss (AC, nets held). The signal
  follower recovers four times faster than the replica, so INS minus INR
  dipped by about 33 mV on head 0. With that well on the pair's common
  source in the third cut of the comparator the worst margin at ss is
  34.5 mV (supply_step bench, schematic, both cuts merged).

1.3 Bias core
~~~~~~~~~~~~~

Long PMOS model range
  pfet_01v8 at L = 80 to 100 um has no model (the kit stops at about
  20 um), and at ss L = 20 um fails. The start-up pull-up is a stack of
  16 devices at 0.42/16 um.

Start-up held off by coupling
  With the pull-up gated from VN, the stack's gate capacitance coupled
  the ramp into VN (0.3 to 0.4 V), a detector on VN held the kick off,
  and ss started 4.3 us after the ramp. The stack gates now sit at VSSA
  and the detector is gated by the output branch.

Slow start-up node
  The stack alone took 5 to 9 us to raise the kick node. A 128 fF MIM
  capacitor to VDDA now lifts it with the ramp.

Supply dependence
  The weak-inversion K device moved the core current 2.2% over the
  supply range. An LVT NMOS cascode pair fixed it, after regular
  cascodes left the PMOS mirror only 0.28 V at ss 1.62 V.

Integrator wobble
  A 2% output wobble in the start-up transients came from the
  trapezoidal integrator, not the circuit. Every bench runs with
  method=gear.

Open: output spread
  The weak-inversion core gives -26% (ss -40 C) to +32% (ff 85 C), just
  outside the 30% that the heads were designed for. A mixed-threshold
  pair would roughly halve it and is not in the first cut. A 1 us ramp
  overshoots by 28% before settling in about 1 us.

1.4 Benches
~~~~~~~~~~~

Vectors lost between analyses
  ngspice keeps a vector made after an analysis in that analysis's plot,
  so a loop over DC sweeps lost its counters and thresholds. Every loop
  vector is now made before the first analysis, in the const plot.

Names shadowed by nodes
  After a DC analysis of the one-head bench, the loop vector sel read as
  the node voltage v(sel). Loop vectors now carry the prefix ``mode_``.

Negative values in compose
  compose parsed "1.95 -0.15" as one expression (1.80). Negative values
  are written in parentheses.

Redirection in let
  "let b = f > half" is read by ngspice as output redirection. The decks
  use gt and lt.

Variable names run into text
  In the pulse deck, v(xdut.xhead$h.cmp) and pulse_$name.txt did not
  expand, because ngspice reads the dot as part of the variable's name.
  The decks write {$h} and {$name}.

Static trip point read late by a ramp
  A 5 mV/us transient ramp reads the trip point late by the comparator's
  delay at the ramp's own small overdrive, which overstates the
  excursion (review finding 12). The pulse bench now finds it with a DC
  search at the comparator output.

Slow DC search of the whole top level
  Each DC point of the four-head top level took about 0.1 s, so a search
  of 270 points took about 36 s a case (one case run alone, tt). The
  searches were cut to 5 mV, 0.5 mV and 50 uV steps (80 points), and the
  trip bench to 120 points a threshold, and CI still took about 38 to 40
  minutes. The bisection below replaced them.

DC sweeps solve every point from scratch
  signoff runs ngspice in HSPICE compatibility, in which every point of
  a dc sweep starts a full operating-point solution with gmin stepping.
  On one head with the bias core this cost about 220 Newton iterations
  a point, against about 21 with ngspice's own behaviour (scratch decks
  at ff 85 C 1.62 V, counted with rusage). Removing the comparator from
  the head brought it to about 12, so its weak-inversion nodes set the
  cost. The stepped searches therefore neither followed the
  comparator's state from point to point nor saved time, and the up
  and down trip points that the trip bench printed as hysteresis came
  from the same fresh solutions, so they could only read zero. The
  trip, tempco and pulse benches now bisect the operating point between
  two points 100 mV either side of the threshold (17 operating points a
  trip point, a last bracket of at most 10 uV, because alter writes the
  source value with six significant digits). At ff 85 C 1.62 V the trip
  bench took 25 s of CPU against 89 s, and tempco 23 s against 77 s,
  with the same figures within 2 uV (one nominal run each, schematic).
  Hysteresis of the comparator cannot be seen by any static search here
  and is measured in a transient.

Pulse bench time step and schedule
  The transient of the whole top level took about 30 s a case at
  ff 85 C 1.62 V, most of the pulse bench's time. A coarser time step
  read the ground 0.25 V overshoot's delay short: 174.4 ns with a 1 ns
  step, 170.8 ns with 4 ns and 166.9 ns with 10 ns (scratch decks,
  schematic). The bench keeps the 1 ns step and runs 5 us instead of
  11.5 us (clear until 1 us, the 300 ns excursion at 1.5 us, a clear
  from 2.6 to 3.6 us, the 100 ns excursion at 4 us). The shortened
  bench gave a worst 300 ns delay of 245.5 ns at ss -40 C 1.62 V and a
  worst follower lag of 144.6 ns, as the full sign-off run had before
  (one run each, schematic, first circuit).

Time step collapse at clear edges
  The function bench's second run stopped with "timestep too small" on
  a ground sense branch at a clear edge, after the first run had passed
  in the same session, both with trapezoidal and with gear integration.
  A current tolerance (abstol) of 10 pA, against the default 1 pA, lets
  both runs finish. The smallest branch currents of interest are
  about 40 nA.

Icarus ahead of ngspice in the cosim bench
  The first cosim run printed "time reversal" from ngspice's Icarus
  interface at 10.35 us, a clock edge. d_cosim's default output delay
  of 1 ns is shorter than the bench's 2 ns time step, so a step in
  which the controller's outputs changed was cut back, and ngspice
  then took a shorter step than the cut, behind the time that Icarus
  had already reached. The run went on with every check passed, but
  its inputs could have been applied late. The controller's outputs
  now leave 5 ns after the clock edge, longer than any time step, so
  no step is cut back, and the second run printed no such message
  (cosim bench, tt, extracted leaves).

Slow rising edge of the controller's pin buffers
  The first pin buffer had its output PMOS at three times the NMOS
  width, both at L = 2 um, and gave CLR a 10 to 90% rise of 6.8 ns
  against a fall of 3.9 ns (cosim bench, tt). Output devices of
  L = 1.5 um with the PMOS at about five times the NMOS width gave
  3.4 and 2.9 ns.

Six-digit source values in the trip searches
  The trip, tempco, pulse and iq_trip decks set each bisection point
  with alter and a $& substitution, which keeps six significant digits.
  At 1.65 V the points fell on a 10 uV grid, so a last bracket of
  97.7 uV could read 100.0 uV, and the post-processing voided 23 of 120
  trip runs in a CI run. The sources now take the vector itself (alter
  vrail dc = middle), and the same trip runs pass.

Controller clear and tie index
  The first cut of the controller held CLR for 33 cycles after a write,
  because CLR is already high in the write's own cycle, and named the
  first head to reach the synchronisers even when a lower head latched
  inside the lockout window a cycle later. The clear count now loads 31,
  and HEAD moves to the lowest latched index when MULTI is set later
  (capture bench, head model in Icarus).

Modes reset together with CLR
  EN, SEL and POL were reset asynchronously by the same signal that sets
  CLR, so an asserted reset moved the modes in the time step in which
  CLR rose. The reworked reset test counted 2 such changes against that
  RTL (Icarus). The modes now take their reset values at the first
  clock edge under reset, and the test reads 0.

Unknown concatenation in the d_cosim wrapper
  With the real controller in place of a stub, the wrapper's test
  raised HALT at the first clock edge under reset although every output
  was known. Icarus 13's $isunknown kept reading the wrapper's
  concatenation of outputs as unknown after its bits had left X. The
  new reset leaves EN, SEL and POL unknown until the first clock edge,
  which set this off, and the stub had never driven an unknown output.
  The wrapper now tests the XOR reduction of the outputs against X.

Probe substitution in a node name
  The pulse deck's new check of each head's bias line read
  v(xdut.ibias{$h}), which ngspice left as the name xdut.ibias{3}, and
  every run stopped. The name is written xdut.ibias$h. The line must
  also be saved with .save, because the deck's .save lines limit even
  the operating points' vectors.

Bias check on the top level
  The top level has no ammeter on a head's bias line, so the pulse
  deck checks the voltage across the head's bias diode at every
  operating point of its search instead (at least 0.15 V). A scratch
  run of the slowest case at ff 85 C 1.98 V read 0.78 V there (pulse
  bench with only = 7, extracted leaves, not kept), so a dead core
  stands far below the limit.

Head bench biased below the core's output
  The head's own bench first drove IBIAS at 0.148 uA at every corner,
  the core's smallest output (ss). At ff 85 C 1.98 V the drawn head then
  took 219.4 ns against its 210 ns row, and 143.4 ns at that corner's
  own 0.265 uA (head_pulse bench, extracted head). No head at ff ever
  sees 0.148 uA, so the bench now takes the drawn core's output at each
  corner (0.2015, 0.1483 and 0.2606 uA at 27, -40 and 85 C).

Model fault that stopped the bench
  The replica follower drawn at L = 1 um moved the rail offset so far
  that the model bench's follower runs, whose reference sits 40 mV
  inside each step, never crossed zero, and the bench stopped before
  its fit (model bench at tt, scratch copy with the patch). The fault
  aimed at the model's offset row draws the replica 1.5 um wide
  instead, which moves the fitted rail offset from 0.24 to 30.7 mV and
  leaves the bench running (model bench at tt, schematic head with
  extracted leaves).

1.5 Layout
~~~~~~~~~~

Comparator output stage spread out
  The comparator's first layout put its output stage along the rows of
  the folded cascode. Extracted, its decision delay at 34 mV overdrive
  was 140 ns at tt and 200.2 ns at ss -40 C 1.62 V, against 67 and
  89 ns on the schematic (comparator block bench). Adding the extracted
  capacitances net by net to the schematic showed the starved nodes at
  fault: about 7 ns per fF on y (4.1 fF), about 6 ns per fF on c2
  (5.6 fF), and about 18 ns each from z and the starved sources' nodes.
  The output stage is now a compact block with its own channel and c2
  has a track to itself, which gave 99.4 and 138.2 ns.

Selector against the comparator's input
  The selector's worst on-resistance is 80 kohm at ss -40 C 1.62 V
  (select_ron bench, extracted). Against the first comparator's input
  (180 to 230 fF at 1 MHz, scratch AC deck) that was about 18 ns, over
  the plan's 10 ns. The selector was kept, because the third cut's input
  pairs have less than a third of the first's gate area (32 against
  104 um2), and the pulse bench carries the selector's share in every
  delay. The input capacitance of the third cut was not measured apart.

Toolkit conversion moved a port label
  The head bias's script, moved onto the shared toolkit, placed its
  NFOLLOW riser's end via at the riser's centre line, 0.06 um left of
  the pad, and the port label that sat on the old via no longer lay
  on metal. LVS found NFOLLOW split in two. The via is placed on the
  pad again. Every other leaf script came out of the conversion with
  its geometry unchanged (the .mag files compared line by line).

Head bias mirrors at four times the area
  The head bias's unit current spread by 9.5% (rail) and 8.4% (ground)
  one sigma at ss -40 C 1.62 V, of which the bias core's own output
  carried 7.2% (head_bias bench, 30 samples, extracted). The mirrors
  are now 0.84/16 um LVT PMOS and 0.88/16 um NMOS, four times the area
  at the old W/L, which gave 7.9% and 7.3%. The NMOS diode first drawn
  at 1/16 um lowered the rail unit from 0.286 to 0.251 uA, because the
  longer channel does not keep the 8 um sinks' ratio, and 0.88/16 um
  restored 0.286 uA. The rest of the spread is the core's output
  mirror, and the slowest pulse case over ten seeds keeps 197 ns at
  three sigma on the schematic head (pulse bench with only = 7, ss,
  10 samples, extracted leaves), inside the 210 ns margin.

Comparator matched groups in common centroid
  Splitting the input pairs, fold sources and sink mirror into two
  fingers each doubled the input pairs' gate pads, and the quad's facing
  pads coupled INS to INR by 2.1 fF. The inputs' wiring rose from 5.2
  to 12.1 fF each. A first crossover of the inputs on metal2 shorted a2
  to INS, which LVS caught. INS now crosses on metal1 and INR on
  metal3. The dummies were first shorted by metal1 plates, which formed
  wide metal with its larger spacing, and are now shorted by rings.
  With b1, b2 and vcn on adjacent metal3 tracks (2.6 fF from b1 to b2)
  the decision at ss took 140.9 ns, and spreading the tracks gave
  139.8 ns against 134.8 ns before the redraw (comparator bench,
  extracted). Scratch runs at ss put c2 at 7.5 ns per fF and b2 at
  1.6 ns per fF, and the inputs at 0.07 ns per fF in this bench. The
  half-width fingers fall in other bins of the kit's models, so the
  fold sources carry 4.5% less current at ss (1.4% less at tt, 3% more
  at ff) than their unsplit reference stack sets (operating point of
  the kit devices, scratch deck). Splitting the reference stack the
  same way would restore the ratio and is not done.

Comparator's b2 and a2 rerouted
  With the matched groups in common centroid, the whole head's rail
  1.95 V undershoot took 112.4 ns against 94 ns before, and the model
  bench's agreement fell to -22.8% (model bench at tt, extracted head).
  The falling decision at INR 1.15 V took 77.2 ns on the extracted
  comparator against 63.3 ns on the previous drawing and 37.6 ns on
  the schematic (comparator bench moved up by 0.15 V, scratch run at
  tt). Adding 5 fF to one net at a time on the schematic cost 10.6 ns
  on b2 and 6.0 ns on a2, and nothing on a1, b1 or c1, and 2 fF of
  coupling from b2 to c1 or a1 cost about 9 ns. A first reroute that
  kept the PMOS quad left b2 between c1's gate pads and a c1 track,
  because Magic counts coupling on one layer out to 8 um, and b2 only
  fell to 6.6 fF. The PMOS pair is now one A B B A row with its b2
  drains side by side, c1's cascodes stand at the left edge, and b2
  and a2 reach their cascodes on metal4. b2 fell from 7.3 to 4.5 fF,
  a2 from 7.8 to 6.2 fF and c2 from 2.1 to 1.8 fF, while b1 and a1,
  which cost nothing, grew to 11.4 and 10.4 fF. The falling decision
  at 1.15 V came to 63.2 ns and the comparator bench to 82.6 ns at tt
  and 127.0 ns at ss (extracted). The one-row pair, first tapped at one
  end only, failed the kit's latch-up rule LU.3 in KLayout's DRC, which
  Magic's default rules do not hold, and now has a tap strip along the
  row.

Bias core and lockout drawn
  The lockout's inverter gate pad sat too close to the VSSA rail and
  its n-tap strip left the well's enclosure (7 Magic DRC errors). The
  NMOS row was raised 0.3 um and the tap inset 0.2 um. In the bias
  core, local interconnect laid over the resistors' guard ring notched
  against its short sides, and via3 was drawn at its cut size (10
  errors). The rails now contact the ring on its own contacts, and
  via3 is drawn 0.32 um wide under metal3 long along x. The drawn core
  starts 0.15 to 0.27 us later than the schematic (1.44 against
  1.16 us at ss after a 1 us ramp, bias bench).

Head wiring
  Via pads wider than the metal4 wires left notches, so the wires are
  as wide as the pads (0.33 um). Shield ties close to a shield's corner
  broke spacing, and 0.5 um straps on 0.48 um rails broke it too
  (0.46 um now). Each pair runs on metal4 with a VSSA shield outside
  each net. The shifters' outputs are 0.8 um apart, so the shorter net
  of each pair is reached 0.9 um further down its port line, where the
  two nets neighbour each other instead of a shield.

1.6 Whole circuit
~~~~~~~~~~~~~~~~~

Two heads 10 ns apart over mismatch
  Heads 0 and 1, both on their rails for undershoot at 1.65 V, get the
  same 220 mV excursion 10 ns apart, in both orders. Nominal, only the
  earlier head latches at every corner. With the first drawn comparator,
  six of ten mismatch seeds at tt latched the later head in one of the
  two orders (order bench, extracted leaves, full sign-off run). Half
  the difference of the two orders' comparator leads is the two heads'
  difference of delay, which reached 35.1 ns (seed 1), then 26.0, 13.8,
  12.8, 11.8 and 9.8 ns.

  The spread was taken apart in scratch reruns of that run's ten order
  decks (extracted leaves, ngspice with the same settings, not kept). The kit divides the
  threshold mismatch of a device by the square root of its mult
  parameter and uses mult nowhere else, so mult = 1e6 removes one
  device's mismatch and leaves its current. Without the comparator's
  mismatch the largest difference fell from 35.1 to 11.3 ns, without
  the head bias's to 29.3 ns, and without the rail shifter's, the bias
  core's, the selector's or the head logic's it stayed within 5 ns of
  35.1 ns. Inside the comparator no one group carried it. Probing seed 1
  showed why. From c2 at half supply to y at half supply took 57 ns in
  head 0 and 30 ns in head 1, because y rose on the 0.2 uA pull-up xmsp
  less the 0.1 uA keeper, and a few percent of mismatch in either moved
  that net 0.1 uA by tens of percent. The earlier estimate, which blamed
  the head-bias mirrors alone, did not hold.

  Size changes were first tried on the extracted netlists of the same
  ten decks, which keeps their mismatch draws, before any cell was
  redrawn. The next table gives the largest head-to-head difference,
  the seeds that latched the later head and the mean delay of head 0
  from the start of its excursion to its CMP edge.

  =========================================================  =======  =======  ======
  Change (scratch, extracted netlists, same ten draws)       Largest  Failing  Delay
  =========================================================  =======  =======  ======
  none                                                       35.1 ns  6        114 ns
  comparator bias diodes and their mirrors, W and L doubled  37.6 ns  7        129 ns
  the same devices at four times the width                   36.3 ns  7        117 ns
  head-bias mirrors, W and L doubled                         31.7 ns  5        113 ns
  xmsp at four times the width (about 0.8 uA)                14.0 ns  4        86 ns
  that, with head-bias PMOS mirrors four times wide          13.8 ns  3        85 ns
  that, with larger sink mirror, pairs and fold sources      15.2 ns  4        108 ns
  xmsp at L = 0.5 um (about 2.6 uA)                          12.0 ns  3        82 ns
  =========================================================  =======  =======  ======

  Larger bias devices slowed the output stage, whose starved nodes then
  carried more charge, and gave back what their matching gained. The
  stronger pull-up removed most of the y stage's share, after which the
  slew of c2 on the NMOS tail current set most of what was left.

  Fix: xmsp is drawn at L = 0.5 um, which gives about 2.6 uA at tt
  against the keeper's 0.1 uA (operating point of one 4/0.5 LVT PMOS
  against the 4/2 diode at 0.2 uA, kit devices in a scratch deck). Its own mismatch no
  longer matters, because it is no longer the limiting current. The
  redrawn cell extracts its devices in a new order, so the sign-off run
  draws a new set of ten. In that run every seed latched only the
  earlier head, with comparator leads from 2.09 to 18.04 ns and a
  largest difference of 8.0 ns (order bench, extracted leaves,
  signoff sim at tt with 10 samples). On the old draws the same change
  left 3 of 10 failing, so the row is met with little margin, and the
  datasheet gives the ordering window from the larger of the two. The
  crowbar current of the y stage with c2 held at its threshold is now
  limited by xmsn (0.5 uA) instead of xmsp, which raised the peak
  supply current at tt from 18.35 to 18.83 uA (iq_trip bench, extracted
  leaves, signoff sim at tt). The y stage now switches with c2 nearer
  VDDA, which the first stage's finite gain refers back to the input.
  Between the sign-off runs before and after the change, the worst
  nominal trip error of the pulse bench moved from -0.63 mV (ff 85 C
  1.62 V) to +3.76 mV (ff 85 C 1.98 V), and the worst drift of the
  tempco bench from 0.20 to 2.73 mV (ff 85 C 1.98 V), both far inside
  their rows (30 mV and 12 mV).

Two heads 10 ns apart after the drawing
  In the first sign-off run with the whole head drawn, two of the ten
  mismatch samples of the order bench latched the later head, with
  head-to-head differences of 12.3 and 13.3 ns (order bench at tt,
  extracted, samples 4 and 6). Removing one group's mismatch at a time
  from sample 4's netlist (mult = 1e6, scratch reruns with signoff's
  ngspice settings, not kept) showed the comparator carried it: the
  difference fell to 5.7 ns without the comparator's mismatch, to
  7.7 ns without that of its PMOS bias diode xmpb and the PMOS devices
  it feeds other than the tails, to 8.7 ns without xmpb alone, and to
  7.0 ns without the sink mirror's. A composite xmpb of four 4/2 um
  units in series and parallel (the tails' unit on four times the
  area) brought samples 4 and 6 to 5.3 and 3.0 ns on the same netlists,
  but the four devices change every later device's draw, so the other
  eight samples could not be compared one to one. The sink mirror at
  L = 12 um brought them to 11.8 and 10.1 ns only. Neither change was
  taken, because the rerouted comparator above met the row on its own
  draws (largest difference 7.9 ns, order bench at tt, 10 samples).
  The draws follow each device's place in the extracted netlist, so
  every redraw of the comparator deals a new set, and three interim
  layouts gave largest differences of 10.5, 5.0 and 7.9 ns. The row
  is met with little margin, and the composite PMOS diode is the next
  lever if it is missed again.

Model without a common-mode term
  The model's comparator term is fitted at common modes of 0.45, 0.75
  and 1.05 V with no dependence on the common mode, while the drawn
  comparator is slower near the top of its window (INR 1.15 V) than
  at 1.0 V, which the schematic is not. After the reroute the model's
  worst errors are -19.5% (rail 1.95 V undershoot, 96.4 ns extracted
  against 77.6 ns) and +17.3% (rail 1.55 V undershoot) against the
  20% row (model bench at tt). A common-mode term in the fit would
  close both and is not in the model yet.

1.7 Head model
~~~~~~~~~~~~~~

Figures in this section come from the model bench at tt_027C_1v80 with
the extracted leaves (signoff sim, one run), or from scratch fits of
that run's files where the entry says so.

Passes tied to a fixed step
  The first cut of the model moved the shifted pair by one slew step
  and integrated the comparator's charge over one step on every pass,
  but a pass also ran on each input change while the model was
  settled. An edge driven in 0.1 ns steps was therefore followed ten
  times faster than I / C allows. Each pass now advances the state over
  the time since the last pass, with the target held from that pass.
  The model tests check the result against the closed form with a 1 ns
  pass.

Follower lag in both directions
  The first cut slewed the shifted pair only in the signal follower's
  current-limited direction (rail falling, ground rising) and followed
  at once in the other. The follower runs, with the real selector and
  comparator as load, gave lags of 22 ns for a rail overshoot to 1.99 V
  and 70 ns for a ground undershoot to -0.19 V, both in the fast
  direction, against 49 and 50 ns for the undershoot to 1.51 V and the
  overshoot to 0.29 V. The comparator's input pair couples the INS step
  into INR, and the replica follower, at a quarter of the signal
  current, restores INR in its own slow direction. With the reference
  held at 1.55 V, a rail step from 1.51 to 1.80 V lifted RR by 65 mV,
  which took about 300 ns to return (scratch deck of the follower run).
  A scratch fit of the first cut's structure to the follower runs put
  the ground undershoot's zero crossing 8 ns after the edge, against
  78 ns measured. The shifted pair now slews in both directions, with a
  capacitance for each follower and direction.

Comparator rise and fall
  One t0 and Q for both CMP edges fitted the comparator runs with 13.5%
  rms error and an n of 0.68, because the falling output is 1.05 to 1.4
  times slower than the rising one at every common mode and at both
  currents. With the per-direction follower capacitances the worst head
  case was then -14.3% (ground undershoot, scratch fit). The comparator
  now has a t0 and a Q for each CMP edge and one n. They fit with 7.1%
  rms error, and the worst case is 11.1% (rail undershoot at 1.55 V).
  An n of 0.73 is below the devices' slope factor. It describes the
  shape of delay against overdrive, not the input pair alone.

Reference held in the follower runs
  The first follower runs held the reference at 1.55 V (rail) and
  0.25 V (ground), so most steps never crossed the comparator's balance
  point and the input pair's coupling differed from the head's. A rail
  step to 1.99 V took 87 ns to come within 34 mV of its final value,
  against a lag of 22 ns in the head. The reference now moves to 40 mV
  inside each level while the pin idles, so every step crosses zero as
  an excursion of the head does. The follower runs then gave the head's
  four lags within 1 ns.

Run files of two decks
  Both follower decks first wrote their waves under the same names in
  the bench's run folder, so the second run overwrote the first's. Each
  deck now runs in a folder of its own.

CMP edges out of order at the detection limit
  The model passed each decision to CMP through a nonblocking
  assignment delayed by the t0 of that edge, which acts as a transport
  delay. An excursion that only just reached the detection limit made a
  decision that reversed a few ns later. When the first edge had the
  longer t0, the reversal's edge landed first, so CMP stayed tripped
  and FLAG was set again at every clear. With round parameters
  (t0 of 20 and 30 ns) this happened from the closed-form detection
  limit to 0.4 to 1.4 ns past it, in every mode for one order of the
  two t0 (model unit test, Icarus). CMP now follows through an inertial
  delay with the t0 of each edge, so a new decision cancels a pending
  opposite edge. FLAG is then first set 2.2 to 10.9 ns past the limit,
  once a decision has lasted its own t0 (scratch sweep of the same
  cases in 0.1 ns steps, Icarus).

2. Corner crossings
-------------------

Each block's shortest bench was run once outside CI (`make crossings`,
configuration crossings/crossings.toml) at the crossings that the
specification's ranges allow. The transistors' slow corner was run with
resistors and capacitors at their low extreme, the fast corner at their
high extreme, and typical transistors at -40 and 85 C. These runs used
the leaves' schematics, not the drawn layout, and no mismatch. The
table gives the worst figure of each bench at each crossing, from one
run made after the comparator's pull-up xmsp was shortened (section
1.6). Every row held, so no case was added to CI.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (limit)
     - ss -40 C 1.98 V, RC low
     - ss -40 C 1.62 V, RC low
     - ff 85 C 1.62 V, RC high
     - ff 85 C 1.98 V, RC high
     - tt -40 C 1.80 V
     - tt 85 C 1.80 V
   * - bias start after the ramp (5 us)
     - 0.82 us
     - 1.26 us
     - 1.12 us
     - 1.02 us
     - 0.97 us
     - 0.95 us
   * - heads armed (20 us), false flags (0)
     - 15.005 us, 0
     - 15.005 us, 0
     - 15.005 us, 0
     - 15.005 us, 0
     - 15.005 us, 0
     - 15.005 us, 0
   * - worst nominal trip error, rail and ground (30 mV)
     - 0.15, 0.15 mV
     - 0.05, -0.05 mV
     - 0.93, 2.00 mV
     - 1.90, 3.17 mV
     - 0.15, 0.15 mV
     - 0.54, 0.83 mV
   * - 300 ns excursions missed (0), worst delay
     - 0, 96.5 ns
     - 0, 103.2 ns
     - 0, 118.1 ns
     - 0, 126.7 ns
     - 0, 112.9 ns
     - 0, 104.2 ns
   * - two heads 10 ns apart, wrong bits (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Without mismatch the signal and replica followers are identical, so
the nominal trip errors come from the comparator alone. They reach
3.2 mV at ff 85 C 1.98 V, where the first stage's gain is lowest and the
stronger pull-up of section 1.6 has moved the y stage's switching point
on c2.

3. Drawn cells in the sign-off configurations
---------------------------------------------

Both configurations list every drawn cell. In the main configuration
(signoff/nowsem.toml) the library names the six leaves of the head,
the head itself, the bias core and the lockout, and each has its own
cell entry with its layout key, so signoff supplies the extracted
netlist of each in place of the deck's own copy. The decks include
nowsem_top, which stays a schematic level above with its estimated
wire loads, and nowsem_head, whose subcircuit signoff then replaces
with the drawn head. The head's extraction is flat: Magic extracts the
placed leaves and the head's own wiring together, and
build/extracted/nowsem_head.spice holds 146 devices, the sum of its
leaves (10 selector, 32 logic, 14 and 14 shifters, 9 head bias and 67
comparator devices, dummies included), with 469 wiring capacitors.
A leaf's inner net keeps its path as a flat name (xlogic_trip,
xcmp_a1), so the startup bench probes v(xdut.xhead0.xlogic_trip). The
leaves stay listed because the model bench simulates the comparator
and the followers alone through their own extracted netlists. The
model and cosim benches take nowsem_head from signoff only, without an
include of their own, because ngspice keeps the first definition of a
subcircuit and ignores the second.

The configuration of the drawn cells (signoff/head.toml, kind analog)
lists the same nine cells, runs DRC and LVS on each, and holds one
block row or more on each cell alone. LVS of the head compares its
flat extraction with the schematic of nowsem_head, whose six
subcircuits come from the leaves' own schematics.
