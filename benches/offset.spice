offset: comparator trip point on the converter's loads, one mismatch sample a run
.option gmin=1e-15 abstol=1e-15 vntol=1e-6
* gear and a tight reltol are needed, because with the defaults ngspice flips the output latch
* spuriously on a long time step with no input moving
.option method=gear reltol=1e-4
.include ../spice/cdac.spice
.include ../spice/cdc_core.spice
.include sensor.spice
.include trip.spice

* the search runs again with the macro held as a pol = 1 conversion holds it, for the offset left in a CDS pair
.param mirror=1

.end
