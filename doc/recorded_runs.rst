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
