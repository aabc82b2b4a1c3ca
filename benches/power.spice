power over conversions 2 and 3 at 100 S/s
.include ../spice/cdac.spice
.include ../spice/cdc_core.spice
.include sensor.spice
.param p_mmhg=260 fsr=0 trim=8 cds=0 release=50u sensor_base=1.6p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.include harness.spice

* conversion 1 follows reset; 2 and 3 run from 11 to 33 periods
.control
set wr_singlescale
tran 1u 30.1m 0 2u
* each supply's energy is its charge times the source's open-circuit voltage, ahead of its resistor
* the currents are written as a voltage source's would be, positive into the source
foreach supply vdda vref vcm vddd
  let open_{$supply} = @i{$supply}[dc] * @r{$supply}[resistance]
  let source_{$supply} = v({$supply}) * 0 + open_{$supply}
  let current_{$supply} = (v({$supply}) - open_{$supply}) / @r{$supply}[resistance]
end
wrdata power.data source_vdda current_vdda source_vref current_vref source_vcm current_vcm source_vddd current_vddd
quit
.endc
.end
