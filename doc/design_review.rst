Design review
=============

The channel plan was reviewed before any circuit was drawn, with only the specification,
the plan and the locked rows as input. Concrete cases were worked by hand and against the
kit's model files, and one finding (DR1) was confirmed with a single-device DC sweep.
Every finding below was fixed in the plan, and no limit of the specification was eased.
The last column names the bench or recorded run that covers the finding. Where that run
does not exist yet, the finding's key stands in signoff/pending. The bench results quoted
come from the CI run listed in the README, with the integrating core extracted, unless a
recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A pfet_01v8 input pair at a 0.6 V gate needs about 1.08 V of Vsg at ss and 0 C, so
       the tail would sit above a 1.62 V supply. The OTA and both preamps have no
       operating point at slow_cold.
     - blocks rows
     - Input pairs and T-switch inner devices are pfet_01v8_lvt, sized for its larger
       mismatch.
     - loop bench at every corner, which prints ``tail_margin_mv`` (238 mV at slow_cold);
       conv at slow_cold (1.68 % against 5 %).
   * - DR2
     - On a 1 ms supply ramp the bias settles near 1.2 V and the trim finishes before
       vdd reaches 1.62 V, with the OTA and preamps starved. A brown-out does the same.
     - blocks rows
     - ``bias_ok`` needs a settled current and vdd above a supply-good level
       (1.45 to 1.58 V). Headroom is budgeted at that level, and a fall of ``bias_ok``
       trims again.
     - startup bench prints ``bias_ok_vdd`` at both ramps and every corner. The recorded
       1 ms ramp of the whole channel at slow_cold (``make ramp``) trims by 976 us and
       converts within 1.49 %.
   * - DR3
     - A -Q packet with a fast bottom-plate edge pulls the top plate to about 0.1 V and
       the 0.6 V-driven switch saturates, so the transfer is unfinished. A Q bench that
       holds ``inm`` at vref measures a packet the loop never gets.
     - blocks rows
     - The packet switch is sized by its transfer, the bottom plates ramp through
       1.2 MOhm over about 50 ns, and Q is measured on a replica core closed around its
       own OTA.
     - conv at every corner with its replica core, and the ``agreement`` row, which holds
       the model's count against conv's own run (at most 1 count apart in the CI run of
       the README).
   * - DR4
     - In reset the reset switch across Cint and the 2.2 pF input form a pole-zero pair
       near crossover that can cost 32 degrees. The planned bench measured integration
       only.
     - blocks rows
     - A 430 kOhm poly resistor in the reset path puts the zero near 340 kHz, far below
       crossover.
     - loop bench prints ``pm_deg`` in integration and in reset, and the phase_margin
       row judges both (76.8 degrees at worst).
   * - DR5
     - The kit's MIM corners give Q from 8.35 to 11.9 fC, so the single-packet full scale
       at fast_hot is 8.35 nA and slow_cold allows only 1.68 counts of error.
     - erodes margin
     - A double packet when one comparator asserts in two consecutive cycles gives at
       least 16.7 nA of full scale. Q is stated per corner, and after the packet-size
       trim it is 10 fC at every corner.
     - conv uses Q measured at its own corner. The recorded 15 nA run at fast_hot
       (``make fullscale``, before the packet levels) counts 668 against 666.52 (0.22 %).
       The model's own full scale is not run.
   * - DR6
     - With ``inm`` at vref plus the OTA offset, Q+ and Q- differ by 1.2 % at one sigma
       of a 3.7 mV offset, which a run without mismatch never sees.
     - erodes margin
     - OTA offset sigma at most 2 mV (lvt pair of 120 um2 each).
     - The recorded run of ten mismatch samples of Q+ and Q- at tt
       (doc/recorded_runs.rst): on the trapezoidal rule two samples split them by 2.54
       and 2.90 %, because the whole top plate samples the offset, so the 2 % budget is
       missed (``packet_offset_asymmetry``); at the fixed codes one sample of ten splits
       them by 3.17 %. The packet-size trim sets each sign on its own, and on the same ten
       samples the trimmed signs are at most 1.16 % apart (doc/recorded_runs.rst, Packet
       levels and the packet-size trim). The model takes Q+ and Q- as the packet deck
       measures them, not the OTA offset itself.
   * - DR7
     - At ss, 1.62 V and 0 C with res low the bias currents are 1.3 to 1.8 times those at
       slow_cold, and the tail loses about 50 mV of margin.
     - erodes margin
     - Headroom is budgeted at ss and 0 C with both resistor corners, at the supply-good
       level.
     - The crossing runs of each block's shortest bench (doc/recorded_runs.rst): the
       tail keeps 204 mV above its Vdsat at ss, 0 C, 1.62 V with res low.
   * - DR8
     - A 5-bit offset-binary DAC at a 0.9 mV LSB reaches only +13.5 mV, and the trim bench
       fed the comparators from a source, so the OTA offset never met the trim.
     - minor
     - LSB between 1.0 and 2.0 mV at every corner, and the trim bench feeds the
       comparators from the core's OTA in reset.
     - trim bench, with trim_yield at slow_cold over 20 mismatch samples (20 of 20, largest
       residue 1.32 mV).
   * - DR9
     - Latching the count with ``acq`` low for a cycle loses that cycle's packet.
     - minor
     - The cycle in which ``acq`` falls latches the count and starts the next window.
     - logic bench (logic_bench row): windows of 1 to 57 cycles joined by one low cycle
       add up to the packets ordered over their span, and each equals its own packets.
   * - DR10
     - On the 1 ms ramp the current settles before the ramp ends, so the time after the
       ramp is negative and a lone maximum rejects it.
     - minor
     - ``settle_us`` is 0 when the current settled before the ramp ended.
     - startup row at ``tramp = 1m``; the rule is tested in tests/test_measure.py.

Review of the first cut
-----------------------

The first cut of the whole channel was read against the budgets, with one profile of the
conv deck and one loop run with the real window on ``out``. The new parts of the plan
(drawn core, model, run cost) were then worked through by hand by a reviewer who had only
the specification, the plan and the locked rows. The findings on the model (DR15, DR16)
are covered by the model's own tests in tests/test_model.py.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The loop bench loaded ``out`` with 10 fF per comparator, but each preamp input is
       a 40/2 lvt PMOS. With the real window the crossover drops to 1.54 to 1.78 MHz.
       The conv replica had a 20 fF stand-in and generic diodes on its spare bias
       outputs.
     - erodes margin
     - The loop bench and the conv replica carry the real window with its clock held
       low, and the replica's bias outputs feed that window.
     - loop at every corner, extracted core: 76.8 deg at worst, crossover 1.51 to
       1.74 MHz (CI run of 2026-12-21); conv's replica, whose Q moved by under 0.05 %
       against the stand-in.
   * - DR12
     - Each packet cycle injected about -0.34 fC at tt and -0.59 fC at fast_hot whatever
       its sign, so Q+ and Q- differed by 7 % and 14 % against a 0.2 fC budget.
     - erodes margin
     - Found with the new packet bench: precharge NMOS charge on the floating top plate,
       the T-switch's inner device, and a driver that let the plates float around the
       switch edges. The driver holds the plates through both switch edges, the
       precharge PMOS cancels the NMOS's share and the T-switch opens its inner device
       slowly. No switch or phase was added.
     - the packet deck, which conv runs at every corner on the extracted core: -0.037,
       -0.079 and +0.024 fC with the precharge PMOS at 4.0 um, within the 0.2 fC budget,
       and Q+ and Q- within 1.25 % of each other; ten mismatch samples at tt and the
       crossings (doc/recorded_runs.rst), where three samples and ff_hot_low_supply split
       Q+ and Q- by more than 2 % (``packet_offset_asymmetry`` and
       ``crossing_packet_asymmetry`` in signoff/pending).
   * - DR13
     - conv took about 37 CPU minutes a run and CI 48 minutes on 8 cores, so a 2-core
       machine could not land it within 120 minutes.
     - blocks landing
     - Iteration budgets for every bench, printed as ``iterations`` and bounded by a goal
       in the configuration.
     - every bench's ``iterations`` row and goal. conv (315,000 to 352,000) and trim
       (38,000 to 46,000) still miss their budgets and stand in signoff/pending. The CI
       run on commit e89e914 took 178.5 CPU minutes, and the one on commit 970b87b,
       with the model, agree and logic benches added and the replica core gone from
       conv, 86.9 CPU minutes, within the 200 allowed.
   * - DR14
     - The loop bench's tail margin took a fixed 0.13 V for Vdsat and read an inner node
       by a name that extraction changes.
     - minor
     - The bench reads the Vdsat of a copy of the tail unit at the tail's gate voltage,
       and signoff maps the tail node's schematic name onto the extracted core.
     - loop at every corner, schematic and extracted: 238 mV at slow_cold, the least.
   * - DR15
     - Noise taken as the rms of (count Q/T - I) counts every fixed error as noise. A
       leakage of 0.5 pA reads as 500 fA, and with the mean of Q+ and Q- instead of each
       sign's own the error at fast_hot is 65 pA. At zero input a channel without
       leakage never counts, so the floor depended on the assumed start.
     - blocks a row
     - Noise is the standard deviation of count Q/T over records with each sign's own Q,
       with the mean error printed apart. The floor takes inputs spread over one count
       around zero from a settled start, each record's own input subtracted.
     - tests/test_model.py: leakage alone shows as the mean error and not as noise; each
       sign uses its own Q with Q+ and Q- 5 % apart; the noiseless floor is
       Q/(sqrt(6) T); a channel at zero input without leakage never counts. The model
       bench prints ``noise_fa`` and ``mean_error_fa`` apart at every corner.
   * - DR16
     - The model's kT/C took k T C_top, although the top plate is sampled twice. A double
       packet was 2 Q, but the injection comes once a cycle. The OTA's closed-loop output
       noise and the leakage's shot noise were missing.
     - minor
     - Variance 2 k T C_top per transfer, one draw for a double packet; Q2+ and Q2- from
       the packet deck; the OTA's output noise added to each comparator's; shot noise of
       q I_leak T a cycle.
     - tests/test_model.py: the kT/C spread against its formula (a factor of 2 in the
       variance fails), double packets counted by hand with their own charge, the shot
       noise's variance, comparator and OTA noise trip rates. The model bench takes Q2+
       and Q2- from the packet deck at every corner.
   * - DR17
     - The leak bench printed the output at both ends of its window with seven digits,
       which differ by one unit of the last digit at fast_hot, so its 0.000883 pA was the
       print's resolution.
     - minor
     - The drift is taken as a difference in the deck.
     - leak at fast_hot (0.19 fA, extracted core); 10 fA and 1 pA read back within
       4.4 % on the schematic and 1.9 % on the extracted core (doc/recorded_runs.rst).

Review of the model, agreement and conversion benches
-----------------------------------------------------

conv lost its replica core, which doubled the time of each iteration, and took its Q and
Cint from the packet deck run beside it. The model and agreement benches were added. One
reviewer who had only the specification, the plan and a note of these changes worked
cases through them by hand. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - At one fixed input the quantization noise is Q sqrt(f (1 - f)) / T, with f the
       fraction of a count the input carries. At exactly 1 nA and tt f is near 0.05 and
       the noise read 35.3 fA. Under the planted noise fault (2.87 Q) f lands anywhere,
       so the fault could read 70 fA at tt and be missed by chance at each corner.
     - blocks a row
     - ``noise_fa`` is the worst of ten inputs a tenth of a count apart from 1 nA, all
       within 0.01 % of it. The model runs a window narrower than one packet instead of
       raising an error.
     - tests/test_model.py checks the noise against sqrt(f (1 - f)) at three fractions of
       both signs and the worst of ten; the noise fault reruns the model bench on the
       core's schematic at all three corners (122 to 166 fA, missed at each).
   * - DR19
     - The plan's 150,000 iterations for conv and agree are missed by a factor of 2.2
       (332,834 at tt), so CI's CPU time rests on the time of an iteration, which the
       plan put at 4.4 ms.
     - erodes margin
     - Each command bench prints the sum of its decks' iterations, and a goal bounds it.
       The channel deck without the replica takes about 1.1 to 1.4 ms an iteration.
     - ``conv_iterations`` goal (signoff/pending; agree and its goal have since gone
       into conv); the CPU time of the CI run in the README.
   * - DR20
     - A Cint read from the 100 pA step alone would carry the leakage as an error of
       I_leak / 100 pA in Q.
     - minor
     - Already in place: the packet deck subtracts the drift measured before the step.
     - tests/test_packet.py (drift-corrected capacitance with a drift of either sign).
   * - DR21
     - The floor is the rms of estimate less input, so a leakage offset adds to it.
     - minor
     - No change to the definition, which the plan fixes. The leakage of the channel is
       under 1 fA at every corner, and the model bench prints the mean error apart.
     - model bench at every corner.
   * - DR22
     - agree runs the same channel deck as conv's +1 nA run, about a quarter of CI's
       time.
     - minor
     - No change. Each locked row names its bench, and benches share no results.
     - Since closed: the agreement row now reads conv's own runs at +1 nA and -1 nA, and
       the agree bench is gone.
   * - DR23
     - With the window's clock held low in the packet deck, no bench shows that the
       packet switch's opening at the latching edge moves no decision (DR12).
     - minor
     - The packet deck measures the output's step in the 5 ns after the latching edge and
       the preamp step referred to the input, and conv now prints both at every corner.
       At 1 nA the output is at least 9 mV from a threshold at that edge.
     - conv at every corner (``switch_off_uv``, ``preamp_step_in_uv``); the recorded
       15 nA run at fast_hot.
   * - DR24
     - Between packets ``start`` sat at vref, so a +Q packet's plates had to fall to
       their low level inside the 45 ns precharge. Through a ladder tap of about 170 kOhm
       that is 3.5 to 4 time constants, and Q+ would come out 4 to 6 % low at tt.
     - blocks a row
     - Both plates rest at ``lo_p`` between packets, and ``start`` selects vref only in
       the first half of a -Q cycle, after the request has settled. Plate b rests on its
       own 100 kOhm and joins ``start`` only in a double packet, the far end of each
       slow-path resistor moves with its plate, and each slow path has its own switch to
       each end level.
     - ptrim at every corner: Q+ and Q- after an idle cycle at codes 0, 32 and 63
       (``q_plus0_fc`` to ``q_minus63_fc``), falling evenly with the code; conv's packet
       deck at the fixed codes: ``memory_pct`` at most 0.158 % against the 0.3 % goal
       (``packet_memory``) and ``transfer_open_ac`` at most 4.41 aC against 10 aC
       (``packet_transfer``), in the CI run of the README; the crossings and ten mismatch
       samples in doc/recorded_runs.rst.
   * - DR25
     - A fall of ``bias_ok`` or a ``trim_req`` during the packet trim's count left the
       sign's code at 0, and ``ptrim_busy`` fell as after a finished trim. A tester would
       store 0, and Q would stay 28 % high at tt and 51 % high at slow_cold until the next
       reset.
     - blocks a row
     - An abort restores both codes held before the request, and ``ptrim_ok`` rises with
       the fall of ``ptrim_busy`` only after a trim that finished within range.
     - logic bench (``logic_bench`` row): a brown-out and a ``trim_req`` in each of the
       trim's four phases, with the codes, ``ptrim_ok`` and the comparator trim after each.
   * - DR26
     - An 8 nA reference over 200 cycles brings double packets, so the first count could
       be off by two (a code error of -1 to +2 at slow_cold), and a double packet at
       code 0 steps 25.8 mV at slow_cold against a window of 24.9 mV.
     - blocks a row
     - The reference is 4 nA over 400 cycles, below the smallest Q(0)/(2T), and the
       window resistors are 130 and 128 kOhm, so Vth is at least 13.5 mV at slow_cold
       while it stays under 20 mV at fast_hot.
     - ptrim at every corner (the model's ``doubles`` count during the trim, 0 at all
       three, and ``packet_trim``); the trim bench's ``vth_hi_mv`` and ``vth_lo_mv``,
       13.62 and 13.57 mV at slow_cold and 19.91 and 19.90 mV at fast_hot in the CI run of
       the README, and 13.51 mV at the crossing ss_cold_low_rc. The whole-channel trim
       (``make ptrim-channel``) still had ``pkt_2`` high for 13 cycles at slow_cold, cause
       not traced (``ptrim_channel_doubles`` in signoff/pending).
   * - DR27
     - c = K - N0 went into 6 bits neither clamped nor flagged. A sign at 9.97 fC gives
       N0 = 161 and the code wraps to 63 (Q 40 % low), and no reference gives N0 = 0 and a
       plausible code of 32. The charge that the code does not scale leaves an error of
       q c/K, a third of the sign's offset charge at slow_cold.
     - blocks a row
     - c is clamped to 0..63, and ``ptrim_ok`` stays low when N0 > K, N0 < K - 63 or a
       count saturates. A trim that sees no packet leaves both codes as they were. A second
       count at the chosen code moves it by one code when it is off by more than one.
     - logic bench: trims just inside and past both ends of the range for each sign, at
       25 nA where both counts saturate, without a reference and at 0.05 nA, and with a
       charge of either sign that the code does not scale. ptrim at every corner
       (``packet_trim``, with ``ptrim_ok``); the whole channel with the logic choosing the
       codes in ``make ptrim-channel`` (doc/recorded_runs.rst, Packet levels and the
       packet-size trim).
   * - DR28
     - CI was budgeted in CPU minutes at 4.4 ms an iteration, while the same conv run took
       1.25 ms an iteration on one machine and 2.3 ms on another of the same kind. The
       agree bench ran a second conv deck at +1 nA, a million iterations of CI.
     - blocks landing
     - CI is budgeted in Newton iterations, at most 5 million with the faults. The
       agreement row reads conv's own run at +1 nA and -1 nA, and the agree bench is
       gone.
     - every bench's ``iterations`` and its goal; the CI run's total iterations, CPU
       time and load in the README.
   * - DR34
     - The bottom plates stepped through the fast path in about 1 ns at the start of a
       +Q request, at the switch's opening and at the request's end, and the vref pin
       (100 Ohm in the bench) dipped by up to 9 mV. An array shares vref, and the dip at
       the rising edge lands on the comparators' latch.
     - erodes margin
     - The driver draws from vref through 60 kOhm and moves plates to the low level
       through 100 kOhm, so a plate moves with a time constant of about 4 ns and the
       driver's share at the pin is at most 9.3 uA (a scratch deck of 21 cycles,
       extracted core, tt and ff_hot_high_rc). The packet T-switch's closing still
       puts 16 to 26 uA through the pin from its inner device's vref well. Slower switch
       gates moved the injection balance in two trials (doc/design_notes.rst, Current out
       of the vref pin).
     - conv's packet deck prints ``vref_peak_ua`` and ``vref_dip_mv`` at every corner;
       the ``packet_vref_current`` goal stands in signoff/pending.

Checked and found to hold: Q from the packet deck against the loop (the inm level, vref
loading, kickback and leakage each move Q by under 0.1 %); agree's error budget (start
level, reset level, residues and Q together under 0.3 of a packet step); C_top without its
wiring (about 1 fA on the total); white comparator and OTA noise, whose effect on the
count is bounded; the 10 Hz to 1 GHz band and the 1 TH inductor; the noise fault's run
without a crash; CI within 200 CPU minutes and 120 minutes on 2 cores (about 130 to 150
CPU minutes estimated before the run, 86.9 measured in the CI run of commit 970b87b).
