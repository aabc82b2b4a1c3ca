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
     - C_Z at least 4.2 pF for one unbalanced drain, or balanced junction leakage on Z. Z carries 96 units (6.1 pF at tt) and the same T-switch as X, with one minimum drain and no balance.
     - droop deck prints Z on its own lines at 10 ms and 100 ms; Z sets the droop row on the extracted array
   * - DR4
     - A unit range of 64 to 67 fF cannot keep 20 codes at each end, and the start code shifts the window by 16 codes.
     - degrades range
     - Unit fixed at 63.8 fF (5.5 um square), Coff 4.69 C0 to centre the codes.
     - conversion bench prints raw codes at every corner (ss_cold at 0 mmHg and ff_hot at 520 mmHg are the ends)
   * - DR5
     - The comparator output latch changed on the rising edge on which the logic reads it.
     - degrades margin
     - Output set-reset latch that changes only when an evaluation resolves.
     - comparator bench prints the movement of out across the clock edge; flow bench holds hold slack of the routed logic at the slow and fast corners (flow_hold)
   * - DR6
     - sample released with the drive swap, or pulsed at the cycle 1 rising edge through a gated clock; the comparator evaluated in cycle 0 and stored kickback on X and Z.
     - degrades margin
     - sample from a falling-edge register ANDed with a rising-edge one; compen low through cycle 0.
     - logic bench (Icarus) on the RTL, the synthesised netlist and the routed netlist from the flow; tests/test_logic.py
   * - DR7
     - At the DC operating point X equals Z, so an unreset comparator sits at its metastable point and draws tens of microamperes.
     - blocks power
     - rst_n clears the output latch, the logic starts in cycle 0, and power is averaged over conversions 2 and 3.
     - power deck over conversions 2 and 3 after reset
   * - DR8
     - Trimming Cye to the node total ignores the X to Y coupling, which moves every LSB-side boundary by 15.5 Cxy / C0 LSB.
     - degrades DNL
     - Trim the ratio (Ca + Cxy) / C_Y from the extracted array, shield Y from X.
     - weights bench on the extracted array prints the X to Y coupling beyond the bridge and the LSB-side weight against one MSB unit; the model bench takes every weight from the extracted array and holds DNL to its row at three corners over 10 samples, and the planted fault cye_unit_on_bit4 must miss that row
   * - DR9
     - A pfet drain used to balance junction leakage on X adds picoamperes of GIDL with no temperature slope.
     - blocks droop
     - No pfet drain on a floating node. The p+ balance was later dropped as well (CR1), so the node switch's n+ drain is the only junction on X, Y and Z.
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
     - The drawn cdac has its own configuration of kind analog (signoff/cdac.toml) with DRC, LVS and the droop row on its extraction. In signoff/jackdaw.toml cdac carries its layout, so the droop, conversion and power benches simulate the extracted array.
     - signoff/cdac.toml; cdac's layout key in signoff/jackdaw.toml; the model bench reads its weights and capacitances from the extracted array
   * - SR2
     - The start code 1111110000 read as a dac vector, through the inverting drivers, starts all MSB plates low, so the DAC can remove at most 15 LSB and every code ends at 1023.
     - blocks function
     - The start is dac[9:0] = 0000010000, which sets plates b[9:0] = 1111101111. A dac bit at 1 pulls its plate low, in the logic, the driver and the model alike.
     - Icarus logic test checks the start vector; conversion bench shows codes in range at every corner, and the model, which sets its plates by the same rule, agrees with them

Review of the first circuit
---------------------------

The first circuit that converted at every corner was read as netlists, benches and waveforms, and its figures were recomputed by hand and rerun at extra temperatures.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The droop row was met by a pd2nw diode that cancelled the node switch's n+ drain at exactly 70 C. The two junctions do not share a temperature slope, so between 40 C and 65 C the residue was 20 to 100 times the figure at 70 C, and a diode at half or twice its modelled leakage left 0.47 and 0.94 LSB.
     - blocks droop on silicon
     - The node switch is the narrowest nfet the kit draws (0.42/0.15 um, 0.1218 um2 and 1.42 um of drain, the same as the extraction reads), and no balancing junction is left, so no figure rests on a cancellation. The node-side drain was later shortened to 0.265 um (0.1113 um2 and 1.37 um), the least that the contact rules allow, which cut each node's leakage by about 6 %.
     - droop and droop_temperature rows (ff, 0 C to 70 C, extracted array) in signoff/jackdaw.toml; droop row in signoff/cdac.toml. With no balancing junction, the halved and doubled copies have nothing to vary.
   * - CR2
     - The balancing diode was 0.29 x 0.43 um, below the smallest pd2nw the kit draws.
     - blocks layout
     - The diode is gone. Every device is drawn by the kit's generators at its schematic size. The node switch's node-side drain was later redrawn shorter in a copy of the generator's cell, with the schematic's ad and pd to match.
     - LVS of the drawn array in signoff/cdac.toml
   * - CR3
     - VREF and VCM had no decoupling on chip. VCM dipped when sample fell, and X-Z kicked 2 to 3 mV apart after each strobe, with 40 to 320 uV left at 10 ns.
     - degrades margin
     - VREF is decoupled by six 30 x 30 um MIM units (10.9 pF at tt) and VCM by one (1.8 pF), because the kit's MOS models carry no gate current that would show a MOS capacitor's leakage. The kick left at 10 ns comes from the comparator's input pair and the unequal loads of X and Z. It returns in precharge and is not carried into the next decision.
     - comparator bench on the converter's loads prints the X-Z kick 10 ns after the strobe at 0 and 520 mmHg
   * - CR4
     - Power counted VREF at the node after the bench's source resistance rather than charge times the source's voltage.
     - minor
     - Every supply's energy is its delivered charge times its source's voltage.
     - power bench; known-answer tests in tests/test_power.py that catch a factor of 2 and a swapped sign
   * - CR5
     - The comparator and offset benches held the inputs through 10 kohm, clocked at 1 MHz and bypassed the strobe gate. The droop bench left the comparator's gates off X and Z.
     - minor
     - The comparator and offset benches drive the whole macro, so X and Z float on the real array and the strobe passes the and2b gate. The offset bench runs at a 4 us period. One run of the same 20 mismatch samples at 1.1 kHz, made with ``signoff sim`` on the schematic array at the commit that introduced the testbench, gave every trip point within 0.08 mV of the 4 us run (sigma 1.519 mV against 1.512 mV). Those 20 samples are one draw: ngspice draws mismatch in netlist order, so when later changes moved devices ahead of the comparator, the same seeds gave 2.60 mV (LR7). The droop bench hangs the comparator on X and Z.
     - comparator, offset and droop benches
   * - CR6
     - During the break-before-make gap both plates floated, and DRVS was pulled to -0.29 V and +2.10 V for about 12 ns, forward biasing the drive switch's drains by 0.3 V.
     - minor
     - Both plates swap in one short break-before-make step, with 0.5 um gates, a DRVS pull-up four times the DRVR switch and a DRVS pull-down twice it, so DRVS rises while DRVR and the MSB plate fall. A first fix that waited for DRVR before releasing DRVS bounded the plates but let X fall to 0.097 V at ss_cold, and was dropped.
     - drive_switch bench prints the lowest and highest DRVS and DRVR at each swap edge and beyond_rails_v; conversion bench prints the lowest X through the whole conversion and the swap back

Review of the modes
-------------------

The plan for a programmable full-scale range with an offset trim and for correlated double sampling was reviewed against the specification, the plan and the base mode's results before either was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - Code n is registered on the rising edge that also sets up sample n+1, so a mode pin written near that edge has no safe time. Clearing cds after a pol = 0 conversion leaves the drive high and the mirrored start vector, and the next base conversion reads 1007 at every pressure. A range written after the cycle 0 falling edge drops 1007 LSB of plates from VREF to VCM while X floats, and every code clips at 0.
     - blocks a mode
     - sar_logic takes fsr, trim and cds on the rising edge that starts a sample and drives cdc_core and its own sequence only from those registers. Each code leaves tagged with the range and the polarity it was converted in (range[1:0], pol). When cds falls, the next sample starts from the base drive level and start vector, whichever polarity came last.
     - logic bench changing fsr, trim and cds on every cycle of both polarities, on the RTL, the synthesised and the routed netlists; the planted fault mode_pins_to_core drives cdc_core from the pins and must fail it; every conversion bench checks the range, trim and polarity that the core registered and the tags of every code
   * - MR2
     - Droop in LSB doubles in the fine range: Z would droop 0.51 LSB at ff_hot and 0.63 LSB at ff, 70 C and 1.62 V, and X alone 0.41 and 0.52 LSB.
     - degrades margin
     - CZ grows from 96 to 128 units. X's share stays its leaked charge over one LSB of charge. The droop row is carried into the fine range and the low-supply crossing is run there too.
     - droop_fine row at ff_hot (extracted array); fine-range droop at the crossing ff_hot_low_supply in doc/crossings.rst
   * - MR3
     - A trim that centres the code at 0 mmHg leaves 479 codes above it, 229 mmHg at tt and 199 mmHg with cap low, short of the fine range's 260 mmHg.
     - blocks the top of the fine window
     - A target code per range at 0 mmHg (220 fine, 350 coarse). The benches trim at 0 mmHg and then check the codes up to the window's top.
     - conversion_fine and conversion_coarse benches: trim search at 0 mmHg, then five pressures up to 260 or 520 mmHg at every corner
   * - MR4
     - Sixteen trim levels cannot give steps of at most 32 base codes, a span of +-240 codes and a level at zero at once. The need is about -185 to +165 base codes.
     - minor
     - trim[3:0] is offset binary, -8 to +7 steps of one unit times the drive's high level (32 base codes), and 1000 is the window of the base mode.
     - base-range rows at trim = 1000; ``make spread`` with the sensor 60 fF high and low
   * - MR5
     - The plan said that the pair of CDS conversions removes the sensor's base capacitance. The mean of a pair still holds VREF (Cs0 + Coff - Cr), 108 codes at 0 mmHg at tt.
     - minor
     - The pair removes the comparator offset, and the host's two-point fit still removes the base capacitance in every mode.
     - conversion_cds bench: a pol = 0 and pol = 1 pair at each of the five pressures, the host's two-point fit through the pair means (rows codes_cds_typical and codes_cds_corners, extracted array)

Review of the landed converter
------------------------------

The converter with its array drawn, its model, its flow and its datasheet was read as netlists, layout, waveforms at ff_hot and ss_cold, and reports of a fresh-clone CI run. Transistor conversions around two major carries were compared with the model, and the offset was rerun over 100 samples.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - Code 28 at ss_cold and 0 mmHg, and 27 at ff_hot with cap high (extracted). A sensor 67 fF (4.2 %) low clips at code 0, and no bench varied the sensor.
     - degrades range
     - The offset trim.
     - ``make spread``: the base range with the sensor's base capacitance 60 fF high and low at ss_cold and ff_hot, before and after the trim, codes left at each end printed
   * - LR2
     - In the converter DRVS peaked at 2.121 V (VDD + 0.14 V, about 2 ns) at the swap back at ff_hot and 520 mmHg and dipped to -0.07 V at the first swap. The documents quoted 0.1 V from the drive_switch bench alone.
     - minor
     - The documents give the converter's own figure.
     - conversion benches print the lowest and highest DRVS and DRVR through the conversion and the swap back
   * - LR3
     - The VREF pfets of drive_switch had their wells on VDDA and those of dac_driver on VREF. VREF above VDDA forward biased M12 and M14.
     - minor
     - Every pfet that passes VREF, VCM or a level taken from them has its well on VREF, in drive_switch, dac_driver, range_switch and trim_driver alike. VCM is derived from VREF and never above it.
     - schematics; the block benches of dac_driver and drive_switch at both high levels
   * - LR4
     - The documents said that the off T-switch sees almost no drain-source voltage. While held, X swings 0.31 to 1.24 V and Y 0.42 to 1.49 V against a middle node at VCM, so M1 sees up to 0.5 V. Droop is M1's drain junction either way, as the plain copy shows, and the switch's on-resistance is 3.5 Mohm at ss_cold, near threshold.
     - minor
     - The README and the datasheet say what the T-switch does in this design and what it does not, with the figures.
     - README and datasheet
   * - LR5
     - The entry "Non-overlap" in doc/failures.rst (1 um and 2 um gates, 1.4 to 3.1 ns) contradicted the netlist (0.5 um) and a later entry.
     - minor
     - Entry corrected.
     - doc/failures.rst
   * - LR6
     - At tt the transistor transitions sit within 0.11 LSB of the model at 511/512 and 0.24 LSB at 255/256, and the code below each carry is 0.06 LSB narrower on the transistors than in the model.
     - none
     - A make target outside CI bisects the transistor transitions at the two carries and prints them beside the model's.
     - ``make carries``; results in doc/crossings.rst
   * - LR7
     - The offset sigma's rise from 1.51 to 2.60 mV was a new mismatch draw, because ngspice draws in netlist order and the comparator's devices moved. 100 samples at tt give 2.29 mV (95 % interval 2.01 to 2.66 mV). The README said otherwise.
     - minor
     - README and CR5 corrected.
     - ``make offset-100``, a 100-sample offset run outside CI: 2.08 mV at tt at commit 33d4cd1 (95 % interval 1.83 to 2.42 mV, extracted array), recorded in the README

Review of the ranges
--------------------

The converter with its full-scale ranges and offset trim was read as netlists and waveforms, with a fresh-clone CI run and three runs of its own on the extracted array: eight conversions back to back through every range at three corners, the trim's whole transfer, and codes at pressures that no bench uses. The first conversion after every range change gave the steady code of its range, a write in mid-conversion moved no code, the trim stepped by exactly 32 base codes and every code lay within quantization of the host's line.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR1
     - The mode registers take the pins on the edge that raises valid and starts the next sample, so a write made just after valid of conversion k first applies to conversion k+2. With fsr written 20 us after valid of conversions 1, 3 and 5 at 130 mmHg, the tags ran 00 00 01 01 10 10 00 00. The documents said that a write takes effect from the next sample.
     - minor
     - The README and the datasheet give the latency: one code still comes in the old mode, tagged with it.
     - logic bench: writes of fsr, trim and cds just after valid of conversion k, each checked to apply from conversion k+2, on the RTL, the synthesised and the routed netlists
   * - RR2
     - DRVS rose above VREF, the n-well of the pfets that pass it, by 0.18 V for 3 to 5 ns at a fine-to-coarse change (tt), by 0.12 V in steady fine conversions and by 0.14 V at ff_hot when the drive swapped back with trim = 1111. vdac rose 55 mV above VREF at ss_cold at a coarse-to-base change. The README said that no range can forward bias those junctions.
     - minor
     - The documents give the measured excursions.
     - every conversion bench prints the largest rise of DRVS and of vdac above VREF (drvs_above_vref_v, vdac_above_vref_v)
   * - RR3
     - The conversion bench's runner checked the valid flag and the range tag but not the trim that the core registered. With the base mode's reset released in the clock's high phase, a conversion at any trim returned the trim-1000 code without an error.
     - minor
     - The runner reads the range and trim pins of cdc_core in mid-conversion and the range and polarity tags of every code, and fails on any mismatch with the request.
     - jackdaw/conversion.py, with pytest cases on recorded logs whose trim or polarity differs from the request
   * - RR4
     - A fresh-clone CI run took 2077 s, over the 30-minute aim before CDS adds its bench. The power bench kept every node of a 30 ms transient, and the Cye fault reran the model at three corners over 10 samples (1014 s).
     - degrades CI
     - The power decks save only the vectors that they read, and the Cye fault is aimed at the DNL of the nominal array at tt, which is the split array's own parasitic nonlinearity and needs no mismatch sample. No locked row, corner, sample count or fault was dropped.
     - CI wall time and each bench's time before and after, in the README
