# Nowsem

Nowsem is a microwatt droop and glitch monitor for the always-on domain of a
SKY130 power-management chip, built at transistor level on the SKY130 PDK.
Four probe heads each watch one 1.8 V rail or its local ground and latch a
flag when the input crosses a programmed threshold, in either direction.
Each head shifts its input and its threshold reference through matched
source followers (the replica follower on the reference cancels the
follower's VGS and its drift at the trip point), compares them in one
complementary-input comparator, sets the polarity with an XOR and holds the
flag in an SR latch. A NOR of the flags locks out every other head once one
has tripped. One beta-multiplier reference with start-up biases all four
heads. The monitor runs from VDDA of 1.62 to 1.98 V over -40 to 85 C.
An event-capture controller in SystemVerilog stamps the first event, and
a real-number model of the head serves its testbench and long runs. The
datasheet is doc/datasheet.rst.

## 1. Block diagram

```
 RAILk  ─[shift_rail:   NMOS follower  ]─ RS ─┐
 VREFHk ─[shift_rail:   NMOS replica   ]─ RR ─┤ select    INS ┌────────────┐ CMP ┌─────────────┐
 LGNDk  ─[shift_ground: PMOS follower  ]─ GS ─┤ (TG, SEL) ────┤ comparator ├─────┤ head_logic  ├── FLAGk
 VREFLk ─[shift_ground: PMOS replica   ]─ GR ─┘           INR └────────────┘     │ XOR POL, SR │
          ▲ bias of the selected pair only (head_bias, SEL)                    └──▲──────────┘
 nowsem_bias ── IBIAS0..3 ──> head_bias of each head              ENk, CLR, LOCKN ┘
 FLAG0..3 ──> nowsem_lockout ──> LOCKN (to every head), ANY
```

Every block is one hand-written SPICE subcircuit in `circuits/`. The top
level has one reference pair per head (VREFH0 to VREFH3, VREFL0 to VREFL3),
so heads can be armed for undershoot and overshoot at once.

| Pin | Function |
|---|---|
| RAIL0..3, LGND0..3 | sense inputs, gates only (may lie above VDDA or below VSSA) |
| VREFH0..3, VREFL0..3 | rail and ground thresholds of each head |
| EN0..3 | arm the head |
| SEL0..3 | 0 watches the rail, 1 the local ground |
| POL0..3 | 0 trips on a rise past the threshold, 1 on a fall |
| CLR | active high, clears every flag and dominates the latch |
| FLAG0..3, ANY | latched flags and their OR |

EN, SEL and POL must change only while CLR is asserted.

## 2. Results

Every figure below comes from one `.ci/run` in a fresh clone with an empty
HOME on 2026-12-25 (commit 2bd3cd8, 24.9 minutes on 8 cores), the run
that the CI table in section 3 times. Every analog block below the top
level is drawn and simulated from its extracted layout in every bench:
the whole head (its six leaves and the wiring between them), the bias
core and the lockout. Only nowsem_top, the level that joins the four
heads, the bias core and the lockout, stays a schematic with estimated
wire loads. signoff's report gives each row's netlist in its own
words: it labels every transistor row of `signoff/nowsem.toml`
"configured" (its word, for a configuration of kind models, for a row
whose cells all take the netlist named by their layout keys, here the
Magic extractions) and none "on the schematic", and it labels the rows
of `signoff/head.toml` "layout" (its word for kind analog, with
"Extracted netlists" in its summary). It never prints the word
extracted for the main configuration, so the Netlist column below
gives the report's label. Worst is the worst value over the corners that the row names. Trip
errors are mean plus or minus three sigma over 30 fixed mismatch seeds
at each of the four corners.

| Row | Bench | Limit | Worst | Corner of the worst | Netlist | Status |
|---|---|---|---|---|---|---|
| quiescent current, four heads armed | iq | at most 22 uA | 18.08 uA | tt_027C_1v80 (only) | configured | met |
| 300 ns excursions missed, 14 cases | pulse | 0 | 0 | every corner | configured | met |
| worst 300 ns delay (project row) | pulse | at most 210 ns | 172.4 ns | ss_n40C_1v62 | configured | met |
| slowest case over 10 mismatch samples, missed (project row) | pulse, only = 7 | 0 | 0 | ss_n40C_1v62 (only) | configured | met |
| the same case's delay, mean plus three sigma (project row) | pulse, only = 7 | at most 300 ns | 204.1 ns | ss_n40C_1v62 (only) | configured | met |
| pulse bench's static trip error (project row) | pulse | within 30 mV | +4.35 mV | ff_085C_1v98 | configured | met |
| trip error, rail 1.55 V | trip | within 30 mV | +16.0 mV | ff_085C_1v98 | configured | met |
| trip error, rail 1.95 V | trip | within 30 mV | -18.7 mV | ss_n40C_1v62 | configured | met |
| trip error, ground -0.15 V | trip | within 30 mV | +19.0 mV | ff_085C_1v98 | configured | met |
| trip error, ground 0.25 V | trip | within 30 mV | -16.5 mV | ss_n40C_1v62 | configured | met |
| trip error, eleven further thresholds (project rows) | trip | within 30 mV | +18.2 mV (ground -0.10 V) | ff_085C_1v98 | configured | met |
| trip drift, -40 and 85 C against 27 C | tempco | at most 12 mV | 2.44 mV | ff_085C_1v98 | configured | met |
| tempco bench's 27 C trip error (project row) | tempco | within 30 mV | +1.12 mV | ff_085C_1v98 | configured | met |
| peak supply current, one input swept through its trip point (project row) | iq_trip | at most 22 uA at tt | 19.18 uA | tt_027C_1v80 | configured | met |
| the same at every corner (stretch project row) | iq_trip | at most 22 uA | 27.65 uA | ff_085C_1v98 | configured | missed, gates nothing |
| false flags after a 150 mV VDDA step (project row) | supply_step | 0 | 0 | every corner | configured | met |
| armed after a 10 us ramp, clear until 15 us | startup | at most 20 us | 15.005 us | every corner | configured | met |
| false flags after the clear | startup | 0 | 0 | every corner | configured | met |
| bias start-up after 1, 10 and 100 us ramps | bias | at most 5 us | 1.41 us | ss_n40C_1v62 | configured | met |
| published sequence, wrong flag bits | function | 0 | 0 | every corner | configured | met |
| flag checkpoints | function | at least 12 | 12 | every corner | configured | met |
| two heads 10 ns apart, both orders (project row) | order | 0 | 0 | every corner | configured | met |
| the same over 10 mismatch seeds (project row) | order | 0 | 0 in every seed | tt_027C_1v80 | configured | met |
| 100 ns excursions missed at typical (stretch) | pulse | 0 | 5 of 14 | tt_027C_1v80 | configured | missed, gates nothing |
| model delay at 40 mV against the extracted head | model | within 20% | -19.5% (rail 1.95 V under) | tt_027C_1v80 (only) | model and configured | met |
| model's fitted rail undershoot offset (project row) | model | within 10 mV | +0.28 mV | tt_027C_1v80 (only) | model fitted on configured | met |
| timestamp after the flag edge, least and most | capture | 0 to 3 cycles | 2 and 2 cycles | no corner | model and RTL | met |
| events with a wrong head index | capture | 0 | 0 | no corner | model and RTL | met |
| failed self-checks of the controller bench | capture | 0 | 0 | no corner | model and RTL | met |
| output bits X or Z after reset | capture | 0 | 0 | no corner | RTL | met |
| EN, SEL or POL off their reset values or changing with CLR (project row) | capture | 0 | 0 | no corner | RTL | met |
| routing violations and unrouted nets | flow | 0 | 0 | slow and fast Liberty | routed controller | met |
| worst setup slack, 5% derate, 10 MHz | flow | at least 0 | 55.4 ns | slow and fast Liberty | routed controller | met |
| worst hold slack, 5% derate | flow | at least 0 | 0.092 ns | slow and fast Liberty | routed controller | met |
| controller RTL against the transistors, errors (project row) | cosim | 0 | 0 | tt_027C_1v80 (only) | RTL and configured | met |
| checks made in that run (project row) | cosim | at least 161 | 161 | tt_027C_1v80 (only) | RTL and configured | met |

With the inputs resting as the datasheet's section 4 states, the worst
300 ns delays were 141.9 ns at tt_027C_1v80, 172.4 ns at
ss_n40C_1v62, 137.4 ns at ff_085C_1v98 and 128.3 ns at ff_085C_1v62, of
which the follower's lag was at most 72.1, 86.8, 54.8 and 53.8 ns (pulse
bench, from the input crossing the static trip point to FLAG at half of
VDDA). The slowest case at the slow cold corner (ground 0.25 V
overshoot) took 153.1 to 185.2 ns over the ten mismatch samples. Two
heads excited 10 ns apart name the earlier head at every corner without
mismatch and in all ten mismatch samples at tt, where the two heads'
delays differ by at most 7.9 ns. Earlier drawings of the comparator,
each with its own set of draws, gave up to 13.3 ns (design notes,
section 1.6). So two heads in the same mode that see the same excursion
(the order bench's, 70 mV past a 1.65 V rail threshold) are named in
order when the events are more than about 14 ns apart. Heads in
different modes, or closer to their thresholds, are ordered only when
further apart than their delays differ (datasheet section 7).
The model's agreement row is met with a thin margin, because the model
has no common-mode term and the drawn comparator is slower at the top
of its input window. signoff/pending is empty. The design review
findings and their tests are in doc/design_review.rst.

The controller's RTL runs against the transistor top in the cosim bench,
in Icarus Verilog inside ngspice through d_cosim, at tt_027C_1v80. Its
161 checks of FLAG pins and register fields found no error, and every
TIMESTAMP fell 2 cycles after the analog flag edge.

The drawn cells are also judged alone in `signoff/head.toml`, on their
extracted netlists, in the same CI run. It passed DRC and LVS for all
nine cells (the six leaves, the head, the bias core and the lockout)
and the block rows in the next table.

| Block row | Cell | Limit | Worst | Corner of the worst |
|---|---|---|---|---|
| selector on-resistance | nowsem_select | at most 100 kohm | 80.2 kohm | ss_n40C_1v62 |
| head logic delay | nowsem_head_logic | at most 10 ns | 1.30 ns | ss_n40C_1v62 |
| rail shifter offset | nowsem_shift_rail | within 1 mV | 0.001 mV | ff_085C_1v62 |
| ground shifter offset | nowsem_shift_ground | within 1 mV | 0.009 mV | tt_027C_1v80 |
| head bias unit current | nowsem_head_bias | at least 0.24 uA | 0.251 uA | ss_n40C_1v62 |
| comparator delay at 34 mV overdrive | nowsem_comparator | at most 200 ns | 127.0 ns | ss_n40C_1v62 |
| slowest 300 ns case, IBIAS at the core's output | nowsem_head | at most 210 ns | 172.4 ns | ss_n40C_1v62 |
| smallest bias output | nowsem_bias | at least 0.14 uA | 0.148 uA | ss_n40C_1v62 |
| largest bias output | nowsem_bias | at most 0.25 uA at tt | 0.202 uA | tt_027C_1v80 |
| bias start-up after a 10 us ramp | nowsem_bias | at most 2 us | 1.26 us | ss_n40C_1v62 |
| FLAG to LOCKN falling | nowsem_lockout | at most 1 ns | 0.49 ns | ss_n40C_1v62 |
| FLAG to LOCKN, both edges | nowsem_lockout | at most 2 ns | 1.35 ns | ss_n40C_1v62 |

The head's block bench drives IBIAS from a bench current source at the
drawn core's output at each corner (0.2015, 0.1483 and 0.2606 uA at 27,
-40 and 85 C). Its delays were 128.4, 172.4, 140.4 and 127.4 ns at
tt_027C_1v80, ss_n40C_1v62, ff_085C_1v98 and ff_085C_1v62.

The planted faults were all caught in that run. The next table lists
them with the row that each fails and its figure with and without the
fault.

| Fault | Slip | Row it fails | Figure with the fault | Without |
|---|---|---|---|---|
| replica_short_length | a rail replica follower drawn at L = 1 um, which breaks the equal current density | tempco_trip | 69.3 mV at ff_085C_1v98 | 1.12 mV |
| replica_wide_follower | a rail replica follower drawn 1.5 um wide instead of 1 um | model_offset_rail | 30.7 mV at tt_027C_1v80 | 0.28 mV |
| comparator_short_tail | comparator PMOS tail drawn at L = 0.5 um instead of 2 um | trip_current | 43.6 uA at tt_027C_1v80 | 19.2 uA |
| capture_tie_priority | the controller's index search reversed, highest index wins a tie | capture_index | 5 events | 0 |
| select_crossed_replica | the selector's replica connections crossed in its layout script | LVS of nowsem_select | mismatch | match |

Plots are in doc/plots, made from the same run by `make plots`
(doc/plots/make_datasheet_plots.py), and the layout picture of the drawn
head, bias core and lockout by `make layout-png`
(doc/plots/make_layout_png.py).

## 3. Tools and set-up

The project needs the sign-off command `signoff`, which is installed on
this kind of machine together with ngspice 45 (with its ivlng d_cosim
interface), Icarus Verilog, Yosys, OpenROAD and its flow scripts in
`$FLOW_HOME`, Magic, Netgen, KLayout and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every unmet row and every part not built
yet. Python needs pytest and numpy, which `.ci/run` and `make test`
install, and matplotlib for `make plots`.

On a fresh machine two commands do the whole set-up. The first two rows
of the next table are those commands, and the others are further targets.

| Command | What it does |
|---|---|
| `make sim` | draws the layout, runs the function bench at the typical corner and prints which heads latched at each checkpoint |
| `make test` | installs pytest and numpy if they are missing, draws the layout, runs the unit tests and the comparator's centroid test, then runs the whole `signoff run` of `signoff/nowsem.toml` and of `signoff/head.toml` |
| `make layout` | runs the Magic scripts in layout/ and writes the drawn cells into build/layout |
| `make signoff-head` | draws the cells, then runs `signoff run signoff/head.toml` (DRC, LVS and the block rows on the extracted netlists) |
| `make capture` | runs the controller's bench and reset test in Icarus |
| `make flow` | runs the controller through the stock sky130hd flow (build/ only) |
| `make plots` | writes the datasheet plots from the last whole sign-off run |
| `make layout-png` | writes the picture of the drawn head, bias core and lockout into doc/plots |
| `make crossings` | runs each block's shortest bench at the corner crossings (outside CI, results in doc/design_notes.rst) |

`.ci/run` installs what it uses, prints `signoff/pending`, runs
`make sim` on its fresh clone and then `make test`, and fails if either
fails. Every make target that simulates draws the layout first. The locked limits are kept as equal copies in
`signoff/nowsem.limits.toml` and `signoff/head.limits.toml` and are never
edited here (`make lock` refreshes the copies).

The next table gives each bench's time in the CI run of section 2, as
the longest single run at each corner in minutes. Runs share the 8 cores,
so a run on an idle machine is shorter. Trip runs are the 30 mismatch
samples of each corner, order runs at tt include the 10 mismatch
samples, and pulse runs at ss include the slowest case's 10 mismatch
samples. The whole `.ci/run` took 24.9 minutes, of which the nowsem
sign-off's benches took 18.9 minutes, its four simulated faults
2.9 minutes and the head configuration under a minute. Two more
clean-clone runs, on commits a5d7007 and b4232ef after refactors of the
layout scripts that leave every drawn cell unchanged, gave the same
figures and both SIGNOFF PASS in 24.2 and 25.8 minutes. A fault's time
is the whole fault, its runs at every corner that its row names.

| Bench | Runs | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | ff_085C_1v62 |
|---|---|---|---|---|---|
| iq | 1 | 0.6 | | | |
| iq_trip | 4 | 2.7 | 3.7 | 2.9 | 1.9 |
| pulse | 14 | 6.1 | 7.7 | 6.1 | 5.6 |
| trip | 120 | 0.4 | 0.6 | 0.4 | 0.4 |
| tempco | 4 | 0.4 | 0.3 | 0.6 | 0.4 |
| startup | 4 | 0.9 | 0.8 | 0.8 | 0.9 |
| bias | 4 | 1.1 | 1.3 | 1.3 | 1.0 |
| function | 4 | 2.5 | 2.7 | 2.0 | 2.5 |
| order | 14 | 1.2 | 0.9 | 1.0 | 0.9 |
| supply_step | 4 | 1.1 | 0.9 | 0.7 | 0.6 |
| model | 1 | 2.1 | | | |
| cosim | 1 | 2.9 | | | |
| capture (no corner) | 1 | under 0.1 | | | |
| flow (no corner) | 1 | 3.3 | | | |
| fault replica_short_length (tempco, every corner) | 4 | 1.1 in all | | | |
| fault replica_wide_follower (model) | 1 | 2.0 | | | |
| fault comparator_short_tail (iq_trip) | 1 | 2.9 | | | |
| fault capture_tie_priority (capture) | 1 | under 0.1 | | | |

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a block, sizes explained beside the devices |
| layout/ | Magic Tcl scripts that draw every analog cell below the top level from the kit's device generators (the head places its six drawn leaves), with their shared toolkit in draw.tcl |
| benches/ | plain ngspice decks, one a bench, and their shared fixtures |
| nowsem_meas/ | trip point, delay, settling and worst-case extraction, the model fit, the command benches' drivers and the flow report reader |
| rtl/ | event-capture controller |
| model/ | real-number model of a head and of the four-head top |
| flow/ | stock sky130hd flow settings and script for the controller |
| tests/ | pytest tests of nowsem_meas, synthetic cases in tests/cases, planted faults in tests/faults |
| signoff/ | configurations (nowsem.toml, head.toml), locked limits copies, pending list |
| crossings/ | configuration of the corner-crossing runs |
| doc/ | datasheet, design review table, design notes and plots |
