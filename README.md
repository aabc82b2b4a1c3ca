# Jackdaw-cdc

Jackdaw-cdc is a 10-bit successive-approximation capacitance-to-digital converter for the pressure channel of an implantable intracranial-pressure monitor, on SKY130 at transistor level. It converts at 100 S/s from a 1.1 kHz clock, on under 30 nW of analog power, from 1.62 V to 1.98 V and 0 C to 70 C.

The sensor and an on-chip 1.6 pF reference form a half-bridge whose shared electrode is the comparator input X. Both are driven in antiphase, so the charge left on X is the drive's high level times their difference. A split capacitive DAC of five plus five bits cancels that charge by successive approximation against a StrongARM comparator, whose other input Z is sampled with X. Every floating node (X, the LSB-side node Y and Z) is sampled to VCM through a purging T-switch. The switch on each node is the narrowest nfet the kit draws, so that its drain junction, which sets the droop, is as small as it can be. The SAR logic is SystemVerilog for sky130_fd_sc_hd and runs inside the whole-circuit transient through ngspice's d_cosim and Verilator.

While the T-switch holds, its middle node is kept at VCM and the gate of the node device M1 at ground, so M1's channel stays off. Because X, Y and Z are all sampled at VCM, this does not remove M1's drain-source voltage during the conversion: X swings over about 0.44 V to 1.26 V and Y over 0.47 V to 1.49 V against the middle node at VCM, so M1 sees up to about 0.5 V. Droop is set by M1's drain junction either way, which is why a copy with plain switches droops about as much (droop_plain). The switch's on-resistance is about 3.5 Mohm at ss_cold, near threshold, which still settles X in the 455 us sample.

The converter has three full-scale ranges and an offset trim, set by the host's mode pins and described under Modes.

## Block diagram

```
            VREF  VCM                                    VCM
             |     |                                      |
   fsr --[range_switch]-- vdrv, vdac                      |
             |                                            |
   drive --[drive_switch]-- DRVS --||-- Cs (sensor, off chip)
             |  (vdrv)                 \            T-switch
             +------------- DRVR --||-- Cr ---+---- X ----[tswitch]-- VCM
   trim --[trim_driver]-- t2 t1 t0 tn --||----+     |
                                              |     |
   dac[9:0] --[dac_driver]-- b[9:0] --[cap_array]   +--(+)
              (vdac)                    | Y --[tswitch]-- VCM   [comparator]--> comp
                                        |               Z --(-)
                              CZ --- Z -+--[tswitch]-- VCM
   clk, rst_n, comp, fsr, trim --> [sar_logic] --> sample, drive, compen, dac[9:0], fsr, trim to cdc_core
                                               --> code[9:0], range[1:0], valid to the host
```

| Block | Source | Function |
|---|---|---|
| tswitch | xschem/tswitch.sch | purging T-switch, three minimum nfets, one minimum drain on the node |
| cap_array | xschem/cap_array.sch | 257 MIM units of 63.8 fF and two trim capacitors: split DAC, bridge, Cye, Cr, Coff, eight offset-trim units on X and 128 units of CZ |
| cdac | spice/cdac.spice, layout/cdac.tcl | cap_array with T-switches on X, Y and Z; the drawn block |
| range_switch | xschem/range_switch.sch | makes the DAC's high level vdac and the drive's high level vdrv, each VREF or VCM by the range |
| dac_driver | xschem/dac_driver.sch | bottom-plate drivers between ground and vdac; a dac bit at 1 pulls its plate low |
| drive_switch | xschem/drive_switch.sch | transmission-gate half-bridge drive between ground and vdrv, both plates swapped in one short break-before-make step |
| trim_driver | xschem/trim_driver.sch | puts each group of offset-trim units on DRVS, on DRVR or on ground |
| comparator | xschem/comparator.sch | StrongARM latch with a set-reset output latch cleared by rst_n; extra integration capacitance in the fine range |
| cdc_core | spice/cdc_core.spice | the analog macro, with kit buffers on every logic pin and MIM decoupling on VREF (10.9 pF), VCM (1.8 pF), vdrv (3.6 pF) and vdac (1.8 pF) |
| sar_logic | rtl/sar_logic.sv | conversion control and the mode registers; sample released by a falling-edge register |
| flow | flow/ | sar_logic through the kit's stock OpenROAD flow (sky130hd), timed at the slow and fast library corners |

The start vector is dac[9:0] = 0000010000, which leaves the plate of LSB-side bit 4 low while sampling (plates b[9:0] = 1111101111). Y then stays between VCM - 15/64 VREF and VCM + 16/64 VREF.

Every pfet that passes VREF, VCM or a level taken from them (DRVS, DRVR, vdac, vdrv, a plate) has its n-well on VREF. VCM is derived from VREF and never above it, so no power-up order and no steady level can forward bias one of those junctions. Edges can, by up to about 0.2 V for a few nanoseconds (Codes in each range).

## Modes

sar_logic takes the mode pins on the rising edge that starts a sample and drives cdc_core and its own sequence only from those registers, so a write never moves a plate while X holds its charge. That edge also registers the finished code and raises valid, so a write made after valid of conversion k first applies to conversion k+2: the conversion already started at that edge still runs in the old mode, and its code is tagged with it. Every code leaves tagged with the range and the polarity it was converted in. A conversion runs back to back with the next, and a pin that changes within about 1 us of the registering edge may be taken in part, so the host should write the mode pins just after valid rises. cds is also read by the drive and plate registers on that edge, so a cds write inside that window can leave one conversion's drive or plates at the other polarity's level and its code wrong. Writing just after valid rises leaves about 10 ms before the next registering edge.

| Port of sar_logic | Direction | Function |
|---|---|---|
| fsr[1:0] | input | range: 00 base, 01 fine, 10 coarse; 11 behaves as 00 |
| trim[3:0] | input | offset trim, offset binary: the window moves by trim - 8 steps, and 1000 is no shift |
| cds | input | correlated double sampling: 1 alternates the polarity from one conversion to the next |
| range[1:0] | output | range of the code that valid marks |
| pol | output | polarity of the code that valid marks |
| core_fsr[1:0], core_trim[3:0] | output | the registered mode, to the pins fsr1, fsr0 and trim3 to trim0 of cdc_core |

After reset the registers hold fsr = 00, trim = 1000 and cds = 0, and the first conversion after a reset released while the clock is high runs in that mode. A reset released while the clock is low lets the first conversion take the pins.

The range scales the charge that the DAC and the drive put on X against each other, with no new unit. range_switch makes two rails. vdac is the DAC plates' high level and vdrv the high level of the drive (DRVS and DRVR, and so of the sensor, Cr, Coff and the trim units). VCM is half of VREF, so each range scales the code by exactly 2 and the code stays ratiometric.

| Range | fsr | vdac | vdrv | Window | Pressure window | Codes per mmHg at tt | Trim step | Target code at 0 mmHg |
|---|---|---|---|---|---|---|---|---|
| base | 00 | VREF | VREF | 2.04 pF | 0 to 520 mmHg | 1.05 | 32 codes | 200, or trim = 1000 |
| fine | 01 | VCM | VREF | 1.02 pF | 0 to 260 mmHg | 2.1 | 64 codes | 220 |
| coarse | 10 | VREF | VCM | 4.08 pF | 0 to 520 mmHg | 0.52 | 16 codes | 350 |

The fine range halves one LSB of charge at X, so the comparator noise and the droop in LSB double. The comparator joins about 1 pF of MIM integration capacitance to each of its drains in the fine range, which lengthens the integration window about sixfold and brings its noise to about 0.1 mV rms (an estimate from .noise), and CZ carries 128 units so that Z droops no more than X. In the base and coarse ranges those capacitors are held at VDDA, off the drains.

The offset trim moves the window in steps of one unit C0 times the drive's high level, which is 32 base codes. Eight units on X are switched by trim_driver in groups of four (t2), two (t1), one (t0) and one (tn). Group tk sits on DRVS when trim[3] and trim[k] are both set, on DRVR when both are clear, and on ground otherwise, and tn sits on DRVR when trim[3] is clear. A unit on DRVS adds charge as the sensor does and one on DRVR takes it away as Cr does, so the step is exactly trim - 8 units. At trim = 1000 every unit sits on ground, which gives the window of the base mode, and the units add the same capacitance to X at every code.

The host knows one pressure well, 0 mmHg at zeroing. It picks the trim there once per part and range, as the code nearest the range's target, and then fits a straight line through the codes at two known pressures as in the base mode. The range benches do the same: a trim search at 0 mmHg at each corner, then five conversions over the range's pressure window, fitted through the end points. In the coarse range the trim moves the code by at most 112 codes upward, so the target of 350 is out of reach and the search ends at trim = 1111.

### Correlated double sampling

With cds = 1 the polarity alternates. The first conversion after cds is taken has pol = 0 and runs exactly as in the base mode. A pol = 1 conversion samples with the drive high (DRVS at the drive's high level, DRVR at ground) and the DAC at the mirrored start vector, and swaps the drive low on the cycle 1 rising edge, so the signal's charge on X changes sign. The logic inverts dac and the sense of comp, so the DAC adds charge where a pol = 0 conversion removes it, and the code counts the charge that cancelled the signal in the same way. An ideal converter therefore gives the same code in both polarities. At the end of each conversion the drive and the plates go straight to the levels that the next polarity samples with, so the drive swaps once a conversion and never back.

| Polarity | Drive while sampling | dac while sampling | Cycle 1 rising edge | comp = 1 |
|---|---|---|---|---|
| 0 | low (DRVS at ground) | 0000010000 | DRVS to the drive's high level, MSB trial | keeps the bit |
| 1 | high (DRVS at the drive's high level) | 1111101111 | DRVS to ground, MSB trial | drops the bit |

The host pairs each pol = 0 code with the pol = 1 code that follows it, by their pol tags, and takes the mean of the two. If the comparator trips at X - Z = Vos, the pol = 0 code is (Q - Vos C_X)/q and the pol = 1 code (Q + Vos C_X)/q, where Q is the signal's charge and q one LSB of charge, so the offset cancels in the mean. The step that the sampling switches leave on X - Z when sample falls and the part of the leakage that both polarities share cancel in the same way, and the comparator's low-frequency noise is suppressed. Leakage that depends on which side of VCM a node sits does not cancel. The mean still holds the sensor's base capacitance against Cr and Coff, so the host fits its straight line through the means as in the base mode. The output rate stays at 100 S/s as a running mean of two frames, whose first null lies at 50 Hz.

When cds is cleared, the next sample starts from the base drive level and start vector, whichever polarity came last. CDS runs in every range, and the trim mirrors with the drive, because its units follow DRVS and DRVR or sit on ground. Its rows are judged in the base range at trim = 1000.

## Layout

The DAC array and its three T-switches (cdac) are drawn by `layout/cdac.tcl` in Magic from the kit's own generators, with `make layout`. The 257 units and two trim capacitors sit on an 8.56 um by 11.2 um grid, in a ring of dummy units tied to vss: eight rows of CZ, five rows of the X side and four rows of the Y side. The bit groups of each side are placed in point-symmetric pairs, so each group's centroid is at the centre of its region. The offset-trim groups t2 and t1 sit in point-symmetric pairs in the X rows and t0 and tn pair with each other beside the centre, with dummies in the X rows' spare places. Bottom plates are routed on metal2 over a grounded metal1 shield, on twelve tracks under each X row. The top plates of X and Z reach metal4 channels below their rows and those of Y a channel above, every channel over a grounded metal3 strip, and a grounded metal4 strip separates the X and Y rows. The node switch on X, Y and Z is the generator's 0.42/0.15 um nfet with its outer drain on the node, copied into a cell of its own whose node-side drain is redrawn 0.265 um long instead of 0.29 um. That is the shortest contacted drain that licon.11, licon.5 and poly.7 allow, and it leaks about 6 % less than the generator's. `make plots` redraws the plot below from the built layout.

![cdac layout](doc/cdac_layout.png)

The drawn block has its own sign-off configuration, `signoff/cdac.toml`, which holds DRC, LVS and the droop row on its extraction. In `signoff/jackdaw.toml` cdac carries its layout, so the droop, conversion, power, offset and comparator benches simulate the extracted array, while every other block is simulated from its schematic. signoff labels a row "on the schematic" whenever any block of its bench is a schematic, so the rows below that name the extracted array read that way in its report although cdac is simulated from its extraction.

Magic extracts about 3.5 fF from each unit's metal4 top-plate contact to its own metal3 bottom plate, inside the footprint where the MIM's top plate lies between the two. Coff is trimmed with that coupling left out, because the top plate screens it, so on silicon the codes would keep about 60 codes of margin at each end of the range. The extracted netlist keeps it, so on the extracted array every unit reads about 5.5 % large and the codes sit about 40 codes low. In the CI run of commit 5f516af the base range at trim = 1000 gives code 27 at ss_cold and 0 mmHg and code 866 at ff_hot and 520 mmHg, which leaves 27 codes of margin below the window and 157 above it, up to the top code 1023. Cye keeps the coupling, because it lies on every unit on both sides of the bridge ratio.

## Model

`jackdaw/model.py` is the converter's behavioural model. It writes the charge balance of the half-bridge against the split array: a trial moves X by the sum over all plates of each plate's weight times its voltage step, over all the capacitance of X. Each weight is the charge that a plate pushes into X with X held, through the bridge for the plates on Y. The comparator keeps a bit when X - Z, less its offset, is positive, or negative in a pol = 1 conversion, which samples with the drive high and the mirrored start vector and drives the DAC with the inverted vector. Leakage onto X, Y and Z is added along the conversion at each node's level, and the sampled kT/C noise of X and Z and the comparator noise are drawn as Gaussians with fixed seeds.

The model bench (`model`) takes every parameter from block runs at the corner and mismatch sample that signoff gives it. An AC run of the extracted array, with the sensor at 0 mmHg and the comparator on X and Z, gives each plate's weight, the capacitances of X and Z, the coupling from X to Z and the gains onto Y. A DC sweep gives each node's leakage against its voltage at the corner and from 0 C to 70 C. The comparator's offset, the step left on X - Z when the sample is released and its integration window come from a trip search on the whole macro (the fixture of the offset bench). The comparator noise is an estimate from .noise of the input pair with its drains held inside the integration window, weighted by the integrator over that window. The bench then converts a slow ramp from 0 to 520 mmHg with 16 points a code and prints INL and DNL by code density and the code noise. It converts the same ramp in pol = 1 and prints the code noise of the pair means (code_noise_cds_lsb), each polarity with its own noise draws. A noiseless converter gives 1/sqrt(12) LSB there when its two polarities read alike and 1/sqrt(48) LSB when they lie half an LSB apart. The conversion benches run the same block runs and print the model's codes at the five pressures beside the transistor codes, and the CDS bench the model's codes of both polarities and their means. In a mismatch sample the bench skips the leakage sweep over temperature and the pol = 1 ramp, because no row reads them there.

## Results

Each figure below comes from the CI run (`.ci/run` from a fresh clone with an empty HOME, `signoff run` on both configurations) of commit 5f516af, unless another run is named beside it. signoff/cdac.toml and signoff/jackdaw.toml both ended SIGNOFF PASS. The view is given for each. "Extracted" means that cdac is its extracted layout and every other block its schematic. "Model" means the Python model with its parameters from block runs of the extracted array at the same corner. "Routed" means the SAR logic from the flow. The datasheet gives them as a reference manual with the main curves.

| Row | Limit | tt | ss_cold | ff_hot | Bench, view |
|---|---|---|---|---|---|
| codes_typical (fit error) | 1 LSB | 0 LSB | | | conversion, extracted |
| codes_corners (fit error) | 2 LSB | 0 LSB | 0.75 LSB | 0.5 LSB | conversion, extracted |
| codes_fine_typical (fit error, 0 to 260 mmHg) | 1 LSB | 0.5 LSB | | | conversion_fine, extracted |
| codes_fine_corners | 2 LSB | 0.5 LSB | 0 LSB | 0.75 LSB | conversion_fine, extracted |
| codes_coarse_typical (fit error, 0 to 520 mmHg) | 1 LSB | 0 LSB | | | conversion_coarse, extracted |
| codes_coarse_corners | 2 LSB | 0 LSB | 0.5 LSB | 0.5 LSB | conversion_coarse, extracted |
| model_agreement | 1 LSB | 0 LSB | 1 LSB | 0 LSB | conversion, model and extracted |
| inl, worst of 10 samples | 1 LSB | 0.32 LSB | 0.27 LSB | 0.37 LSB | model |
| dnl, worst of 10 samples | 0.75 LSB | 0.31 LSB | 0.44 LSB | 0.25 LSB | model |
| dnl_nominal, the array without mismatch | 0.75 LSB | 0.13 LSB | | | model |
| code_noise | 0.7 LSB | 0.47 LSB | 0.45 LSB | 0.51 LSB | model, comparator noise an estimate from .noise |
| code_noise_fine | 0.7 LSB | 0.50 LSB | 0.49 LSB | 0.53 LSB | model, comparator noise an estimate from .noise |
| codes_cds_typical (fit error of the pair means) | 1 LSB | 0.375 LSB | | | conversion_cds, extracted |
| codes_cds_corners | 2 LSB | 0.375 LSB | 0.625 LSB | 0.375 LSB | conversion_cds, extracted |
| droop, 10 ms, 70 C | 0.5 LSB | | | 0.195 LSB | droop, extracted |
| droop_fine, 10 ms, 70 C | 0.5 LSB | | | 0.389 LSB | droop, extracted |
| droop_temperature, 10 ms, 0 C to 70 C | 0.5 LSB | | | 0.0032 to 0.195 LSB | droop, extracted |
| droop_10sps, 100 ms (stretch) | 0.5 LSB | | | 1.95 LSB, missed | droop, extracted |
| droop_plain, plain switches | printed | | | 0.213 LSB | droop, schematic copy |
| droop_10sps_cds, 100 ms, left in the pair's mean (stretch) | 0.5 LSB | | | 0.0026 LSB | droop, extracted |
| analog power | 30 nW | 4.72 nW | | | power, extracted |
| power_ranges, fine and coarse (stretch) | 30 nW | 6.92 nW, 3.63 nW | | | power_ranges, extracted |
| power_cds (stretch) | 30 nW | 3.81 nW | | | power_cds, extracted |
| offset_sigma (stretch), 20 samples | 3 mV | 2.34 mV | | | offset, extracted |
| offset_cds_sigma (stretch), the same 20 samples | 3 mV | 0.027 mV, judged in the run of 27822df | | | offset, extracted |
| logic bench failures | 0 | 0 | | | logic, RTL, synthesised and routed netlists |
| outputs unknown after reset | 0 | 0 | | | logic, RTL, synthesised and routed netlists |
| flow_route | 0 | 0 violations | | | flow, routed |
| flow_setup, slow and fast library, 5 % derate | 0 ns | 997.97 ns | | | flow, routed |
| flow_hold, slow and fast library, 5 % derate | 0 ns | 0.247 ns | | | flow, routed |
| DRC errors, LVS of cdac, droop of the drawn block alone | 0, match, 0.5 LSB | 0, match, met | | | signoff/cdac.toml, extracted |

All six planted faults were caught in that run: the one-unit bridge misses codes_typical (8 LSB), the Cye unit wired to the bit-4 plate misses dnl_nominal (1.19 LSB), the bit-8 plate whose pull-ups stay on VREF in the fine range misses codes_fine_typical (244.5 LSB), the comparator's sense left uninverted in a pol = 1 conversion misses codes_cds_typical (255.75 LSB), and both logic faults (sample released on the rising edge, and cdc_core driven from the mode pins instead of the registers) fail the logic bench on every netlist. The layout fault of signoff/cdac.toml (a shorted matching dummy on each node switch) misses droop.

signoff judged offset_cds_sigma "not measured" in that run, because it read the 0.027 mV sigma as a figure without its unit's prefix. The offset bench now lists offset_cds_mv as printed in mV, and the sigma above is taken from the 20 printed values. The CI run of commit 27822df judged the row and met it with the same 0.027 mV. It lies at the trip search's resolution (26 to 36 uV), so the pair cancels the offset to within what the bench resolves.

### Codes in each range

| Range, corner | Trim | Codes at the five pressures | Model codes | X through a conversion | Y through a conversion |
|---|---|---|---|---|---|
| base, tt | 1000 | 123, 259, 395, 531, 667 | the same | 0.500 to 1.076 V | 0.531 to 1.353 V |
| base, ss_cold | 1000 | 27, 146, 265, 384, 502 | 28, 146, 265, 384, 502 | 0.441 to 0.962 V | 0.474 to 1.220 V |
| base, ff_hot | 1000 | 239, 396, 552, 709, 866 | the same | 0.620 to 1.262 V | 0.848 to 1.488 V |
| fine, tt | 1000 | 231, 367, 504, 640, 776 | 232, 368, 504, 640, 776 | 0.544 to 1.080 V | 0.706 to 1.127 V |
| fine, ss_cold | 1011 | 231, 350, 469, 588, 707 | 232, 351, 469, 588, 707 | 0.454 to 0.930 V | 0.614 to 1.015 V |
| fine, ff_hot | 0100 | 207, 364, 521, 678, 834 | 208, 364, 521, 677, 834 | 0.628 to 1.284 V | 0.866 to 1.239 V |
| coarse, tt | 1111 | 180, 248, 316, 384, 452 | 181, 249, 317, 385, 453 | 0.554 to 1.026 V | 0.480 to 1.354 V |
| coarse, ss_cold | 1111 | 132, 191, 251, 310, 369 | 133, 193, 252, 311, 371 | 0.474 to 0.917 V | 0.420 to 1.219 V |
| coarse, ff_hot | 1111 | 238, 316, 394, 473, 551 | 239, 317, 396, 474, 552 | 0.639 to 1.132 V | 0.527 to 1.487 V |
| CDS pol = 1, tt | 1000 | 125, 261, 397, 533, 668 | 125, 261, 397, 533, 669 | 0.490 to 1.330 V | 0.444 to 1.296 V |
| CDS pol = 1, ss_cold | 1000 | 29, 147, 266, 385, 503 | 29, 147, 266, 385, 504 | 0.441 to 1.278 V | 0.398 to 1.167 V |
| CDS pol = 1, ff_hot | 1000 | 241, 398, 554, 711, 867 | the same | 0.538 to 1.313 V | 0.490 to 1.237 V |

The pressures are 0, 130, 260, 390 and 520 mmHg in the base and coarse ranges and 0, 65, 130, 195 and 260 mmHg in the fine range (conversion benches, extracted, and the model beside them). The fine range converts 2.10 codes/mmHg at tt and the coarse range 0.52, against 1.05 in the base range. The trim search brings the fine range's code at 0 mmHg to 207 to 231 against its target of 220, in one conversion at tt and two at ss_cold and ff_hot. In the coarse range the trim reaches 112 codes at most, so every corner ends at trim = 1111, 112 codes above its code at trim = 1000. The model agrees with the transistors within 1 LSB in every range and corner but the coarse range at ss_cold and ff_hot, where it reads 2 LSB high at 130 and 520 mmHg at ss_cold and at 260 mmHg at ff_hot. model_agreement judges the base range only.

In CDS (conversion_cds, base range, trim = 1000) each pressure converts a pol = 0 and a pol = 1 pair. The pol = 0 codes equal the base range's, and the pol = 1 codes lie one or two codes above them, which is the comparator's offset entering the two polarities with opposite signs. The pair means at tt are 124, 260, 396, 532 and 667.5, and the host's fit through them leaves 0.375 LSB at tt, 0.625 LSB at ss_cold and 0.375 LSB at ff_hot. The model's pair means lie within 0.5 LSB of the transistors' at every corner. The X and Y columns of the CDS rows run from the end of the sample through the next sample's start. X's lowest point comes for a few nanoseconds at the cycle 1 edge, where the drive falls ahead of the plates that the MSB trial raises, as at the base range's swap back, and its highest when the plates return to the next sample's start vector on the edge where sampling begins. Through the bit decisions alone a pol = 0 conversion keeps X within 0.637 to 1.076 V at tt and a pol = 1 conversion within 0.490 to 1.100 V.

CDS works in the other ranges too. In the fine range the trim search picks 1000, 1011 and 0100 at tt, ss_cold and ff_hot, as the fine range's own bench does, and the fit through the pair means leaves 0.25, 0.25 and 0.625 LSB. In the coarse range the search ends at 1111 at every corner and the fit leaves 0.375, 0.25 and 0.25 LSB. The model's pair means lie within 1 LSB of the transistors' (`make cds-ranges` at commit 152fa4e, whose circuits are those of 5f516af, extracted).

Through the conversion and the swap back at its end, DRVS stays between -0.061 V and 2.171 V at ff_hot in the base range (VDD + 0.19 V for about 2 ns at the swap back), and DRVR between -0.043 V and 2.033 V. The drive_switch testbench alone gives a smaller excursion, because it has no DAC plates returning to the start vector beside it.

DRVS and vdac are passed by pfets whose n-wells sit on VREF, so every conversion bench prints the largest rise of each above VREF. DRVS rises 0.127 V above VREF at tt, 0.152 V at ss_cold and 0.207 V at ff_hot in the base range, 0.110 to 0.119 V in the fine range and 0.073 to 0.095 V in CDS, all at a drive swap and for a few nanoseconds. In the coarse range DRVS swings to VCM and stays below VREF. vdac rises at most 35 mV above VREF, at ff_hot. At range changes, which no CI bench makes, the review of the ranges measured DRVS 0.18 V above VREF for 3 to 5 ns at a change from the fine to the coarse range (tt) and vdac 55 mV above it at ss_cold at a change from the coarse to the base range. These junctions are therefore forward biased by up to about 0.2 V for nanoseconds, well short of conduction.

### Sensor spread and carries

With the sensor's base capacitance 60 fF low, the base range at trim = 1000 leaves 2 codes at 0 mmHg at ss_cold, and the host's trim (1110) brings that code to 194 with 669 at 520 mmHg. With it 60 fF high at ff_hot, trim = 1000 leaves 124 codes above 520 mmHg, and trim 0110 gives 208 and 835. At every corner and sensor of the run, the trimmed window keeps at least 188 codes at each end (`make spread` at commit 7283adc, ss_cold and ff_hot, extracted).

At tt the transistor transitions lie within 0.28 LSB of the model's at 255/256 and within 0.04 LSB at 511/512. Codes 255 and 511 are 0.83 and 0.90 LSB wide on the transistors against 0.88 and 0.95 LSB in the model, so the code below each carry is 0.05 LSB narrower on the transistors (`make carries` at commit 7283adc, bisected to 0.02 LSB, extracted).

### Power

The analog power at tt is 1.10 nW from VDDA, 3.60 nW from VREF and 0.03 nW from VCM, each the delivered charge times its source's voltage. In the fine range it is 6.92 nW (4.86 nW from VDDA, 1.60 nW from VREF, 0.46 nW from VCM), because the comparator then charges about 1 pF more on each drain at every decision, and in the coarse range 3.63 nW. In CDS it is 3.81 nW (1.08 nW from VDDA, 2.63 nW from VREF, 0.10 nW from VCM), because the drive swaps once a conversion instead of twice. The drive's share, the charge that range_switch passes into vdrv times the level it comes from, is 1.51 nW in the base range and 0.75 nW in CDS (0.23 nW in the coarse range, whose drive swings to VCM). The logic interface buffers draw 0.28 to 0.31 nW from VDDD, which is reported apart (power, power_ranges and power_cds, extracted). The routed SAR logic draws 4.97 nW at 1.1 kHz in OpenSTA's report at the typical library (25 C, 1.8 V), with the switching activity of ten conversions from a gate-level run with the mode pins held at fsr = 00, trim = 1000 and cds = 0, and 5.05 nW with cds = 1 held (flow, routed). The whole macro therefore takes 9.98 nW at tt in the base range (analog power, pin buffers and logic), 99.8 pJ a conversion at 100 S/s, and 160 fJ a conversion step, and 9.14 nW in CDS. The step divides the energy of a conversion by 2 to the power of 9.28 effective bits, which are 10 bits less log2 of the model's code noise at tt (0.4749 LSB) over that of quantization alone (0.289 LSB).

### Comparator

The comparator noise estimate is 178 uV rms at tt, 155 uV at ss_cold and 210 uV at ff_hot in the base and coarse ranges (0.32 to 0.40 LSB at X), and 99 uV, 88 uV and 113 uV in the fine range (0.37 to 0.43 fine LSB). The integration window, from the strobe until the drains have fallen 0.3 V, grows from 8.6 ns to 55 ns at tt with the fine range's capacitors (model bench, schematic comparator, an estimate from .noise). The comparator testbench at tt decides +-2 LSB correctly in both settings, with a delay of 31 ns, or 143 ns in the fine range (`make blocks` in the same CI run, extracted).

The offset sigma is 2.34 mV over the 20 fixed-seed samples (offset, extracted). It was 2.60 mV in the run of commit 459080c and 2.04 mV in the CI run of commit 7283adc. ngspice draws each device's mismatch in netlist order, so every change ahead of the comparator in the netlist gives it new draws, and 20 samples estimate a sigma to about 16 %. The fine range's switched capacitors in the comparator moved the draws after 459080c, and the decode devices added to trim_driver after commit 33d4cd1 moved them again. `make offset-100` runs 100 samples at tt. At commit 33d4cd1, whose circuit is that of 7283adc, it gave a sigma of 2.08 mV (95 % interval 1.83 to 2.42 mV) and a mean of 0.52 mV, with samples from -2.82 mV to 6.36 mV (offset, extracted). The 2.34 mV of this run's new draws lies inside that interval.

The same 20 samples give the offset left in the mean of a pol = 0 and a pol = 1 decision. The offset bench repeats its trip search with the macro held as a pol = 1 conversion holds code 454 (the drive low, every dac pin inverted), and prints half the difference of the two trip points, which is what the pair's mean carries at X (offset, extracted).

| Figure, 20 samples at tt | Sigma | Mean | Range |
|---|---|---|---|
| offset_mv, one decision | 2.34 mV | 0.17 mV | -4.72 to 4.74 mV |
| offset_cds_mv, the pair's mean | 0.027 mV | -0.012 mV | -0.065 to 0.036 mV |

The pair's residue lies at the resolution of the trip search (26 to 36 uV), so the bench shows the offset cancelled to within what it resolves. In the model the pair brings the code noise from 0.47 LSB to 0.33 LSB at tt, 0.45 to 0.32 LSB at ss_cold and 0.51 to 0.36 LSB at ff_hot, because two conversions average their noise (model, comparator noise an estimate from .noise).

### Droop

X sets the droop at every temperature, now that CZ carries 128 units. Each node carries one 0.42/0.15 um drain, which leaks about 68 fA at ff_hot and 70 C on X, Y and Z alike, and no junction balances it, so no figure rests on two unlike junctions cancelling. Droop falls steadily with temperature, from 0.195 LSB at 70 C to 0.074 LSB at 60 C, 0.028 LSB at 50 C, 0.011 LSB at 40 C and 0.0032 LSB at 0 C. In the fine range X droops 0.389 LSB and Z 0.387 LSB over 10 ms, each against the fine range's LSB at X, and Y 0.012 LSB. The difference X - Z, which is what the comparator sees, drifts 0.0010 LSB in the base range and 0.0021 LSB in the fine range because both nodes leak alike. The copy with plain switches droops 0.213 LSB, because every node is sampled at VCM and the purge of the middle node changes only the channel current. Over 100 ms the droop is 1.95 LSB, so the stretch row at 10 S/s is missed (droop, extracted, with the junction currents from the same bench).

In CDS the mean of a pair cancels the drift that both polarities share. The droop bench holds a second copy of the drawn array at the mirrored levels of a pol = 1 conversion (the drive and every plate at the other rail, so X and Y sit as far from VCM on the other side) and prints the half sum and half difference of each node's drift. Over 100 ms at ff_hot and 70 C, X drifts 1.943 LSB and Z 1.936 LSB alike in both polarities, so one conversion's code moves by the 0.0103 LSB of X - Z, and 0.0026 LSB is left in the pair's mean (droop_10sps_cds). Over 10 ms the pair leaves 0.0003 LSB. M1's channel carries about 1e-26 A against about 68 fA of junction current, so no side-dependent channel leakage shows. The part left is mostly the bench's gmin of 1e-15 S across each junction, which pulls harder at the higher level. A rerun of the deck with gmin at 1e-17 S while the bench was built brought X's part down to about 0.0001 LSB, so 0.0026 LSB is an upper bound set by the bench. droop_10sps itself stays each node's own droop, 1.95 LSB.

### Array and logic

On the extracted array the LSB side weighs 0.9998 of one MSB unit at tt, the coupling from X to Y beyond the bridge is -0.111 fF, and the trim groups weigh 3.998, 1.999, 1.000 and 1.000 units (weights, `signoff sim signoff/cdac.toml weights --corner tt` at commit 4dee9e1, extracted, whose layout differs from this run's only in the node switches' node-side drain, then 0.29 um long). C_X is 7.45 pF and C_Z 8.90 pF at tt with the sensor at 0 mmHg (model bench).

The SAR logic synthesises to 213 cells and routes to 244 besides tap and fill cells, among them 45 registers, 49 timing repair buffers and 5 clock buffers (flow, routed). The polarity added 4 registers and about 50 gates to the logic of the ranges (160 cells synthesised and 183 routed at commit 6bab79e). Setup slack is set by the 1 us bound that the SDC puts on rst_n and the mode pins, and hold slack by the fast corner (0.908 ns at the slow corner). Both corners use the flow's own parasitic extraction, because the kit's flow has one set of extraction rules.

signoff/pending is empty: every row, cell and fault of the specification is built and met, except the stretch row droop_10sps, which gates nothing and is printed as missed.

## Using it

`make` netlists the schematics, draws the layout, builds the co-simulation library and runs the five-pressure conversion at tt, printing the codes, the fit error, the model's codes and the rows codes_typical, codes_corners and model_agreement. It exits 0 when they are met.

`make check` routes the SAR logic (`make flow`), runs the tests, then `signoff run` on every configuration in `signoff/` (signoff/cdac.toml for the drawn array, signoff/jackdaw.toml for the converter), and prints `signoff/pending`. `make plots` makes the runs behind the datasheet's curves (`make datasheet-runs`), redraws them and the layout plot. `python3 doc/plots.py build/signoff/jackdaw` draws the curves from a whole `signoff run` instead, which is how the committed ones were drawn.

## Tools

The project needs `signoff`, the sign-off command of this design flow, which judges every bench against the specification's limits. Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Besides it: ngspice 45 with XSPICE d_cosim and `vlnggen`, Verilator, xschem, Magic, Netgen, KLayout (and its Python module, through `PYTHON_EXE`, for the layout plot), Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and OpenSTA, the sky130A kit under `PDK_ROOT`, and Python 3 with pytest. `.ci/run` checks for the tools and installs pytest. The datasheet's curves also need matplotlib (`python3 -m pip install matplotlib`), which CI does not use.

`make crossings` runs each block's bench, the droop bench and the conversion in the base and fine ranges and in CDS at three corners that cross the specification's pairings (Range crossings in the documentation). `make spread` converts in the base range with the sensor's base capacitance 60 fF low and high, before and after the trim. `make carries` bisects the transistor transitions around the carries 255/256 and 511/512 beside the model's. `make offset-100` runs the offset over 100 samples. `make cds-ranges` converts CDS pairs in the fine and coarse ranges, each after its trim search at 0 mmHg. None of them is part of CI.

The CI run (`.ci/run` from a fresh clone, with an empty HOME) of commit 5f516af took 1586 s on 8 cores, within the aim of 30 minutes, with no other simulation on the machine. The CI run of commit 27822df, whose circuits, benches and figures are those of 5f516af but for the offset bench's as_printed entry, took 1494 s, with 922 s of spec rows and 325 s of faults, and ended SIGNOFF PASS on both configurations. The CI run of commit d2fb0d3, after a refactoring of the conversion bench's runner that leaves its decks and figures unchanged, took 1502 s (925 s of spec rows, 338 s of faults) and ended SIGNOFF PASS on both configurations. In signoff/jackdaw.toml the spec rows took 981 s and the planted faults 376 s. The CI run of commit 6bab79e, before CDS, took 1931 s, with 632 s of spec rows and 1052 s of faults, most of it the Cye fault rerunning the model at three corners over 10 samples. That fault is now judged on the nominal array's DNL at tt (dnl_nominal), one model run, and the power decks save only the vectors that they read. The dnl row keeps its three corners and 10 samples, and every row, corner, sample count and fault of the earlier run is still run.

| Bench | Before | After | How it was timed |
|---|---|---|---|
| whole CI | 1931 s (6bab79e) | 1586 s (5f516af) | `.ci/run`, wall time |
| spec rows of signoff/jackdaw.toml | 632 s | 981 s | CI runs, signoff's report |
| planted faults | 1052 s | 376 s | CI runs, signoff's report |
| Cye fault | about 1000 s, model at 3 corners over 10 samples | 115 s, model at tt | CI runs, the fault's run folder |
| power | 108 s | 96 to 101 s | `signoff sim ... -j 1` at tt on a shared machine |
| power_ranges, two runs | 212 s | 190 s | the same |
| power_cds | | 95 to 99 s | the same |
| offset, 3 samples | 104 s | 182 s, two trip searches a sample | the same |
| model, no sample | 42 s | 42 to 44 s | the same |
| droop, seven runs | 67 s | 90 s, with the mirrored copy | the same |
| logic, flow | 2.2 s, 2.4 s | 2.7 s, 3.5 s | the same |

In the CI run of 5f516af signoff ran the benches side by side on the 8 cores, and the longest single run of each was 115 s for conversion, 446 s for conversion_fine, 467 s for conversion_coarse, 346 s for conversion_cds, 111 s for model, 114 s for offset, 79 s for droop, 176 s for power, 182 s for power_ranges and 148 s for power_cds. The faults also ran side by side, from 115 s (Cye) to 374 s (mode_pins_to_core, whose build reroutes the logic). The run of commit 7283adc took 3434 s with other runs beside it, and the CI run of commit e94d9fc failed because one conversion at tt stalled for 30 minutes (Conversion stalled on a supply's branch current in the design failures).
