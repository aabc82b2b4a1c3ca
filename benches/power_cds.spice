power over conversions 2 and 3 at 100 S/s with correlated double sampling
.include ../spice/cdac.spice
.include ../spice/cdc_core.spice
.include sensor.spice
* reset is released in the clock's low phase, so conversion 1 already takes cds and runs with pol = 0
.param p_mmhg=260 fsr=0 trim=8 cds=1 release=500u sensor_base=1.6p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.include harness.spice

* conversion 1 starts on the first rising edge after reset; 2 (pol = 1) and 3 (pol = 0) run from 12 to 34 periods
.control
set wr_singlescale
* keep only what the power figures read: each supply's node, from which its Norton source's current
* follows, and the range switch's two devices and vdrv, which carry all the charge of the drive
save v(vdda) v(vref) v(vcm) v(vddd) v(xcore.vdrv)
save @m.xcore.xrange.xm3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xrange.xm4.msky130_fd_pr__nfet_01v8[id]
esave none
tran 1u 31m 0 2u
* each supply's energy is its charge times the source's open-circuit voltage, ahead of its resistor
* the currents are written as a voltage source's would be, positive into the source
foreach supply vdda vref vcm vddd
  let open_{$supply} = @i{$supply}[dc] * @r{$supply}[resistance]
  let source_{$supply} = v({$supply}) * 0 + open_{$supply}
  let current_{$supply} = (v({$supply}) - open_{$supply}) / @r{$supply}[resistance]
end
* the drive's charge, drawn into vdrv from vref through xm3 or from vcm through xm4
* ngspice gives a transistor's id without its direction, which the voltage across it sets
let across = v(vref) - v(xcore.vdrv)
let drive_vref = @m.xcore.xrange.xm3.msky130_fd_pr__pfet_01v8[id] * ((across gt 0) - (across lt 0))
let across = v(vcm) - v(xcore.vdrv)
let drive_vcm = @m.xcore.xrange.xm4.msky130_fd_pr__nfet_01v8[id] * ((across gt 0) - (across lt 0))
wrdata power.data source_vdda current_vdda source_vref current_vref source_vcm current_vcm source_vddd current_vddd
+ drive_vref drive_vcm
quit
.endc
.end
