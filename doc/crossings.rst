Range crossings
===============

The sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. Each block's shortest bench and the whole-circuit conversion were also run once at three corners that cross those pairings. These runs are not part of CI. They are made by ``make crossings``, which runs ``signoff sim`` with the extra corners of ``benches/crossings.toml``, and every figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, VREF, VCM
     - Temperature
     - Passives
   * - ff_hot_low_supply
     - ff
     - 1.62 V, 1.62 V, 0.81 V
     - 70 C
     - low
   * - ss_cold_cap_low
     - ss
     - 1.62 V, 1.62 V, 0.81 V
     - 0 C
     - low
   * - ff_hot_cap_high
     - ff
     - 1.98 V, 1.98 V, 0.99 V
     - 70 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low_supply
     - ss_cold_cap_low
     - ff_hot_cap_high
   * - conversion, fit error (limit 2 LSB)
     - 0.5 LSB
     - 0.75 LSB
     - 0.5 LSB
   * - conversion, codes at 0 and 520 mmHg
     - 297, 964
     - 297, 964
     - 60, 558
   * - conversion, lowest and highest Y
     - 0.426 V, 1.221 V
     - 0.421 V, 1.221 V
     - 0.517 V, 1.489 V
   * - droop over 10 ms (limit 0.5 LSB)
     - 0.0014 LSB
     - 0.0010 LSB
     - 0.0003 LSB
   * - comparator, +1 mV and -1 mV decided right
     - yes
     - yes
     - yes
   * - comparator delay
     - 32 ns
     - 46 ns
     - 25 ns
   * - T-switch on-resistance
     - 12.8 kohm
     - 100 kohm
     - 3.2 kohm
   * - drive switch settling to 50 uV, non-overlap
     - 0.52 us, 2.3 ns
     - 0.54 us, 3.1 ns
     - 0.50 us, 1.4 ns
   * - DAC driver settling to 50 uV
     - 0.51 us
     - 0.55 us
     - 0.61 us

No block stopped working and no row was missed at these corners, so none of them is kept as a row. The codes follow the passives and not the transistors, as the half-bridge is ratiometric: ss_cold_cap_low converts like ff_hot, and ff_hot_cap_high like ss_cold, with about 60 codes of margin at each end.
