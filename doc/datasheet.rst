Nowsem four-head droop and glitch monitor
=========================================

1. Design
---------

Nowsem watches up to four 1.8 V rails, or their local grounds, in the
always-on domain of a SKY130 power-management chip and latches a flag
when an input crosses its programmed threshold. Each of the four probe
heads can be armed for undershoot or overshoot on its rail or on its
ground. The analog core draws 18.1 uA with all four heads armed and runs
from VDDA of 1.62 to 1.98 V over -40 to 85 C.

Each head shifts its input into the comparator's range with a source
follower and shifts its threshold reference through a replica follower
of the same type and current density. Both followers see the same gate
voltage at the trip point, so their VGS and its drift over process and
temperature cancel there. The rail is shifted down by an NMOS follower
and the ground up by an LVT PMOS follower, and only the selected pair is
biased. A transmission-gate selector passes the selected pair to a
complementary-input comparator whose output is always a clean logic
level. An XOR with POL turns undershoot and overshoot into one rising
trip signal, and a reset-dominant SR latch holds it as FLAG. A NOR of
the four flags blocks the set path of every other head, so the first head
to trip is the only one latched until the next clear. One beta-multiplier
reference with start-up feeds all four heads.

The event-capture controller synchronises the flags to a 10 MHz clock,
stamps the first event with a 16-bit counter, records which head tripped
and drives the heads' EN, SEL, POL and CLR.

The signal path of one head and the shared blocks are shown below.

.. code-block:: text

    RAILk  --[NMOS follower]-------- RS --+
    VREFHk --[NMOS replica ]-------- RR --+ selector   INS  +------------+ CMP +--------------+
    LGNDk  --[LVT PMOS follower]---- GS --+ (SEL) --------- | comparator |-----| XOR POL, SR  |-- FLAGk
    VREFLk --[LVT PMOS replica ]---- GR --+            INR  +------------+     | latch        |
                                                                               +--------------+
    beta-multiplier bias -- IBIASk --> head bias (selected pair only)   ENk, CLR, LOCKN
    FLAG0..3 --> NOR4 lockout --> LOCKN (to every head), ANY
    FLAG0..3 --> event-capture controller --> EN, SEL, POL, CLR, IRQ

2. Pins
-------

The analog core has the pins in the next table. The sense and reference
pins drive gates only, so a rail above VDDA or a ground below VSSA never
reaches a junction or a switch.

========================  =========  ====================================================
Pin                       Direction  Function
========================  =========  ====================================================
VDDA, VSSA                supply     1.62 to 1.98 V always-on supply and its ground
RAIL0..3                  input      monitored rails, 1.51 to 1.99 V
LGND0..3                  input      monitored local grounds, -0.19 to 0.29 V
VREFH0..3                 input      rail thresholds, 1.55 to 1.95 V
VREFL0..3                 input      ground thresholds, -0.15 to 0.25 V
EN0..3                    input      arms the head
SEL0..3                   input      0 watches the rail, 1 the local ground
POL0..3                   input      0 trips on a rise past the threshold, 1 on a fall
CLR                       input      active high, clears every flag and dominates the latch
FLAG0..3                  output     latched flags
ANY                       output     OR of the flags
========================  =========  ====================================================

The controller's ports are given in the next table.

========================  =========  ====================================================
Port                      Direction  Function
========================  =========  ====================================================
clk                       input      10 MHz clock
rst_n                     input      active-low reset, asserted asynchronously
flag[3:0]                 input      FLAG0..3 of the core, asynchronous
addr[3:0]                 input      register address
wdata[15:0], we           input      write data and write strobe
rdata[15:0]               output     read data of the addressed register
en[3:0], sel[3:0],        output     head modes, to EN, SEL and POL of the core
pol[3:0]
clr                       output     to CLR of the core
irq                       output     high while an event is held
========================  =========  ====================================================

3. Registers
------------

The controller's registers are listed in the next table. After reset all
heads are armed on their rails for undershoot (EN = 1111, SEL = 0000,
POL = 1111).

=======  =========  ===============================================================
Address  Register   Content
=======  =========  ===============================================================
0        CONFIG     EN in bits 3:0, SEL in bits 7:4, POL in bits 11:8
1        CONTROL    writing 1 to bit 0 clears the heads and the event
2        STATUS     EVENT bit 0, HEAD bits 2:1, synchronised FLAG bits 7:4,
                    CLEARING bit 8, MULTI bit 9
3        TIMESTAMP  counter value captured at the event
4        COUNTER    16-bit count since the clear was released
=======  =========  ===============================================================

4. Electrical characteristics
-----------------------------

The next table gives the characteristics at the four sign-off corners:
tt 27 C 1.80 V, ss -40 C 1.62 V, ff 85 C 1.98 V and ff 85 C 1.62 V.
Every figure comes from the sign-off run named in section 9. Every
analog cell below the top level is simulated from its extracted layout:
each head as one drawn cell with its six leaves and its own wiring, the
bias core and the lockout. Only the level that joins them stays a
schematic with estimated wire loads. Trip errors are the mean plus and
minus three sigma over 30 fixed mismatch seeds, taken at the pin.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - tt
     - ss
     - ff 1.98 V
     - ff 1.62 V
   * - Supply current, four heads armed and idle
     - at most 22 uA at tt
     - 18.07 uA
     -
     -
     -
   * - Peak supply current, one input held at its trip point
     - at most 22 uA at tt
     - 19.18 uA
     - 12.71 uA
     - 27.65 uA
     - 26.20 uA
   * - Trip error, rail 1.55 to 1.95 V, worst threshold
     - within 30 mV
     - -14.6 mV
     - -18.7 mV
     - +16.0 mV
     - +15.1 mV
   * - Trip error, ground -0.15 to 0.25 V, worst threshold
     - within 30 mV
     - -15.6 mV
     - -16.5 mV
     - +19.0 mV
     - +17.6 mV
   * - Trip-point change from -40 and 85 C against 27 C
     - at most 12 mV
     - 0.59 mV
     - 0.20 mV
     - 2.44 mV
     - 1.66 mV
   * - Worst delay, 300 ns excursion at 40 mV overdrive
     - flag set at every corner
     - 141.9 ns
     - 172.4 ns
     - 137.4 ns
     - 128.3 ns
   * - 300 ns excursions missed, 14 cases
     - none
     - 0
     - 0
     - 0
     - 0
   * - Slowest case over 10 mismatch seeds, mean plus three sigma
     - flag set in every seed
     -
     - 204.1 ns
     -
     -
   * - 100 ns excursions missed, 14 cases (stretch)
     - none at tt
     - 5
     - 5
     - 2
     - 2
   * - Bias within 5% after a 1, 10 or 100 us ramp
     - at most 5 us
     - 1.13 us
     - 1.41 us
     - 0.95 us
     - 0.95 us
   * - Heads armed after a 10 us ramp, clear until 15 us
     - at most 20 us
     - 15.005 us
     - 15.005 us
     - 15.005 us
     - 15.005 us
   * - False flags after a 150 mV VDDA step in 10 ns
     - none
     - 0
     - 0
     - 0
     - 0

The excursion rows are taken with the input resting at its nominal
level (rail 1.80 V, ground 0 V), or 100 mV short of a threshold that
this level would trip.

The replica follower cancels the follower's drift, so the trip-point
change comes from the comparator's finite gain. It is largest at ff
85 C 1.98 V, where the gain is lowest. The drift row is taken without
mismatch, as the specification states it. The peak current with an
input resting at its trip point is held to 22 uA at tt only. At ff 85 C
it reaches 27.6 uA, which the system must allow for while a rail
settles exactly at its threshold.

The model of section 6 gives the delay at other overdrives and bias
currents. Plots of the trip error over the threshold ranges, the
start-up, the delay against overdrive and the drawn head are in
section 8.

5. Controller timing
--------------------

Each flag passes a two-stage synchroniser, so the timestamp falls zero
to three cycles after the flag edge. The controller holds CLR for 32
cycles (3.2 us) after reset, after every CONFIG write and after every
clear written to CONTROL. Every clear also clears EVENT, HEAD, MULTI and
TIMESTAMP, whatever started it. A written configuration reaches EN, SEL
and POL one cycle after the write, once CLR is already high. Flags are
only taken while CLR is low. The counter restarts when the clear is
released and wraps after 65536 cycles. When a second flag is seen while
an event is held, MULTI is set and HEAD moves to the lowest latched
index.

Asserting rst_n sets CLR at once. EN, SEL and POL take their reset
values at the first clock edge while rst_n is low and are undefined
until then, so the clock must run during reset. The controller samples
addr, wdata and we at the rising clock edge.

The controller's figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Value
     - Run
   * - Timestamp after the flag edge, least and most
     - 0 to 3 cycles
     - 2 and 2 cycles
     - capture bench, head model in Icarus
   * - Events with a wrong head index
     - none
     - 0
     - capture bench, head model in Icarus
   * - Failed self-checks
     - none
     - 0
     - capture bench, head model in Icarus
   * - Output bits X or Z after reset
     - none
     - 0
     - reset test in Icarus
   * - Timestamp after the analog flag edge, four events
     - 0 to 3 cycles
     - 2 cycles
     - cosim bench, RTL against the extracted head at tt
   * - Errors against the expected sequence, 161 checks
     - none
     - 0
     - cosim bench, RTL against the extracted head at tt
   * - Routing violations and unrouted nets
     - none
     - 0
     - flow bench, stock sky130hd flow
   * - Worst setup slack, slow and fast Liberty corners, 5% derate
     - at least 0
     - 55.4 ns
     - flow bench, stock sky130hd flow
   * - Worst hold slack, slow and fast Liberty corners, 5% derate
     - at least 0
     - 0.092 ns
     - flow bench, stock sky130hd flow

6. Head model
-------------

model/nowsem_head_model.sv is a real-number model of one head for long
runs and for the controller's testbench. The trip point is the reference
plus a fitted offset for each mode (SEL, POL). The comparator's
differential input is the follower gain times the input's distance past
the trip point, and it moves toward that target at I / C, with one C for
each follower and direction. The comparator integrates a charge at
I tanh(Vod / (2 n Ut)) and decides where the charge crosses zero, then
adds t0 for that output edge, so a constant overdrive from rest gives a
delay of t0 + Q / (I tanh(Vod / (2 n Ut))). A fixed logic delay follows
the XOR, set gating and latch.

No fitted value is stored. The model bench simulates the followers, the
comparator and the head on the netlist of the corner it runs at, fits
the parameters, passes them to Icarus and compares the model with the
extracted head at 40 mV overdrive. The parameters it fitted at tt are
given in the next table.

================================  ==================  ==================
Parameter                         Rail or rising      Ground or falling
================================  ==================  ==================
Follower current I                1.57 uA             1.39 uA
Follower C, rail (rise, fall)     433 fF              499 fF
Follower C, ground (rise, fall)   390 fF              762 fF
Follower gain                     0.851               0.996
Comparator t0 (CMP rise, fall)    30.0 ns             23.9 ns
Comparator Q (CMP rise, fall)     3.68 fC             2.59 fC
Comparator I                      0.202 uA
Comparator n                      1.33
Logic delay                       0.62 ns
Offsets, four modes               0.28 to 0.32 mV
================================  ==================  ==================

The comparator fit has an rms error of 9.6% over overdrives of 15 to
80 mV, three common modes and two bias currents. The fitted n describes
the shape of delay against overdrive and need not equal the input
pair's slope factor. The comparator term has no dependence on the
common mode, while the drawn comparator decides more slowly near the
top of its input window, so the rail 1.95 V undershoot is the model's
worst case. The next table compares the model with the
extracted head at 40 mV overdrive in all 14 excursions, where the
specification allows 20%.

======================  ==============  ==============  ========
Excursion               Extracted head  Model           Error
======================  ==============  ==============  ========
rail 1.55 V, under      99.6 ns         116.8 ns        +17.2%
rail 1.55 V, over       92.0 ns         91.3 ns         -0.8%
rail 1.58 V, under      98.9 ns         108.8 ns        +10.0%
rail 1.58 V, over       92.1 ns         91.3 ns         -0.9%
rail 1.95 V, under      96.4 ns         77.6 ns         -19.5%
rail 1.95 V, over       101.5 ns        102.3 ns        +0.8%
ground -0.15 V, under   142.0 ns        133.4 ns        -6.1%
ground -0.15 V, over    108.1 ns        91.7 ns         -15.3%
ground 0.00 V, under    116.2 ns        106.8 ns        -8.1%
ground 0.00 V, over     104.5 ns        91.7 ns         -12.3%
ground 0.05 V, under    116.8 ns        106.8 ns        -8.6%
ground 0.05 V, over     91.3 ns         79.3 ns         -13.1%
ground 0.25 V, under    119.9 ns        106.8 ns        -11.0%
ground 0.25 V, over     129.2 ns        132.2 ns        +2.3%
======================  ==============  ==============  ========

7. Application rules
--------------------

EN, SEL and POL must change only while CLR is asserted, because a change
glitches the head's trip signal. The controller obeys this rule by
itself.

Two heads that trip within the lockout delay can both latch, because
there is no mutual exclusion element. The controller then reports the
lowest index and sets MULTI. Two heads in the same mode that see the
same excursion (the order bench's, 70 mV past a 1.65 V rail threshold)
are named in order when the events are more than about 14 ns apart.
In that bench an excursion on one head 10 ns ahead of the other names
the earlier head at every corner without mismatch and in every one of
10 mismatch seeds at tt, where the two heads' delays differ by at most
7.9 ns (order bench, extracted head, sign-off run of section 9).
Earlier drawings of the comparator, each with its own set of ten
draws, gave differences of up to 13.3 ns (order bench, section 9),
hence the 14 ns. The delay depends on the mode and the overdrive
(section 6), so events on heads in different modes, or closer to their
thresholds, can be named in the wrong order more than 14 ns apart.
They are ordered only when further apart than their delays differ.

Thresholds must lie within 1.55 to 1.95 V on the rail and -0.15 to
0.25 V on the ground, where the trip error is characterised. The
references are driven through at most 10 kohm with 2 pF, and the sense
pins through at most 100 ohm, as in every testbench. An excursion that
starts far from its threshold is slower than section 4 gives. A ground
undershoot to a -0.15 V threshold from a ground resting near the top of
its range is missed at the slow, cold corner.

The flags can come back set after VDDA collapses, so the heads must be
cleared (or the controller reset) after any loss of VDDA.

A rail that settles exactly at its threshold raises the supply current
to 19.2 uA at tt and up to 27.6 uA at ff 85 C 1.98 V (iq_trip bench,
extracted head, sign-off run of section 9).

8. Plots
--------

The plots are made by doc/plots/make_datasheet_plots.py from the
sign-off run of section 9, except the layout picture, which
doc/plots/make_layout_png.py draws from the GDS that signoff extract
writes for the head, the bias core and the lockout.

.. figure:: plots/trip_error.png

   Trip error over the threshold ranges, mean and three sigma over 30
   mismatch seeds at each corner (trip bench, extracted head).

.. figure:: plots/delay_overdrive.png

   Comparator delay against overdrive at two bias currents, extracted
   comparator and fitted model, and the whole head's delay at 40 mV
   (model bench, tt).

.. figure:: plots/startup.png

   Bias and FLAG0 during a 10 us VDDA ramp with the clear held until
   15 us, at the four corners (startup bench, extracted head).

.. figure:: plots/bias_startup_ss.png

   Bias current after VDDA ramps of 1, 10 and 100 us at ss -40 C 1.62 V
   (bias bench, extracted bias core and heads).

.. figure:: plots/pulse_rail_1v55_under_ss.png

   A 300 ns and a 100 ns undershoot 40 mV below the static trip point
   of a 1.55 V rail threshold at ss -40 C 1.62 V (pulse bench, extracted
   head). Both set the flag at this corner, the 100 ns one 100 ns after
   the input crossed the trip point.

.. figure:: plots/layout_head.png

   One drawn head (left, its six leaves wired as one cell), the bias
   core and the lockout (Magic, from the kit's device generators).

9. Verification runs
--------------------

Every figure in sections 4 to 7 comes from one `.ci/run` in a fresh
clone on 2026-12-25 (commit 2bd3cd8, 24.9 minutes on 8 cores). It ran
`signoff run signoff/nowsem.toml` and `signoff run signoff/head.toml`,
and both ended SIGNOFF PASS with nothing pending. Two stretch rows are
missed and gate nothing: 100 ns excursions at tt (5 of 14 cases missed)
and the trip-point supply current at every corner (27.6 uA at ff 85 C
1.98 V). The sign-off report labels the rows of the main configuration
"configured", its word for netlists named by the cells' layout keys,
and none "on the schematic", and labels those of the drawn cells
"layout". The earlier ordering differences in section 7 come from the
first sign-off run with the whole head drawn and from the interim
layouts of the comparator's rerouting (order bench at tt, 10 samples,
doc/design_notes.rst, sections 1.5 and 1.6). The corner crossings (ss
-40 C at 1.62 and 1.98 V with resistors and capacitors at their low
extreme, ff 85 C at 1.62 and 1.98 V with them at their high extreme,
and tt at -40 and 85 C) were run once outside CI on the schematic
netlists before the cells below the top level were drawn, and the
design notes give their table. They were not rerun on the drawn cells.
