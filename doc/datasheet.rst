Jackdaw-cdc datasheet
=====================

Jackdaw-cdc is a 10-bit successive-approximation capacitance-to-digital converter for the pressure channel of an implantable intracranial-pressure monitor, on SKY130. It converts at 100 S/s from a 1.1 kHz clock and draws under 30 nW of analog power from a 1.62 V to 1.98 V supply between 0 C and 70 C. The analog macro, cdc_core, is a transistor-level circuit, and its conversion control, sar_logic, is SystemVerilog for the sky130_fd_sc_hd library.

Operation
---------

The pressure sensor is bonded on the die and forms a half-bridge with an on-chip 1.6 pF MIM reference capacitor Cr. Their shared electrode is the comparator input X. While the converter samples, X is held at VCM, the sensor's other plate (DRVS) is held at ground and the plate of Cr (DRVR) at VREF. When sampling ends, the drive switch swaps both plates, so the charge left on X is VREF times the sensor's capacitance less Cr. An offset capacitor Coff, driven with the sensor, adds a fixed charge that centres the codes in the range.

A split capacitive DAC of five MSB bits on X and five LSB bits on a node Y, joined by a bridge capacitor, then removes that charge one bit at a time. Each DAC plate is driven by an inverter between ground and the DAC's high level (VREF, or VCM in the fine range), and a DAC bit at 1 pulls its plate to ground. A StrongARM comparator compares X with a second node Z, which is sampled with X and carries CZ (128 units, a little more than the capacitance of X), so the comparator's kickback moves both inputs alike. The code depends only on capacitance ratios and is ratiometric to VREF.

X, Y and Z are each sampled to VCM through a purging T-switch. While the switch holds, its middle node is kept at VCM and the node device's gate at ground, so the node device's channel stays off. Its drain still sees the node's swing during a conversion (X over about 0.44 V to 1.26 V and Y over 0.47 V to 1.49 V against VCM in the base range), and the held charge changes by the leakage of its one minimum drain junction over the 10 ms conversion, as much as with a plain switch. The switch's on-resistance is about 3.5 Mohm at ss_cold, which still settles X within the 455 us sample.

The code rises with pressure, by about one code per mmHg in the base range. Two more ranges scale the code by two either way, and an offset trim moves the window (see Ranges and offset trim). The sensor's base capacitance, the gain of the array and the comparator offset vary from part to part, so the host converts codes to pressure with a two-point fit. The straight line through the codes at two known pressures (0 and 520 mmHg in every figure here) is taken as the transfer function.

Block diagram
-------------

::

                     VREF
                      |
    drive ----->[drive_switch]--+-- DRVS (pin drvs) --||-- Cs (sensor) --+
                                |                                        |
                                +-- DRVS, DRVR --+                       |
                                                 |                       |
    dac[9:0] -->[dac_driver]---- b[9:0] ---->[cap_array]----------- X ---+--- pin x
                     |                        |   |   |
                    VREF                      X   Y   Z
                                              |   |   |
                                 sample --->[ T-switches ]--- VCM

                                  X ---(+)
                                          [comparator]---> comp
                                  Z ---(-)      ^
                                                |
                                  clk, compen --+  (strobe while clk is low and compen is high)

    clk, rst_n, comp --->[sar_logic]--+--> sample, drive, compen, dac[9:0] to cdc_core
                                      +--> code[9:0], valid to the host

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - drive_switch
     - Transmission gates that drive DRVS and DRVR in antiphase between vdrv and ground, both swapped in one short break-before-make step
   * - range_switch
     - Makes the DAC's high level vdac and the drive's high level vdrv, each VREF or VCM by the range
   * - cap_array
     - 257 MIM units of 63.8 fF and two trim capacitors, which make the split DAC, the bridge, Cye on Y, Cr on DRVR, Coff on DRVS, eight offset-trim units on X and CZ (128 units) on Z
   * - trim_driver
     - Puts each group of offset-trim units on DRVS, on DRVR or on ground
   * - tswitch
     - Purging T-switch of three minimum nfets, one on each of X, Y and Z
   * - dac_driver
     - Bottom-plate drivers between ground and vdac, with an nfet beside each pfet pull-up so that a plate reaches VCM
   * - comparator
     - StrongARM latch with a set-reset output latch that holds the decision between strobes and is cleared by rst_n. In the fine range about 1 pF of MIM joins each drain, which lowers the noise
   * - sar_logic
     - Conversion control and the mode registers

Pins of cdc_core
----------------

Every logic pin passes through a sky130_fd_sc_hd buffer on VDDD. Inside the macro VREF carries 10.9 pF of MIM decoupling, VCM 1.8 pF, vdrv 3.6 pF and vdac 1.8 pF. Every pfet that passes VREF, VCM or a level taken from them has its n-well on VREF, so no power-up order and no range holds it forward biased, provided that VCM is never above VREF. DRVS and vdac still rise above VREF for a few nanoseconds at a drive swap and at a range change (Rise above VREF under Electrical characteristics).

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - x
     - analog
     - Comparator input X and the sensor's electrode on it. It floats during a conversion and carries no ESD structure.
   * - drvs
     - analog output
     - Drive of the sensor's other plate. In a pol = 0 conversion it is at ground while sampling and at the drive's high level (VREF, or VCM in the coarse range) from cycle 1 to cycle 10, and a pol = 1 conversion reverses the two levels.
   * - clk
     - input
     - Conversion clock, 1.1 kHz. The comparator evaluates while clk is low and compen is high.
   * - rst_n
     - input
     - Active low. Clears the comparator's output latch.
   * - sample
     - input
     - High: X, Y and Z are connected to VCM through their T-switches
   * - drive
     - input
     - Low: DRVS at ground and DRVR at the drive's high level (VREF, or VCM in the coarse range). High: DRVS at that level and DRVR at ground.
   * - compen
     - input
     - Enables the comparator strobe
   * - dac9 to dac0
     - input
     - DAC bits, dac9 the MSB. A bit at 1 pulls its plate to ground.
   * - fsr1, fsr0
     - input
     - Range from the mode register: 00 base, 01 fine (DAC plates to VCM), 10 coarse (drive to VCM)
   * - trim3 to trim0
     - input
     - Offset trim from the mode register, offset binary, 1000 for no shift
   * - comp
     - output
     - Comparator decision, high when X was above Z at the last strobe, held until the next strobe
   * - vref
     - supply
     - Reference for the drive switch and the DAC plates, at the supply voltage in every testbench
   * - vcm
     - supply
     - Sampling level of X, Y and Z, half of VREF
   * - vdda
     - supply
     - Comparator and drive switch logic
   * - vddd
     - supply
     - Logic pin buffers
   * - vss
     - ground
     - Common ground

The host writes three mode inputs of sar_logic and reads four outputs.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Type
     - Function
   * - fsr[1:0]
     - input
     - Range: 00 base, 01 fine, 10 coarse, and 11 behaves as 00
   * - trim[3:0]
     - input
     - Offset trim: the window moves by trim - 8 steps, and 1000 is no shift
   * - cds
     - input
     - Correlated double sampling: 1 alternates the polarity from one conversion to the next
   * - code[9:0]
     - output
     - Result of the last conversion, held until the next one ends
   * - valid
     - output
     - High for one clock period after each conversion, from the rising edge that registers the code
   * - range[1:0]
     - output
     - Range that the code was converted in, registered with it
   * - pol
     - output
     - Polarity that the code was converted in, registered with it

Timing
------

One conversion takes 11 clock periods (10.0 ms at 1.1 kHz), and conversions follow each other without a gap. Cycle 0 samples and cycles 1 to 10 decide one bit each, from bit 9 down to bit 0. During a conversion dac[9:0] holds the bits decided so far and the bit under trial. The comparator evaluates in the low phase of cycles 1 to 10, and each rising edge reads comp, so each DAC step has the high phase (455 us) to settle before it is compared.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Cycle
     - Rising edge
     - Falling edge and low phase
   * - 0
     - code[9:0] takes the decision of bit 0 and valid is asserted. sample is asserted, drive and compen fall, and dac[9:0] returns to the start vector 0000010000.
     - sample falls on the falling edge, and X, Y and Z hold their charge. The comparator is not strobed.
   * - 1
     - valid falls. drive rises, which swaps DRVS to VREF and DRVR to ground. compen rises, and dac[9:0] becomes 1000000000, the trial of bit 9.
     - Bit 9 is evaluated.
   * - k = 2 to 10
     - comp keeps or clears bit 11 - k, and the trial of bit 10 - k is set.
     - Bit 10 - k is evaluated.

The start vector leaves the plate of bit 4 low while sampling, so Y stays within about VCM - 15/64 VREF to VCM + 16/64 VREF through every conversion. The drive swap and the bit-9 trial share one edge, so X never moves further than half the full scale from VCM.

The table gives a pol = 0 conversion, which is every conversion with cds = 0. A pol = 1 conversion inverts drive and dac[9:0] throughout (Correlated double sampling).

sample falls only on a falling edge and never pulses at the rising edge of cycle 1, where the drive swaps. compen changes only on rising edges, so the comparator is never strobed in cycle 0, when an evaluation would store its kickback on X and Z.

rst_n must be asserted once after power-up. While it is low, the logic holds cycle 0 with sample asserted, drive and compen low, the DAC at its start vector, code at 0 and valid low, and the comparator's output latch is cleared. The first conversion starts on the first rising edge after a falling edge with rst_n high. If rst_n is released while clk is low, sampling therefore lasts one period longer.

Ranges and offset trim
----------------------

sar_logic registers fsr[1:0], trim[3:0] and cds on the rising edge that starts a sample, which is the cycle 0 edge that also registers the previous code and asserts valid, or the first rising edge after rst_n is released while clk is low. cdc_core and the logic's own sequence are driven only from those registers, so a write never moves a plate while X holds its charge. A write made after valid of conversion k first applies to conversion k+2, because conversion k+1 was set up on the edge that asserted valid. Code k+1 therefore still comes in the old mode, tagged with it. The registers reset to fsr = 00, trim = 1000 and cds = 0. Each code leaves with range[1:0] and pol, the range and the polarity it was converted in. A pin that changes within about 1 us of the registering edge may be taken in part, so the host should write the mode pins just after valid rises. cds is also read by the drive and plate registers on that edge, so a cds write inside that window can leave one conversion's drive or plates at the other polarity's level and its code wrong. Writing just after valid rises leaves about 10 ms before the next registering edge.

The range sets the high level of the DAC plates (vdac) and of the drive (vdrv). VCM is half of VREF, so each range scales the code by exactly 2 against the base range, and the code stays ratiometric to VREF.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 14 18 14 16

   * - Range
     - fsr
     - vdac
     - vdrv
     - Window
     - Pressure window
     - Trim step
     - Trim target at 0 mmHg
   * - base
     - 00
     - VREF
     - VREF
     - 2.04 pF
     - 0 to 520 mmHg
     - 32 codes
     - about 200, or trim = 1000
   * - fine
     - 01
     - VCM
     - VREF
     - 1.02 pF
     - 0 to 260 mmHg
     - 64 codes
     - 220
   * - coarse
     - 10
     - VREF
     - VCM
     - 4.08 pF
     - 0 to 520 mmHg
     - 16 codes
     - 350, out of reach (trim = 1111)

In the fine range one LSB of charge at X halves, so comparator noise and droop double in LSB. The comparator then joins about 1 pF of MIM to each of its drains, which stretches the integration window about sixfold and lowers its noise to about 0.1 mV rms, an estimate from .noise. In the other ranges those capacitors are shorted to VDDA, off the drains. CZ carries 128 units, so Z droops no more than X in the fine range.

The offset trim moves charge in steps of one unit C0 times the drive's high level. That is 32 codes in the base range, 64 in the fine range and 16 in the coarse range, because the trim units follow the drive. Eight units on X are switched by trim_driver in four groups.

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Group
     - Units
     - On DRVS (adds charge as the sensor does)
     - On DRVR (removes charge as Cr does)
   * - t2
     - 4
     - trim[3] = 1 and trim[2] = 1
     - trim[3] = 0 and trim[2] = 0
   * - t1
     - 2
     - trim[3] = 1 and trim[1] = 1
     - trim[3] = 0 and trim[1] = 0
   * - t0
     - 1
     - trim[3] = 1 and trim[0] = 1
     - trim[3] = 0 and trim[0] = 0
   * - tn
     - 1
     - never
     - trim[3] = 0

A group that is on neither drive sits on ground. The shift is exactly trim - 8 units, from -8 to +7, and at trim = 1000 every unit sits on ground, which gives the base mode's window. The units load X alike at every code, so C_X does not change with the trim.

The host calibrates each part once per range at zeroing, where the pressure is known to be 0 mmHg. It converts at 0 mmHg, picks the trim whose code lies nearest the range's target, and then takes the codes at two known pressures for the two-point fit of that range. The range testbenches do the same: a trim search at 0 mmHg, which follows the step that each code suggests over at most four conversions, then five conversions over the range's pressure window, fitted through the end points. In the coarse range the trim can raise the code by at most 112 codes, so the target of 350 is out of reach at every corner and the search ends at trim = 1111.

Correlated double sampling
--------------------------

With cds = 1 the polarity alternates from one conversion to the next, starting with pol = 0. A pol = 0 conversion runs as in the base mode. A pol = 1 conversion samples with drive high and dac[9:0] at the mirrored start vector 1111101111, so DRVS sits at the drive's high level, DRVR at ground, the plate of bit 4 high and every other plate low. On the cycle 1 rising edge drive falls and dac[9:0] becomes 0111111111, the mirrored trial of bit 9, so the signal's charge on X changes sign and the DAC adds charge instead of removing it. sar_logic inverts dac[9:0] and the sense of comp through the whole conversion, so code[9:0] counts the charge that cancelled the signal exactly as a pol = 0 code does.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 26 20

   * - pol
     - drive and dac[9:0] in cycle 0
     - Cycle 1 rising edge
     - Cycles 2 to 10
     - Cycle 0 that follows
   * - 0
     - low, 0000010000
     - drive rises, dac[9:0] = 1000000000
     - comp = 1 keeps the bit under trial
     - drive stays high and dac[9:0] goes to 1111101111 for the pol = 1 sample
   * - 1
     - high, 1111101111
     - drive falls, dac[9:0] = 0111111111
     - comp = 0 keeps the bit under trial, which is held low in dac[9:0]
     - drive stays low and dac[9:0] goes to 0000010000 for the pol = 0 sample

The drive therefore swaps once a conversion and never back, where the base mode swaps it twice. When cds is cleared, the next sample starts with drive low and dac[9:0] = 0000010000 after either polarity. The trim units follow DRVS and DRVR or sit on ground, so the trim mirrors with the drive, and CDS runs in every range.

The host pairs each pol = 0 code with the pol = 1 code that follows it, by their pol tags, and takes their mean. A comparator that trips at X - Z = Vos gives the pol = 0 code (Q - Vos C_X)/q and the pol = 1 code (Q + Vos C_X)/q, where Q is the signal's charge and q one LSB of charge, so the mean carries no offset. The step that the sampling switches leave on X - Z and the leakage that both polarities share cancel in the same way, and the comparator's noise below the frame rate is suppressed. Leakage that depends on which side of VCM a node sits does not cancel. The sensor's base capacitance against Cr and Coff stays in the mean, so the host's two-point fit runs on the means as in the base mode. The output rate stays at 100 S/s as a running mean of two frames, whose first null lies at 50 Hz.

Operating conditions
--------------------

Every figure below is given at three corners. VREF follows the supply, and VCM is half of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD, VREF
     - VCM
     - Temperature
     - MIM and resistors
   * - tt
     - tt
     - 1.80 V
     - 0.90 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0.81 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 0.99 V
     - 70 C
     - low

The testbenches feed the supplies through 10 ohm, VREF through 1 kohm and VCM through 10 kohm. The converter testbench draws each of them as its Norton equivalent, a current source beside the same resistor, so that ngspice has no femtoampere branch current to converge (Conversion stalled on a supply's branch current in the design failures). The clock comes through 1 kohm with 10 ns edges into a kit clock buffer. The sensor model is 1.6 pF at 0 mmHg rising by 2.2 fF/mmHg up to 520 mmHg between x and drvs, with 0.91 pF from x to ground.

Electrical characteristics
--------------------------

Limits are the specification's. Every figure below comes from the CI run of commit 5f516af (``.ci/run`` from a fresh clone with an empty HOME, which runs each block's own testbench at tt, routes the SAR logic and then runs ``signoff run`` on signoff/cdac.toml and signoff/jackdaw.toml), unless another run is named beside it. Both configurations ended SIGNOFF PASS in that run, with all 23 rows of signoff/jackdaw.toml that are not stretch rows met and all six planted faults caught. Every row below met its limit except the stretch rows for droop over 100 ms in the base mode, which are missed at 60 C and 70 C, and the stretch row for the offset left in a CDS pair, which that run did not judge and the CI run of commit 27822df met (Correlated double sampling, below).

Each figure gives its view. "Extracted" means that the DAC array with its T-switches (cdac) is its extracted layout and every other block its schematic. "Schematic" means that every block is its schematic. "Model" means the Python model of the converter, whose parameters come from block runs of the extracted array and the schematic comparator at the same corner and mismatch sample. "Routed" means the SAR logic as placed and routed by the kit's stock OpenROAD flow. "Drawn layout" means the DAC array alone, as signoff/cdac.toml checks it.

Each range is converted at five equally spaced pressures over its window, after a trim search at 0 mmHg in the fine and coarse ranges, and the host's two-point fit passes through the codes at the two ends of the window. The gain is the difference between those two codes divided by the window's span in mmHg.

.. list-table:: Base range (fsr = 00, trim = 1000)
   :header-rows: 1
   :widths: 30 10 11 11 11 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Fit error at 0, 130, 260, 390 and 520 mmHg
     - 1 LSB at tt, 2 LSB at every corner
     - 0 LSB
     - 0.75 LSB
     - 0.5 LSB
     - extracted
   * - Trim (held at 1000, no search)
     -
     - 1000
     - 1000
     - 1000
     - extracted
   * - Codes at 0, 130, 260, 390 and 520 mmHg
     -
     - 123, 259, 395, 531, 667
     - 27, 146, 265, 384, 502
     - 239, 396, 552, 709, 866
     - extracted
   * - Gain, from the codes at 0 and 520 mmHg
     -
     - 1.046 codes/mmHg
     - 0.913 codes/mmHg
     - 1.206 codes/mmHg
     - extracted
   * - Model codes at the five pressures
     -
     - 123, 259, 395, 531, 667
     - 28, 146, 265, 384, 502
     - 239, 396, 552, 709, 866
     - model
   * - Model codes against transistor codes at the five pressures
     - 1 LSB
     - 0 LSB
     - 1 LSB
     - 0 LSB
     - model, extracted
   * - Code noise with quantization, rms
     - 0.7 LSB
     - 0.47 LSB
     - 0.45 LSB
     - 0.51 LSB
     - model, estimate
   * - Droop of the worst node (X) over 10 ms, 70 C
     - 0.5 LSB
     -
     -
     - 0.195 LSB
     - extracted
   * - Droop of the worst node over 10 ms, 0 C to 70 C
     - 0.5 LSB
     -
     -
     - 0.0032 to 0.195 LSB
     - extracted
   * - Droop over 100 ms at 10 S/s, 70 C (stretch row)
     - 0.5 LSB
     -
     -
     - 1.946 LSB, missed
     - extracted
   * - Droop over 100 ms at 10 S/s, 0 C to 70 C (stretch row)
     - 0.5 LSB
     -
     -
     - 0.032 to 1.946 LSB, missed at 60 C (0.74 LSB) and 70 C
     - extracted
   * - Droop with plain switches over 10 ms, 70 C
     -
     -
     -
     - 0.213 LSB
     - schematic
   * - Analog power at 100 S/s (VDDA, VREF and VCM)
     - 30 nW
     - 4.72 nW
     -
     -
     - extracted
   * - X through a conversion
     -
     - 0.500 V to 1.076 V
     - 0.441 V to 0.962 V
     - 0.620 V to 1.262 V
     - extracted
   * - Y through a conversion
     -
     - 0.531 V to 1.353 V
     - 0.474 V to 1.220 V
     - 0.848 V to 1.488 V
     - extracted

.. list-table:: Fine range (fsr = 01, 0 to 260 mmHg)
   :header-rows: 1
   :widths: 30 10 11 11 11 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Fit error at 0, 65, 130, 195 and 260 mmHg
     - 1 LSB at tt, 2 LSB at every corner
     - 0.5 LSB
     - 0 LSB
     - 0.75 LSB
     - extracted
   * - Trim chosen by the trim search (target 220 at 0 mmHg)
     -
     - 1000
     - 1011
     - 0100
     - extracted
   * - Codes at 0, 65, 130, 195 and 260 mmHg
     -
     - 231, 367, 504, 640, 776
     - 231, 350, 469, 588, 707
     - 207, 364, 521, 678, 834
     - extracted
   * - Gain, from the codes at 0 and 260 mmHg
     -
     - 2.096 codes/mmHg
     - 1.831 codes/mmHg
     - 2.412 codes/mmHg
     - extracted
   * - Model codes at the five pressures
     -
     - 232, 368, 504, 640, 776
     - 232, 351, 469, 588, 707
     - 208, 364, 521, 677, 834
     - model
   * - Model codes against transistor codes at the five pressures
     -
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model, extracted
   * - Code noise with quantization, rms
     - 0.7 LSB
     - 0.50 LSB
     - 0.49 LSB
     - 0.53 LSB
     - model, estimate
   * - Droop of the worst node (X) over 10 ms, 70 C
     - 0.5 LSB
     -
     -
     - 0.389 LSB
     - extracted
   * - Analog power at 100 S/s (stretch row)
     - 30 nW
     - 6.92 nW
     -
     -
     - extracted
   * - X through a conversion
     -
     - 0.544 V to 1.080 V
     - 0.454 V to 0.930 V
     - 0.628 V to 1.284 V
     - extracted
   * - Y through a conversion
     -
     - 0.706 V to 1.127 V
     - 0.614 V to 1.015 V
     - 0.866 V to 1.239 V
     - extracted

.. list-table:: Coarse range (fsr = 10, 0 to 520 mmHg)
   :header-rows: 1
   :widths: 30 10 11 11 11 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Fit error at 0, 130, 260, 390 and 520 mmHg
     - 1 LSB at tt, 2 LSB at every corner
     - 0 LSB
     - 0.5 LSB
     - 0.5 LSB
     - extracted
   * - Trim chosen by the trim search (target 350 at 0 mmHg)
     -
     - 1111
     - 1111
     - 1111
     - extracted
   * - Codes at 0, 130, 260, 390 and 520 mmHg
     -
     - 180, 248, 316, 384, 452
     - 132, 191, 251, 310, 369
     - 238, 316, 394, 473, 551
     - extracted
   * - Gain, from the codes at 0 and 520 mmHg
     -
     - 0.523 codes/mmHg
     - 0.456 codes/mmHg
     - 0.602 codes/mmHg
     - extracted
   * - Model codes at the five pressures
     -
     - 181, 249, 317, 385, 453
     - 133, 193, 252, 311, 371
     - 239, 317, 396, 474, 552
     - model
   * - Model codes against transistor codes at the five pressures
     -
     - 1 LSB
     - 2 LSB
     - 2 LSB
     - model, extracted
   * - Analog power at 100 S/s (stretch row)
     - 30 nW
     - 3.63 nW
     -
     -
     - extracted
   * - X through a conversion
     -
     - 0.554 V to 1.026 V
     - 0.474 V to 0.917 V
     - 0.639 V to 1.132 V
     - extracted
   * - Y through a conversion
     -
     - 0.480 V to 1.354 V
     - 0.420 V to 1.219 V
     - 0.527 V to 1.487 V
     - extracted

.. list-table:: Correlated double sampling (cds = 1, base range, trim = 1000, 0 to 520 mmHg)
   :header-rows: 1
   :widths: 30 10 11 11 11 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Fit error of the pair means at 0, 130, 260, 390 and 520 mmHg
     - 1 LSB at tt, 2 LSB at every corner
     - 0.375 LSB
     - 0.625 LSB
     - 0.375 LSB
     - extracted
   * - pol = 0 codes at the five pressures
     -
     - 123, 259, 395, 531, 667
     - 27, 146, 265, 384, 502
     - 239, 396, 552, 709, 866
     - extracted
   * - pol = 1 codes at the five pressures
     -
     - 125, 261, 397, 533, 668
     - 29, 147, 266, 385, 503
     - 241, 398, 554, 711, 867
     - extracted
   * - Pair means at the five pressures
     -
     - 124, 260, 396, 532, 667.5
     - 28, 146.5, 265.5, 384.5, 502.5
     - 240, 397, 553, 710, 866.5
     - extracted
   * - Model pair means at the five pressures
     -
     - 124, 260, 396, 532, 668
     - 28.5, 146.5, 265.5, 384.5, 503
     - 240, 397, 553, 710, 866.5
     - model
   * - Model pair means against transistor pair means
     -
     - 0.5 LSB
     - 0.5 LSB
     - 0 LSB
     - model, extracted
   * - Code noise of the pair means with quantization, rms
     -
     - 0.33 LSB
     - 0.32 LSB
     - 0.36 LSB
     - model, estimate
   * - Comparator offset sigma left in the pair's mean, the offset row's 20 samples (stretch row)
     - 3 mV
     - 0.027 mV, judged in the CI run of 27822df (2.34 mV without the pair)
     -
     -
     - extracted
   * - Droop's code error over 100 ms at 10 S/s, 70 C, left in the pair's mean (stretch row)
     - 0.5 LSB
     -
     -
     - 0.0026 LSB (without the pair 0.0103 LSB of X - Z, and X alone 1.946 LSB)
     - extracted
   * - Droop's code error over 10 ms, 70 C, left in the pair's mean
     -
     -
     -
     - 0.0003 LSB (without the pair 0.0010 LSB of X - Z)
     - extracted
   * - Analog power at 100 S/s (stretch row)
     - 30 nW
     - 3.81 nW (4.72 nW with cds = 0)
     -
     -
     - extracted
   * - Drive's share of the analog power
     -
     - 0.75 nW (1.51 nW with cds = 0)
     -
     -
     - extracted
   * - Power of the SAR logic at 1.1 kHz, typical library
     -
     - 5.05 nW (4.97 nW with cds = 0)
     -
     -
     - routed
   * - Whole macro at 100 S/s
     -
     - 9.14 nW, 91.4 pJ a conversion
     -
     -
     - extracted, routed
   * - X through the pol = 1 decisions
     -
     - 0.490 V to 1.100 V
     - 0.441 V to 1.043 V
     - 0.538 V to 1.138 V
     - extracted
   * - Y through the pol = 1 decisions
     -
     - 0.444 V to 1.296 V
     - 0.398 V to 1.167 V
     - 0.490 V to 1.237 V
     - extracted
   * - X through a pair, from the end of each sample to the start of the next
     -
     - 0.490 V to 1.330 V
     - 0.382 V to 1.278 V
     - 0.538 V to 1.313 V
     - extracted
   * - Y through a pair, from the end of each sample to the start of the next
     -
     - 0.444 V to 1.353 V
     - 0.398 V to 1.220 V
     - 0.490 V to 1.488 V
     - extracted
   * - DRVS through a pair
     -
     - -0.059 V to 1.879 V
     - -0.056 V to 1.689 V
     - -0.061 V to 2.070 V
     - extracted
   * - DRVR through a pair
     -
     - -0.127 V to 1.881 V
     - -0.152 V to 1.711 V
     - -0.114 V to 2.055 V
     - extracted

.. list-table:: Common to every range
   :header-rows: 1
   :widths: 30 10 11 11 11 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - INL, worst of 10 mismatch samples
     - 1 LSB
     - 0.32 LSB
     - 0.27 LSB
     - 0.37 LSB
     - model
   * - DNL, worst of 10 mismatch samples
     - 0.75 LSB
     - 0.31 LSB
     - 0.44 LSB
     - 0.25 LSB
     - model
   * - DNL of the nominal array without mismatch
     - 0.75 LSB
     - 0.13 LSB
     -
     -
     - model
   * - Comparator input noise, rms (estimate from .noise), base and coarse ranges
     -
     - 178 uV
     - 155 uV
     - 210 uV
     - schematic
   * - Comparator input noise, rms (estimate from .noise), fine range
     -
     - 99 uV
     - 88 uV
     - 113 uV
     - schematic
   * - Comparator delay, base and coarse ranges
     -
     - 31 ns
     -
     -
     - extracted
   * - Comparator delay, fine range
     -
     - 143 ns
     -
     -
     - extracted
   * - Comparator offset sigma, 20 samples, as drawn (stretch row)
     - 3 mV
     - 2.34 mV
     -
     -
     - extracted
   * - DRVS through a conversion, base range
     -
     -
     -
     - -0.061 V to 2.171 V
     - extracted
   * - DRVR through a conversion, base range
     -
     -
     -
     - -0.043 V to 2.033 V
     - extracted
   * - Power of the logic pin buffers (VDDD)
     -
     - 0.29 nW
     -
     -
     - extracted
   * - Power of the SAR logic at 1.1 kHz, typical library, cds = 0
     -
     - 4.97 nW
     -
     -
     - routed
   * - Whole macro at 100 S/s, base range
     -
     - 9.98 nW, 99.8 pJ a conversion
     -
     -
     - extracted, routed
   * - Energy per conversion step, base range
     -
     - 160 fJ
     -
     -
     - extracted, routed, model
   * - Logic testbench failures, RTL, synthesised and routed netlists
     - 0
     - 0
     -
     -
     - RTL, synthesised, routed
   * - Outputs unknown after reset, RTL, synthesised and routed netlists
     - 0
     - 0
     -
     -
     - RTL, synthesised, routed
   * - Cells of the SAR logic, without tap and fill cells
     -
     - 244, of which 45 registers, 49 timing repair buffers and 5 clock buffers (213 after synthesis)
     -
     -
     - routed
   * - Routing violations of the SAR logic
     - 0
     - 0
     -
     -
     - routed
   * - Worst setup and hold slack, slow and fast library corners, 5 % derate
     - 0 ns
     - 997.97 ns, 0.247 ns
     -
     -
     - routed
   * - DRC errors of the DAC array
     - 0
     - 0
     -
     -
     - drawn layout
   * - LVS of the DAC array
     - match
     - match
     -
     -
     - drawn layout, extracted

.. list-table:: Rise above VREF (largest v(drvs) - v(vref) and v(vdac) - v(vref) through the conversion bench's run)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Mode
     - DRVS, tt
     - DRVS, ss_cold
     - DRVS, ff_hot
     - vdac, tt
     - vdac, ss_cold
     - vdac, ff_hot
   * - base range
     - 127 mV
     - 152 mV
     - 207 mV
     - 18 mV
     - 21 mV
     - 35 mV
   * - fine range
     - 119 mV
     - 110 mV
     - 119 mV
     - 3 mV
     - 2 mV
     - 34 mV
   * - coarse range
     - -769 mV
     - -680 mV
     - -846 mV
     - 1 mV
     - 1 mV
     - 1 mV
   * - CDS, base range
     - 83 mV
     - 73 mV
     - 95 mV
     - 16 mV
     - 3 mV
     - 35 mV
   * - CDS, fine range (``make cds-ranges`` at commit 152fa4e)
     - 60 mV
     - 57 mV
     - 66 mV
     - 3 mV
     - 2 mV
     - 34 mV
   * - CDS, coarse range (``make cds-ranges`` at commit 152fa4e)
     - -809 mV
     - -680 mV
     - -904 mV
     - 3 mV
     - 2 mV
     - 3 mV
   * - Change from the fine to the coarse range (review of the ranges)
     - 180 mV for 3 to 5 ns
     -
     -
     -
     -
     -
   * - Change from the coarse to the base range (review of the ranges)
     -
     -
     -
     -
     - 55 mV
     -

The fit error is the largest distance of a code from the host's two-point fit. The fit passes through two whole codes at the ends of four equal pressure steps, so the fit error comes in steps of 0.25 LSB, and it includes the quantization of the inner codes and of both fit points. The model converts the same pressures from block runs at the same corner. The specification judges its agreement with the transistors in the base range only, and in the other ranges the table gives the largest difference between the printed codes. The model lies within 1 LSB of the transistors everywhere except in the coarse range, where it reads 2 LSB high at 130 and 520 mmHg at ss_cold and at 260 mmHg at ff_hot. Around the carries at tt, ``make carries`` at commit 7283adc (bisected to 0.02 LSB, extracted) places the transistor transitions within 0.28 LSB of the model's at 255/256 and within 0.04 LSB at 511/512.

INL and DNL are taken in the base range by code density over a slow ramp from 0 to 520 mmHg with 16 points a code, so 0.0625 LSB is their resolution. The DAC's linearity in its own LSB does not depend on the level its plates swing to, so INL and DNL in LSB hold in every range.

Code noise is the rms distance of each code from the input placed within its noiseless code, with the sampled kT/C noise of X and Z and the comparator noise drawn at each conversion. One LSB of charge at X halves in the fine range, and the comparator's integration capacitors bring its noise down by about the same factor, so the fine range's code noise stays close to the base range's. The coarse range has neither a code-noise row nor a droop row.

ngspice devices are silent in a transient, so the comparator noise is an estimate from .noise. It is the input pair's noise with the drains held inside the integration window, weighted by the integrator over the window from the strobe until the drains have fallen 0.3 V. At tt that window is 8.6 ns, and 55 ns in the fine range, where about 1 pF of MIM joins each drain. The estimate is 0.32 to 0.40 LSB at X over the corners in the base and coarse ranges and 0.37 to 0.43 of the fine range's LSB in the fine range, and the code noise rests on it. The comparator testbench decides ±2 LSB correctly at tt in both settings.

Droop is a node's drift over the 10 ms hold divided by its own step when the LSB toggles, or by the step at X for Z. CZ carries 128 units, so X sets the droop at every temperature. Each of X, Y and Z carries one 0.42/0.15 um drain, which leaks about 68 fA at ff_hot and 70 C, and no other junction balances it. Droop falls steadily with temperature, from 0.195 LSB at 70 C to 0.074 LSB at 60 C, 0.028 LSB at 50 C and 0.011 LSB at 40 C. X and Z leak alike, so X - Z, which the comparator sees, drifts only 0.0010 LSB in the base range and 0.0021 LSB in the fine range. In the fine range X droops 0.389 LSB and Z 0.387 LSB, each against the fine range's LSB at X, and Y 0.012 LSB. The copy with plain switches droops about as much as the T-switch array, because every node is sampled at VCM and the purge of the middle node changes only the channel current. signoff/cdac.toml also meets the 0.5 LSB droop row on the drawn array alone.

The analog power is the charge delivered by VDDA, VREF and VCM times each source's voltage. At tt in the base range VREF takes 3.60 nW, VDDA 1.10 nW and VCM 0.03 nW. In the fine range VDDA takes 4.86 nW, VREF 1.60 nW and VCM 0.46 nW, because the comparator charges about 1 pF more on each drain at every decision. The drive's share is the net charge that range_switch passes into vdrv from VREF or VCM times that source's voltage, and it is part of the analog power. It is 1.51 nW in the base and fine ranges and 0.23 nW in the coarse range, whose drive swings to VCM. The pin buffers draw 0.28 nW to 0.31 nW from VDDD over the ranges and CDS, which is reported apart. The logic power is OpenSTA's report for the routed netlist at the typical library (25 C, 1.8 V), with the switching activity of ten conversions from a gate-level run with the mode pins held at fsr = 00, trim = 1000 and cds = 0, and of a second run with cds = 1. The whole macro adds the analog power, the pin buffers and the logic. The energy per conversion step is the whole macro's energy per conversion divided by 2 to the power of the effective number of bits, 9.28. That is 10 less log2 of the model's code noise at tt (0.4749 LSB) over the 0.289 LSB of quantization alone.

In CDS the conversion bench converts each pressure as a pol = 0 and a pol = 1 pair, and the host's fit runs through the pair means. The pol = 0 codes equal the base range's, and the pol = 1 codes lie one or two codes above them, because the comparator offset enters the two polarities with opposite signs. That split is quantized to one or two codes, so the means carry half-code steps that the line through the end points does not follow. Their fit error comes in steps of 0.125 LSB and is 0.375 to 0.625 LSB over the corners, against 0 to 0.75 LSB for the pol = 0 codes alone. The model converts both polarities from the same block runs, and its pair means lie within 0.5 LSB of the transistors' at every corner. No row judges that agreement.

Through the pol = 1 decisions X stays between 0.44 V and 1.14 V and Y between 0.40 V and 1.30 V over the corners. In a pol = 1 conversion X is lowest for a few nanoseconds at the cycle 1 edge, where the drive falls ahead of the plates that the MSB trial raises, and highest at the end of the conversion, when the plates go to the next sample's start vector. The lowest X of a pair, 0.382 V at ss_cold, comes at the end of the pol = 0 conversion, when the plates go to the mirrored start vector. DRVR dips to -0.152 V at ss_cold in CDS, against at most -0.043 V in the base range.

CDS in the fine and coarse ranges is not part of CI. ``make cds-ranges`` ran it at commit 152fa4e, whose circuits and benches are those of 5f516af. Each range first runs its trim search at 0 mmHg on the pair means, and picks the same trims as the range benches. No row judges these runs, and every fit error lies within the CDS rows' limits.

.. list-table:: Correlated double sampling in the fine and coarse ranges (``make cds-ranges`` at commit 152fa4e, extracted)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Fine range, trim
     - 1000
     - 1011
     - 0100
   * - Fine range, pair means at 0, 65, 130, 195 and 260 mmHg
     - 232.5, 368.5, 505, 641, 777
     - 232.5, 351.5, 470, 589, 708
     - 208.5, 365, 522, 679, 835
   * - Fine range, fit error of the pair means
     - 0.25 LSB
     - 0.25 LSB
     - 0.625 LSB
   * - Fine range, model pair means against transistor pair means
     - 0.5 LSB
     - 0.5 LSB
     - 1 LSB
   * - Coarse range, trim
     - 1111
     - 1111
     - 1111
   * - Coarse range, pair means at 0, 130, 260, 390 and 520 mmHg
     - 181.5, 249.5, 317.5, 385.5, 453
     - 133.5, 192.5, 252, 311.5, 370.5
     - 239.5, 317.5, 396, 474.5, 552.5
   * - Coarse range, fit error of the pair means
     - 0.375 LSB
     - 0.25 LSB
     - 0.25 LSB
   * - Coarse range, model pair means against transistor pair means
     - 0.5 LSB
     - 1 LSB
     - 0.5 LSB

The code noise of the pair means comes from the model, which converts its slow ramp in both polarities, each with its own noise draws, and takes the rms distance of each mean from the input. It is 0.32 to 0.36 LSB over the corners, against 0.45 to 0.51 LSB for one conversion, with the comparator noise again an estimate from .noise. A noiseless converter gives 0.289 LSB there when its two polarities read alike and 0.144 LSB when they lie half an LSB apart.

The offset bench runs its trip search on each of the 20 mismatch samples a second time, with the macro held as a pol = 1 conversion holds it, and prints half the difference of the two trip points (offset_cds_mv), which is the offset left in the pair's mean. Over the 20 samples its sigma is 0.027 mV, against 2.34 mV for one conversion, with a mean of -0.012 mV and the largest sample 0.065 mV in magnitude. That sigma lies at the trip search's resolution, 26 uV in pol = 1 and 36 uV in pol = 0, and the pair cancels the offset to within what the bench resolves. signoff reported the stretch row offset_cds_sigma as not measured in that run, because it took 0.027 for a figure that had lost its unit's prefix, so the row was not judged there. The sigma above is computed from the 20 printed values, and the offset bench's configuration now lists offset_cds_mv as printed in mV. The CI run of commit 27822df judged the row and met it with the same 0.027 mV.

In CDS the droop bench holds a second copy of the drawn array at the levels of a pol = 1 conversion, with the drive and every plate at the other rail, and half the difference between the two copies' drift of X - Z is the code error left in the pair's mean. Over 100 ms at ff_hot and 70 C, X droops 1.946 LSB by its own step and Z nearly as much, so one conversion's code moves by only the 0.0103 LSB of X - Z, and the pair's mean keeps 0.0026 LSB, which meets the stretch row at 10 S/s. Over 10 ms the mean keeps 0.0003 LSB. Most of what is left comes from the bench's gmin of 1e-15 S across each junction, which draws more current at the higher level. A rerun of the deck with gmin at 1e-17 S, made while the bench was built, brought X's part down to about 0.0001 LSB, so 0.0026 LSB is an upper bound set by the bench. The stretch row droop_10sps stays each node's own droop and is still missed at 1.946 LSB.

In CDS the drive swaps once a conversion instead of twice, so its share of the analog power halves, from 1.51 nW to 0.75 nW, and the analog power falls from 4.72 nW to 3.81 nW (VDDA 1.08 nW, VREF 2.63 nW and VCM 0.10 nW). The routed logic draws 5.05 nW with cds = 1 against 4.97 nW with cds = 0, and the whole macro in CDS takes 9.14 nW.

The pfets that pass DRVS and vdac have their n-wells on VREF, and every conversion bench prints the largest rise of each above the VREF node inside the macro. That node sits behind the bench's 1 kohm source resistance, so the rise can exceed a node's peak less the supply. At ff_hot in the base range DRVS peaks at 2.171 V, 0.19 V above the 1.98 V supply and 207 mV above the VREF node, at the swap back that ends a conversion, where the DAC plates return to the start vector at the same time. Every rise of DRVS comes at a drive swap and lasts a few nanoseconds. The drive_switch testbench alone has no plates beside it and gives a smaller excursion. In CDS the drive never swaps back, and DRVS rises at most 95 mV above VREF. In the coarse range the drive swings to VCM and DRVS stays at least 0.68 V below VREF, which the table gives as negative figures. The conversion benches never change the range. The range-change figures in the table come from the review of the ranges, whose own runs on the extracted array measured them and which no CI bench repeats. The n-well junctions are therefore forward biased by at most about 0.2 V, and only for nanoseconds.

Setup slack is set by the 1 us bound that the SDC puts on rst_n and the mode pins, and hold slack by a code register's path back to its own input at the fast corner (0.908 ns at the slow corner).

Main curves
-----------

.. figure:: codes.png

   Codes against pressure at tt, ss_cold and ff_hot. Dots are the transistor codes of the conversion bench (extracted), crosses the model's codes at the same pressures, thin lines the model's slow ramp, and dashed lines the host's two-point fit through the transistor codes at 0 and 520 mmHg. The lower panel gives each code's distance from its own two-point fit, with the corners moved a few mmHg apart. Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: ranges.png

   Codes against pressure in the fine range (0 to 260 mmHg, circles) and the coarse range (0 to 520 mmHg, squares) at tt, ss_cold and ff_hot, each after the trim search at 0 mmHg, with the trim it chose in the legend (transistors, extracted). The lower panel gives each code's distance from the host's two-point fit through the codes at the window's ends, with the corners moved a few mmHg apart. Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: cds.png

   Correlated double sampling in the base range at trim = 1000, at tt, ss_cold and ff_hot (transistors, extracted). The upper panel gives the pol = 1 code less the pol = 0 code at each pressure. The lower panel gives the distance from the host's two-point fit of the pol = 0 codes alone (crosses, dashed) and of the pair means (dots), with the corners moved a few mmHg apart. Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: linearity.png

   INL and DNL by code density over a slow ramp of 16 points a code (model, nominal array without mismatch). INL is drawn at every corner and DNL at tt. The table gives the worst of the 10 mismatch samples instead. Each DNL step at tt is one or two ramp points of 1/16 LSB. Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: droop_time.png

   Drift of X and Z at ff_hot and 70 C from the start of hold, in LSB at X, for the T-switch array (extracted), its schematic copy and a schematic copy with plain switches. Each colour and line style holds two lines, for Y at the low and the high end of its swing, which coincide. On the extracted array X and Z drift alike (0.195 LSB on X over 10 ms), so X - Z, which the comparator sees, moves 0.001 LSB. The schematic T-switch copy and the plain copy coincide (0.213 LSB on Z over 10 ms), because every node is sampled at VCM, so the gap to the extracted array comes from the extraction and not from the switch. Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: droop_temperature.png

   Droop over 10 ms at ff_hot with the temperature set from 0 C to 70 C, for the worst node (X) and for the difference X - Z that the comparator sees (extracted). Drawn by doc/plots.py from the CI run of commit 5f516af (``python3 doc/plots.py build/signoff/jackdaw``).

.. figure:: cdac_layout.png

   The drawn DAC array with its T-switches, with units coloured by group, the dummy ring, the metal1 shield and the metal4 top-plate routes (drawn layout). Drawn by doc/cdac_layout.py, which ``make plots`` runs, from the layout of commit 18ccf08, whose node switches have the shorter node-side drain.

Limits of use
-------------

X carries no ESD structure, because the sensor is bonded on the die and X never reaches a pad. A pad's diodes on X would leak about 20 pA at 70 C and move the code by tens of LSB in one conversion.

The converter is characterized with a 1.1 kHz clock only. A slower clock lengthens the hold, and over a 100 ms conversion (10 S/s) the droop at ff_hot reaches 1.946 LSB at 70 C and 0.74 LSB at 60 C in the base range, which misses the 0.5 LSB stretch row. X and Z droop alike, so one conversion's code moves by 0.0103 LSB at 70 C, and a CDS pair's mean keeps 0.0026 LSB of it.

VREF and VCM come from outside the macro and are not generated on the die. The code is ratiometric to VREF. VCM is half of VREF in every testbench, and other levels have not been simulated.

No block contains a feedback amplifier or a self-biased circuit, so no stability or start-up figure applies.

The offset trim only places the window, in whole steps chosen at 0 mmHg. The host's two-point fit removes what is left of the comparator offset and the sensor's base capacitance, together with the gain of the array.

In the coarse range the trim raises the code by at most 112 codes, seven steps of 16, so the target of 350 at 0 mmHg cannot be met. The trim search ends at trim = 1111 at every corner, with the code at 0 mmHg between 132 and 238.

The extracted netlist keeps about 3.5 fF from each unit's top-plate contact to its own bottom plate, which the MIM's top plate screens on silicon. The codes in this datasheet therefore sit about 40 codes below those expected on silicon. In the base range at trim = 1000 the lowest code is 27 (ss_cold, 0 mmHg) and the highest 866 (ff_hot, 520 mmHg), which leaves 27 codes below the window and 157 above it, up to the top code 1023. With the sensor's base capacitance 60 fF low or high, the host's trim keeps at least 188 codes at each end (``make spread`` at commit 7283adc, ss_cold and ff_hot, extracted).
