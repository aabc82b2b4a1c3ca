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

After the full-scale ranges and the offset trim were added, the first rerun at commit 7283adc stopped at the comparator testbench, which ngspice ended with "Timestep too small" at ss_cold_cap_low, and the droop bench alone gave 0.506 LSB in the fine range at ff_hot_low_supply, over the 0.5 LSB limit. Two changes followed. The decode stack nodes of trim_driver are now driven to a rail whenever their series neighbour is off (Comparator testbench stalled at ss_cold_cap_low in the design failures), and the node switch's node-side drain is drawn 0.265 um long instead of 0.29 um, which cuts each node's leakage by about 6 % (Fine-range droop at low supply in the design failures). ``make crossings`` then ran whole at commit cc07dcd in 14 minutes. The droop, comparator and conversion benches simulate the extracted array, and every other block is its schematic. Every bench ran at every crossing and no row was missed.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low_supply
     - ss_cold_cap_low
     - ff_hot_cap_high
   * - conversion, base range, fit error (limit 2 LSB)
     - 0.5 LSB
     - 0.5 LSB
     - 0.5 LSB
   * - conversion, base range, codes at 0 and 520 mmHg
     - 239, 866
     - 239, 866
     - 27, 502
   * - conversion, model against transistors (limit 1 LSB)
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - conversion_fine, fit error from 0 to 260 mmHg (limit 2 LSB)
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - conversion_fine, trim chosen, codes at 0 and 260 mmHg
     - 0100, 207, 835
     - 0100, 207, 835
     - 1011, 231, 707
   * - conversion, lowest X, lowest and highest Y (base range)
     - 0.461 V, 0.668 V, 1.218 V
     - 0.397 V, 0.630 V, 1.218 V
     - 0.640 V, 0.513 V, 1.492 V
   * - droop over 10 ms at 70 C (limit 0.5 LSB)
     - 0.237 LSB
     - 0.237 LSB
     - 0.146 LSB
   * - droop_fine over 10 ms at 70 C (limit 0.5 LSB)
     - 0.474 LSB
     - 0.474 LSB
     - 0.291 LSB
   * - droop over 100 ms at 70 C (stretch row, limit 0.5 LSB)
     - 2.37 LSB, missed
     - 2.37 LSB, missed
     - 1.46 LSB, missed
   * - comparator, +-2 LSB decided right at 0 and 520 mmHg, base and fine range
     - yes
     - yes
     - yes
   * - comparator, X-Z kick 10 ns after the strobe at 0 and 520 mmHg, base range
     - -403 uV, -120 uV
     - -366 uV, -111 uV
     - -546 uV, -256 uV
   * - comparator delay, base and fine range
     - 33 ns, 151 ns
     - 46 ns, 173 ns
     - 26 ns, 140 ns
   * - T-switch on-resistance, node leakage, settling residue
     - 77 kohm, 67 fA, 0.013 uV
     - 3.5 Mohm, 0.8 fA, 0.008 uV
     - 18 kohm, 68 fA, 0.003 uV
   * - drive switch settling to 50 uV at VREF and at VCM, non-overlap, furthest plate beyond a rail
     - 0.42 us, 0.74 us, 0.36 ns, 0.126 V
     - 0.43 us, 1.32 us, 0.54 ns, 0.120 V
     - 0.43 us, 0.52 us, 0.15 ns, 0.197 V
   * - DAC driver settling to 50 uV at VREF and at VCM
     - 0.52 us, 1.00 us
     - 0.56 us, 1.91 us
     - 0.64 us, 1.00 us

The droop rows were run at each crossing over 0 C to 70 C, and the table gives 70 C, where every row is largest. At 70 C ss_cold_cap_low droops exactly as ff_hot_low_supply, because the junction leakage in the kit's models moves with temperature and bias only. The fine range's droop at low supply keeps 5 % to the limit. X sets it, with Z 0.002 LSB lower, and no shorter contacted drain can be drawn under licon.11, licon.5 and poly.7. The furthest plate beyond a rail in the drive switch testbench (0.197 V at ff_hot_cap_high) is DRVR's overshoot above VREF at the drive swap, against the n-well of its pfets at VREF.

Correlated double sampling
--------------------------

The CDS conversion bench ran at the three crossings at commit daca1e6 (``signoff sim benches/crossings.toml conversion_cds``, extracted array, base range, trim = 1000). Each pressure converts a pol = 0 and a pol = 1 pair, and the host's fit runs through the pair means. Every crossing meets both CDS rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_cold_cap_low
     - ff_hot_cap_high
   * - pol = 0 codes at 0, 130, 260, 390, 520 mmHg
     - 239, 396, 553, 709, 866
     - 239, 396, 553, 709, 866
     - 27, 146, 265, 383, 502
   * - pol = 1 codes
     - 241, 398, 554, 711, 867
     - 241, 397, 554, 710, 867
     - 29, 148, 267, 385, 504
   * - Fit error of the pair means
     - 0.375 LSB
     - 0.375 LSB
     - 0.5 LSB
   * - Model's pair means against the transistors'
     - 0.5 LSB
     - 0 LSB
     - 0.5 LSB
   * - X through the pol = 1 decisions
     - 0.403 to 0.930 V
     - 0.363 to 0.929 V
     - 0.638 to 1.278 V
   * - Y through the pol = 1 decisions
     - 0.400 to 1.012 V
     - 0.399 to 1.012 V
     - 0.487 to 1.426 V
   * - Largest rise of DRVS and of vdac above VREF
     - 75 mV, 11 mV
     - 75 mV, 6 mV
     - 93 mV, 30 mV

The pol = 1 code reads one or two codes above the pol = 0 code everywhere, which is the comparator offset entering the two polarities with opposite signs. The lowest X of a pol = 1 conversion comes for a few nanoseconds at the cycle 1 edge, where the drive falls ahead of the plates that the MSB trial raises, and it lies 0.45 V below VCM at ss_cold_cap_low, still 0.36 V above ground.
