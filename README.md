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

RESULTS_TABLE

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

`.ci/run` installs what it uses, prints `signoff/pending` and calls
`make test`. The locked limits are kept as an equal copy in
`signoff/nowsem.limits.toml` and are never edited here (`make lock`
refreshes the copy).

CI_TIME_TABLE

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a block, sizes explained beside the devices |
| benches/ | plain ngspice decks, one a bench, and their shared fixtures |
| nowsem_meas/ | trip point, delay, settling and worst-case extraction used by the benches |
| tests/ | pytest tests of nowsem_meas, synthetic cases in tests/cases |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table and design notes |
