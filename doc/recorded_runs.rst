Recorded runs
=============

These runs are too long or too many for CI. Each is a make target, and its result is
kept here with the command and the date, whether it met its limit or not. Every figure
below comes from the schematic unless it says otherwise.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges that the three sign-off corners do not cover. Its configuration,
recorded/crossings.toml, lies outside signoff/ so that CI does not run it, and its rows
carry the specification's limits plus the plan's 50 mV headroom for the OTA tail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 70 C
     - high

Run on 2026-12-20, schematic, all rows met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ff_hot_high_rc
   * - Bias settling after a 1 us ramp (startup)
     - at most 20 us
     - 7.5 us
     - 10.2 us
     - 9.1 us
   * - Bias settling after a 1 ms ramp (startup)
     - at most 20 us
     - 0
     - 0
     - 0
   * - Reference current (startup)
     - at least 0.5 uA
     - 1.02 uA
     - 1.22 uA
     - 1.01 uA
   * - vdd at which ``bias_ok`` rises, 1 ms ramp (startup)
     - 1.45 to 1.58 V
     - 1.518 V
     - 1.541 V
     - 1.550 V
   * - Phase margin, worst of integration and reset (loop)
     - at least 55 deg
     - 77.4 deg
     - 77.3 deg
     - 78.6 deg
   * - Loop crossover in integration (loop)
     - at least 1.5 MHz (plan)
     - 1.78 MHz
     - 1.64 MHz
     - 1.57 MHz
   * - OTA tail margin above its Vdsat (loop)
     - at least 50 mV (plan)
     - 205 mV
     - 434 mV
     - 821 mV
   * - Trim residue, high and low (trim)
     - at most 3 mV
     - 0.13, 0.14 mV
     - -0.02, 0.17 mV
     - -0.02, 0.21 mV
   * - Window threshold, high and low (trim)
     - 10.5 to 20 mV (plan)
     - 12.3, 12.5 mV
     - 16.4, 16.7 mV
     - 18.2, 18.5 mV
   * - Trim time from bias start-up (trim)
     - at most 64 cycles
     - 45.2
     - 48.9
     - 48.2

The trim runs took 118,000 to 125,000 Newton iterations each with the trim bench of
that date, before its run cost was cut.

Packet charges under mismatch
-----------------------------

``make mismatch`` runs the packet bench at tt over ten fixed-seed mismatch samples
(seeds 1 to 10) and sums up Q+ and Q-. Run on 2026-12-21 with the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range or worst
   * - Q+
     - 10.585 fC
     - 0.066 fC
     - 0.223 fC
   * - Q-
     - 10.704 fC
     - 0.059 fC
     - 0.168 fC
   * - Injection per cycle, (Q+ - Q-)/2
     - -0.059 fC
     - 0.060 fC
     - -0.189 fC (sample 2)
   * - Q+ against Q-
     -
     -
     - 3.55 % (sample 2)

The plan's budget of 2 % between Q+ and Q- is missed in one sample of ten. The OTA
offset is sampled by the whole top plate (both packet capacitors and their wiring), not
by Cp alone, so the split grows about 2.7 times faster with the offset than the plan
assumed. The conversion rows judge each sign with its own Q, so they are not affected,
but the item stands in signoff/pending as ``packet_offset_asymmetry``.

An earlier run on the same day, before the top-plate wiring was shielded, gave a mean
injection of -0.218 fC and a worst split of 6.3 %.

The runs above used gear, which reads the split at tt about 0.6 points low at reltol
1e-4 (doc/design_notes.rst, Packet bench on the trapezoidal rule). ``make mismatch`` was
run again on 2026-12-21 with the packet bench on the trapezoidal rule:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range or worst
   * - Q+
     - 10.589 fC
     - 0.079 fC
     - 0.213 fC
   * - Q-
     - 10.702 fC
     - 0.063 fC
     - 0.240 fC
   * - Injection per cycle, (Q+ - Q-)/2
     - -0.057 fC
     - 0.056 fC
     - -0.155 fC (sample 8)
   * - Q+ against Q-
     -
     -
     - 2.90 % (sample 8)

Two samples of ten now miss the plan's 2 % (2.54 % in sample 2 and 2.90 % in sample 8),
which ``packet_offset_asymmetry`` in signoff/pending records.

``make mismatch`` was run again on 2026-12-21 after the precharge PMOS went to 4.0 um and
the packet deck took one packet of each kind, each after an idle cycle:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range or worst
   * - Q+
     - 10.646 fC
     - 0.147 fC
     - 10.482 to 11.022 fC
   * - Q-
     - 10.594 fC
     - 0.174 fC
     - 10.170 to 10.791 fC
   * - Injection per cycle, (Q+ - Q-)/2
     - +0.026 fC
     - 0.117 fC
     - +0.237 fC (sample 10)
   * - Q+ against Q-
     -
     -
     - 4.55 % (sample 10)

Three samples of ten miss the plan's 2 %: 2.90 % (sample 2), 3.48 % (sample 4) and
4.55 % (sample 10), and sample 8 is just inside at 1.96 %. The spread grew with the new
deck because under mismatch a packet after an idle cycle differs from one after a packet
of the other sign (doc/design_notes.rst, Packet charge that depends on the cycle before).
With the deck of one packet of each kind without idle cycles, the same samples left one
of ten over 2 % (4.63 %, sample 10) with the slow-path resistor at 600 kOhm and three
(worst 4.55 %, sample 10) at 400 kOhm. With the earlier deck of two single packets of
each sign and the PMOS at 4.0 um, two were over (3.27 % in sample 10, 2.32 % in
sample 2).

The packet bench was run at the three crossings once more on 2026-12-21, after the
precharge PMOS went to 4.0 um and the deck took each packet after an idle cycle
(``signoff sim recorded/crossings.toml packet --corner C --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ff_hot_high_rc
   * - Q+ and Q-
     -
     - 8.885, 9.049 fC
     - 9.109, 8.853 fC
     - 12.613, 12.482 fC
   * - Injection per packet cycle
     - within 0.2 fC (plan)
     - -0.082 fC
     - +0.128 fC
     - +0.066 fC
   * - Q+ against Q-
     - at most 2 % (plan)
     - 1.83 %
     - 2.86 %, missed
     - 1.04 %
   * - Charge still to pass 100 ns after the switch closes
     - 10 aC (plan)
     - 69 aC
     - 76 aC
     - 559 aC
   * - Top plate's largest distance from vref
     - 50 mV (plan)
     - 31.3 mV
     - 18.4 mV
     - 14.6 mV
   * - Newton iterations
     - 10,000 (plan)
     - 8,335
     - 8,781
     - 8,500

Packet injector with plates at rest on the low level
----------------------------------------------------

The packet driver now rests both plates at the low level and moves them through 60 and
100 kOhm, and the packet deck runs at reltol 2e-5 with each single packet also straight
after a packet of either sign (doc/design_notes.rst, Packet injector). The charges in the
sections above were read at reltol 1e-4, which moved a charge by up to 3 % with the time
steps of the cycles before it. The packet bench was run again on 2026-12-21 with the
extracted core, at the sign-off corners (``signoff sim signoff/radmote.toml packet
--corner C``) and at the crossings (``signoff sim recorded/crossings.toml packet --corner
C --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget (plan)
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ff_hot_high_rc
   * - Q+, Q- (fC)
     -
     - 10.603, 10.699
     - 12.463, 12.623
     - 8.968, 8.970
     - 8.873, 9.068
     - 9.051, 8.889
     - 12.594, 12.508
   * - Injection per packet cycle (fC)
     - within 0.2
     - -0.048
     - -0.080
     - -0.001
     - -0.097
     - +0.081
     - +0.043
   * - Q+ against Q-
     - at most 2 %
     - 0.90 %
     - 1.28 %
     - 0.02 %
     - 2.17 %, missed
     - 1.80 %
     - 0.69 %
   * - Charge change after a packet of either sign
     - at most 0.3 %
     - 0.115 %
     - 0.133 %
     - 0.145 %
     - 0.073 %
     - 0.098 %
     - 0.146 %
   * - Charge still to pass as the switch opens
     - at most 10 aC
     - 0.15 aC
     - 0.46 aC
     - 0.05 aC
     - 0.26 aC
     - 0.07 aC
     - 0.48 aC
   * - Charge still to pass 100 ns after the switch closes
     - 10 aC
     - 192 aC
     - 533 aC
     - 73 aC
     - 71 aC
     - 78 aC
     - 561 aC
   * - Peak current through the vref pin
     - at most 10 uA
     - 22.4 uA
     - 16.5 uA
     - 25.6 uA
     - 16.4 uA
     - 16.7 uA
     - 25.7 uA
   * - Output at the latching edge against its level 0.45 us later
     - 0.5 mV
     - 0.40 mV
     - 0.39 mV
     - 0.90 mV
     - 0.15 mV
     - 1.06 mV
     - 0.99 mV
   * - Newton iterations
     - 10,000
     - 21,855
     - 21,252
     - 22,059
     - 21,379
     - 21,328
     - 22,634

``make mismatch`` (ten fixed-seed mismatch samples at tt, extracted core, 2026-12-21) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range or worst
   * - Q+
     - 10.595 fC
     - 0.067 fC
     - 0.221 fC
   * - Q-
     - 10.674 fC
     - 0.061 fC
     - 0.171 fC
   * - Injection per cycle, (Q+ - Q-)/2
     - -0.040 fC
     - 0.062 fC
     - -0.168 fC (sample 2)
   * - Q+ against Q-
     -
     -
     - 3.17 % (sample 2), then 2.00 % (sample 8)
   * - Charge change after a packet of either sign
     -
     -
     - 0.148 % (sample 8)
   * - Peak current through the vref pin
     -
     -
     - 23.5 uA (sample 7)

One sample of ten misses the plan's 2 % between Q+ and Q-, which
``packet_offset_asymmetry`` in signoff/pending records. The charge's change after a
packet stays under 0.15 % in every sample, where the earlier deck at reltol 1e-4 read
up to 0.3 fC under mismatch.

Leakage read-back and spread
----------------------------

``make leakcheck`` runs the leak bench at fast_hot with a known test current of 10 fA
and of 1 pA into ``inm``, on the extracted core and on the core's schematic, and then
over ten fixed-seed mismatch samples (seeds 1 to 10) on the extracted core. Run on
2026-12-21 with the packet driver that rests its plates at the low level:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - 10 fA read back, extracted and schematic
     - 9.82 and 9.56 fA, 1.83 and 4.42 % off (limit of the read-back 10 %)
   * - 1 pA read back, extracted and schematic
     - 0.9998 and 0.9996 pA, 0.02 and 0.04 % off
   * - Leakage without mismatch
     - -0.19 fA (out of ``inm``)
   * - Leakage over ten mismatch samples
     - mean -0.48 fA, sigma 3.9 fA, from -8.86 fA (sample 8) to +3.65 fA (sample 7)
   * - Newton iterations a run
     - 46,991 to 51,462

Under mismatch the OTA offset puts a few mV across the inner PMOS of each T-switch,
the likely source of the spread, which this run does not separate from the other
devices on ``inm``. The worst sample is still 560 times below the specification's
5 pA.

Supply ramp of 1 ms
-------------------

``make ramp`` runs the conv deck at slow_cold, +1 nA, with its supply ramped over 1 ms
instead of 10 us (recorded/ramp.toml). Every event after the ramp moves by 990 us, while
the reset is released at 2.25 us, so the logic waits for ``bias_ok`` through the whole
ramp. Run on 2026-12-21 with the extracted core, on the conv deck that already followed
tramp but still loaded its replica with a whole window and used the default solver, it
met the conversion row:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Trim done (the supply reaches 1.62 V at 1000 us)
     - 976 us
   * - Count against expected
     - 32 against 31.53
   * - Conversion error (limit 5 %)
     - 1.49 %
   * - Q+, Q-, Cint
     - 12.42 fC, 12.69 fC, 1.169 pF
   * - Power while converting
     - 26.6 uW
   * - Newton iterations
     - 638,411

The trim ends 24 us before the supply does, above the supply-good level at which
``bias_ok`` rises (1.521 V at slow_cold on the 1 ms ramp, from the startup bench), as
the plan intends.

Full scale at fast_hot
----------------------

``make fullscale`` runs the conv deck at fast_hot with 15 nA, where a packet comes every
cycle and doubles when one comparator asserts twice in a row (recorded/fullscale.toml,
with a bench time-out of 300 minutes). A first run on 2026-12-21, through the channel's
configuration, stopped at that configuration's 90-minute time-out with ngspice still
running. The rerun on the same day, with the extracted core and the conv deck of commit
e89e914, met the conversion row:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Count against expected (I*T/Q with each sign's own Q)
     - 668 against 666.52
   * - Conversion error (limit 5 %)
     - 0.22 %
   * - Q+, Q-, Cint
     - 8.95 fC, 9.00 fC, 0.927 pF
   * - Power while converting
     - 59.9 uW
   * - Newton iterations
     - 713,506 (44 CPU minutes)

At 15 nA a single packet a cycle would give at most 400 counts of 8.95 fC (9.0 nA), so
the count of 668 is carried by double packets.

Packet levels and the packet-size trim
--------------------------------------

The packet capacitors are now 3.06 um a side, each sign's plates move between vref and
a ladder tap (``lo_p``, ``lo_n``) instead of vss, and every bench but the trim's own
loads the fixed codes 37 (Q+) and 38 (Q-), the codes nearest 10 fC at tt
(doc/datasheet.rst, Packet-size trim). The runs below were made on 2026-12-21 with the
extracted core.

Whole channel through the packet-size trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ptrim-channel`` runs the whole channel from the 10 us supply ramp through the
comparator trim and one packet-size trim of each sign, +4 nA from 61 us with
``ptrim_req`` at 70.75 us and -4 nA from 907 us with ``ptrim_req`` at 916.75 us, the
logic choosing the codes in co-simulation; then the model's codes from the short packet
deck at codes 0, 32 and 63 of the same run, and the short packet deck at the logic's
codes. The three corners ran side by side, one ngspice thread each, each as ``signoff
sim signoff/radmote.toml ptrim_channel --corner C --out
build/recorded/ptrim_channel_C``, the command that the make target runs for each
corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Codes ``ptrim_p`` and ``ptrim_n`` chosen by the logic
     - 39 and 38
     - 56 and 56
     - 16 and 15
   * - Codes of the model from the same run's ladder deck
     - 38 and 38
     - 55 and 56
     - 16 and 16
   * - Largest difference, ``code_diff`` (goal 1)
     - 1
     - 1
     - 1
   * - Q+ and Q- at the logic's codes, short packet deck
     - 9.862 and 10.018 fC
     - 9.900 and 10.031 fC
     - 9.995 and 10.024 fC
   * - Worse sign against 10 fC (limit 2 %)
     - 1.38 %
     - 1.00 %
     - 0.24 %
   * - ``ptrim_ok`` after each trim
     - 1 and 1
     - 1 and 1
     - 1 and 1
   * - ``ptrim_busy`` high, each trim
     - 834 cycles
     - 834 cycles
     - 834 cycles
   * - Cycles with ``pkt_n`` high in the first trim's phase, ``pkt_p`` in the second's
     - 296.5 and 295.0
     - 267.0 and 275.5
     - 323.5 and 317.0
   * - Cycles with ``pkt_2`` high, 61 to 1753.5 us
     - 0
     - 13
     - 0
   * - Newton iterations, channel deck
     - 1,918,709
     - 1,790,574
     - 2,019,540
   * - Newton iterations, whole bench
     - 1,946,005
     - 1,818,260
     - 2,047,805

The logic trims both signs at every corner with ``ptrim_ok``, and its codes are within
one code of the model's, which meets the bench's ``code_diff`` goal at all three
corners. Both signs end within 1.38 % of 10 fC, against the specification's 2 %. The
logic's codes land one code from the model's on the side of smaller packets at tt and
slow_cold (Q+) and of larger ones at fast_hot (Q-), which the channel deck's packets can
explain: at reltol 1e-4 they carry a few percent more or less charge than the packet
deck's (doc/design_notes.rst, Packet charge that follows the time step in the channel
deck), and the model's codes rest on the packet deck. The bench cost 1.82 to 2.05
million Newton iterations a run, against its goal of 800,000, and stays outside CI
(``ptrim_channel_ci`` in signoff/pending). The runs took about 2.5 CPU hours each, side
by side with each other and with the CI run of the README.

At slow_cold ``pkt_2`` was high for 13 cycles between 61 and 1753.5 us, where DR26
expects no double packet at 4 nA. The deck integrates ``pkt_2`` over the whole run and
does not say in which phase the double packets came. Against the reference's charge, the
first trim's phase counted about 12 fewer ``pkt_n`` cycles than single packets would
need, so most came there, most likely while Q- was at code 0 (15.42 fC, a step of 13.2
mV against a threshold of 13.6 mV at that corner). A double packet counts 2 and carries
about 2 Q(0), so a first count stays close to the charge in units of Q(0), and the
logic's Q- code there equals the model's. The cause was not traced, and the item stands
in signoff/pending as ``ptrim_channel_doubles``. The model's trim at the same corner saw
no double packet.

Packet charges under mismatch at the fixed codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first half of ``make mismatch`` (``signoff sim signoff/radmote.toml packet --corner tt
--samples 10 -j 2``, seeds 1 to 10) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range or worst
   * - Q+
     - 10.022 fC
     - 0.089 fC
     - 0.295 fC
   * - Q-
     - 10.046 fC
     - 0.084 fC
     - 0.222 fC
   * - Injection per cycle, (Q+ - Q-)/2
     - -0.012 fC
     - 0.085 fC
     - +0.159 fC (sample 6)
   * - Q+ against Q-
     -
     -
     - 3.17 % (sample 6), then 1.98 % (sample 8)
   * - Charge change after a packet of either sign
     -
     -
     - 0.039 % (sample 1)
   * - Peak current through the vref pin
     -
     -
     - 23.8 uA (sample 6)
   * - Newton iterations
     -
     -
     - 24,006 to 24,657

As before the packet levels, one sample of ten splits Q+ and Q- by more than the plan's
2 % at fixed codes. The packet-size trim sets each sign against the reference on its
own, so after it the split is that of the two trims.

Packet-size trim under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second half of ``make mismatch`` (``signoff sim signoff/radmote.toml ptrim --corner tt
--samples 10 -j 2``, then ``benches/ptrim_bench.py --mismatch``) runs the ptrim bench on
the same ten seeds: the short packet deck at codes 0, 32 and 63, the model's trim of each
sign with the sample's own charges and thresholds, and the deck again at the chosen
codes.

.. list-table::
   :header-rows: 1

   * - Sample
     - ``ptrim_p``
     - ``ptrim_n``
     - Q+
     - Q-
     - Worse sign against 10 fC
   * - 1
     - 36
     - 39
     - 10.005 fC
     - 10.018 fC
     - 0.18 %
   * - 2
     - 38
     - 38
     - 9.987 fC
     - 9.951 fC
     - 0.49 %
   * - 3
     - 39
     - 38
     - 9.934 fC
     - 9.943 fC
     - 0.66 %
   * - 4
     - 37
     - 39
     - 9.979 fC
     - 10.009 fC
     - 0.21 %
   * - 5
     - 38
     - 38
     - 9.949 fC
     - 10.066 fC
     - 0.66 %
   * - 6
     - 40
     - 37
     - 9.970 fC
     - 9.978 fC
     - 0.30 %
   * - 7
     - 37
     - 38
     - 10.033 fC
     - 10.081 fC
     - 0.81 %
   * - 8
     - 36
     - 39
     - 10.005 fC
     - 10.041 fC
     - 0.41 %
   * - 9
     - 37
     - 39
     - 9.966 fC
     - 10.028 fC
     - 0.34 %
   * - 10
     - 37
     - 39
     - 9.976 fC
     - 10.015 fC
     - 0.24 %

``ptrim_ok`` is 1 in all ten samples, no double packet came during a count, and the
worst sample is 0.81 % from 10 fC against the specification's 2 %. Q+ and Q- at the
chosen codes are at most 1.16 % apart (sample 5), against 3.17 % at the fixed codes
above. Q(0) ranged from 12.95 to 13.25 fC over the samples.

Crossings of the packet deck and the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The packet and trim benches of ``make crossings`` were run again at the three crossings
(``signoff sim recorded/crossings.toml packet --corner C --samples 0``, and the same for
trim), the packet deck at the fixed codes, and the ptrim bench, which now belongs to
``make crossings`` with the ``packet_trim`` row. The startup and loop benches of ``make crossings`` were not
run again: the bias block is unchanged, and the loop bench, whose core and window have
changed, runs only at the three sign-off corners in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ff_hot_high_rc
   * - Q+ at the fixed codes
     - 8.444 fC
     - 8.633 fC
     - 11.847 fC
   * - Q- at the fixed codes
     - 8.538 fC
     - 8.359 fC
     - 11.633 fC
   * - Q+ against Q- (plan 2 %)
     - 1.11 %
     - 3.22 %
     - 1.82 %
   * - Injection per cycle (limit 0.2 fC)
     - -0.047 fC
     - +0.137 fC
     - +0.107 fC
   * - Charge change after a packet (goal 0.3 %)
     - 0.018 %
     - 0.097 %
     - 0.140 %
   * - Charge still to pass when the switch opens (plan 10 aC)
     - 0.15 aC
     - 0.17 aC
     - 3.98 aC
   * - Charge still to pass 100 ns after the switch closes (plan 10 aC)
     - 243 aC
     - 244 aC
     - 1,029 aC
   * - Output at the latching edge against its level 0.45 us later (plan 0.5 mV)
     - 0.20 mV
     - 1.07 mV
     - 1.07 mV
   * - Peak current through the vref pin (goal 10 uA)
     - 17.3 uA
     - 17.5 uA
     - 26.3 uA
   * - Ladder current (at most 1 uA)
     - 0.92 uA
     - 0.83 uA
     - 0.63 uA
   * - Packet deck iterations
     - 22,802
     - 23,272
     - 24,686
   * - Trim: Vth high and low
     - 13.59 and 13.51 mV
     - 18.07 and 18.07 mV
     - 20.05 and 20.08 mV
   * - Trim: cycles from bias_ok (limit 64)
     - 45.2
     - 48.9
     - 48.2
   * - ptrim: codes ``ptrim_p`` and ``ptrim_n``
     - 14 and 16
     - 17 and 15
     - 56 and 55
   * - ptrim: Q+ and Q- at code 0
     - 11.010 and 11.178 fC
     - 11.192 and 10.984 fC
     - 15.379 and 15.256 fC
   * - ptrim: Q+ and Q- at the chosen codes
     - 10.037 and 10.064 fC
     - 10.009 and 9.944 fC
     - 10.014 and 9.988 fC
   * - ptrim: worse sign against 10 fC (limit 2 %)
     - 0.64 %
     - 0.56 %
     - 0.14 %
   * - ptrim iterations
     - 27,706
     - 27,212
     - 29,077
   * - Trim: residues, high and low (within 3 mV)
     - -1.43 and 1.58 mV
     - 0.06 and 0.07 mV
     - -0.13 and 0.34 mV
   * - Trim iterations
     - 41,824
     - 38,154
     - 39,460

At ff_hot_low_supply Q+ and Q- split by 3.22 % at the fixed codes, against the plan's
2 % (``crossing_packet_asymmetry`` in signoff/pending). That crossing's packets are
8.36 to 8.63 fC at the tt codes, 14 to 16 % below 10 fC. The packet-size trim, which
sets each sign on its own, brings both signs within 0.64 % of 10 fC at every crossing
and within 0.66 % of each other, with ``ptrim_ok`` and no double packet during a
count. The worse sign's Q(0) is 10.98 fC at ff_hot_low_supply, above the 10.5 fC that
DR27 keeps at code 0. The trim's own rows met at every crossing, with Vth
from 13.51 mV (ss_cold_low_rc, low threshold) to 20.08 mV (ff_hot_high_rc), so the
13.5 mV that DR26 sets at slow_cold holds at the cold crossing too, by 0.01 mV.

The make targets ``ramp`` and ``fullscale`` were not run again after the packet levels;
their sections above describe the channel of their commits.
