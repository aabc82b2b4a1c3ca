# Jackdaw-cdc

Jackdaw-cdc is a 10-bit successive-approximation capacitance-to-digital converter for the pressure channel of an implantable intracranial-pressure monitor, on SKY130 at transistor level. It converts at 100 S/s from a 1.1 kHz clock, on under 30 nW of analog power, from 1.62 V to 1.98 V and 0 C to 70 C.

The sensor and an on-chip 1.6 pF reference form a half-bridge whose shared electrode is the comparator input X. Both are driven in antiphase from VREF, so the charge left on X is VREF times their difference. A split capacitive DAC of five plus five bits cancels that charge by successive approximation against a StrongARM comparator, whose other input Z is sampled with X. Every floating node (X, the LSB-side node Y and Z) is sampled to VCM through a purging T-switch, whose middle node is held at VCM while the switch is off, so the off device sees almost no drain-source voltage and charge holds over the 10 ms conversion. The SAR logic is SystemVerilog for sky130_fd_sc_hd and runs inside the whole-circuit transient through ngspice's d_cosim and Verilator.

## Block diagram

```
            VREF                                   VCM
             |                                      |
   drive --[drive_switch]-- DRVS --||-- Cs (sensor, off chip)
             |                        \            T-switch
             +------------- DRVR --||-- Cr ---+---- X ----[tswitch]-- VCM
                                              |     |
   dac[9:0] --[dac_driver]-- b[9:0] --[cap_array]   +--(+)
                                        | Y --[tswitch]-- VCM   [comparator]--> comp
                                        |               Z --(-)
                              CZ --- Z -+--[tswitch]-- VCM
   clk, rst_n, comp --> [sar_logic] --> sample, drive, compen, dac[9:0], code[9:0], valid
```

| Block | Source | Function |
|---|---|---|
| tswitch | xschem/tswitch.sch | purging T-switch, NMOS only on the node, pd2nw diode balancing the node's junction leakage |
| cap_array | xschem/cap_array.sch | 221 MIM units of 63.8 fF: split DAC, bridge, Cye, Cr, Coff and CZ |
| cdac | spice/cdac.spice | cap_array with T-switches on X, Y and Z |
| dac_driver | xschem/dac_driver.sch | bottom-plate inverters on VREF; a dac bit at 1 pulls its plate low |
| drive_switch | xschem/drive_switch.sch | transmission-gate half-bridge drive, break before make |
| comparator | xschem/comparator.sch | StrongARM latch with a set-reset output latch cleared by rst_n |
| cdc_core | spice/cdc_core.spice | the analog macro, with kit buffers on every logic pin |
| sar_logic | rtl/sar_logic.sv | conversion control; sample released by a falling-edge register |

The start vector is dac[9:0] = 0000010000, which leaves the plate of LSB-side bit 4 low while sampling (plates b[9:0] = 1111101111). Y then stays between VCM - 15/64 VREF and VCM + 16/64 VREF.

## Results

Every figure below is from the schematic (kit devices, estimated wire loads, no layout). The array is not drawn yet, so no figure is from an extracted layout, and the model rows have no model yet. Each figure comes from the bench named beside it, in the run `signoff run signoff/jackdaw.toml` of the commit that holds this README.

| Row | Limit | tt | ss_cold | ff_hot | Bench, view |
|---|---|---|---|---|---|
| codes_typical (fit error) | 1 LSB | 0.5 LSB | | | conversion, schematic |
| codes_corners (fit error) | 2 LSB | 0.5 LSB | 0.5 LSB | 0.75 LSB | conversion, schematic |
| droop, 10 ms | 0.5 LSB | | | 0.0012 LSB | droop, schematic |
| droop, 100 ms (stretch) | 0.5 LSB | | | 0.012 LSB | droop, schematic |
| droop with plain switches | printed | | | 0.95 LSB | droop, schematic |
| analog power | 30 nW | 3.79 nW | | | power, schematic |
| comparator offset sigma (stretch) | 3 mV | 2.16 mV | | | offset, schematic, 20 samples |
| logic bench failures | 0 | 0 | | | logic, RTL and synthesised netlist |
| outputs unknown after reset | 0 | 0 | | | logic, RTL and synthesised netlist |
| INL, DNL, code noise, model agreement | | open | | | model not built |
| routing, setup and hold of the logic | | open | | | flow not built |

Raw codes at 0, 130, 260, 390 and 520 mmHg (schematic, conversion bench) are 167, 310, 454, 597 and 741 at tt, 61, 185, 310, 434 and 559 at ss_cold, and 297, 463, 630, 797 and 964 at ff_hot, so the two ends of the range keep 61 and 59 codes of margin. Y stays between 0.568 V and 1.354 V at tt, 0.423 V and 1.218 V at ss_cold, and 0.514 V and 1.492 V at ff_hot. The lowest X is 0.377 V at tt and 0.267 V at ss_cold. At tt it falls at the drive swap, when DRVR falls a few nanoseconds before DRVS rises (waveform read outside CI). No junction on X comes near forward bias.

The analog power at tt is 1.07 nW from VDDA, 2.71 nW from VREF and 0.02 nW from VCM. The logic interface buffers draw 0.25 nW from VDDD, which is reported apart (power bench, schematic).

The plain copy in the droop bench has M1 alone on each node and no balancing diode, so about 240 fA of junction leakage flows from every node, and Z sets its droop. Channel leakage is below 0.01 fA in both copies, because every node is sampled at VCM, so the difference between the two copies is the junction balance and not the purge of the middle node (droop bench at ff_hot, schematic). The balance of the n+ drain against the pd2nw diode is set at 70 C. The two junction models do not share one temperature slope, so the T-switch array leaks more between 40 C and 60 C than at 70 C (a scratch run at ff outside CI gave 5 to 18 fA on one node between 40 C and 60 C), which is about 0.05 LSB over 10 ms by hand, inside the droop limit, but is not a row.

The open items, with their reasons, are listed in `signoff/pending`, which `make check` prints.

## Using it

`make` netlists the schematics, builds the co-simulation library and runs the five-pressure conversion at tt, printing the codes and the two code rows. Until the model exists, the row model_agreement is printed as not measured, and `make` exits with an error for that reason alone.

`make check` runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, which judges every bench against the specification's limits. Only a run that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Besides it: ngspice 45 with XSPICE d_cosim and `vlnggen`, Verilator, xschem, Icarus Verilog, Yosys with read_slang, the sky130A kit under `PDK_ROOT`, and Python 3 with pytest. `.ci/run` checks for the tools and installs pytest.

`make crossings` runs each block's bench, the droop bench and the conversion at three corners that cross the specification's pairings (Range crossings in the documentation). It is not part of CI.

The CI run (`.ci/run` from a fresh clone, with an empty HOME) took 313 s and 323 s in two runs on 8 cores.
