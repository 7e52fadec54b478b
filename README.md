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

RESULTS_TABLE

## Tools

The project needs these tools on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and `ivlng` | every transistor bench, with the logic co-simulated |
| Icarus Verilog 13 | compiling the logic for co-simulation |
| Python 3 with numpy and pytest | bench measurements and their tests |
| SKY130 PDK at `$PDK_ROOT` | device models |

## Running

On a fresh machine with the tools above, the main job (the channel converting at the
typical corner, +1 nA and -1 nA) and the tests are:

```
make conv
make test
```

`make bench BENCH=trim CORNER=slow_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off. `.ci/run` is what CI runs.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the parents `radmote_afe` and `radmote_window` |
| `rtl/` | `radmote_ctrl` in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks, the logic's bridges, and the post scripts that turn measures into figures |
| `radmote/` | measurement code used by the post scripts |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
