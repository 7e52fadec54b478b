# Radmote

Radmote is a read-out channel for one electrode of an ion-mobility aerosol sensor. It turns
a sub-picoampere electrode current into a count. The channel is an integrating
pulse-density modulator on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C): the input current
is integrated on a 1 pF MIM capacitor, and a trimmed window comparator keeps the
integrator output near Vref by ordering 10 fC charge packets of the opposite sign. The
logic counts the packets, so the count over an acquisition is the input charge in units
of Q. Every switch that touches the integrating node is a T-switch whose inner PMOS sits
in an n-well tied to Vref, with its midpoint held at Vref while it is off, so the inner
device has neither Vds nor junction bias across it.

```
 electrode             integrating core                         window comparator
 iin --50R--+--- inm --+-- T-switch (rst) --+           +-- cmp_hi: out > Vref + Vth --+
          2p =         +-- Cint 1 pF -------+-- out ----+-- cmp_lo: out < Vref - Vth --+
                       +-- OTA (-)  (+) vref             |   5-bit trim each            |
                       +-- T-switch (pkt) -- Cpa, Cpb top                               |
                                   bottoms <-- packet driver <-- pkt_p pkt_n pkt_2 <-- radmote_ctrl
 bias: beta multiplier with start-up, mirrors, bias_ok (current settled, vdd good) --> all blocks
```

The clock (1 MHz) and Vref (0.6 V) come from outside. After `bias_ok` the logic holds the
integrator in reset, trims both comparators against the reset level by a 5-bit
successive-approximation search, and then releases the loop and counts.

## Status and results

Every analog block exists as transistors, the logic runs inside the transistor benches
through ngspice's d_cosim with Icarus, and the integrating core (OTA, both T-switches
with their vref wells, Cint and the packet capacitors) is drawn in Magic from the kit's
generators. The channel's configuration simulates every row with the core extracted
(capacitance only) and the other blocks as schematics. The logic has its own bench,
reset test and OpenROAD flow (see Logic below). The Python model and the other open
items are listed in `signoff/pending`, which CI prints.

The extracted figures below come from one CI run (`bash .ci/run` on commit e89e914 in a
fresh clone with an empty HOME, started 2026-12-21 07:00, verdict of
`signoff run signoff/radmote.toml` SIGNOFF OPEN). The schematic figures come from the
recorded run named in each row.

| Row of the specification | Limit | Extracted core (CI) | Schematic | Worst case, extracted |
|---|---|---|---|---|
| Conversion at tt, +1 nA and -1 nA over 400 cycles | at most 5 % | 0.95 % | 1.23 % (`make conv-schematic`, 2026-12-21, at -1 nA; 0.26 % at +1 nA) | tt, +1 nA (count 37 against 37.36) |
| Conversion at every corner | at most 5 % | 1.65 % | 1.83 % (`make conv-schematic`, 2026-12-21, slow_cold at -1 nA) | slow_cold, +1 nA (count 31 against 31.52) |
| Power while converting, tt | at most 200 uW | 38.3 uW | 38.3 uW (same schematic run) | tt |
| Trim yield, 20 mismatch samples at slow_cold | at least 19 of 20 within 3 mV | 20 of 20 | not rerun | largest residue 1.38 mV (sample 13, low) |
| Trim time from bias start-up | at most 64 cycles | 48.5 cycles | not rerun | slow_cold |
| Leakage into the integrating node, fast_hot | at most 5 pA | 0.19 fA | about 0.4 fA, inferred from the 10 fA read-back (`make leakcheck`, schematic, 2026-12-21) | fast_hot |
| OTA phase margin, integration and reset | at least 55 deg | 76.8 deg | 77.6 deg (the OTA fault's clean run, `signoff sim ... loop --schematic`) | fast_hot, reset |
| Bias start-up, 1 us and 1 ms ramps | at most 20 us | 8.9 us | same (the bias is not drawn) | slow_cold, 1 us ramp |
| Bias current after start-up | at least 0.5 uA | 0.77 uA | same | slow_cold |
| Noise at 100 ms and 1 nA (model) | at most 100 fA | not built | | `signoff/pending` |
| Model against transistors | at most 2 counts | not built | | `signoff/pending` |
| Logic bench, reset test and flow | no failure, no negative slack | not in that run; 0 failures, 0 unknown outputs, 0 violations, 0.195 ns hold slack (`signoff sim`, 2026-12-21) | | fast corner, hold |
| Noise floor and dynamic range (stretch, model) | 40 fA, 100 dB | not built | | |

Other figures of the same CI run, with the core extracted:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q+ (adding packet) from the conv replica, +1 nA run | 10.55 fC | 12.41 fC | 9.04 fC |
| Q- (removing packet) from the conv replica, +1 nA run | 10.71 fC | 12.69 fC | 9.02 fC |
| Cint from the 100 pA step (includes the 44 fF of fb to inm wiring) | 1.045 pF | 1.169 pF | 0.927 pF |
| Window threshold Vth (high, low) | 14.8, 15.0 mV | 12.4, 12.5 mV | 18.1, 18.4 mV |
| Loop crossover in integration | 1.64 MHz | 1.51 MHz | 1.74 MHz |
| OTA tail margin above its Vdsat | 505 mV | 238 mV | 777 mV |
| Vdd at which `bias_ok` rises on the 1 ms ramp | 1.533 V | 1.521 V | 1.544 V |

The packet bench on the extracted core (`signoff sim signoff/radmote.toml packet`,
2026-12-21, trapezoidal rule) gives a charge of its own in each packet cycle of
-0.094 fC at tt, -0.130 fC at slow_cold and -0.034 fC at fast_hot, and splits Q+ from Q-
by 1.78, 2.08 and 0.75 %. The plan's 2 % between Q+ and Q- is missed at slow_cold, at
the crossing ss_cold_low_rc (3.00 %) and by two of ten mismatch samples at tt (up to
2.90 %), which stand in `signoff/pending` (doc/recorded_runs.rst). The conversion rows
judge each sign with its own Q, so they are not affected.

The drawn core measures 49.48 by 95.04 um (4,703 um2) and fits the 50 um channel pitch.
Its own configuration, signoff/radmote_core.toml, checks DRC, LVS, the capacitance-only
extraction (450 fF of wiring), the loop row at three corners on the extracted core and a
planted layout fault (SIGNOFF PASS in the same CI run).

![Layout of radmote_core](doc/radmote_core_layout.png)

### Run cost

Every transistor bench prints its Newton iterations (`iterations`, from ngspice's
`rusage`), and a stretch row with a goal bounds each. From the same CI run:

| Bench | Budget a run | tt | slow_cold | fast_hot | Runs | Total |
|---|---|---|---|---|---|---|
| conv, +1 nA and -1 nA | 150,000 | 331,562 and 330,289 | 317,886 and 315,222 | 351,973 and 351,036 | 6 | 1,997,968 |
| trim | 20,000 | 39,018 | 42,792, samples 40,858 to 46,105 | 38,196 | 23 | 978,015 |
| leak | 60,000 | | | 47,290 | 1 | 47,290 |
| loop, channel and core configurations | 5,000 | 1,309 | 1,386 | 1,260 | 6 | 7,910 |
| startup, 1 us and 1 ms ramps | 30,000 | 2,014 and 21,831 | 1,984 and 21,755 | 2,135 and 21,856 | 6 | 71,575 |

The whole CI run took 3.10 million Newton iterations (the OTA fault's schematic loop run
not counted) and 178.5 CPU minutes, 29 minutes 57 seconds on 8 cores while three
recorded simulations shared the machine. That is within the 200 CPU minutes that CI may
take. On a 2-core machine that comes to about 90 minutes, an estimate from the CPU time
and not a run on such a machine. conv and trim still miss their iteration budgets,
because every clock edge runs both comparators through a chain
of full-swing transitions at the tolerances that the trim residues need (see
doc/design_notes.rst, Run cost), and both goals stand in `signoff/pending`.

### Logic

`radmote_ctrl` is verified outside ngspice. The self-checking bench in benches/logic runs
it in Icarus around a behavioural channel: the integrator moves 1 mV a cycle for each nA,
a packet moves it by 10 mV, the thresholds sit 15 mV either side of Vref, and each
comparator has an offset and a 5-bit trim of 1.4 mV a code. The comparators decide on the
rising edge, so the logic sees them half a cycle later as in the channel. The bench counts
every packet that the logic orders and checks each window's count against it. Its
scenarios are the trim at offsets across and past both ends of the range, conversion
from -15 to +15 nA, double packets, back-to-back windows (DR9), a brown-out during a
window and during a trim, `trim_req` in a window, an overrange, and saturation at
+524,287 and -524,287 after 262,200 cycles of double packets. An unbiased comparator is
taken to ask for packets, so a count that did not stop at a brown-out would show. The
reset test holds the inputs at defined levels and looks for an unknown or floating
output during reset and in the first 12 cycles after it.

The flow (flow/run_flow.py) runs the stock OpenROAD-flow-scripts flow on sky130hd at
1 MHz. Every register runs on the falling edge, and every port is timed against the
rising edge, because the comparators latch on it and the analog blocks act on the
outputs at the next one (100 ns of each half cycle is left to the outside). The routed
block is then timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners,
one at a time, with a 5 % derate and the flow's extracted parasitics. The power is the
flow's report at the typical corner, with OpenSTA's default switching activity because
no workload is read.

| Figure | Result | Limit |
|---|---|---|
| Failed checks of the logic bench | 0 of 497 | 0 |
| Unknown outputs in and after reset | 0 | 0 |
| Trim time from `bias_ok`, worst of 59 trims | 37.5 cycles | 50 |
| Routing DRC, antenna and unrouted nets | 0 | 0 |
| Setup slack, worst of slow and fast | 390.19 ns (slow) | at least 0 |
| Hold slack, worst of slow and fast | 0.195 ns (fast) | at least 0 |
| Logic power at tt | 11.0 uW | 20 uW |
| Area | 6,197 um2 at 51 % utilization | |
| CPU time | bench and reset test 9 s, flow 148 s | 5 minutes together |

These come from `signoff sim signoff/radmote.toml logic --corner tt` and
`... flow --corner tt` on 2026-12-21, not from the CI run above.

## Tools

The project needs these tools on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and `ivlng` | every transistor bench, with the logic co-simulated |
| Icarus Verilog 13 | compiling the logic for co-simulation, and the logic's own bench and reset test |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD, Yosys (`read_slang`) and KLayout | the logic's flow |
| Magic 8.3 with the SKY130 tech files | drawing the integrating core |
| KLayout with its Python module | the layout plot (`klayout -zz -r layout/plot.py`) |
| Python 3 | bench measurements and their tests |
| SKY130 PDK at `$PDK_ROOT` | device models and generators |

The Python packages (numpy, scipy, matplotlib, pytest) are listed in `requirements.txt`. The Makefile puts
them into `build/venv` the first time a target needs them.

## Running

On a fresh machine with the tools above, the tests and the main job (the channel
converting at the typical corner, +1 nA and -1 nA, with the drawn core extracted) are:

```
make test
make conv
```

`make bench BENCH=trim CORNER=slow_cold` runs one bench at one corner (trim also runs
its mismatch samples unless `--samples 0` is given to `signoff sim`), `make layout`
draws the core into build/layout, and `make signoff` runs the channel's sign-off.
`make logic` runs the logic's bench and reset test, and `make flow` its OpenROAD flow
and timing; both write under build/h1. `.ci/run` is what CI runs: the tests, the build,
`signoff run` on each configuration in signoff/, and the open items.

`make plots` draws the datasheet plots into doc/ from the runs of the last
`make signoff` (build/signoff/radmote). `RESULTS=` names another results folder, which
may also hold several `signoff sim --out` folders, and `PLOTS=startup,loop,trim` draws
some of them. The transfer and noise plots need the channel model and fail until it is
built.

The runs that CI does not hold are make targets whose results are kept in
doc/recorded_runs.rst: `make crossings`, `make mismatch`, `make leakcheck`,
`make conv-schematic`, `make ramp` and `make fullscale`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `radmote_afe` and `radmote_window` |
| `layout/` | the Magic Tcl script that draws `radmote_core`, and its plot script |
| `rtl/` | `radmote_ctrl` in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks, the command benches that run block decks through signoff's header and netlist, the post scripts that turn measures into figures, and the logic's own bench and reset test under `benches/logic/` |
| `flow/` | the logic's OpenROAD flow configuration, SDC, hooks, timing script and run script |
| `radmote/` | measurement code, the deck runner of the command benches, the channel's cycle-by-cycle model, and the parser of the logic's logs and flow reports |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `signoff/` | the channel's configuration (kind models), the drawn core's (kind analog), the locked limits and the pending list |
| `recorded/` | the configurations of the crossing, ramp and full-scale runs, outside CI |
| `doc/` | design review table, design notes, recorded runs, the layout plot and the datasheet plot script |
