droop of the drawn array's floating nodes over 10 ms and 100 ms holds

* the converter's droop testbench on the drawn array alone, because a drawn block's sign-off simulates
* drawn cells only, so the comparator load and the schematic and plain copies are left out
.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.include sensor.spice
.include ../spice/cdac.spice
.include droop_hold.spice

xt_lo t_lo_x t_lo_z t_lo_b9 t_lo_b8 t_lo_b7 t_lo_b6 t_lo_b5 t_lo_b4 t_lo_b3 t_lo_b2 t_lo_b1 t_lo_b0 t_lo_drvs t_lo_drvr 0 0 0 0 t_lo_vcm t_lo_sample t_lo_sampleb 0 cdac
xt_lo_fixture t_lo_x t_lo_drvs t_lo_drvr t_lo_vcm t_lo_sample t_lo_sampleb t_lo_b9 t_lo_b8 t_lo_b7 t_lo_b6 t_lo_b5 t_lo_b4 t_lo_b3 t_lo_b2 t_lo_b1 t_lo_b0
+ fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xt_hi t_hi_x t_hi_z t_hi_b9 t_hi_b8 t_hi_b7 t_hi_b6 t_hi_b5 t_hi_b4 t_hi_b3 t_hi_b2 t_hi_b1 t_hi_b0 t_hi_drvs t_hi_drvr 0 0 0 0 t_hi_vcm t_hi_sample t_hi_sampleb 0 cdac
xt_hi_fixture t_hi_x t_hi_drvs t_hi_drvr t_hi_vcm t_hi_sample t_hi_sampleb t_hi_b9 t_hi_b8 t_hi_b7 t_hi_b6 t_hi_b5 t_hi_b4 t_hi_b3 t_hi_b2 t_hi_b1 t_hi_b0
+ fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture

.control
set num_threads=1
foreach copy t
  foreach case lo hi
    save {$copy}_{$case}_x {$copy}_{$case}_z x{$copy}_{$case}.y
  end
end

tran 10u 101.2m 0 20u

* drift of each node since the start of hold
let hold = mean(time lt 919.99u) * length(time)
foreach copy t
  foreach case lo hi
    let drift = v({$copy}_{$case}_x) - v({$copy}_{$case}_x)[hold]
    meas tran dv_{$copy}_{$case}_x_10ms find drift at=10.92m
    meas tran dv_{$copy}_{$case}_x_100ms find drift at=100.92m
    let drift = v(x{$copy}_{$case}.y) - v(x{$copy}_{$case}.y)[hold]
    meas tran dv_{$copy}_{$case}_y_10ms find drift at=10.92m
    meas tran dv_{$copy}_{$case}_y_100ms find drift at=100.92m
    let drift = v({$copy}_{$case}_z) - v({$copy}_{$case}_z)[hold]
    meas tran dv_{$copy}_{$case}_z_10ms find drift at=10.92m
    meas tran dv_{$copy}_{$case}_z_100ms find drift at=100.92m
    let drift = v({$copy}_{$case}_x) - v({$copy}_{$case}_z) - v({$copy}_{$case}_x)[hold] + v({$copy}_{$case}_z)[hold]
    meas tran dv_{$copy}_{$case}_xz_10ms find drift at=10.92m
    meas tran dv_{$copy}_{$case}_xz_100ms find drift at=100.92m
  end
end

* steps of x and y of the drawn array as the bit 0 plate rises to vcm, one LSB of the fine range,
* and on to vref, one LSB of the base range
let before = mean(time lt 100.99m) * length(time)
let rise = v(t_lo_x) - v(t_lo_x)[before]
meas tran lsb_x_fine find rise at=101.05m
meas tran lsb_x find rise at=101.15m
let rise = v(xt_lo.y) - v(xt_lo.y)[before]
meas tran lsb_y_fine find rise at=101.05m
meas tran lsb_y find rise at=101.15m
.endc

.end
