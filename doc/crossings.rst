Range crossings
===============

The sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. Each block's shortest bench and the whole-circuit conversion were also run once at three corners that cross those pairings. These runs are not part of CI. They are made by ``make crossings``, which runs ``signoff sim`` with the extra corners of ``benches/crossings.toml``.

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

The last run was made after the drawn array, the decoupling and the new drive swap were in place, at the commit that added the wider pinning pfet to the drive switch. The droop and conversion benches simulate the extracted array, and every other block is its schematic. The droop rows were run at each crossing corner over 0 C to 70 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low_supply
     - ss_cold_cap_low
     - ff_hot_cap_high
   * - conversion, fit error (limit 2 LSB)
     - 0.5 LSB
     - 0.5 LSB
     - 0 LSB
   * - conversion, codes at 0 and 520 mmHg
     - 240, 867
     - 240, 867
     - 27, 503
   * - conversion, lowest X
     - 0.350 V
     - 0.252 V
     - 0.545 V
   * - conversion, lowest and highest Y
     - 0.519 V, 1.218 V
     - 0.506 V, 1.218 V
     - 0.560 V, 1.492 V
   * - droop over 10 ms at 70 C (limit 0.5 LSB)
     - 0.314 LSB
     - 0.314 LSB
     - 0.171 LSB
   * - comparator, +-2 LSB decided right at 0 and 520 mmHg
     - yes
     - yes
     - yes
   * - comparator, X-Z kick 10 ns after the strobe at 0 and 520 mmHg
     - -175 uV, 188 uV
     - -150 uV, 159 uV
     - -363 uV, -21 uV
   * - comparator delay
     - 33 ns
     - 46 ns
     - 26 ns
   * - T-switch on-resistance, settling residue
     - 77 kohm, 0.014 uV
     - 3.5 Mohm, 0.008 uV
     - 18 kohm, 0.003 uV
   * - drive switch settling to 50 uV, non-overlap, furthest plate beyond a rail
     - 0.39 us, 0.36 ns, 0.076 V
     - 0.40 us, 0.54 ns, 0.079 V
     - 0.40 us, 0.11 ns, 0.104 V
   * - DAC driver settling to 50 uV
     - 0.51 us
     - 0.55 us
     - 0.61 us

The first attempt of this run stalled. At ss_cold_cap_low the conversion at 130 mmHg ran for more than 15 minutes, because a stack node in the drive switch's non-overlap gates floated between two leakages below gmin once those gates were shortened to 0.5 um. The pinning pfet on each stack node was widened to 2/0.15 um, the same conversion now takes 16 s, and the run above was made after that change. The case is kept in ``make crossings``.

No block misses a row at these corners. The droop is largest at low supply, where VREF and so the LSB step are smallest, and the droop over 100 ms (a stretch row) reaches 3.1 LSB there at 70 C. The codes follow the passives and not the transistors, because the half-bridge is ratiometric: ss_cold_cap_low converts like ff_hot, and ff_hot_cap_high like ss_cold. On the extracted array every unit reads about 5.5 % large (Contact coupling in the extraction in the design failures), so the codes with high passives sit low, 27 codes above zero at 0 mmHg. ``make crossings`` still ends with an error, because the conversion bench prints no model_agreement figure until the model exists.

Ranges and trim
---------------

After the full-scale ranges and the offset trim were added, ``make crossings`` was run again at commit 7283adc. The T-switch bench ran at all three crossings. The comparator testbench ran at ff_hot_low_supply and ff_hot_cap_high, and at ss_cold_cap_low ngspice stopped with "Timestep too small", so the loop ended there and the drive switch, DAC driver and conversion benches were not rerun at the crossings. The droop bench was then run alone at ff_hot_low_supply: droop 0.253 LSB (met), droop in the fine range 0.506 LSB (over the 0.5 LSB limit), droop over 100 ms 2.53 LSB. The fine range's conversion at that crossing was started and had not finished when these results were written. The comparator stall, the fine-range droop at low supply and the missing runs stand in signoff/pending.
