power over conversions 2 and 3 at 100 S/s
.include ../spice/cdac.spice
.include ../spice/cdc_core.spice
.include sensor.spice
.param p_mmhg=260
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"
.include harness.spice

* conversion 1 follows reset; 2 and 3 run from 11 to 33 periods
.control
set wr_singlescale
tran 1u 30.1m 0 2u
wrdata power.data v(vdda) i(vvdda) v(vref) i(vvref) v(vcm) i(vvcm) v(vddd) i(vvddd)
quit
.endc
.end
