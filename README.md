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

This is the first transistor-level cut of the whole channel. Every analog block exists as
transistors and the logic runs inside the transistor benches through ngspice's d_cosim
with Icarus. Nothing is drawn yet, so every figure below comes from the schematic
(with junction areas and estimated wire loads). The drawn core, the Python model and its
benches, the logic's own bench and flow, and the other open items are listed in
`signoff/pending`, which CI prints.

Every figure in this table comes from one CI run (`bash .ci/run` in a fresh clone with an
empty HOME, whole `signoff run signoff/radmote.toml`, 2026-12-20, verdict SIGNOFF OPEN,
47.8 minutes on 8 cores; a second such run gave the same table in 48.7 minutes). All are schematic simulations with junction areas and estimated
wire loads; none comes from an extracted layout or the model yet.

| Row of the specification | Limit | Result | Worst case |
|---|---|---|---|
| Conversion at tt, +1 nA and -1 nA over 400 cycles | at most 5 % | 1.05 % | tt, +1 nA (count 39 against 38.6) |
| Conversion at every corner | at most 5 % | 2.33 % | slow_cold, -1 nA (count -33 against -33.8) |
| Power while converting, tt | at most 200 uW | 38.3 uW | tt |
| Trim yield, 20 mismatch samples at slow_cold | at least 19 of 20 within 3 mV | 20 of 20 | largest residue 1.34 mV |
| Trim time from bias start-up | at most 64 cycles | 48.2 cycles | slow_cold |
| Leakage into the integrating node, fast_hot | at most 5 pA | below 0.001 pA | fast_hot (0.1 uV over 100 us, the bench's resolution) |
| OTA phase margin, integration and reset | at least 55 deg | 76.7 deg | fast_hot, reset |
| Bias start-up, 1 us and 1 ms ramps | at most 20 us | 8.9 us | slow_cold, 1 us ramp |
| Bias current after start-up | at least 0.5 uA | 0.77 uA | slow_cold |
| Noise at 100 ms and 1 nA (model) | at most 100 fA | not built | `signoff/pending` |
| Model against transistors | at most 2 counts | not built | `signoff/pending` |
| Logic bench, reset test and flow | no failure, no negative slack | not built | `signoff/pending` |
| Noise floor and dynamic range (stretch, model) | 40 fA, 100 dB | not built | |

Other figures of the same run, per corner (tt, slow_cold, fast_hot):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q+ (adding packet) from the replica core | 9.69 fC | 11.84 fC | 7.75 fC |
| Q- (removing packet) from the replica core | 10.36 fC | 12.00 fC | 8.92 fC |
| Cint from the 100 pA step | 1.00 pF | 1.12 pF | 0.883 pF |
| Window threshold Vth (high, low) | 14.8, 15.0 mV | 12.4, 12.5 mV | 18.1, 18.4 mV |
| Loop crossover | 2.24 MHz | 2.04 MHz | 2.42 MHz |
| OTA tail margin above Vdsat | 495 mV | 212 mV | 793 mV |
| Vdd at which `bias_ok` rises on the 1 ms ramp | 1.533 V | 1.521 V | 1.544 V |

The comparators' input-referred noise, estimated from `.noise` with the integrator in
reset as their source (devices are silent in transient), is 193 uV rms at tt, 166 uV at
slow_cold and 233 uV at fast_hot. These come from `signoff sim signoff/radmote.toml
cmpnoise` at each corner, because `signoff run` skips a bench that no row uses.

Q+ and Q- differ by more than the plan allows: each packet cycle injects a charge of
its own, independent of the packet's sign, of about -0.34 fC at tt and -0.59 fC at
fast_hot against a budget of 0.2 fC. The conversion rows hold because each sign is
judged with its own measured Q. This stands in `signoff/pending` as `packet_injection`.

## Tools

The project needs these tools on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and `ivlng` | every transistor bench, with the logic co-simulated |
| Icarus Verilog 13 | compiling the logic for co-simulation |
| Magic 8.3 with the SKY130 tech files | drawing the integrating core |
| KLayout with its Python module | the layout plot (`klayout -zz -r layout/plot.py`) |
| Python 3 | bench measurements and their tests |
| SKY130 PDK at `$PDK_ROOT` | device models and generators |

The Python packages (numpy, pytest) are listed in `requirements.txt`. The Makefile puts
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
`.ci/run` is what CI runs: the tests, the build, `signoff run` on each configuration in
signoff/, and the open items.

The runs that CI does not hold are make targets whose results are kept in
doc/recorded_runs.rst: `make crossings`, `make mismatch`, `make leakcheck`,
`make conv-schematic` and `make fullscale`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `radmote_afe` and `radmote_window` |
| `layout/` | the Magic Tcl script that draws `radmote_core`, and its plot script |
| `rtl/` | `radmote_ctrl` in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks, the logic's bridges, and the post scripts that turn measures into figures |
| `radmote/` | measurement code used by the post scripts |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `signoff/` | the channel's configuration (kind models), the drawn core's (kind analog), the locked limits and the pending list |
| `recorded/` | the configuration of the crossing runs, outside CI |
| `doc/` | design review table, design notes, recorded runs and the layout plot |
