Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix
that went in. Figures come from schematic simulations at the corner named. Unless a
project bench is named, they come from scratch decks run while each block was designed,
which are not kept in the repository.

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
  The outer NMOS of the T-switch was 1 um wide. At 0.65 um its turn-on charge balances
  the turn-off charge of the inner PMOS, and the net is under 0.2 fC at every corner.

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
  glitched at slow_cold. Every transient bench with a comparator uses
  ``method=gear`` and ``reltol=1e-4``.

Logic and benches
-----------------

Co-simulation hanging at the first step
  d_cosim with Icarus passes at most 32 bits a port. With all outputs in one 38-bit
  vector ngspice hung, and a 33-bit test dropped its top bit. The count now has its own
  20-bit port.

Trim runs voided by a co-simulation warning
  The count first went to d_cosim as a third bracket of nodes, which ngspice reads as
  inouts, so it warned of mismatched output counts and signoff voided the run. The
  control and count bits now share the output bracket, 38 nodes over two Verilog ports.

Comparator noise run inside the trim bench
  A .noise run after the transient needs the supply at its full value, and an
  ``alterparam`` with ``reset`` restarted the co-simulation wrongly, so the operating point
  failed and the preamp gain read 0.0015. The estimate now has its own static deck,
  cmpnoise, with the integrator held in reset.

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

Q+ and Q- apart by 7 % at fast_hot (open)
  The replica core measures Q+ = 7.75 fC and Q- = 8.92 fC at fast_hot, and 9.69 and
  10.36 fC at tt. Each packet cycle therefore adds a charge of its own, whatever the
  packet's sign, of about -0.59 fC at fast_hot and -0.34 fC at tt, against a budget of
  0.2 fC. The T-switch alone was measured at -0.08 fC (tt) to +0.13 fC (fast_hot), so
  the rest comes from the precharge switch or the bottom-plate sequence of the packet
  driver, which has not been isolated yet. The conversion rows hold because each sign is
  judged with its own measured Q.
