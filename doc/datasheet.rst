Radmote read-out channel
========================

Radmote turns the current of one sensor electrode into a count. The input current is
integrated on a 1 pF MIM capacitor, and a window comparator keeps the integrator output
within about 15 mV of its reset level by ordering 10 fC charge packets of the opposite
sign. The logic counts the packets, so the count over an acquisition window is the input
charge in units of Q, the charge of one packet. After the packet-size trim at production
test, Q is 10 fC for both signs at every corner, and a count of 10,000 over 100 ms is
10,000 x 10 fC / 100 ms = 1.000 nA.

Every switch that touches the integrating node is a T-switch whose inner PMOS sits in an
n-well tied to Vref, with its midpoint driven to Vref while it is off, so the inner device
has neither a drain-source voltage nor a junction bias across it. The leakage into the
node is under 1 fA at 70 C without mismatch and within 9 fA over ten mismatch samples,
both on the extracted core at fast_hot (the leak bench in CI, and ``make leakcheck`` of
2026-12-21, run before the packet levels; see Characteristics).

The channel runs on SKY130 from 1.62 to 1.98 V and from 0 to 70 C. The clock (1 MHz) and
Vref (0.6 V) come from outside. It trims both comparators against the integrator's reset
level after power-up. The packet size is trimmed once at production test against a
reference current, and the system stores the two 6-bit codes and loads them at every
reset.

Pins
----

The channel is the analog top ``radmote_afe`` and the logic ``radmote_ctrl``, joined as
below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``vref``
     - input
     - 0.6 V reference; the integrator's virtual ground and the packet level
   * - ``inm``
     - input
     - electrode; current into the pin is positive and counts up
   * - ``clk``
     - input
     - 1 MHz clock; the comparators latch on the rising edge, the logic acts on the falling edge
   * - ``rst_n``
     - input
     - asynchronous reset of the logic, active low
   * - ``acq``
     - input
     - acquisition window, sampled on the falling edge of ``clk``
   * - ``trim_req``
     - input
     - asserted for one cycle, stops the count and trims again
   * - ``ptrim_req``
     - input
     - a rise starts one packet-size trim, for the sign of the reference current
   * - ``ptrim_in_p[5:0]``, ``ptrim_in_n[5:0]``
     - input
     - stored packet-size codes of Q+ and Q-, loaded on the first falling edge of ``clk``
       after ``rst_n`` rises
   * - ``ptrim_p[5:0]``, ``ptrim_n[5:0]``
     - output
     - packet-size codes in use; the system stores them after a trim
   * - ``ptrim_busy``
     - output
     - high while a packet-size trim runs
   * - ``ptrim_ok``
     - output
     - high after a packet-size trim that finished within range
   * - ``count[19:0]``
     - output
     - signed count of the last window, two's complement
   * - ``count_valid``
     - output
     - high for one cycle when ``count`` is new
   * - ``trim_done``
     - output
     - high while the channel converts; low during the trim
   * - ``ovr``
     - output
     - the last window saturated or saw both comparators asserted
   * - ``out``
     - output
     - integrator output, for test only; the window comparators load it

Between the two halves run ``bias_ok``, ``cmp_hi``, ``cmp_lo`` (to the logic) and
``integ_rst``, ``sel_trim``, ``trim_hi[4:0]``, ``trim_lo[4:0]``, ``pkt_p``, ``pkt_n``,
``pkt_2``, ``ptrim_p[5:0]`` and ``ptrim_n[5:0]`` (to the analog blocks).

Operation
---------

After power-up the bias block raises ``bias_ok`` once its reference current has settled
and vdd is above its supply-good level (1.52 to 1.54 V in the start-up runs). The logic then
holds the integrator in reset, switches both comparator references to Vref and runs a 5-bit
successive-approximation search on both comparators at once, four cycles a bit. It
restores the thresholds, releases the reset and raises ``trim_done``, about 46 to 49
cycles after the supply ramp ends. From then on the channel converts. The electrode
current must start after vdd and vref are up. Nothing clamps ``inm`` below vss, so a
negative current into an unpowered channel drives the node far below ground.

In each cycle the comparators latch the integrator output on the rising edge of ``clk``.
If the output is below Vref - Vth the logic orders a packet that removes Q from ``inm``
and counts up by one; above Vref + Vth it orders one that adds Q and counts down. When the
same comparator asserts in two cycles in a row the logic orders a double packet (both
packet capacitors) and the count steps by two, which gives a full scale of at least
16.7 nA at every corner. A 1 nA input never needs a double packet.

While ``acq`` is high the counter accumulates. On the falling edge of ``acq`` the running
count is latched into ``count``, ``count_valid`` pulses for one cycle and the counter
restarts in the same cycle, so back-to-back windows separated by one low cycle lose no
packet. The loop is never reset between windows, so the residue of one window is where the
next one starts and quantization errors do not add up over consecutive windows.

A fall of ``bias_ok`` (a brown-out) or a ``trim_req`` stops the count, drops
``trim_done`` and trims again. A window that overlaps a trim must be discarded.

After the packet-size trim a count converts into a current with one constant,
I = count x 10 fC / T, whatever the sign and the corner. An untrimmed channel (both codes
0, or the fixed codes of the benches) needs the packet charge of each sign at its own
corner instead: Q- for a positive count and Q+ for a negative one, I = count x Q / T.

.. list-table:: Timing
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - Comparators latch
     - rising edge of ``clk``
   * - Logic registers the decisions, packet requests change
     - falling edge of ``clk``
   * - Packet transfer (bottom plates ramp over about 50 ns)
     - from the falling edge to the next rising edge
   * - ``acq`` sampled, ``count`` and ``count_valid`` change
     - falling edge of ``clk``
   * - Trim, from the end of a 10 us supply ramp
     - at most 64 cycles (46 to 49 measured)

Packet-size trim
----------------

Each packet's bottom plate swings between Vref and a low level taken from a resistor
ladder, so the trim sets the packet size without touching the capacitors. The ladder has
160 equal res_high_po units from Vref to vss (800 kOhm, 0.69 to 0.83 uA from ``vref``),
and each sign has its own 6-bit selector of NMOS pass gates on the lowest 64 taps. Code c
puts the low level at c Vref / 160, so Q(c) = Q(0) (1 - c/160) to within a charge of
-0.08 to +0.03 fC that does not scale with the code. The packet capacitors are sized so
that the untrimmed packet (code 0) stays above 10.5 fC at fast_hot with three sigma of
mismatch, so the trim only ever lowers Q. One code is 0.7 to 1.0 % of 10 fC.

The trim runs one sign at a time, at production test:

1. Power the channel up and wait for ``trim_done``.
2. Drive +4 nA into ``inm``, wait at least 10 cycles and raise ``ptrim_req``.
3. Wait for ``ptrim_busy`` to fall (834 cycles), then read ``ptrim_ok`` and ``ptrim_n``.
4. Drive -4 nA, raise ``ptrim_req`` again, wait for ``ptrim_busy`` to fall, and read
   ``ptrim_ok`` and ``ptrim_p``.
5. Store both codes. The system drives them on ``ptrim_in_p`` and ``ptrim_in_n``, and the
   logic loads them at every reset.

During a trim the logic sets both codes to 0, lets the loop settle for 16 cycles and
counts the packets of 400 cycles (N0). With 4 nA over 400 cycles, 1,600 fC or 160 packets
of 10 fC flow in, so N0 = 1,600 fC / Q(0) and the code c = 160 - N0 gives
Q(c) = Q(0) N0 / 160 = 10 fC. No division is needed. A positive reference orders
removing packets and sets the Q- code, a negative one sets the Q+ code, and the other
code is left as it was. The logic then counts 400 more cycles at the new code and moves it
by one when that count is more than one from 160, which removes most of the error from
the charge that the code does not scale.

``ptrim_ok`` rises with the fall of ``ptrim_busy`` only when N0 lay between 97 and 160,
the second count lay within 4 of 160 and the code stayed inside 0 to 63. Otherwise the
code is clamped to its range and stays in use, and ``ptrim_ok`` stays low, so a tester
never stores the code of a missing, reversed or out-of-range reference. A trim that sees
no packet at all leaves both codes as they were. A fall of ``bias_ok`` or a ``trim_req``
aborts the trim, restores the codes held before the request and trims the comparators
again. A ``ptrim_req`` during the comparator trim waits for its end, and one during a
packet trim is ignored. The counter and ``count_valid`` stay quiet while ``ptrim_busy``
is high, so a window open across a trim must be discarded.

The trimmed charge is proportional to the reference: Q = I_ref x 400 T / 160. A
reference 1 % high gives packets 1 % large. The trim's own error is at most about 1.5 %
(a code of up to 1.0 % and the one-count band of the second count), so the tester must
hold the reference within 0.5 % of 4 nA to keep both signs within 2 % of 10 fC. The
reference must also stay below Q(0) / (2 T), 5.5 nA at fast_hot, so that no double
packet occurs during a count.

.. list-table:: Packet-size trim at each corner (ptrim bench of the CI run of the Characteristics section, extracted core)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Q+ and Q- at code 0
     - 13.055 and 13.128 fC
     - 15.270 and 15.420 fC
     - 11.110 and 11.058 fC
   * - Codes chosen, ``ptrim_p`` and ``ptrim_n``
     - 38 and 38
     - 55 and 56
     - 16 and 16
   * - Q+ and Q- at the chosen codes
     - 9.943 and 10.018 fC
     - 9.995 and 10.030 fC
     - 9.995 and 9.955 fC
   * - Worse sign against 10 fC (limit 2 %)
     - 0.57 %
     - 0.30 %
     - 0.45 %

The codes come from the model, which runs both counts of each sign cycle by cycle as the
logic does, with the charges that the packet deck measures at codes 0, 32 and 63 and the
comparator and OTA noise of the corner. The charges at the chosen codes are measured on
transistors. The whole channel, with the logic in co-simulation choosing the codes on
transistors, is a recorded run (``make ptrim-channel``, doc/recorded_runs.rst): there
the logic's codes came within one code of the model's at the three corners, and both
signs within 1.38 % of 10 fC. That run also showed 13 cycles of double packets at
slow_cold, which the 4 nA reference was chosen to avoid; their cause is not traced
(Open items).

Characteristics
---------------

Unless a row says otherwise, the figures come from one CI run (``bash .ci/run`` on commit
b9ef5ab in a fresh clone with an empty HOME, 2026-12-21, ``signoff run
signoff/radmote.toml``), with the integrating core extracted from its layout
(capacitance only) and the other blocks as schematics. Every bench but the packet-size
trim's own loads the fixed packet codes 37 (Q+) and 38 (Q-). The corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, 0 C, resistors and MIM capacitors high) and fast_hot (ff, 1.98 V,
70 C, resistors and capacitors low). Figures marked model come from the channel model
(radmote/model.py) with its parameters taken from block decks run at the same corner in
the same bench. The noise of the clocked circuit cannot be simulated in ngspice, whose
devices are silent in transient, so every noise figure rests on ``.noise`` estimates of
the OTA and the comparators.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 26 12 14 14 14 20

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Conversion error at +1 nA and -1 nA, 400 cycles, against I T / Q
     - at most 5 %
     - 0.18 %, 0.27 %
     - 0.04 %, 0.39 %
     - 1.28 %, 1.68 %
     - extracted, conv bench; schematic worst 1.83 % (slow_cold, ``make conv-schematic``,
       2026-12-21, before the packet levels, with the earlier replica core and packet driver)
   * - Count over 400 cycles at +1 nA and -1 nA
     - I T / Q within 5 %
     - 40, -40 (39.93, -39.89)
     - 34, -34 (34.01, -34.13)
     - 48, -46 (47.39, -46.79)
     - extracted, conv bench
   * - Packet-size trim, worse of Q+ and Q- against 10 fC
     - at most 2 %
     - 0.57 %
     - 0.30 %
     - 0.45 %
     - charges from the extracted core at the chosen codes, trim counts from the model,
       ptrim bench (Packet-size trim above)
   * - Trim yield, 20 mismatch samples at slow_cold
     - at least 19 within 3 mV
     - 
     - 20 of 20, largest residue 1.67 mV
     - 
     - schematic comparators with the extracted core, trim bench
   * - Trim time from bias start-up
     - at most 64 cycles
     - 46.3
     - 48.5 (samples 48.2 to 49.5)
     - 45.2
     - trim bench
   * - Leakage into ``inm``
     - at most 5 pA at fast_hot
     - 
     - 
     - 0.38 fA
     - extracted, leak bench (whole channel after the trim); -8.9 to +3.7 fA over ten
       mismatch samples (``make leakcheck``, 2026-12-21, before the packet levels)
   * - Phase margin, integration and reset
     - at least 55 deg
     - 79.6, 77.2 deg
     - 79.5, 77.5 deg
     - 80.0, 76.8 deg
     - extracted, loop bench, in both configurations
   * - Supply power while converting
     - at most 200 uW at tt
     - 38.4 uW
     - 26.6 uW
     - 59.3 uW
     - extracted, conv bench (analog supply; the logic adds 16.0 uW at tt)
   * - Input noise at 100 ms and 1 nA
     - at most 100 fA
     - 50.2 fA
     - 58.8 fA
     - 43.3 fA
     - model, worst of ten inputs a tenth of a count apart from 1 nA, 200 records each
   * - Model count against transistors, same 400 cycles at +1 nA and -1 nA
     - at most 2 counts
     - 0 (40, 40); 0 (-40, -40)
     - 0 (34, 34); 0 (-34, -34)
     - 1 (47, 48); 1 (-47, -46)
     - model against the extracted channel in conv's own run, with the trim residues and
       preamp settling of that run (model count first)
   * - Noise floor at 100 ms (stretch)
     - at most 40 fA
     - 42.2 fA, unmet
     - 50.0 fA, unmet
     - 35.5 fA
     - model, inputs spread over one count around zero
   * - Dynamic range against 10 nA (stretch)
     - at least 100 dB
     - 107.5 dB
     - 106.0 dB
     - 109.0 dB
     - model
   * - Bias settling after a 1 us supply ramp (after 1 ms, settled before its end)
     - at most 20 us
     - 7.95 us
     - 8.86 us
     - 7.85 us
     - schematic, startup bench
   * - Bias reference current after start-up
     - at least 0.5 uA
     - 0.996 uA
     - 0.768 uA
     - 1.345 uA
     - schematic, startup bench

The noise floor is the quantization of the count itself, about Q / (sqrt(6) T), so the
40 fA stretch row needs a read-out of the integrator's residue at the end of a window,
which the channel does not have yet.

.. list-table:: Logic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Result
     - Source
   * - Failed checks of the self-checking bench
     - 0
     - 0 of 1,271
     - Icarus, logic bench
   * - Outputs unknown in or after reset
     - 0
     - 0
     - Icarus, reset test
   * - Routing, design-rule and antenna violations
     - 0
     - 0
     - OpenROAD flow, sky130hd
   * - Setup slack, worst of slow and fast, 5 % derate
     - at least 0
     - 387.56 ns (slow)
     - OpenSTA on the routed block
   * - Hold slack, worst of slow and fast, 5 % derate
     - at least 0
     - 0.202 ns (fast)
     - OpenSTA on the routed block
   * - Logic power at tt
     - 20 uW (plan)
     - 16.0 uW
     - flow's power report, default switching activity
   * - Trim time from ``bias_ok``, worst of the bench's comparator trims
     - 50 cycles (plan)
     - 37.5 cycles
     - logic bench
   * - Packet-size trim time from ``ptrim_req``, worst of 56 packet trims
     - 1,000 cycles a sign
     - 878.5 cycles
     - logic bench

The flow times the slow corner at ss, 100 C, 1.60 V and the fast corner at ff, -40 C,
1.95 V, the nearest Liberty files of the kit, both outside the channel's range. The routed
block takes 11,940 um2 at 47 % utilization. The logic bench and the flow took 26 and
430 CPU seconds in the CI run, against the plan's 5 minutes together (open).

.. list-table:: Other figures of the same run
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Q+ (adding packet, counts down) at the fixed code 37
     - 10.027 fC
     - 11.719 fC
     - 8.549 fC
     - packet deck, extracted, reltol 2e-5
   * - Q- (removing packet, counts up) at the fixed code 38
     - 10.018 fC
     - 11.761 fC
     - 8.440 fC
     - packet deck
   * - Q2+, Q2- (double packets)
     - 20.06, 19.97 fC
     - 23.47, 23.41 fC
     - 17.04, 16.88 fC
     - packet deck
   * - Cint, from a 100 pA step less the drift before it
     - 1.044 pF
     - 1.169 pF
     - 0.927 pF
     - packet deck
   * - Charge injected per packet cycle, whatever its sign
     - +0.004 fC
     - -0.021 fC
     - +0.055 fC
     - packet deck
   * - Split of Q+ and Q-
     - 0.09 %
     - 0.35 %
     - 1.28 %
     - packet deck (plan's budget 2 %)
   * - Change of a packet's charge straight after a packet of either sign
     - 0.031 %
     - 0.030 %
     - 0.158 %
     - packet deck (goal 0.3 %)
   * - Charge still to pass the packet switch as it opens
     - 0.56 aC
     - 4.41 aC
     - 0.09 aC
     - packet deck (goal 10 aC)
   * - Charge still to pass the packet switch 100 ns after it closes
     - 513 aC
     - 1,049 aC
     - 237 aC
     - packet deck (plan's 10 aC within 100 ns)
   * - Peak current through the vref pin (100 Ohm) in a packet cycle
     - 23.1 uA
     - 17.2 uA
     - 26.4 uA
     - packet deck (goal 10 uA, unmet)
   * - Ladder current from vref, steady
     - 0.75 uA
     - 0.69 uA
     - 0.83 uA
     - packet deck (at most 1 uA)
   * - Top plate's largest distance from vref during a transfer
     - 16.7 mV
     - 19.4 mV
     - 19.2 mV
     - packet deck (plan's budget 50 mV)
   * - Output at the latching edge against its level 0.45 us later, after a packet
     - 0.43 mV
     - 0.72 mV
     - 0.91 mV
     - packet deck (plan's budget 0.5 mV; includes the switch's turn-off step)
   * - Q+ and Q- at codes 0, 32 and 63
     - 13.06, 13.13; 10.43, 10.51;
       7.90, 7.97 fC
     - 15.27, 15.42; 12.20, 12.34;
       9.23, 9.36 fC
     - 11.11, 11.06; 8.89, 8.84;
       6.74, 6.69 fC
     - ptrim bench, short packet deck
   * - Window threshold Vth, high and low
     - 16.29, 16.25 mV
     - 13.62, 13.57 mV
     - 19.91, 19.90 mV
     - trim bench
   * - Trim residue, high and low (no mismatch)
     - -0.01, -0.03 mV
     - -0.14, -0.13 mV
     - 0.10, 0.03 mV
     - trim bench
   * - Loop crossover, integration
     - 1.64 MHz
     - 1.51 MHz
     - 1.74 MHz
     - loop bench, extracted
   * - OTA tail margin above its Vdsat
     - 505 mV
     - 238 mV
     - 777 mV
     - loop bench
   * - Vdd at which ``bias_ok`` rises, 1 ms ramp
     - 1.533 V
     - 1.521 V
     - 1.544 V
     - startup bench
   * - Comparator input noise, each preamp (estimate)
     - 192 uV
     - 166 uV
     - 231 uV
     - ``.noise``, 10 Hz to 1 GHz, model bench
   * - OTA output noise in integration (estimate)
     - 313 uV
     - 269 uV
     - 370 uV
     - ``.noise``, 10 Hz to 1 GHz, model bench
   * - Packet top plate C_top for kT/C
     - 43.6 fF
     - 51.0 fF
     - 36.9 fF
     - each double packet over its own swing, packet deck
   * - Leakage of the core alone
     - -0.10 fA
     - -0.05 fA
     - -0.33 fA
     - model bench, leakage deck (negative: out of ``inm``)
   * - Mean error of the model's estimate at 1 nA
     - +1.3 fA
     - -4.4 fA
     - -2.7 fA
     - model

Runs outside CI, each recorded with its command and date in doc/recorded_runs.rst. The
15 nA run, the 1 ms ramp, the crossings of start-up and loop and the leakage runs were
made before the packet levels, with the earlier packet capacitors and driver; the
whole-channel packet-size trim, the mismatch runs and the packet, trim and ptrim runs at
the crossings were made with the present design, the other benches at the fixed codes:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - Whole channel through one packet-size trim of each sign, the logic choosing the
       codes in co-simulation, at tt, slow_cold and fast_hot
     - ``ptrim_ok`` at every corner, codes within one of the model's, both signs within
       1.38 % of 10 fC (tt; 1.00 % at slow_cold, 0.24 % at fast_hot); 13 cycles of
       double packets at slow_cold, not traced
   * - Packet-size trim (ptrim bench) over ten mismatch samples at tt
     - all ten trimmed with ``ptrim_ok``, worse sign at most 0.81 % from 10 fC, Q+ and Q-
       at most 1.16 % apart
   * - Ten mismatch samples of Q+ and Q- at tt at the fixed codes
     - split up to 3.17 %, one sample over the plan's 2 %; a packet's charge after a
       packet within 0.039 % of its charge after an idle cycle
   * - Crossings (ss, 0 C, 1.62 V, passives low; ff, 70 C, 1.62 V; ff, 70 C, 1.98 V, passives high)
     - packet-size trim within 0.64 % of 10 fC with ``ptrim_ok``; at the fixed codes Q+ and Q- split by up to 3.22 %
       (ff, 70 C, 1.62 V), a packet's charge after a packet within 0.14 %, and at most
       4.0 aC still to pass as the switch opens; trim rows met with Vth from 13.51 to
       20.08 mV; start-up and loop rows met (run before the packet levels)
   * - 15 nA at fast_hot (double packets every cycle)
     - count 668 against 666.52, 0.22 %
   * - Whole channel from a 1 ms supply ramp at slow_cold
     - trim done at 976 us, conversion 1.49 %
   * - Leakage read-back of 10 fA and 1 pA test currents at fast_hot
     - within 4.4 % on the schematic and 1.9 % on the extracted core
   * - Leakage at fast_hot over ten mismatch samples, extracted core
     - -8.86 to +3.65 fA, sigma 3.9 fA (-0.19 fA without mismatch)

Plots
-----

.. figure:: radmote_transfer.png

   Count over 400 cycles against input current. The lines are the model at each corner,
   started at the middle of the window; the points are the conv runs of the CI run and
   the squares I T / Q of each.

.. figure:: radmote_noise.png

   Input noise of the model at exactly 1 nA against the acquisition time. At one fixed
   input the quantization noise depends on the fraction of a count that the input carries,
   so the noise row takes the worst of ten inputs near 1 nA (50.2 fA at tt).

.. figure:: radmote_ptrim.png

   Q+ and Q- against the packet-size code at each corner, from the ptrim bench's short
   packet deck at codes 0, 32 and 63 (lines), and the charges at the codes that the trim
   chose (open marks). The grey band is 10 fC within the ``packet_trim`` row's 2 %, which
   judges the worse sign.

.. figure:: radmote_startup.png

   Supply, reference current and ``bias_ok`` on a 1 us supply ramp, startup bench.

.. figure:: radmote_loop.png

   Loop gain and phase of the integrator with the electrode and the window on its
   output, in integration and in reset, extracted core.

.. figure:: radmote_trim.png

   Trim residues of both comparators over the 20 mismatch samples at slow_cold.

.. figure:: radmote_core_layout.png

   Layout of the integrating core, 49.48 by 95.04 um.

The plots are drawn by ``make plots`` (doc/plots.py) from the CI run's own results.

Open items
----------

The items below are not met yet and stand in signoff/pending:

* conv takes 340,314 to 386,320 Newton iterations a run, trim 38,240 to 46,577 and the
  packet deck 23,486 to 24,423, against budgets of 150,000, 20,000 and 10,000. CI as a
  whole took 3.62 million iterations, faults included, within its 5 million.
* The whole-channel packet-size trim (ptrim_channel) costs 1.82 to 2.05 million
  iterations a run against its goal of 800,000 and would take CI past its 5 million, so
  it is a recorded run (``make ptrim-channel``), and its goal of at most one code
  between the logic's codes and the model's is judged there only (met at the three
  corners). At slow_cold that run showed 13 cycles of double packets, which the plan
  does not expect at the 4 nA reference; the cause is not traced.
* At the fixed codes Q+ and Q- split by up to 3.17 % under mismatch at tt and by 3.22 %
  at the crossing ff_hot_low_supply, against the plan's 2 %. The packet-size trim sets
  each sign on its own, and each count of an untrimmed channel is converted with the
  charge of its own sign, so the conversion figures are not affected.
* 100 ns after the packet switch closes, 1,049 aC is still to pass at slow_cold, against
  the plan's 10 aC, because the top plate follows ``inm`` as the loop settles. The
  transfer completes before the switch opens (4.4 aC left there).
* At fast_hot and slow_cold the output at the latching edge is 0.91 and 0.72 mV from its
  level later in the cycle, against the plan's 0.5 mV. The figure includes the packet
  switch's own turn-off step, which lands after the edge.
* The vref pin carries up to 26.4 uA as the packet switch closes, against a goal of
  10 uA, most of it the packet T-switch's inner device pulling on its vref well as its
  gate falls.
* The logic bench and the flow take 456 CPU seconds together against the plan's 5
  minutes, since the logic doubled in area with the packet-size trim.
* The 40 fA noise floor (a stretch row) is unmet at tt and slow_cold.

A packet's charge changes by at most 0.16 % with the packet before it, at every corner,
crossing and mismatch sample that was run, so the charges of the packet deck hold near
full scale too, where packets come in consecutive cycles. The channel deck itself runs
at reltol 1e-4, where single packets in a run can carry a few percent more or less
charge than the packet deck's with the time steps that ngspice takes
(doc/design_notes.rst, Packet charge that follows the time step in the channel deck).
