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
                                                  ^ lo_p, lo_n                          |
                  packet levels: ladder vref..vss, 6-bit tap each sign <-- ptrim_p, ptrim_n
 bias: beta multiplier with start-up, mirrors, bias_ok (current settled, vdd good) --> all blocks
```
The clock (1 MHz) and Vref (0.6 V) come from outside. After `bias_ok` the logic holds the
integrator in reset, trims both comparators against the reset level by a 5-bit
successive-approximation search, and then releases the loop and counts. At production
test the channel also trims the size of its packets against a 4 nA reference current, one
sign at a time, by choosing the tap of a resistor ladder that sets each sign's low level.
After that trim a count converts into a current with one constant,
I = count x 10 fC / T, at every corner. An untrimmed channel converts with the charge of
each sign at its corner, Q- for a positive count and Q+ for a negative one.

## Status and results

Every analog block exists as transistors, the logic runs inside the transistor benches
through ngspice's d_cosim with Icarus, and the integrating core (OTA, both T-switches
with their vref wells, Cint and the packet capacitors) is drawn in Magic from the kit's
generators. The channel's configuration simulates every row with the core extracted
(capacitance only) and the other blocks as schematics. The Python model
(radmote/model.py) follows the loop cycle by cycle and carries the noise rows, with its
parameters taken from block decks at each corner. The logic has its own bench, reset
test and OpenROAD flow (see Logic below). The datasheet (doc/datasheet.rst) lists every
figure with its source. What is still open stands in `signoff/pending`, which CI prints.

The figures below come from one CI run (`bash .ci/run` on commit b9ef5ab in a fresh
clone with an empty HOME, 2026-12-21). `signoff run signoff/radmote.toml` ended SIGNOFF
OPEN, with all 17 of its rows and all three planted faults passed, `packet_trim` among
them at every corner, and the goals on the vref pin's current and the iterations of conv,
the packet deck and trim open. `signoff run signoff/radmote_core.toml` ended SIGNOFF
PASS. Only SIGNOFF PASS is signed off. The noise of the clocked circuit cannot be
simulated in ngspice, whose devices are silent in transient, so the model's noise figures
rest on `.noise` estimates of the OTA and the comparators. Every bench but the packet-size
trim's own loads the fixed packet codes 37 (Q+) and 38 (Q-), the codes nearest 10 fC at
tt, so its Q differs from 10 fC at the other corners.

| Row of the specification | Limit | Result, worst corner | Source |
|---|---|---|---|
| Conversion at tt, +1 nA and -1 nA over 400 cycles | at most 5 % | 0.27 % (-1 nA, count -40 against -39.89) | extracted core, CI |
| Conversion at every corner | at most 5 % | 1.68 % (fast_hot, -1 nA, count -46 against -46.79) | extracted core, CI; 1.83 % on the schematic (`make conv-schematic`, 2026-12-21, before the packet levels, with the earlier packet driver and before the precharge PMOS went to 4.0 um) |
| Power while converting, tt | at most 200 uW | 38.4 uW, and 16.0 uW of logic from the flow's power report | extracted core, CI |
| Trim yield, 20 mismatch samples at slow_cold | at least 19 of 20 within 3 mV | 20 of 20, largest residue 1.67 mV | CI |
| Trim time from bias start-up | at most 64 cycles | 48.5 cycles (slow_cold) | CI |
| Leakage into the integrating node, fast_hot | at most 5 pA | 0.38 fA; -8.9 to +3.7 fA over ten mismatch samples (`make leakcheck`, 2026-12-21, before the packet levels) | extracted core, CI |
| OTA phase margin, integration and reset | at least 55 deg | 76.8 deg (fast_hot, reset) | extracted core, CI |
| Bias start-up, 1 us and 1 ms ramps | at most 20 us | 8.9 us (slow_cold, 1 us ramp) | schematic, CI |
| Bias current after start-up | at least 0.5 uA | 0.77 uA (slow_cold) | schematic, CI |
| Noise at 100 ms and 1 nA | at most 100 fA | 58.8 fA (slow_cold), 50.2 fA at tt | model, CI |
| Model against transistors, same 400 cycles at +1 nA and -1 nA | at most 2 counts | 1 (fast_hot, 47 against 48 at +1 nA and -47 against -46 at -1 nA), 0 in the other four runs | model and extracted core, conv, CI |
| Logic bench and reset test | no failure, no unknown output | 0 of 1,271 checks failed, 0 unknown outputs | Icarus, CI |
| Flow | no violation, no negative slack at slow and fast with 5 % derate | 0 violations, setup 387.56 ns (slow), hold 0.202 ns (fast) | OpenROAD, CI |
| Packet-size trim, worse sign against 10 fC | at most 2 % | 0.57 % (tt, codes 38 and 38); 0.30 % at slow_cold (55, 56), 0.45 % at fast_hot (16, 16) | charges from the extracted core at the chosen codes, the counts of the trim from the model, CI; the whole channel with the logic choosing the codes (`make ptrim-channel`, 2026-12-21, extracted core): within one code of the model's and 1.38 % at worst (tt) |
| Noise floor at zero input (stretch) | at most 40 fA | 50.0 fA (slow_cold), unmet; 42.2 fA at tt | model, CI |
| Dynamic range against 10 nA (stretch) | at least 100 dB | 106.0 dB (slow_cold) | model, CI |

The datasheet gives each figure at every corner. The noise floor is the quantization of
the count itself, about Q/(sqrt(6) T), so the 40 fA stretch row needs a read-out of the
integrator's residue, which the channel does not have.

Between packets both bottom plates rest at the low level of a +Q packet, `lo_p`, a tap of
an 800 kOhm res_high_po ladder from vref to vss, and the packet driver moves them through
60 and 100 kOhm, so a plate steps with a time constant of about 4 ns. The ladder draws
0.63 to 0.92 uA from vref over the corners and crossings. The packet deck at the fixed
codes (single packets after an idle cycle and straight after a packet of each sign, then
double packets, at reltol 2e-5; extracted core, in the conv runs of the CI run above)
gives Q+ and Q- of 10.03 and 10.02 fC at tt, 11.72 and 11.76 fC at slow_cold and 8.55
and 8.44 fC at fast_hot, a charge of its own in each packet cycle of +0.004, -0.021 and
+0.055 fC, and a split of Q+ from Q- of 0.09, 0.35 and 1.28 %. A packet's charge changes
by at most 0.16 % with the packet before it, and at most 4.4 aC is still to pass the
packet switch as it opens (slow_cold). At the fixed codes the plan's 2 % split is missed
at the crossing ff_hot_low_supply (3.22 %) and by one of ten mismatch samples at tt
(3.17 %); the packet-size trim sets each sign on its own and brings both within 0.64 %
of 10 fC at the crossings and within 0.81 % over the ten samples. The vref pin still
carries up to 26.4 uA as the packet switch closes, against a goal of 10 uA. These stand
in `signoff/pending` (doc/recorded_runs.rst, Packet levels and the packet-size trim).
The conversion rows judge each sign with its own Q, so they are not affected.

The drawn core measures 49.48 by 95.04 um (4,703 um2) and fits the 50 um channel pitch.
Its own configuration, signoff/radmote_core.toml, checks DRC, LVS, the capacitance-only
extraction (451 fF of wiring), the loop row at three corners on the extracted core and a
planted layout fault.

![Layout of radmote_core](doc/radmote_core_layout.png)

### Benches

| Bench | What it runs | Rows |
|---|---|---|
| conv (command) | the packet deck (single packets after an idle cycle and after a packet of each sign, double packets, a 100 pA step) for Q+, Q-, Q2+, Q2-, Cint, the charge's memory, the vref pin's current and the charge left as the switch opens; then the whole channel from a 10 us supply ramp through the trim, 40 settling cycles and 400 counted cycles; then the model's count of the same cycles from the channel's own output at the first counted edge, with the trim residues and preamp settling of the same run | conversion, power, agreement, and the packet goals |
| trim | bias, thresholds, both comparators, the core in reset and the logic; a servo walks the output across each threshold after the trim | trim yield, trim time |
| leak | the whole channel at zero input after the trim | leakage |
| loop | the core with its electrode and the real window, Tian probe between `out` and `fb` | phase margin |
| startup | the bias block on 1 us and 1 ms supply ramps | start-up |
| model (command) | the packet deck, a leakage deck of the core alone and `.noise` decks of the OTA and comparators, then the model | noise, floor, dynamic range |
| ptrim (command) | a short packet deck with single packets after an idle cycle at codes 0, 32 and 63 and a 100 pA step; the model running the packet-size trim at +4 nA and -4 nA cycle by cycle as the logic does; the short packet deck again at the codes it chose | packet-size trim |
| ptrim_channel (command, outside CI) | the whole channel from the supply ramp through the comparator trim and one packet-size trim of each sign, the logic choosing the codes in co-simulation; the model's codes from the short packet deck; the short packet deck at the logic's codes | (goals, recorded runs) |
| logic, flow (command) | the logic's bench and reset test in Icarus; the OpenROAD flow and OpenSTA | logic and flow rows |

The command benches run their decks through signoff's header and netlist
(radmote/spice.py), so they see the same models, corner and extracted core as a plain
deck.

### Run cost

Every transistor bench prints its Newton iterations (`iterations`, from ngspice's
`rusage`; a command bench prints the sum of its decks), and a stretch row with a goal
bounds each. From the same CI run:

| Bench | Budget a run | tt | slow_cold | fast_hot | Runs | Total |
|---|---|---|---|---|---|---|
| conv, +1 nA and -1 nA, with its packet deck | 150,000 | 362,908 and 350,887 | 352,030 and 340,314 | 386,320 and 373,476 | 6 | 2,165,935 |
| packet deck, inside conv and model | 10,000 | 24,366 | 23,486 | 24,423 | 9 | (in conv and model) |
| trim | 20,000 | 39,218 | 43,644, samples 39,723 to 46,577 | 38,240 | 23 | 977,303 |
| ptrim | 40,000 | 27,259 | 27,677 | 28,389 | 3 | 83,325 |
| leak | 60,000 | | | 48,940 | 1 | 48,940 |
| model | 30,000 | 27,109 | 27,489 | 27,900 | 3 | 82,498 |
| loop, channel and core configurations | 5,000 | 1,309 | 1,386 | 1,267 | 6 | 7,924 |
| startup, 1 us and 1 ms ramps | 30,000 | 2,014 and 21,831 | 1,984 and 21,755 | 2,135 and 21,856 | 6 | 71,575 |
| faults: OTA (loop) and noise (model) on the core's schematic, each clean and then planted | | 1,646, 1,309, 29,645 and 29,711 | 1,411, 1,720, 29,107 and 28,876 | 1,285, 1,253, 29,131 and 29,351 | 12 | 184,445 |

The whole CI run took 3.62 million Newton iterations, faults included, against the 5
million it may take. It took 277 CPU minutes and 53 minutes of wall time on an 8-core
machine that also ran three recorded whole-channel runs of one ngspice thread each
(load average about 11 while the benches ran), so about 4.6 ms an iteration with the
tests, the build and the flow included. The CI run before the packet-size trim, alone on
the same kind of machine, took 180 CPU minutes for 3.36 million iterations (3.2 ms an
iteration), and another machine of the same kind took 1.25 ms an iteration, so CPU time
is no measure of a run's cost. At the 3.2 ms an iteration of that earlier run, a 2-core
machine would need about 100 minutes for this one, an estimate from the CPU time and not
a run on such a machine. The whole-channel packet trim (ptrim_channel, 1.95 million
iterations at tt) would take CI past 5 million and runs outside it as
`make ptrim-channel` (doc/recorded_runs.rst). conv, the packet deck and trim miss their iteration budgets and
their goals stand in `signoff/pending`. conv and trim pay for the comparators' full-swing
transitions at every clock edge at the tolerances that the trim residues need
(doc/design_notes.rst, Run cost), and the packet deck runs at reltol 2e-5, because at
1e-4 a packet's charge moved by up to 3 % with the time steps of the cycles before it.

### Logic

`radmote_ctrl` is verified outside ngspice. The self-checking bench in benches/logic runs
it in Icarus around a behavioural channel: the integrator moves 1 mV a cycle for each nA,
a packet moves it by 10 mV at the packet codes loaded at start-up, the thresholds sit
15 mV either side of Vref, and each comparator has an offset and a 5-bit trim of 1.4 mV a
code. The comparators decide on the rising edge, so the logic sees them half a cycle later
as in the channel. The bench counts every packet that the logic orders and checks each
window's count against it. Its scenarios are the trim at offsets across and past both ends
of the range, conversion from -15 to +15 nA, double packets, back-to-back windows (DR9), a
brown-out during a window and during a trim, `trim_req` in a window, an overrange, and
saturation at +524,287 and -524,287 after 262,200 cycles of double packets. An unbiased
comparator is taken to ask for packets, so a count that did not stop at a brown-out would
show.

For the packet-size trim each sign's packet in the bench follows its code,
Q(c) = Q(0) (1 - c/160), plus a charge that the code does not scale, and a reference
current drives `inm`. A reference of the trim's rules in the bench checks `ptrim_p`,
`ptrim_n`, `ptrim_busy` and `ptrim_ok` at every edge, and each trim is also held against
the code that the model's charges call for. The scenarios are a trim of each sign, trims
just inside and past both ends of the code range, 25 nA where both counts saturate, no
reference and 0.05 nA, the second count's correction in both directions and at the edges
of its band of 4 counts, a brown-out and a `trim_req` in each of the trim's four phases,
windows during a trim, a reset with codes loaded from the pins, and requests held through
a comparator trim.

The reset test holds the inputs at defined levels and looks for an unknown or floating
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
| Failed checks of the logic bench | 0 of 1,271 | 0 |
| Unknown outputs in and after reset | 0 | 0 |
| Trim time from `bias_ok`, worst of the bench's comparator trims | 37.5 cycles | 50 |
| Packet-size trim time from `ptrim_req`, worst of 56 packet trims (8 more aborted) | 878.5 cycles | 1,000 a sign |
| Routing DRC, antenna and unrouted nets | 0 | 0 |
| Setup slack, worst of slow and fast | 387.56 ns (slow) | at least 0 |
| Hold slack, worst of slow and fast | 0.202 ns (fast) | at least 0 |
| Logic power at tt | 16.0 uW | 20 uW |
| Area | 11,940 um2 at 47 % utilization | |
| CPU time | bench and reset test 26 s, flow 430 s | 5 minutes together (unmet) |

These come from the CI run above. `signoff sim signoff/radmote.toml logic` and `... flow`,
run alone on 2026-12-21, gave the same figures except CPU times of 34.5 s and 405.2 s.
The CPU time misses the plan's 5 minutes and stands in `signoff/pending`.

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
and timing; they write under build/logic and build/flow. `.ci/run` is what CI runs: the tests, the build,
`signoff run` on each configuration in signoff/, and the open items.

`make plots` draws the datasheet plots into doc/ from the runs of the last
`make signoff` (build/signoff/radmote). `RESULTS=` names another results folder, which
may also hold several `signoff sim --out` folders, and `PLOTS=startup,loop,trim` draws
some of them.

The runs that CI does not hold are make targets whose results are kept in
doc/recorded_runs.rst: `make crossings`, `make mismatch`, `make leakcheck`,
`make conv-schematic`, `make ramp`, `make fullscale` and `make ptrim-channel`.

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
