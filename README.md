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

Every figure below comes from one whole `signoff run signoff/nowsem.toml`
in the work tree on the schematic netlists (kit devices with junction areas
and estimated wire loads, no layout yet), the same run that the CI table in
section 3 times. Worst is the worst value over the corners that the row
names. Trip errors are mean plus or minus three sigma over 30 fixed mismatch
seeds at each corner.

| Row | Bench | Limit | Worst | Corner of the worst | Status |
|---|---|---|---|---|---|
| quiescent current, four heads armed | iq | at most 22 uA | 14.33 uA | tt_027C_1v80 (only) | met, schematic |
| 300 ns excursions missed, 14 cases | pulse | 0 | 0 | every corner | met, schematic |
| trip error, rail 1.55 V | trip | within 30 mV | -18.9 mV | ss_n40C_1v62 | met, schematic |
| trip error, rail 1.95 V | trip | within 30 mV | -20.1 mV | ss_n40C_1v62 | met, schematic |
| trip error, ground -0.15 V | trip | within 30 mV | 22.4 mV | ff_085C_1v98 | met, schematic |
| trip error, ground 0.25 V | trip | within 30 mV | -15.6 mV | ss_n40C_1v62 | met, schematic |
| trip error, rail 1.58 V (project row) | trip | within 30 mV | -18.9 mV | ss_n40C_1v62 | met, schematic |
| trip error, ground 0 V (project row) | trip | within 30 mV | 16.3 mV | ff_085C_1v98 | met, schematic |
| trip error, ground 0.05 V (project row) | trip | within 30 mV | -15.5 mV | ss_n40C_1v62 | met, schematic |
| worst trip error over the rail range (project row) | trip | within 30 mV | -20.9 mV | ss_n40C_1v62 | met, schematic |
| worst trip error over the ground range (project row) | trip | within 30 mV | 24.7 mV | ff_085C_1v98 | met, schematic |
| trip drift, -40 and 85 C against 27 C | tempco | at most 12 mV | 3.44 mV | ff_085C_1v98 | met, schematic |
| armed after a 10 us ramp, clear until 15 us | startup | at most 20 us | 15.005 us | every corner | met, schematic |
| false flags after the clear | startup | 0 | 0 | every corner | met, schematic |
| bias start-up after 1, 10 and 100 us ramps | bias | at most 5 us | 1.16 us | ss_n40C_1v62 | met, schematic |
| published sequence, wrong flag bits | function | 0 | 0 | every corner | met, schematic |
| flag checkpoints | function | at least 12 | 15 | every corner | met, schematic |
| 100 ns excursions missed at typical (stretch) | pulse | 0 | 11 of 14 | tt_027C_1v80 | missed, schematic |
| model delay agreement | model | within 20% | | | not built |
| controller latency, index, bench, reset | capture | | | | not built |
| controller flow violations and slack | flow | | | | not built |

The worst 300 ns detection delays in the same run were 192 ns at
tt_027C_1v80, 245 ns at ss_n40C_1v62 and 176 ns at ff_085C_1v98 (pulse
bench, from the input crossing the static trip point to FLAG at half of
VDDA). The stretch row is lost because the comparator was slowed to meet
the trip-error rows (see doc/design_notes.rst). The design review findings
and their tests are in doc/design_review.rst.

Two plots from the same run are in doc/plots (made by
doc/plots/make_plots.py from the run folders, schematic). The first shows
the pulse bench's rail 1.55 V undershoot case at tt_027C_1v80, the second
the bias start-up at the three ramp rates at ss_n40C_1v62.

## 3. Tools and set-up

The project needs the sign-off command `signoff`, which is installed on
this kind of machine together with ngspice 45 and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every unmet row and every part not built yet.

On a fresh machine two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make sim` | runs the function bench at the typical corner and prints which heads latched at each checkpoint |
| `make test` | installs pytest if it is missing, runs the measurement tests, then the whole `signoff run signoff/nowsem.toml` |
| `make layout` | runs the Magic scripts in layout/ and writes the drawn cells into build/layout |
| `make signoff-head` | draws the cells, then runs the whole `signoff run signoff/head.toml` (DRC, LVS and the block rows on the extracted netlists) |
| `make layout-png` | writes a picture of the drawn head logic into doc/plots from the GDS that `signoff extract` writes |

`.ci/run` installs what it uses, prints `signoff/pending` and calls
`make test`, then `make signoff-head`. The locked limits are kept as an equal copy in
`signoff/nowsem.limits.toml` and are never edited here (`make lock`
refreshes the copy).

The whole sign-off run took 40 minutes on 8 cores in the work tree, and
`.ci/run` in a fresh clone with an empty HOME took about 38 minutes and
gave the same table of figures. Both are over the 30 minutes that CI aims
at. The trip bench's 90 mismatch runs
and the pulse bench's DC trip searches on the whole top level take most of
it. The next table gives each bench's share from that run, as the sum of
its runs' times and as the span from its first start to its last end (runs
share the 8 cores, so spans overlap).

| Bench | Runs | Sum of run times (min) | Span (min) |
|---|---|---|---|
| iq | 1 | 0.3 | 0.3 |
| pulse | 3 | 47.4 | 20.2 |
| trip | 90 | 260.1 | 39.6 |
| tempco | 3 | 4.1 | 1.6 |
| startup | 3 | 0.9 | 0.5 |
| bias | 3 | 1.6 | 0.7 |
| function | 3 | 3.3 | 1.4 |
| pytest (tests/) | 1 | under 0.1 | under 0.1 |

The drawn blocks (selector, head logic, both shifters, the head bias and
the comparator) are judged apart in `signoff/head.toml`. Its whole run,
with `make layout` before it, took 1.7 minutes on two cores in the work
tree: 2 to 4 s for each of the four runs of select_ron, shift_rail,
shift_ground and head_bias, 9 to 11 s for each comparator run, 21 to 24 s
for each logic_delay run, and about 30 s for DRC, LVS, extraction and the
planted layout fault.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a block, sizes explained beside the devices |
| layout/ | Magic Tcl scripts that draw the leaf blocks from the kit's device generators |
| benches/ | plain ngspice decks, one a bench, and their shared fixtures |
| nowsem_meas/ | trip point, delay, settling and worst-case extraction used by the benches |
| tests/ | pytest tests of nowsem_meas, synthetic cases in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table and design notes |
