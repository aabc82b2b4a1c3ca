Design failures
===============

Each failure met while the design was built, with its cause and the fix that is now in place.

Whole converter
---------------

Solver stall on the balancing diode
   The first whole-circuit transient managed 16 us of a 10 ms conversion in 15 minutes, with steps of a few nanoseconds while nothing moved. The kit's diode subcircuit adds an internal series resistance of nanoohms (rs_int), and with abstol at 1e-15 Newton iteration failed on it at nearly every step. The T-switch now sets rs_int=0 on its pd2nw diode, as the kit's own ESD diode wrappers do, and one conversion takes about 15 s.

Decisions that depended on the solver
   With the default trapezoidal integration and reltol of 1e-3 the comparator resolved inputs of 1 to 2 mV inconsistently, so its effective threshold wandered by about 1 mV between bits. The codes at 0, 1 and 2 mmHg were 164, 168 and 168, with three missing codes, and the fit error at tt was 1.25 LSB. With method=gear and reltol=1e-4 for every bench the threshold is steady to 0.1 mV, the codes step by one, and the fit error is 0.5 LSB.

Logic
-----

Verilator start state
   In the whole-circuit transient rst_n starts low and never falls, so the registers never saw their reset. Verilator starts every register at 0, so sample never came on and the DAC began at 0. Every register now resets to 0, and the start vector comes from an output inversion, so the all-zero state is the reset state.

Reset released with the clock low
   sample then fell on the next rising edge, together with the drive swap. The logic now stays in cycle 0 until the falling-edge register has seen a falling edge.

Unknown check in Icarus
   ``$isunknown`` in Icarus 13 returned 1 for a concatenation of known bits. The testbench compares a reduction xor against ``1'bx`` instead.

Comparator
----------

Kickback offset
   A pair of 8/1 um with a 2/0.5 um tail drew about 22 fC onto each input at evaluation. With 7 pF on X against 4 pF on Z this gave a trip point of -1.1 mV, so a -1 mV input was decided as 1. A weak tail (0.42/2 um) keeps the pair near threshold and a 12/0.5 um pair keeps enough area for matching, which leaves -0.41 mV. In the converter Z carries 2 pF, so the common-mode kick still gives an offset of about -1.7 mV, which the host's fit removes.

Kickback offset with the real load on Z
   With Z at 2.04 pF (32 units) against about 6.5 pF on X, the same common-mode kick left a systematic offset of about -1.7 mV, so the comparator bench with its real loads decided -1 mV as 1. CZ is now 96 units (6.1 pF), close to the capacitance of X, and the kick seen between the inputs is 0.12 mV. Z droops less for the same leakage as well.

Leaky pfets
   Minimum-length pfets leaked 0.32 nA/um at tt and 29 nA/um at ff_hot, so the first version drew 680 pA in precharge at tt. Every pfet is now 0.5 um long, and the cell draws 5.8 pA.

Output latch
   The first NAND latch loaded its two inputs unequally, depending on its state, and could see their shared dip at the start of evaluation. Matched low-threshold inverters now feed a NOR latch.

Floating nodes in the output latch
   The first output latch was a pair of NOR gates with stacked pfets. With both pfets of a stack off, the node between them floated on leakage alone, and at ss_cold, where that leakage is below gmin, ngspice took steps of 0.1 us through whole evaluations. One conversion at 520 mmHg ran for more than 15 minutes. The latch is now a pair of cross-coupled inverters with weak pfet keepers (0.42/1 um), set, reset and clear pulling one side low, so every node is driven in every state.

Floating tail in precharge
   In precharge the common source of the input pair hung at about 0.71 V between the subthreshold currents of the pair and of the long tail, both far below gmin at ss_cold. ngspice took steps of nanoseconds through the whole sampling phase, and the first half period of one conversion at 260 mmHg took 4 minutes. A minimum nfet held off beside the tail, which should have set the node by its leakage, still left it floating in some runs. A pfet now precharges the tail to vdda with the drains, so the pair is off with no current in precharge, and the same half period takes 1.4 s.

Spurious latch flips
   With the default solver options a bistable latch sometimes flipped within one time step with no input moving, and trip points came out up to 14 mV off. Gear integration with reltol=1e-4 removed it, and the offset deck also limits its step to 5 ns.

Idle integration capacitors
   The comparator's switched integration capacitors for the fine range first hung on their pfet switches alone in the base range. With the drains held, as in the model's noise deck, that node floated between two leakages below gmin and the operating point failed with a singular matrix. A 0.42/0.5 um pfet now holds each idle capacitor at vdda, which also means it joins its drain without a step when the fine range is selected.

Idle integration capacitors and ngspice stalls
   With each idle capacitor between its node and vss, held at vdda through its 0.42/0.5 um pfet, the droop deck at ff and 0 C took steps of about 0.5 us through the whole 101 ms hold under signoff's ngspice settings and had not finished after 17 minutes, where it had taken seconds before. The node rang at the 1e-13 V level. Each capacitor's far plate now sits on vdda, so the pfet shorts it outside the fine range, and the same run takes 13 s. In the fine range the capacitor loads its drain against an AC ground as before. With this circuit the fine range's trip search stalled in one mismatch sample of a planted-fault copy, at a decision 3 mV from the threshold, while every run without mismatch finished. A third circuit, with the capacitors on vss and an nfet discharging them outside the fine range, cleared both stalls but slowed the comparator testbench from 3 minutes to more than 8, so it was dropped. The model now runs the fine range's trip search only in the run without mismatch, where code_noise_fine is judged. The cause inside ngspice was not found.

Comparator testbench stalled by the first time step
   Once trim_driver sat in the macro, the comparator testbench, which started its transient with a 10 ns print step, had not passed 1 us after a minute and did not finish in 30 minutes, while the same deck without trim_driver ran 0.3 periods in 9 s. Runs to 0.2 us and 0.7 us finished in seconds, and with a 1 ns print step the whole four-period run takes 173 s at tt. The cause inside ngspice was not found. The deck now uses the 1 ns print step of the block benches. The decode of trim_driver has stack nodes that rest between two leakages (0.44 V and 1.48 V at trim = 1000). A device beside each stack that drove its node to a rail did not clear this stall, and it slowed a coarse-range conversion at tt from 41 s to 458 s, so it was taken out again.

Conversion stalled on a supply's branch current
   After the node switch's drain was shortened, the base-range conversion at tt and 390 mmHg ran for more than 30 minutes in a CI run and was stopped by the runner's time-out, where it had taken about 40 s. The deck crept from 50 us on, just after reset, with every node at a rail, in steps of about 18 ns. The same deck finished in 32 s without signoff's ngspice settings, and at 389.95 mmHg, so the stall was numerical. When the comparator testbench stopped at ss_cold_cap_low, ngspice named the branch current of a copy's VDDD source. A voltage source's branch current converges to within reltol times itself plus abstol, and a supply that carries a few femtoamperes to picoamperes at an idle moment leaves that test at the 1e-15 A floor, where rounding alone can fail it. The converter testbench now draws each supply and reference as its Norton equivalent, a current source of V/R beside the same resistor, which leaves no branch current to converge. The stalled conversion then took 30 s, the comparator testbench at ss_cold_cap_low without the decode's stack-node devices took 112 s, and the conversions at tt gave the same codes as before. The power deck reads each supply's delivered current from its resistor's node voltage, and over 0.5 ms to 2.9 ms its charges agree with those of the voltage-source form to 0.01 %.

Comparator testbench stalled at ss_cold_cap_low
   At the crossing ss_cold_cap_low (ss, 0 C, 1.62 V, passives low) the comparator testbench stopped 42 ps into its transient with "Timestep too small" on the VDDD branch of one copy, and a direct run of the same deck crept at about 0.4 ns a step with a quarter of its steps rejected. The only nodes of the macro resting between two rails at the operating point were the decode's stack nodes in trim_driver (0.45 V and 1.31 V at trim = 1000), each held by one device in deep subthreshold, whose conductance at 0 C is near gmin. In a 2 us run of one converter copy, 1 Gohm from each of those nodes to ground took the run from 5536 steps to 21, and so did any small change of temperature, gmin or reltol, while raising itl4, limiting the integration order or loosening trtol did not clear the whole testbench. Each stack node now has a device that drives it to a rail whenever its series neighbour is off (M26 to M28), and the whole four-period testbench finishes at that crossing and at tt, ff_hot_low_supply and ff_hot_cap_high. The same devices had been tried once before and taken out because one coarse conversion at tt took 458 s instead of 41 s. That still happens at 390 mmHg (7 min against 40 s for the other pressures, with the same codes), which costs time but never a result, while the stall loses the run, so the devices stay.

T-switch and array
------------------

Ringing on sampled nodes
   Trapezoidal integration rang by 50 uV from step to step on the sampled nodes while the switches were on. Every bench now integrates with gear.

Rounded drifts
   Values taken with meas in a control block are rounded to seven digits, so drifts of a few microvolts read as -2E-06. The droop deck subtracts whole vectors against the value at the start of hold before it measures.

Diode balance
   At a perimeter of 1.42 um the pd2nw diode left -3.4 fA on Z at ff_hot, 0.04 LSB. It is now 1.44 um, which leaves -0.12 fA. The first sizes were taken from a different model file than the one that signoff loads, and were redone against the combined models.

Balance trimmed at one temperature
   The first T-switch put a 2/0.15 um M1 on each node and cancelled its n+ drain leakage (about 240 fA at ff_hot) with a pd2nw diode whose perimeter was trimmed to null Z at exactly 70 C. The two junctions do not share a temperature slope, the kit varies neither with process nor mismatch, and the diode was below the smallest pd2nw the kit draws. Between 40 C and 65 C the residue was 20 to 100 times the figure at 70 C. M1 is now the narrowest device the kit draws (0.42/0.15 um, 0.1218 um2 of drain), and no balancing junction is left. Each node leaks about 72 fA at ff_hot and 70 C, and Z, which sets the droop, stays at 0.29 LSB over 10 ms. The droop rows are judged from 0 C to 70 C, and droop falls steadily with temperature.

Bottom plate beside the bridge
   In the first placement a bit 2 unit sat next to the bridge's bottom plate and coupled 0.31 fF into X, so bit 2 read 3.7 % heavy on the extracted array. A Cye unit now sits beside the bridge.

Tracks under the bridge
   The bottom-plate tracks of bits 3 to 0 ran under the bridge and each coupled 0.85 fF into X. Every track now starts at its first plate.

Wiring on Y
   About 130 fF of wiring on Y, which the schematic does not have, left the LSB side 3.7 % light with the schematic's Cye. Cye was retrimmed on the extracted array to 27 units and a 5.4 um unit, which brings the LSB side to 0.9997 of one MSB unit at tt (weights testbench). That wiring does not follow the MIM corners, so the ratio moves to 1.0038 at ss_cold and 0.9949 at ff_hot.

Contact coupling in the extraction
   Magic extracts about 3.5 fF from each unit's metal4 top-plate contact to its own metal3 bottom plate, inside the footprint where the MIM's top plate lies between the two. Coff is trimmed with that coupling left out, because the top plate screens it, and trimming to it would move both ends of the range by 31 to 97 codes on silicon. The extracted netlist keeps it, so conversions on it read every unit about 5.5 % large and the codes sit low, with 28 codes left at ss_cold and 0 mmHg and 157 codes at ff_hot and 520 mmHg. Cye keeps the coupling, because it is on every unit on both sides of the bridge ratio.

Gate contacts of the node switches
   The kit generator's unused lower gate contacts broke the metal1 minimum area rule (met1.6). The layout script grows them.

Coff
   4.6 C0 gave margins of 33 and 26 codes at the two ends of the range, and 4.49 C0 made them equal. Once CZ grew to 96 units the codes fell by 5 to 6, and Coff is now 4.69 C0.

Fine-range droop at low supply
   At the crossing ff_hot_low_supply (ff, 70 C, VREF 1.62 V) X drooped 0.506 LSB and Z 0.503 LSB over 10 ms in the fine range, over the 0.5 LSB limit. One fine LSB of charge is VCM times C_LSB, which falls with the supply, while the leakage of the one n+ drain on each node does not, so only less leakage on the node can mend it. In the kit's model about a third of that drain's leakage goes through its area and two thirds through its perimeter away from the gate, and the gate edge carries none.

   The generator draws the drain 0.29 um long. M1 is now a copy of its cell with the node-side drain 0.265 um long (0.1113 um2 and 1.37 um against 0.1218 um2 and 1.42 um), and M2 and M3 are unchanged. The contact sits 0.055 um from the gate (licon.11) with 0.04 um of diffusion beyond it along the channel and 0.125 um across it (licon.5a and licon.5c), and the diffusion reaches 0.265 um beyond the gate against the 0.25 um of poly.7. The sign-off DRC passes, the kit's fuller KLayout deck with its front-end rules on flags nothing near the switches, and the extraction reads the schematic's ad and pd. The node leaks about 6 % less, and the array weights at tt did not move (LSB side 0.99981 and 0.99982 of one MSB unit).

   .. list-table::
      :header-rows: 1

      * - Droop over 10 ms, 70 C
        - ff_hot, before
        - ff_hot, after
        - ff_hot_low_supply, before
        - ff_hot_low_supply, after
      * - X, fine range
        - 0.4146 LSB
        - 0.3888 LSB
        - 0.5055 LSB
        - 0.4740 LSB
      * - Z, fine range
        - 0.4124 LSB
        - 0.3867 LSB
        - 0.5030 LSB
        - 0.4716 LSB
      * - Y, fine range
        - 0.0127 LSB
        - 0.0119 LSB
        - 0.0155 LSB
        - 0.0145 LSB
      * - worst node, base range
        - 0.2075 LSB
        - 0.1946 LSB
        - 0.2531 LSB
        - 0.2373 LSB

   X sets the worst figure in every run, with Y at the high end of its swing. The figures come from the droop bench on the extracted array with the schematic comparator, at ff_hot from signoff/jackdaw.toml and at ff_hot_low_supply from the crossings configuration, run at commit 33d4cd1 before the change and at commit 18ccf08 after it. The 100 ms stretch figure at ff_hot falls from 2.08 to 1.95 LSB and is still missed.

Drive switch and DAC driver
---------------------------

Switch leakage
   With L = 0.15 um the drive switch leaked 0.42 nA from VREF at tt. L = 0.5 um brought it to 0.26 pA.

Logic leakage at ff_hot
   Minimum-length gates in the break-before-make logic drew about 10 nA from VDDA at ff_hot, 8.3 pJ a swap. L = 1 um to 2 um brought it to 0.06 pJ.

Floating stack node in the non-overlap gates
   With the drive high for a whole conversion, both inputs of one NOR gate stay high, and the node between its two series pfets floated. At ss_cold, where the leakage of the long pfets is below gmin, this one node made a conversion at 390 mmHg take 7 minutes. A minimum pfet held off from vdda on each stack node now pins it at vdda by its leakage, and the same conversion takes 34 s.

Floating plates in the break-before-make gap
   Both plates floated for the few nanoseconds of the gap. In the converter DRVR fell first, and DRVS followed X down to -0.30 V. At the end of a conversion the DAC's return to the start code pushed the floating DRVS to 2.17 V (tt, schematic). A first fix swapped DRVR first and released DRVS once a sense on DRVR showed it at its new rail. DRVS then stayed within 0.09 V of the rails, but X fell by the whole Cr step and the MSB step before DRVS rose, to 0.097 V at ss_cold, which breaks the 0.2 V swing budget. Raising the sense threshold did not help, because the gates after the sense took longer than DRVR's fall. Both plates now swap together again, with 0.5 um gates so that the gap is short, a DRVS pull-up four times the DRVR switch and a DRVS pull-down twice it. Every plate stays within 0.1 V of its rails in the drive_switch testbench at the three corners, and the lowest X in a conversion is 0.354 V at ss_cold. The non-overlap is now 0.12 ns to 0.55 ns, which is enough because an overlap only costs a little charge from VREF.

Stack node of the non-overlap gates at ss_cold with low passives
   Once the gates went to 0.5 um, the series pfet under each NOR's stack node leaked more than the 0.42/0.15 um pfet that pins the node at vdda. With both inputs high the node settled near 1.17 V between two leakages far below gmin, and at the crossing corner ss_cold_cap_low the conversion at 130 mmHg took steps of 2 ns through every evaluation and ran for more than 15 minutes (under signoff's ngspice settings, and in 100 s without them). The pinning pfet is now 2/0.15 um, and the same conversion takes 16 s.

Non-overlap
   With L = 0.5 um delay inverters the first drive switch had only 0.09 ns of non-overlap. L = 1 um NOR gates and L = 2 um delay inverters then gave 1.4 ns to 3.1 ns, but that long gap let both plates float (see the entry on floating plates in the break-before-make gap). The drive switch now has 0.5 um gates again, with 0.12 ns to 0.55 ns of non-overlap in its testbench.

Drive swap at the lower level
   With the high level at VCM the drive's pfets barely conduct, so DRVS rose through the 1 um nfet of its transmission gate alone and took 170 ns to reach 90 % of VCM at ss_cold, against 33 ns at VREF, while DRVR still fell in 17 ns. Both nfets are now 2 um, which brings DRVS to 90 % in 69 ns. At 4 um it took 32 ns, but DRVS then rose so fast inside the break-before-make gap that the floating DRVR was pushed 0.2 V above VREF in the drive_switch testbench, against 0.13 V at 2 um.

DRVS lifted by the plates' return
   The nfet pull-ups that let each plate reach VCM also return the plates faster at the end of a conversion, while DRVS floats in the drive's break-before-make gap. In the base range at tt and 520 mmHg DRVS then peaked at 1.957 V, against 1.875 V before the ranges were added. With those nfets 1 um long it peaks at 1.932 V.

Common-mode level dragged by the range switch
   The first range switch passed VCM to vdac and vdrv through 1 um and 2 um nfets with no decoupling on either rail. The plates and the drive then drew their charge straight from VCM, which fell from 0.90 V to 0.59 V in the fine and coarse conversions at tt, and vdac fell by 1.2 V when every plate returned to the start code in the base range. vdac now carries 1.8 pF and vdrv 3.6 pF, and the nfets from VCM are 0.42/4 um, so they refill the rails over microseconds and VCM stays above 0.79 V. The rails settle long before each strobe, and the codes of all three ranges lie on straight lines.

Benches
-------

Analysis run twice
   A ``tran`` inside ``.control`` under ``ngspice -b`` ran the analysis a second time after the control block, and every ``.meas ... param=`` failed on the second pass. A deck either keeps the ``.tran`` card and only saves in ``.control``, or ends its control block with ``quit``.

Settling measure caught a later crossing
   ``rise=last td=`` found a bump at the opposite edge and reported 460 us of settling. Each ``when`` measure is now limited to its own half period with ``from`` and ``to``.

Six-digit time substitution
   ngspice's ``$&vector`` substitution keeps six significant digits, so a time near 1 ms passed to ``meas ... at=`` lands up to 5 ns off, and the first comparator testbench read its input inside the kick. Times are now found by indexing the time vector, and the input is read 20 ns before the strobe, because the strobe starts to move X before it crosses mid-rail.

Vectors lost between runs
   In a ``.control`` loop, vectors first made after a ``tran`` belong to that run's plot and are gone after the next run. They are now created before the first run.

Decisions of one LSB at ff_hot
   On the converter's loads at ff_hot the 0 mmHg copy decided +0.58 mV (1 LSB) as low three times, because the systematic trip point on those loads lies above 1 LSB. The comparator testbench now decides +-2 LSB. The offset is constant and the host's fit removes it.

Mismatch draws outside signoff
   Running the ``run.sp`` of a mismatch sample in plain ngspice draws differently from the same deck under signoff (sample 1 gave -1.006 mV alone and -0.497 mV under signoff). Comparisons with mismatch, such as the offset testbench at two clock rates, are made through ``signoff sim``.

Output latch flip in the comparator testbench
   Once the fine-range copies joined the comparator testbench, the output latch of one of them flipped within a single 2.2 ns step at the clock edge before a strobe, with no set or reset pulse, and its output crossed mid-rail four times. A rerun with a step limit of 0.5 us showed the decision 142 ns after the strobe and no flip, so the testbench now limits its step to 0.5 us.


Pol = 1 trip setting moved the pol = 0 search
   The offset bench's mirrored setting first switched the drive and dac pins through two added voltage sources. They moved X - Z by about 50 nV, which flipped a marginal decision and moved one sample's offset_mv from -3.536 mV to -3.608 mV. The pins are now flipped by zero-valued current sources, which add no entry to the matrix, so the pol = 0 search solves the same circuit as before and gives the same offset_mv sample for sample. ngspice's ``.if`` would have been the plain way to switch them, but within these decks it leaves the kit's parameters undefined.

Logic testbench seed without a pol = 1 exit
   With the testbench's seed at 11, the randomly written mode pins gave one pol = 1 code and never cleared cds after a pol = 1 conversion, so the check that both exits from CDS are exercised failed. Seed 7 gives four pol = 1 codes and both exits, and the testbench fails when either exit count is zero.
