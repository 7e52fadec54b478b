Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix
that went in, or marked open. Figures come from schematic simulations at the corner
named unless the entry says the drawn core. Unless a project bench is named, they come
from scratch decks run while each block was designed, which are not kept in the
repository.

Integrating core
----------------

Current ratios came out 20 % low
  The kit's continuous models are binned by width, so a 16 um device does not carry four
  times the current of a 4 um one. Every current ratio in the OTA is now built from
  copies of one unit device.

Loop gain of 59.6 dB
  The lvt mirror load (1/4) sat in triode and wanted 1.1 V of Vsg. It became a 1.4/3.2
  lvt mirror with lvt cascodes, biased from poly resistors (1 uA through 320 kOhm and
  430 kOhm).

Loop crossover of 1.65 MHz
  The input pair ran on too little current. The tail went from 4 to 6 uA and the sinks
  to 4 uA, for 11.9 uA in all.

Gain of 62.9 dB at 0.45 V out, fast_hot
  The NMOS cascode had too little gain of its own. It went from 4/1 to 12/3. Wider or
  longer cost phase margin (73 degrees).

Offset sigma of 2.08 mV
  This followed a smaller mirror load. The input pair grew from 100 to 120 um2 a side,
  giving 1.90 mV over 160 samples at tt.

Charge injection of 0.56 fC per packet cycle
  The outer NMOS of the T-switch was 1 um wide. At 0.65 um its turn-on charge and the
  half of its channel that leaves through the midpoint nearly cancel. The T-switch alone
  was measured at -0.08 fC (tt) to +0.13 fC (fast_hot) in a scratch deck, which did not
  hold the whole packet cycle (see the packet injector below).

Bias and thresholds
-------------------

Threshold current of 0.77 uA instead of 0.5 uA
  The beta multiplier's current goes as 1/R^2 only in weak inversion, and the small
  device was not there. Its W/L went to 20, with the large device four times wider.

Supply detector tripping near 1.40 V
  Narrow pfet_01v8_lvt units did not mirror in proportion (0.39 instead of 0.25). Every
  PMOS on that mirror now uses one unit.

Detector output stuck near 0.56 V, then a gain stage that never switched
  The differential pair cannot pull its output low enough for an inverter, so a PMOS
  gain stage was added. A pfet_01v8 there needs about 1.05 V of gate drive, so the
  mirrors and the gain stage moved to pfet_01v8_lvt.

``bias_ok`` glitching high at 0.95 V on the 1 ms ramp
  The detectors are undefined while the core starts. The output NAND's pull-down is now
  starved by a mirror of the core current, with 200 fF to vdd, so ``bias_ok`` cannot
  rise before the core conducts.

Threshold spread of 11.7 to 19.9 mV under mismatch
  The lvt pair mismatched badly and copies made with ``m`` share one draw. PMOS units of
  8/16 as separate instances and larger mirrors brought the current sigma to 2.1 %.

Start-up settling grew to 8 to 9 us
  The larger PMOS mirrors put 10 to 18 pF on the gate nodes. This was accepted, because
  a weaker kick was slower still and the row allows 20 us.

Comparator
----------

Trim units five times too strong
  Minimum-width PMOS units gave 73 nA instead of 15 nA (narrow-width effect). The units
  are now 1/18 mirrored from a 40/2 diode, stable to 1 % over corners.

Preamp gain of 4.4
  The 16/4 pair ran in moderate inversion. A 40/2 pair with 510 kOhm loads gives 7.

False set of q
  Both StrongARM outputs rise together before one wins, which tripped a NOR latch.
  High-threshold inverters now feed a NAND latch.

Kickback of 13 mV on the input
  With the pair's well on its sources, the drain junctions carried the latch kick into
  ``in`` and ``th``. The well now goes to vdd, 200 fF MIM caps sit on the preamp
  outputs and the latch inputs are smaller. Kickback is about 0.1 mV.

Offset mean of -3.4 mV
  Minimum-length cross-coupled devices in the latch dominated. They are now 0.5 um long,
  and sigma is 1.8 mV with the mean near zero.

Latches flipping for numerical reasons
  With ngspice's default tolerances the latches made wrong decisions at fast_hot and
  glitched at slow_cold. Every transient bench with a comparator uses ``reltol=1e-4``.
  They used ``method=gear`` until the trapezoidal rule was checked against it (see Run
  cost).

Logic and benches
-----------------

Co-simulation hanging at the first step
  d_cosim with Icarus passes at most 32 bits a port. With all outputs in one 38-bit
  vector ngspice hung, and a 33-bit test dropped its top bit. The count now has its own
  20-bit port.

Trim runs voided by a co-simulation warning
  The count first went to d_cosim as a third bracket of nodes, which ngspice reads as
  inouts, so it warned of mismatched output counts and signoff voided the run. The
  control, count and packet-trim bits now share the output bracket, 52 nodes over three
  Verilog ports.

Comparator noise run inside the trim bench
  A .noise run after the transient needs the supply at its full value, and an
  ``alterparam`` with ``reset`` restarted the co-simulation wrongly, so the operating
  point failed and the preamp gain read 0.0015. The estimate now has its own static
  deck, cmpnoise, with the integrator held in reset.

Racy count in the first co-simulation check
  The stimulus moved ``acq`` at the same instant as the falling clock edge that samples
  it. Bench edges on ``acq`` and the packet requests now sit a quarter cycle or more
  away from the edge that reads them.

Bench current depending on the time step
  Trapezoidal integration rang on the ammeter currents of the start-up bench. It uses
  ``method=gear``.

Trim started while the bias was still coming up
  The logic's input bridge had two thresholds, and a ``bias_ok`` between them reached
  the logic as an unknown, which the sequencer's ``if`` took as good. The SAR then ran
  during the supply ramp. The bench bridge now has one threshold at half the supply.

Trim residues of -7.3 and -2.7 mV at reltol 1e-3
  The same deck at reltol 1e-4 gives -0.06 and +0.23 mV at tt. The looser tolerance
  misjudges the latch decisions near balance, so every comparator bench keeps
  reltol 1e-4.

Twice the time points with the logic in the deck
  ngspice cuts trtol to 1 when XSPICE parts are present. The co-simulated benches set
  ``xtrtol=7``. At tt this took the trim bench from 6.3 to 4.0 minutes, and the trip
  points and reset level moved by less than 5 uV.

Packet driver busy in idle cycles
  The precharge delay line toggled on every clock edge, even without a packet, which
  cost the packet driver alone 214 time points a microsecond. The line is now started
  by the packet request, which cut that to 69, and the first 100 us of the conv bench
  at tt from 12 to 7.4 minutes.

Conversion bench over its time-out
  The first conv run at tt, with the ungated packet driver, had not finished after the
  40 minutes it was given. The bench now has 90 minutes, to leave room when eight runs
  share the cores.

Logic flow over its CPU budget
  The first run of the stock flow on ``radmote_ctrl`` took 265 CPU seconds, most of it
  in pin access, which the global and the detailed router each ran for 64 s with three
  access points a pin. With one access point (a hook before global routing and the
  detailed router's own option) pin access takes about 17 s and the whole flow about
  150 s, and routing still ends with no violation.

  With the packet-size trim the logic has about twice the area, and the flow took 405
  CPU seconds (``signoff sim signoff/radmote.toml flow``, 2026-12-21): 60 s of pin
  access and four iterations of about 30 s each in the detailed router, whose first
  iteration leaves 554 violations, and 69 s in global routing. Two trials of the same
  flow at 25 % and 50 % core utilization instead of 35 % took 535 and 523 s, with the
  same slacks within 1.2 ns. The plan's 5 CPU minutes for the logic bench and the flow
  together is missed and stands in signoff/pending.

Double packets below full scale
  A comparator asserts twice in a row whenever a cycle's overshoot exceeds the packet
  less the cycle's step, which can happen from 5 nA up. The logic bench therefore only
  checks that no double packet appears below 5 nA.

Hold at the fast corner
  The flow's hold repair with a 0.1 ns margin left 0.099 ns at the fast corner. The
  margin is now 0.2 ns, which leaves 0.195 ns with the flow's nominal parasitics.

Packet injector
---------------

Q+ and Q- apart by 7 % at tt and 14 % at fast_hot
  The conv replica measured Q+ = 9.69 fC and Q- = 10.36 fC at tt, a charge of its own in
  every packet cycle of about -0.34 fC whatever the sign. The packet bench, with series
  probes added in scratch copies of the cells that are not kept, split it into three
  parts at tt. The precharge NMOS left its channel charge on the floating top plate when
  ``pre`` opened (-0.25 fC). The T-switch drew 0.17 fC from ``inm`` at turn-on and gave
  back 0.09 fC at turn-off. The packet driver closed the slow path four gate delays
  before the T-switch, so the resistor's end capacitance stepped ``bot_a`` by 130 mV and
  the floating top plate by 80 mV before it met ``inm``, and at turn-off both plates
  floated, so the slow-path switch's charge landed on a top plate of a few fF. The fixes
  are in the next entries. The packet bench now reads -0.03 fC at tt and slow_cold and
  +0.03 fC at fast_hot, and Q+ and Q- lie within 0.8 % of each other at the three
  corners (schematic, run of 2026-12-21 listed in the README).

Plates floating while the packet switch moved
  The slow path's enable now follows ``pkt`` through the driver's stages, so the ramp
  starts after the T-switch has closed and both plates are held while it opens. The
  slow-path switch sits on the end-level side of its resistor, which no longer dumps its
  own capacitance onto the plate.

Precharge charge on the floating top plate
  The precharge PMOS went from 0.42 to 3.6 um. Its turn-off charge, of the other sign,
  cancels the NMOS's share together with what is left of the T-switch's.

Corner spread of the T-switch's share
  The inner PMOS returned only part of its channel charge at turn-off, from 0.1 fC at
  slow_cold to 0.6 fC at fast_hot. A weak, long pull-up in the T-switch's gate inverter
  (0.42/4) opens the inner device slowly, so its charge drains back into side a. This cut
  the spread between slow_cold and fast_hot from 0.49 to 0.12 fC. The reset T-switch
  shares the cell and got the same pull-up.

Output 0.5 mV short of its final value at the latching edge, slow_cold
  The slow-path resistor's own capacitance slowed the ramp to about 50 ns. The resistor
  went from 1.2 MOhm to 600 kOhm, and the top plate still stays within 27 mV of vref at
  slow_cold.

Transfer slower than its budget at slow_cold
  100 ns after the T-switch closes, 0.33 fC was still to pass at slow_cold (24 aC at 200
  ns and 7 aC at 300 ns), against the plan's 10 aC within 100 ns. The transfer is
  complete well within the cycle. The packet deck now measures it in the single -Q
  packet from the plate levels 100 ns after the switch closes and just before it opens
  (``transfer_left_ac``), with the top plate's largest distance from vref
  (``top_excursion_mv``). On the extracted core (``signoff sim signoff/radmote.toml
  packet``, with the driver's resistors changed in a scratch copy for the trials,
  2026-12-21) the slow-path resistor at 600 kOhm read 532 aC and 27 mV at slow_cold. At
  400 kOhm it read 163 aC and 40 mV, and at 300 kOhm 117 aC and 52 mV, over the 50 mV
  that keeps the inner PMOS's diffusions off. The remainder no longer falls with the
  ramp's time constant because the top plate follows ``inm``, which settles with the
  loop (1.5 MHz crossover, about 100 ns), so 10 aC within 100 ns would need a loop
  several times faster and the OTA's current with it. The resistor stays at 600 kOhm,
  because at 400 kOhm three mismatch samples of ten split Q+ from Q- by more than 2 %
  against one at 600 kOhm with the same deck. This stands in signoff/pending with its
  three attempts. The 100 ns figure turned out to be the wrong measure: what reaches the
  integrator is whatever has passed when the switch opens. The packet deck now also
  takes the plates, ``inm`` and the end level 1 ns before the clock edge that opens the
  switch (``transfer_open_ac``). With the driver of the next entries and the deck at
  reltol 2e-5 it reads 0.15, 0.46 and 0.05 aC at tt, slow_cold and fast_hot against 10
  aC (extracted core, 2026-12-21), so the transfer is complete. The 100 ns figure stays
  in the datasheet as ``transfer_100ns_ac``.

Switch-off at the latching edge
  The packet switch opens 0.7 to 1.3 ns after the rising edge, inside the 0.7 to 5 ns in
  which the comparators decide. The packet bench saw no step at the preamp outputs in the
  5 ns after the edge beyond their own settling (13 to 16 uV referred to the input), the
  same as with the switch moved 80 ns later. The output at the edge is 0.64 mV from its
  final value at fast_hot, which acts as a 0.6 mV threshold shift in the cycle after a
  packet and loses no charge.

Q+ against Q- under OTA offset
  Over ten mismatch samples at tt the per-cycle injection followed the output offset at
  -0.044 fC/mV. This is the whole top plate (both packet capacitors and their wiring,
  about 45 fF) sampling the offset, not Cp alone as the plan assumed, so the 2 % budget
  for Q+ against Q- holds to about 2 sigma of the OTA offset. The worst of the ten
  samples was 1.6 %. This stands in signoff/pending.

Q+ and Q- apart by 2.08 % at slow_cold
  The injection per packet cycle was -0.095, -0.130 and -0.034 fC at tt, slow_cold and
  fast_hot, so slow_cold split Q+ from Q- by just over the plan's 2 %. A wider
  precharge PMOS moves every corner positive. In the packet deck on the extracted core
  (``signoff sim signoff/radmote.toml packet``, 2026-12-21), at 4.6 um it read +0.125,
  +0.050 and +0.156 fC, about 0.2 fC a micrometre. At 4.0 um it reads -0.037, -0.079
  and +0.024 fC (0.69, 1.25 and 0.53 %), and the core's layout keeps the PMOS's bottom
  edge, so its well stays clear of the input pair's. DRC and LVS pass.

Injection that spreads over the crossings (open)
  Across the crossings the injection spans more than the plan's 2 % allows
  (``signoff sim recorded/crossings.toml packet``, extracted core). With the PMOS at
  3.6 um the crossings read -0.135 fC at ss_cold_low_rc (3.00 %) and +0.073 fC
  at ff_hot_low_supply. At 4.0 um they read -0.082 fC (1.83 %) and +0.128 fC (2.86 %),
  and +0.066 fC at ff_hot_high_rc. The spread of about 0.21 fC is fixed by the
  precharge pair, whose PMOS is barely on at ss and 0 C with 0.6 V of gate drive, so no
  width brings both ends within 0.09 fC. A dummy NMOS on the top plate driven by the
  complement of ``pre``, tried in place of the PMOS on the schematic, spread wider
  (-0.045 to +0.209 fC over the corners and crossings). A 400 kOhm slow path brought
  the crossings to 1.97 and 2.06 % but widened the spread under mismatch (see Transfer
  slower than its budget). The conversion rows use each sign's own Q and are not
  affected. This stands in signoff/pending with the best figure, 2.86 %.

Packet charge that depends on the cycle before
  In the packet deck at ff_hot_high_rc (extracted core, PMOS at 4.0 um, 2026-12-21) a +Q
  packet straight after a -Q packet carried 12.82 fC, one after a +Q packet 12.66 fC and
  one after an idle cycle 12.61 fC, and under mismatch the spread was larger. A scratch
  deck of 21 cycles with packets in every order (extracted core, ff_hot_high_rc and tt)
  showed the cause. At reltol 1e-4 the
  same packet after an idle cycle read 10.47 mV in one cycle and 10.67 mV in another,
  and +Q after -Q 1.7 % more than +Q alone. At reltol 1e-6 the whole deck agreed within
  0.1 % for equal cases, and +Q after -Q was 0.04 % from +Q alone. So the memory was the
  trapezoidal rule's error on the plates' fast steps, which depends on the time steps
  that the cycles before happened to take, and not the circuit. The packet deck now runs
  at reltol 2e-5 and measures each single packet straight after a packet of either sign
  (``memory_pct``). Against reltol 1e-6 (tt and slow_cold, scratch copies of the deck)
  its charges agree within 0.15 %, its split within 0.2 points and its memory within
  0.03 points, at about 21,500 iterations instead of 14,500 at 1e-4. At 1e-5 they agree
  within 0.1 % at 26,000 iterations, which would leave the model bench 200 iterations
  under its 30,000. The worst case is +Q straight after -Q, about 0.14 % at 1e-6. The
  earlier charges and splits in these notes and in the recorded runs were read at
  reltol 1e-4 and carry up to 3 % of this error (Q+ at slow_cold read 12.86 fC at 1e-4
  and 12.45 fC at 1e-6).

Plates resting at vref
  Between packets ``start`` sat at vref, so a +Q packet's plate fell to vss inside the
  precharge, and on the packet trim's low level through a tap of up to 250 kOhm it would
  not settle there. Both plates now rest at the low level, and ``start`` moves to vref
  only for a -Q packet. Two faults showed in the first try of this, in a scratch deck of
  21 cycles at tt and ff_hot_high_rc on the extracted core. Plate b rested on the same
  low node as ``start``, so plate a falling after a -Q packet lifted it by 280 mV just
  before the next +Q packet, and that packet came out 5 % small at ff_hot_high_rc. Plate
  b now rests on its own 100 kOhm and joins ``start`` only in a double packet. The far
  end of each 600 kOhm slow-path resistor followed its plate only through the resistor,
  about 10 ns, and held a -Q plate 0.5 % short of vref at the end of the precharge. A
  switch now takes that end along with the plate.

Current out of the vref pin (open)
  In the packet deck at tt the plates stepped through the fast path in about 1 ns, and
  with the top plate held by the precharge switch the vref pin (100 Ohm in the bench)
  carried up to 36 to 76 uA at tt and up to 118 uA at ff_hot_high_rc (the 21-cycle
  scratch deck with the earlier driver, extracted core, 2026-12-21). Every current that
  the driver draws from vref now passes 60 kOhm and every step toward the low level 100
  kOhm, so a plate moves with a time constant of about 4 ns. Outside the 20 ns in which
  the packet switch closes, the pin then carries at most 4.7 uA as a request starts and
  7.2 to 9.3 uA as a +Q packet's switch opens, where its plate falls to the low level
  and the precharge switch closes (the scratch deck, extracted core, tt and
  ff_hot_high_rc). As the switch closes it carries 22.4, 16.5 and 25.6 uA at tt,
  slow_cold and fast_hot (packet deck), and that comes from the core. A scratch copy of
  the extracted core with the vref connections split by group put 24 uA in the packet
  T-switch's tie and inner-device well there, whose gate falls in about 0.1 ns. Two
  trials on the core's schematic, whose own peak is 52 uA at tt: a pull-down of 0.42/0.5
  and 0.42/1 um in the T-switch's gate inverter gave 40 and 30 uA and moved Q+ by -1.8
  and -3.2 %, because the tie now overlaps the inner device. A separate fast inverter
  for the tie with the slow pull-down on the inner device's gate (1 and 2 um) gave 30
  and 22 uA, with Q+ and Q- about 5 % apart, and the precharge switch's own 19 uA peak
  left alone. Meeting 10 uA needs slower gate edges on both switches with the injection
  balance drawn again, so this stands in signoff/pending.

Packet levels
-------------

The figures in this section come from the packet deck and the ptrim packet deck on the
extracted core, 2026-12-21, with ``signoff sim signoff/radmote.toml packet`` and scratch
command benches that ran ``benches/ptrim_packet.sp`` through radmote/spice.py. Both codes
were 38 in the packet deck until the fixed codes were chosen.

+Q after -Q 22 % small on a tap
  With ``lo_p`` and ``lo_n`` in place of vss and the driver otherwise unchanged, a +Q
  packet straight after a -Q packet came out 22 % below one after an idle cycle at tt
  (``memory_pct`` 22.4). ``start`` stayed at vref to the end of a -Q cycle, so the plate
  went back to vref after the switch opened, and at the next falling edge it had to fall
  to ``lo_p`` through 100 kOhm and a tap of about 200 kOhm within the precharge. ``start``
  now sits at vref only in the first half of a -Q cycle, and from the rising edge the
  plate moves from ``lo_n`` to ``lo_p``, a step of a few codes.

Resting plate lifted at the end of a -Q request
  Taking that select from ``pkt_n`` and the clock still left the same packet 12.7 % small.
  The logic changes ``pkt_n`` 3 ns after the falling edge, so a -Q request that ended
  there held the select high for 3 ns and pulled the resting plate toward vref. The
  select now also waits for a valid -Q request, which a small RC of its own (160 kOhm and
  a 6 um MIM, run in -Q cycles only) gives 11 to 14 ns after the edge at tt.

Switch charge on the taps as a precharge begins
  The slow paths shared an end node that moved from ``lo_n`` to the driver's vref when a
  +Q request started. The switches' channel charge landed on ``lo_n`` and, through the
  ladder, on ``lo_p`` and the resting plates, which settle through the tap in about 50
  ns. A +Q packet after an idle cycle came out 0.9 % larger than one after a +Q packet,
  and in the ptrim packet deck at tt Q+ carried 0.24 fC that did not scale with the code.
  Each slow path now has its own switch to each end level, enabled with the path, so no
  switch on a tap moves at a falling edge. The code-independent part of Q+ fell to -0.04
  fC at tt. The switch from ``start`` to ``lo``, which still opens as a -Q precharge
  begins, went from 1 to 0.42 um.

Double -Q packet 1.8 % small
  With the -Q precharge starting 15 to 19 ns after the edge, both plates of a double
  packet were still 8 mV short of vref when the 45 ns precharge ended at tt, and Q2-
  read 1.84 % below Q2+. The precharge is now about 63 ns (a 10 um MIM in the delay line
  instead of 8 um), and Q2- and Q2+ agree within 0.41 % at tt.

-Q plate 0.25 % from its tap as the switch opens
  At slow_cold and code 63 the -Q plate was 0.9 mV (0.25 % of its swing) above the tap's
  level 1 ns before the switch opened, and at the fixed codes the packet deck read 16.8
  aC still to pass at that moment (``transfer_open_ac``), over its 10 aC goal. Most of
  what was left sat on the tap itself. The plate's charge lifts the tap, which lifts
  plate b at rest on ``lo_p``, and plate b then returns with the loop's settling, about
  80 ns. With code 0 on ``lo_p`` the same packet was 0.088 % from the tap. A 430 kOhm
  slow path brought it to 0.10 %, and a ladder of 800 kOhm instead of 1 MOhm with a 535
  kOhm slow path to 0.063 %. The cells now have the latter, and the packet deck reads
  4.4 aC at slow_cold. The ladder draws 0.83 uA at fast_hot, under its 1 uA.

Cint read 0.3 % low in the ptrim packet deck
  Its first cut took the output's drift from 2.95 to 4.95 us, while the output was still
  settling from the reset release at 0.25 us (4.8 uV over the first 2.5 us). The drift
  correction then read 1.0416 pF against the packet deck's 1.0447 pF at tt. The drift is
  now taken from 4.95 to 8.95 us, and the two decks agree within 0.08 %.

Run cost of the packet deck
  The ladder, the valid request and the longer precharge took the packet deck at tt from
  21,906 to 24,272 Newton iterations. The valid request first ran in every packet cycle
  and emptied slowly after the rising edge, which cost another 1,300. It now runs in -Q
  cycles only and an NMOS empties it at the rising edge.

Drawn core
----------

Edits without effect
  Magic loaded the previous run's cells from build/layout. The script empties that
  folder first.

Generator cells against the DRC decks
  The gate contacts of minimum-length devices are under met1.6's minimum area, so each is
  grown by 0.06 um. Abutted guard rings of different widths overlap their contacts, which
  Magic refuses, so the narrower cell drops its contacts on the shared side. The kit's
  guard-ring procedure fills its inside with p-well, which the script erases over the
  inner PMOS n-wells. Via pads are snapped to 5 nm before they are centred (via.5a).

MIM spacing to metal3
  capm.11 wants 1.34 um from a MIM capacitor to unrelated metal3, so the ``inm`` and
  top-plate vias were moved away and the packet pair's pitch grew to 4.4 um.

Port labels moved to space
  A label on metal that belongs to a subcell is not a port of the top cell. Every label
  now has its own pad in the top cell.

Long T-switch pull-ups breaking the buffer row
  At 0.42/4 the T-switch pull-ups have guard rings 5.6 um wide against a 1.58 um row
  pitch. They now sit in their own row and vdd well beside the packet capacitors, and
  the buffer row keeps their NMOS. The 3.6 um precharge PMOS moved up 0.835 um to keep
  nwell.2a from the input pair's tail well.

Packet charge off on the extracted core
  With the packet fix drawn, the packet bench read an injection of -0.23 fC and Q+ 4.2 %
  below Q- at tt on the extracted core, against -0.03 fC and 0.6 % on the schematic.
  Extraction showed 0.28 fF from ``pre_on`` and only 0.11 fF from ``preb`` onto the
  floating top plate, so the precharge switch's gate edges left about -0.3 fC on it,
  and 0.24 fF from ``pkt_on``. The gate tracks moved down, ``pre_on`` now reaches its
  gate from below on metal3, and grounded metal2 bands and a metal3 plate tied to the
  substrate ring lie between the tracks and the ``top`` and ``inm`` wires. Every clocked
  line now couples at most 0.054 fF onto ``top`` and 0.049 fF onto ``inm``, except
  0.10 fF from ``preb``, which runs along the 3.6 um precharge PMOS's own gate beside its
  drain. The packet bench on the extracted core then read -0.06 fC and 1.15 % at tt,
  -0.11 fC and 1.70 % at slow_cold, and +0.002 fC and 0.04 % at fast_hot, on gear. On
  the trapezoidal rule, which is closer to a reltol 1e-5 run (see Packet bench on the
  trapezoidal rule), it reads -0.094, -0.130 and -0.034 fC and 1.78, 2.08 and 0.75 %.

Shield that floated
  A bare via1 onto the guard ring found no metal1 there, so the first shield floated
  and coupled 1.9 fF onto ``top`` (+0.72 fC a cycle). The shield now lands through an
  mcon and a via1. A ``net_*`` name in the extracted netlist shows such a wire.

Sidewall coupling at 4 um
  Magic counts coupling between wires of one metal out to 8 um, and metal2 tracks
  3.8 um from ``top`` still coupled about 0.1 fF. A grounded metal2 line between them
  stops it.

Packet bench outside signoff
  A packet deck run by hand on ngspice stopped at slow_cold on the models' parameter
  checks. Such runs need ``set ngbehavior=hsa``, as signoff's start-up file sets.

Preamp step read as a kick
  The packet bench first took the preamp outputs' change across the latching edge as the
  switch-off step, which read their own settling as a step. It now takes the step
  against the slope of the 5 ns before the edge.

Loop row held to the schematic
  A block listed as a cell without a layout holds every row of its bench to the
  schematic. In the core's own configuration the bias, comparator and threshold cells
  therefore come in through ``[spice] include``.

Benches
-------

Tail margin from a fixed Vdsat
  The loop bench subtracted 0.13 V. Devices inside the extracted core are renumbered, so
  the bench now holds a copy of the tail unit at the tail's gate voltage and reads its
  Vdsat, whose name is the same on both netlists.

Iteration bounds that read nothing
  A ``[[goal]]`` on a bench figure such as ``loop.iterations`` found no figure, because
  goals read run figures and a bench figure becomes one only through a row. Each bound is
  now a stretch row on the bench's ``iterations`` with a goal on that row.

Run cost
--------

Where the iterations go
  In the trim deck's steady state a cycle takes about 128 accepted time points: 35 on the
  2 ns falling clock edge and 15 in the 3 ns after it, 28 on the rising edge and 22 after
  it, and about 28 in the rest of the cycle. Each accepted point costs about five Newton
  iterations, and a third of all attempts are rejected by the truncation-error check. One
  comparator alone from ideal sources costs as much as the whole trim bench, because both
  comparators switch on the same edges and share their time points. In conv the packet
  cycles and the replica add about 220 iterations a cycle to the comparators' 650.

Shorter walks and windows
  The trim bench's walk now moves 0.5 mV a cycle over 4 mV on each side of every
  corner's threshold and ends at 120 us instead of 192 us (123,000 to 77,600 iterations
  at tt). The leak bench takes its drift over 18 us and Cint from a 7 us step and ends at
  87 us instead of 216 us (145,000 to 59,000). Trapezoidal integration at the same
  tolerances cut another 19 to 20 % in conv, trim and leak. Against gear at reltol 1e-4
  it moved the trim residues at tt by under 0.02 mV, the conv count not at all, Q+ and
  Q- by under 0.1 % and the leakage by 0.04 fA. This leaves conv at 349,000 to 372,000
  and trim at 62,600 to 65,300 iterations, over their budgets of 150,000 and 20,000.

Trip points that follow the time step
  The early trips at loose settings are latch decisions taken across one long time step.
  At xtrtol 20 the trim deck at tt stepped from a rising clock edge straight to 1.06 ns
  after it, past the clock inverter and the whole StrongARM regeneration, and the low
  comparator came out on the wrong side with 35 mV of difference at its preamp outputs.
  An implicit rule turns a growing mode round once the step is a few times its time
  constant, so this is a wrong decision and not a rounding error, and the logic
  registered a trip 12 cycles early. At reltol 3e-4 with xtrtol 20 every decision agreed
  with its preamp outputs, but the preamp difference at a given output level moved by
  about 11 mV, which put both trips 1.2 mV off. At reltol 3e-5 the trips moved by under
  0.06 mV from reltol 1e-4, so the settings in the decks stay.

Replica window reduced to its preamps
  The conv bench's replica core was loaded by a whole window with its clock held low.
  Its latches, reference select and trim logic load neither ``out_r`` nor the bias
  outputs, but cost a quarter of the run's time in device evaluation. The replica now
  sees only the preamps and thresholds (benches/window_load.inc, held to the
  comparator's sizes by a test). On the conv deck at tt and +1 nA (extracted core,
  2026-12-21) this took the circuit from 4,687 to 3,652 equations and, on a 40 us cut of
  the deck run side by side, the time from 234 s to 173 s at the same iterations. The
  whole run gave the same count (37), Q+ 10.543 against 10.546 fC, Q- 10.709 against
  10.707 fC and Cint 1.0447 pF as before, in 331,088 iterations.

KLU on the long decks
  The earlier measurement of KLU (6 % of the time) was made on the first cut. On today's
  conv deck at tt it took a 40 us cut from 159 s to 116 s at the same iterations, run side
  by side, with the factor time cut to a third. The whole conv run at tt and +1 nA gave
  the same count (37), Q+ 10.549 against 10.543 fC, Q- 10.708 against 10.709 fC and
  331,562 iterations, and the trim deck at tt the same residues (-0.020 and -0.031 mV),
  so conv and trim use KLU. The leak bench, with its tighter abstol and vntol, keeps the
  default solver until its read-back is rerun.

Options and clock edges tried on the trim deck
  One run each of the trim deck that CI runs at tt (extracted core), 2026-12-21. A wrong
  decision is a registered trip whose comparator had at least 20 mV of preamp difference
  the other way just before its clock edge.

  .. list-table::
     :header-rows: 1

     * - Change from reltol 1e-4, trap, xtrtol 7
       - Iterations
       - Low trip (mV)
       - High trip (mV)
     * - none
       - 62,530
       - 584.29
       - 615.11
     * - reltol 3e-5
       - 83,964
       - 584.35
       - 615.17
     * - xtrtol 20
       - 46,053
       - 590.01, wrong decision
       - 615.57
     * - gear, xtrtol 20
       - 61,957
       - 587.61, wrong decision
       - 613.64
     * - reltol 3e-4, xtrtol 20
       - 29,105
       - 583.06
       - 613.88
     * - gear, reltol 3e-4, xtrtol 20
       - 42,954
       - 589.84, wrong decision
       - 612.52
     * - itl4 6, 20 or 40
       - 62,530
       - 584.29
       - 615.11
     * - klu
       - 62,502
       - 584.29
       - 615.11
     * - clock edges 0.5 ns
       - 56,020
       - 584.25
       - 615.54
     * - clock edges 0.2 ns
       - 51,944
       - 585.23
       - 613.65

  The Newton limit (itl4) changed nothing, so the rejected points are all rejected by the
  truncation-error check. Faster clock edges save iterations but move the trips by up to
  1.5 mV, most likely because the comparators' kickback depends on the edge rate (not
  traced further). That is the circuit's behaviour and not the solver's, and the benches
  keep their 2 ns edges.

Channel deck at 4 nA, and the tolerances that keep its packets
  The packet-size trim runs the whole channel for about 1,750 cycles at 4 nA, where a
  packet comes every third cycle. A packet cycle takes about 270 accepted time points
  against 126 in an idle cycle, with 65 of the extra points in the 20 ns where ``pre``
  opens and the packet switch closes, and about 6 Newton iterations an accepted point.
  The conv deck at +4 nA and tt (extracted core, 3.06 um packet capacitors with the
  packet driver before the packet levels, 2026-12-21) was run once at its own settings
  and four times with others. The packet deck of the same run expects 121.72 counts.

  ===================================== ============ =========
  Options of the channel deck            Iterations   Count
  ===================================== ============ =========
  reltol 1e-4, xtrtol 7 (the decks')     484,360      121
  reltol 1e-4, xtrtol 20                 319,654      125
  reltol 2e-4, xtrtol 7                  362,048      124
  reltol 3e-4, xtrtol 20                 197,205      123
  reltol 3e-4, chgtol 1e-15, xtrtol 7    504,333      121
  ===================================== ============ =========

  A looser truncation check lets the packets carry 1 to 3 % more charge, which would move
  a trimmed code by one to three. A tighter chgtol restores the charge at reltol 3e-4 but
  takes as many iterations as the decks' own settings, and itl4 at 40 changed nothing on a
  220 us cut. So the whole-channel trim keeps the decks' settings and costs 1.82 to 2.05
  million iterations a run over the corners, 1.95 million at tt (doc/recorded_runs.rst,
  Whole channel through the packet-size trim).

Double packets in the whole-channel packet trim at slow_cold (open)
  ``make ptrim-channel`` at slow_cold had ``pkt_2`` high for 13 cycles, where the 4 nA
  reference should bring none (DR26). A scratch copy of the conv deck at slow_cold with
  both codes at 0, +4 nA and ``pkt_2`` saved (extracted core, 2026-12-21, 460,901
  iterations) had no double packet from 60 to 502 us, so steady operation at code 0 with
  a positive reference does not make them. The code steps inside the trim, the negative
  reference at code 0 and the change of sign are not run alone yet. The item stands in
  signoff/pending.

Comparator edges
  The cmpcost bench is the window alone with the real bias, its input walked across both
  thresholds through 20 kOhm and 1 pF. It costs 532, 529 and 534 Newton iterations a
  cycle at tt, slow_cold and fast_hot, which is the comparators' share of conv and trim.
  Each clock edge runs through a chain of full-swing transitions: the clock inverter,
  then the latch nodes (reset on the falling edge, regeneration on the rising one), then
  the high-threshold inverters and the NAND latch. With the trapezoidal rule a transition
  needs a number of steps set by its swing and the tolerances, not by its speed, so a
  slower or faster stage costs the same. Each one costs about 12 accepted and 8 rejected
  points and 90 to 100 iterations, and the falling edge costs nearly as much as the
  rising one. Stages were removed one at a time with the low comparator left out:

  =========================================== ===================
  Deck (10 cycles, tt)                        Iterations a cycle
  =========================================== ===================
  clock held low                              11
  clock into 20 fF, no comparator             88
  clock inverter only, any size or load       257 to 278
  comparator without SR latch and output      443
  one comparator                              477
  both comparators                            520
  =========================================== ===================

  A clock without corners (no breakpoints) gave 70 accepted points a cycle instead of 98
  but the same iterations. Sizing changes move the cost by a few percent either way, in
  no order with the size: the sxi and sxr reset devices at 1 um length saved 7 %, but
  raised the input kick at slow_cold from 0.38 to 0.49 mV, and at 0.5 and 2 um saved 0.5
  and 4 %. A minimum clock inverter saved 3.5 % and slowed the decision by 0.4 ns. None
  is kept. Halving the cost would need about half the transitions a cycle, and a
  comparator that resets every cycle makes all of them (cmpcost bench, schematic,
  2026-12-21, one run a corner and hand-cut decks at tt).

Walk that follows the corner
  The fixed walk had to span every corner's threshold by 4 mV on each side, which took
  about 60 cycles, and it still missed both thresholds at ff_hot_high_rc. The trim bench
  now holds each intended trip level (the reset level plus its threshold) when the
  integrator leaves reset. A bench-only servo takes the output to 3.75 mV short of it in
  about a cycle and walks it on at 0.5 mV a cycle whatever Cint, down until ``pkt_n``
  and then up until ``pkt_p``, and the run stops at the high trip. The walk takes 18
  cycles after ``trim_done`` instead of 65, and a run 38,200 to 46,100 iterations (the 23
  trim runs of the CI run on commit e89e914) instead of 62,600 at tt. Start-up
  and trim still cost about 30,000, so the budget of 20,000 stays out of reach.

Output past its target after the fast approach
  The first servo steered on the output alone and carried it 2 mV past the start of the
  low stretch and 4 mV past the high one, beyond the high threshold. Its current first
  charges the 2.2 pF of electrode and OTA input, which reaches Cint only later. The servo
  now steers on the output less 2.2 times the input's excursion, the level that the
  output will settle to.

Residues of the two walks at tt
  At tt the servo walk gave residues of -0.020 mV (high) and -0.031 mV (low), the fixed
  walk -0.178 and 0.250 mV, and the servo walk slowed to 0.1 mV a cycle -0.014 and
  0.073 mV, all with trim codes of 16 and 16. Each walk's two samples around a trip
  bracket the slow walk's trip, so the 0.28 mV between the low residues of the two
  0.5 mV walks is their resolution and not a shift. Because every walk now starts at the
  same distance from its intended trip, residues of different samples fall on the same
  0.5 mV grid.

Packet bench on the trapezoidal rule
  The packet bench still used gear. At tt, against reltol 1e-5 (where gear and the
  trapezoidal rule agree within 0.01 fC on Q+ and 0.1 points on the split), gear at reltol
  1e-4 read Q+ 0.5 % high, the injection per cycle -0.061 instead of about -0.105 fC and
  the split between Q+ and Q- 1.15 instead of about 1.97 %. The trapezoidal rule at reltol
  1e-4 read 10.559 fC, -0.094 fC and 1.77 %, and KLU changed nothing. The bench now uses
  the trapezoidal rule with KLU, which also cut it from 12,700 to 13,200 iterations to
  9,400 to 10,400. At slow_cold it now reads a split of 2.08 %, over the plan's 2 %, and
  the mismatch and crossing runs of the packet bench were made again with it.

  .. list-table::
     :header-rows: 1

     * - Packet deck at tt, 2026-12-21
       - Q+ (fC)
       - Q- (fC)
       - Injection (fC)
       - Split (%)
       - Iterations
     * - gear, reltol 1e-4
       - 10.603
       - 10.726
       - -0.061
       - 1.15
       - 12,892
     * - trapezoidal, reltol 1e-4
       - 10.560
       - 10.748
       - -0.094
       - 1.77
       - 9,656
     * - gear, reltol 1e-5
       - 10.548
       - 10.752
       - -0.102
       - 1.92
       - 23,496
     * - trapezoidal, reltol 1e-5
       - 10.542
       - 10.758
       - -0.108
       - 2.02
       - 18,281

Full-scale run stopped by its time-out
  The 15 nA run at fast_hot went through the channel's configuration, whose conv bench
  stops ngspice after 90 minutes, and a run with a packet in every cycle takes about
  twice a sign-off conv run, so it stopped unfinished. It now has its own configuration,
  recorded/fullscale.toml, with a time-out of 300 minutes, as the 1 ms ramp has.

Iteration budgets after three rounds
  Three rounds of work on the run cost are recorded above: shorter walks and windows with
  the trapezoidal rule; tolerances, the Newton limit, KLU and clock edges tried on the
  trim deck, with the replica's window cut to its preamps; and the comparator's own
  transitions with the servo walk. In the CI run on commit e89e914 conv took 315,000 to
  352,000 iterations against 150,000 and trim 38,000 to 46,000 against 20,000, and CI as
  a whole 178.5 CPU minutes against 200. A cycle costs what the comparators' transitions
  cost at the tolerances the trim residues need, so both iteration budgets stay out of
  reach with this comparator and stand in signoff/pending with these figures.

Replica charges that differ between runs
  The replica core saw the same stimulus in the +1 nA and -1 nA conv runs of a corner,
  yet its packet steps differed between the two by up to 0.26 mV of 9.9 mV, because the
  main channel's different events gave the replica a different step sequence. In the CI
  run on commit e89e914 Q+ at fast_hot came out 9.035 fC in one run and 8.944 fC in the
  other, and Q- at tt 10.708 and 10.764 fC. The replica has since left the channel deck
  (see Replica core doubling the time of an iteration), and Q comes from the packet deck,
  which gives the same charges in every run of a corner.

Replica core doubling the time of an iteration
  A 40 us cut of the conv deck at tt (the deck that ``signoff sim`` wrote, cut short by
  hand, extracted core, 2026-12-21) took 20,800 iterations in 58 s with the replica core
  and 20,959 iterations in 29 s without it, run side by side, and its matrix held 28,750
  non-zeros against 18,596. The replica did its work in the first 150 us of the 500 us
  run and cost as much as the channel for the rest of it. conv is now a command bench
  that runs the packet deck (about 10,000 iterations) and then the channel deck without
  the replica, both through signoff's header and netlist at the same corner. The whole
  conv run at tt and +1 nA (``signoff sim signoff/radmote.toml conv --corner tt --at
  iin=1n``, extracted core) took 6.2 CPU minutes instead of about 15, with the count at 37
  as before and Q+ and Q- of 10.559 and 10.748 fC against the replica's 10.549 and
  10.708 fC.

Comparator outputs glitching at loose time steps
  At xtrtol 20 ``cmp_hi`` and ``cmp_lo`` glitch for about 2.5 ns while the latch decides,
  and a crossing measure took one for a trip. The logic samples half a cycle later, so
  the function holds. The trim bench now takes each trip from the logic's packet
  request.

Drift stuck at 0.1 uV
  ngspice keeps a ``meas`` result to seven significant digits, so the difference of two
  0.6 V levels could not go below 0.1 uV, which made the old 0.000883 pA. The leak bench
  now measures cycle means of the output less its level at 58 us.

Leak bench needing an early trim
  The leak bench needs the trim to end by 56 us. It ends at 53 us at fast_hot and 55 us
  at tt but 58 us at slow_cold, where the bench refuses to run, so the bench runs only at
  fast_hot, where its row is judged.

OTA fault invisible on the extracted core
  Once the core was simulated extracted, the planted OTA fault (cascodes ten times too
  wide in the schematic) no longer reached any row. It is now a command fault that runs
  the loop bench on the core's schematic, where it drops the margin to 53 deg at
  slow_cold.

Model
-----

Leakage deck resolving nothing at reltol 1e-4
  The model's leakage deck (the core alone, released from reset, no clock), run by hand
  at tt with the header and extracted netlist of a conv run, took steps of up to 5 us,
  and between them the output jumped by 1.4 uV, more than the whole drift of 0.1 uV over
  1 ms. Newton stops once a step moves by less than reltol times the level, 60 uV on 0.6
  V, so the solution carried that much error. At reltol 1e-7 the drift is a straight
  line (95.6 nV over 0.99 ms at tt, -0.10 fA out of ``inm``) for 1,821 iterations.

Model refusing a narrow window
  The first cut of the model raised an error for a window narrower than one packet step.
  Under the planted noise fault (three times Q) the step at slow_cold is 29.5 mV against
  a window of 24.9 mV (the model bench on the patched schematic, 2026-12-21), so the
  model bench would have crashed there rather than report the noise, and a crash is no
  catch. A narrow window is a poor design, not an impossible one, so the model now runs
  it, and the loop answers each packet with one of the other sign.

Noise that depends on the exact input
  At one fixed input the start residue of a record is uniform, but its end residue follows
  from the start, so the quantization noise is Q sqrt(f (1 - f)) / T, where f is the
  fraction of a count that the input carries over 100 ms. At exactly 1 nA and tt f is
  about 0.05, and the noise came out 35.3 fA (``signoff sim ... model --corner tt``,
  extracted core), below the 41 fA that the plan budgets for a
  uniform residue at both ends. A review of the model bench showed that the planted
  noise fault could then be missed at a corner by the same chance. The bench now takes
  the worst of ten inputs a tenth of a count apart from 1 nA (53.7 fA at tt), and a model
  test checks the noise against sqrt(f (1 - f)) at three fractions of both signs.

Model count one packet above the transistors
  With the window's thresholds as its trip points, the model counted one packet more
  in magnitude than the transistors at +0.9498 and +1.07 nA at tt (36 against 35, 41
  against 40) and at -1.306 nA at slow_cold (-42 against -41). These runs, and others at
  +0.7, +1.3 and -1.3 nA that agreed, went through a scratch copy of the conv bench that
  also wrote the waveforms (extracted core, 2026-12-21). The decisions at the 400 counted
  edges bracket each active trip point, taken from the reset level, to within 0.01 to
  0.04 mV where enough edges fall near it. Beside them are the residue and the lag that
  conv now measures, taken here from the same runs' waveforms:

  .. list-table::
     :header-rows: 1

     * - Run
       - Trip beyond its threshold, from the decisions (mV)
       - Trim residue (mV)
       - Preamp lag (mV)
     * - tt, +0.7 nA
       - 1.230 to 1.240
       - 1.140
       - 0.082
     * - tt, +0.9498 nA
       - 1.127 to 1.168
       - 1.026
       - 0.111
     * - tt, +1.3 nA
       - 1.033 to 1.052
       - 0.867
       - 0.152
     * - slow_cold, -1.3 nA
       - -0.540 to -0.517
       - -0.716
       - 0.179

  The trim's search keeps a bit only while the comparator still sees the reset level
  above its trip, so it ends with each trip up to one LSB (1.4 mV) below the reset
  level. In the conversion the low trip then lies up to an LSB beyond th_lo and the high
  trip up to an LSB short of th_hi. The input current already flows during the trim and
  moves the reset level through the reset path by -0.45 mV a nanoampere at tt, so the
  residue changes with the input. The rest is the preamps' settling, whose time constant
  (about 0.12 us at tt and 0.16 us at slow_cold, from the 200 fF on each output and its
  510 kOhm load) makes the comparators decide on the output as it was that long before the
  edge. At a positive input both delay every low trip, which cost the packet at the end
  of the window at +0.9498 and +1.07 nA.

  The bottom plates' snap at the latching edge after each packet is real (``vref`` dips
  by 0.18 mV and ``inm`` by 0.26 mV for about 5 ns at slow_cold), but at these inputs the
  output at that edge lies about 9 mV from the nearer trip, so it moved no decision.

  conv now gives the model both residues and the settling constant from the trim of the
  same run. Each residue comes from the preamp differences at the decisions of the
  search, against vref, and after it, against the threshold, whose difference gives the
  preamp gain. The settling constant comes from the step of the preamp difference when
  ``sel_trim`` falls. It reads about 10 % short of the lag that the decisions show, which
  moves a trip by under 0.02 mV at 1 nA. With these the model counts 35 and 40 at tt,
  as the transistors do, and conv itself at +1.07 nA (``signoff sim
  signoff/radmote.toml conv --corner tt --at iin=1.07n``, extracted core, 2026-12-21)
  printed a count of 40, a model count of 40, residues of -0.972 and +0.972 mV and a
  settling constant of 121.7 ns.

Packet charge that follows the time step in the channel deck (open)
  At -1.306 nA at slow_cold the mended model still counts -42 against -41, in the
  scratch run and in conv itself (``count_diff`` 1, extracted core, 2026-12-21). Most
  packets in the channel deck carry the packet deck's charge within 0.3 %, but at -1.3
  nA at slow_cold five of 41 carried 3.1 % more, and at +1.3 nA at tt six of 49 carried
  1.6 to 4.4 % less. The 3 % ones came in cycles where ngspice took about 105 time
  points during the transfer instead of 140 to 165. On the same deck cut at 135 us,
  reltol 1e-5 gave the packet deck's charge within 0.02 % in all three packets, where
  reltol 1e-4 gave 3.1 and 0.3 % more in two of them (scratch runs from the run folder's
  deck, 2026-12-21). Over the window the +Q packets averaged 0.44 % above the packet
  deck's, a fifth of a packet in 400 cycles at 1.3 nA, which cost the count here. The
  model is right, and the error is the channel deck's tolerance. reltol 1e-5 took
  149,265 iterations for the first 135 us, as many as the budget of a whole run, so the
  deck keeps reltol 1e-4, and the agreement row keeps the margin of its second count for
  it.

  In the CI run of commit 3e4114d, with the packet driver that rests its plates at the
  low level, conv printed ``count_diff`` 1 at +1 nA at tt (model 37, transistors 38) and
  at fast_hot (44 against 45), and 0 in the other four runs. Both are the other way
  round from the runs above: the transistors removed less charge than the model's Q-.
  The packet deck at reltol 1e-4 read Q- 0.66 % below its reltol 2e-5 value at tt, and
  the channel deck runs at 1e-4, which is the same direction. This was not traced packet
  by packet.

Crossings
---------

Q+ and Q- apart by 3.00 % at ss, 0 C, 1.62 V, res and cap low (open)
  The packet bench on the drawn core read an injection of -0.12 fC there on gear and
  -0.135 fC on the trapezoidal rule (2.65 and 3.00 %), against -0.130 fC at slow_cold,
  and the smaller Q of the low capacitor corner makes the split larger. This is over the
  plan's 2 % and stands in signoff/pending.

Trim walk missing both thresholds at ff, 70 C, 1.98 V, res and cap high
  The walk's currents were fixed, and with Cint at 1.17 pF they moved the output too
  little to pass a threshold of 18.5 mV by the planned margin, so no trip was found and
  no residue measured. The walk now follows the held thresholds and its own rate (see
  Walk that follows the corner), and there it found residues of -0.139 mV (high) and
  0.350 mV (low) in 39,500 iterations. The trim itself finished in 48.2 cycles.
