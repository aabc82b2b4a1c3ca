Design review
=============

The plan of Jackdaw-cdc was reviewed before design work by reviewers who had only the requirements and the plan. A second reading of the plan against the specification followed. Each finding below gives the failing case, its severity, the fix carried into the design and the test or run that now covers it. A finding whose test does not exist yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Droop budgets taken at the nominal unit. At ff_hot the unit is 54.9 fF, one LSB at X is 3.4 fC, and 0.2 pA over 10 ms is 0.59 LSB.
     - blocks droop
     - Budgets restated at ff_hot: X 0.17 pA, Y 5.4 pA, Z 0.17 pA x C_Z / 7.2 pF.
     - droop deck at ff_hot with the sensor at 520 mmHg, junction, channel and GIDL current of each node printed
   * - DR2
     - With every plate starting high, Y falls to about 30 mV above ground at codes ending in 11111, and M1 on Y leaks 15 to 100 pA.
     - blocks droop
     - Plate of bit 4 starts low (dac[9:0] = 0000010000), so Y stays within VCM - 15/64 VREF to VCM + 16/64 VREF.
     - conversion bench prints the lowest and highest Y; droop deck holds Y at both ends
   * - DR3
     - C_Z sized by kT/C alone. At 1 pF one minimum n+ drain droops Z by 1.5 to 2.2 LSB at ff_hot.
     - blocks droop
     - C_Z at least 4.2 pF for one unbalanced drain, or balanced junction leakage on Z. Z carries 6.1 pF (96 units) and the same balanced T-switch as X.
     - droop deck prints Z on its own lines at 10 ms and 100 ms
   * - DR4
     - A unit range of 64 to 67 fF cannot keep 20 codes at each end, and the start code shifts the window by 16 codes.
     - degrades range
     - Unit fixed at 63.8 fF (5.5 um square), Coff 4.69 C0 to centre the codes.
     - conversion bench prints raw codes at every corner (ss_cold at 0 mmHg and ff_hot at 520 mmHg are the ends)
   * - DR5
     - The comparator output latch changed on the rising edge on which the logic reads it.
     - degrades margin
     - Output set-reset latch that changes only when an evaluation resolves.
     - comparator bench prints the movement of out across the clock edge; flow hold row still to come
   * - DR6
     - sample released with the drive swap, or pulsed at the cycle 1 rising edge through a gated clock; the comparator evaluated in cycle 0 and stored kickback on X and Z.
     - degrades margin
     - sample from a falling-edge register ANDed with a rising-edge one; compen low through cycle 0.
     - Icarus logic test (tests/test_logic.py); gate-level run of the routed netlist still to come
   * - DR7
     - At the DC operating point X equals Z, so an unreset comparator sits at its metastable point and draws tens of microamperes.
     - blocks power
     - rst_n clears the output latch, the logic starts in cycle 0, and power is averaged over conversions 2 and 3.
     - power deck over conversions 2 and 3 after reset
   * - DR8
     - Trimming Cye to the node total ignores the X to Y coupling, which moves every LSB-side boundary by 15.5 Cxy / C0 LSB.
     - degrades DNL
     - Trim the ratio (Ca + Cxy) / C_Y from the extracted array, shield Y from X.
     - still to come with the drawn array and the model's DNL row
   * - DR9
     - A pfet drain used to balance junction leakage on X adds picoamperes of GIDL with no temperature slope.
     - blocks droop
     - No pfet drain on a floating node; a pd2nw diode gives the p+ balance.
     - droop deck prints GIDL current per node; the T-switch has NMOS only on the node
   * - DR10
     - An ESD diode on X would leak about 20 pA at 70 C.
     - minor
     - None needed, because the sensor is bonded on the die and X has no pad.
     - none; stated in the datasheet
   * - DR11
     - ngspice limits the step to the print step, so a 10 ms transient takes a million points.
     - minor
     - Explicit maximum step in every long transient; the clock source sets breakpoints at its edges.
     - CI wall time recorded in the README

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Rows that the specification judges on the extracted array (codes, droop, INL and DNL) sit in a configuration of kind models, which simulates schematics and runs no DRC or LVS. A layout with 5 fF of X to Y coupling would move each LSB-side boundary by 1.2 LSB while every row still passed.
     - blocks sign-off
     - The drawn cdac gets its own configuration of kind analog with DRC and LVS, and the droop, conversion and model benches load its extracted netlist and fail without it. Until then every figure is labelled schematic, and the extracted rows stay open.
     - not built yet; listed in signoff/pending
   * - SR2
     - The start code 1111110000 read as a dac vector, through the inverting drivers, starts all MSB plates low, so the DAC can remove at most 15 LSB and every code ends at 1023.
     - blocks function
     - The start is dac[9:0] = 0000010000, which sets plates b[9:0] = 1111101111. A dac bit at 1 pulls its plate low, in the logic, the driver and the model alike.
     - Icarus logic test checks the start vector; conversion bench shows codes in range at tt
