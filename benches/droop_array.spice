droop of the drawn array's floating nodes over 10 ms and 100 ms holds

* the stimulus, bench impedances and hold cases of the converter's droop testbench, on the extracted
* cdac alone; the comparator and the plain-switch copy stay schematic there and are left out here,
* because a drawn block's sign-off simulates drawn cells only
.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.include sensor.spice
.include ../spice/cdac.spice

.param tsample=455u tswap=909u thold=920u tedge=10n tstep=101m

* bench impedances, sensor at 520 mmHg
.subckt holdcase x z s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 cmsource samplesource samplebsource drivesource returnsource
xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vcm sample sampleb 0 cdac
xsensor x drvs 0 sensor p_mmhg=520
rvcm cmsource vcm 10k
rsample samplesource sample 1k
rsampleb samplebsource sampleb 1k
rdrvs drivesource drvs 1k
rdrvr returnsource drvr 1k
rb9 s9 b9 1k
rb8 s8 b8 1k
rb7 s7 b7 1k
rb6 s6 b6 1k
rb5 s5 b5 1k
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k
.ends

* supplies
vcmsource cmsource 0 {vcm}
vrefsource refsource 0 {vref}

* clocks
vsample samplesource 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0 {thold} 0)
vsampleb samplebsource 0 pwl(0 0 {tsample} 0 {tsample+tedge} {vdd})

* drive swap
vdrive drivesource 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vref})
vreturn returnsource 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0)

* plates
* bits 9, 7 and 6 cancel the 520 mmHg charge at tt and leave x within 0.15 V of vcm at every corner
vfall fallsource 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0)
vrise risesource 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vref})
vbit0 bit0source 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0 {tstep} 0 {tstep+tedge} {vref})

* y low: plates of bits 4 to 0 low in hold
xlo lo_x lo_z fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ cmsource samplesource samplebsource drivesource returnsource holdcase

* y high: plates of bits 4 to 0 high in hold
xhi hi_x hi_z fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ cmsource samplesource samplebsource drivesource returnsource holdcase

.control
set num_threads=1
save lo_x lo_z xlo.xcdac.y hi_x hi_z xhi.xcdac.y
tran 10u 101.1m 0 20u

* step of x and y when the bit 0 plate rises
let before = mean(time lt 100.99m) * length(time)
let rise = v(lo_x) - v(lo_x)[before]
meas tran lsb_x find rise at=101.05m
let rise = v(xlo.xcdac.y) - v(xlo.xcdac.y)[before]
meas tran lsb_y find rise at=101.05m

* drift since the start of hold, in LSB of the node's own step; z and x - z move the threshold at x
let hold = mean(time lt 919.99u) * length(time)
foreach case lo hi
  let drift = v({$case}_x) - v({$case}_x)[hold]
  meas tran dv_{$case}_x_10ms find drift at=10.92m
  meas tran dv_{$case}_x_100ms find drift at=100.92m
  let drift = v(x{$case}.xcdac.y) - v(x{$case}.xcdac.y)[hold]
  meas tran dv_{$case}_y_10ms find drift at=10.92m
  meas tran dv_{$case}_y_100ms find drift at=100.92m
  let drift = v({$case}_z) - v({$case}_z)[hold]
  meas tran dv_{$case}_z_10ms find drift at=10.92m
  meas tran dv_{$case}_z_100ms find drift at=100.92m
  let drift = v({$case}_x) - v({$case}_z) - v({$case}_x)[hold] + v({$case}_z)[hold]
  meas tran dv_{$case}_xz_10ms find drift at=10.92m
  meas tran dv_{$case}_xz_100ms find drift at=100.92m
end

* each drift over the step of its node
let droop_lo_x_10ms_lsb = abs(dv_lo_x_10ms) / lsb_x
let droop_lo_x_100ms_lsb = abs(dv_lo_x_100ms) / lsb_x
let droop_lo_y_10ms_lsb = abs(dv_lo_y_10ms) / lsb_y
let droop_lo_y_100ms_lsb = abs(dv_lo_y_100ms) / lsb_y
let droop_lo_z_10ms_lsb = abs(dv_lo_z_10ms) / lsb_x
let droop_lo_z_100ms_lsb = abs(dv_lo_z_100ms) / lsb_x
let droop_lo_xz_10ms_lsb = abs(dv_lo_xz_10ms) / lsb_x
let droop_lo_xz_100ms_lsb = abs(dv_lo_xz_100ms) / lsb_x
let droop_hi_x_10ms_lsb = abs(dv_hi_x_10ms) / lsb_x
let droop_hi_x_100ms_lsb = abs(dv_hi_x_100ms) / lsb_x
let droop_hi_y_10ms_lsb = abs(dv_hi_y_10ms) / lsb_y
let droop_hi_y_100ms_lsb = abs(dv_hi_y_100ms) / lsb_y
let droop_hi_z_10ms_lsb = abs(dv_hi_z_10ms) / lsb_x
let droop_hi_z_100ms_lsb = abs(dv_hi_z_100ms) / lsb_x
let droop_hi_xz_10ms_lsb = abs(dv_hi_xz_10ms) / lsb_x
let droop_hi_xz_100ms_lsb = abs(dv_hi_xz_100ms) / lsb_x
print droop_lo_x_10ms_lsb droop_lo_y_10ms_lsb droop_lo_z_10ms_lsb droop_lo_xz_10ms_lsb
print droop_hi_x_10ms_lsb droop_hi_y_10ms_lsb droop_hi_z_10ms_lsb droop_hi_xz_10ms_lsb
print droop_lo_x_100ms_lsb droop_lo_y_100ms_lsb droop_lo_z_100ms_lsb droop_lo_xz_100ms_lsb
print droop_hi_x_100ms_lsb droop_hi_y_100ms_lsb droop_hi_z_100ms_lsb droop_hi_xz_100ms_lsb

* worst node and case; x - z on its own line, as in the converter's droop testbench
let droop_lsb = 0
let droop_lsb = max(droop_lsb, droop_lo_x_10ms_lsb)
let droop_lsb = max(droop_lsb, droop_lo_y_10ms_lsb)
let droop_lsb = max(droop_lsb, droop_lo_z_10ms_lsb)
let droop_lsb = max(droop_lsb, droop_hi_x_10ms_lsb)
let droop_lsb = max(droop_lsb, droop_hi_y_10ms_lsb)
let droop_lsb = max(droop_lsb, droop_hi_z_10ms_lsb)
let droop_100ms_lsb = 0
let droop_100ms_lsb = max(droop_100ms_lsb, droop_lo_x_100ms_lsb)
let droop_100ms_lsb = max(droop_100ms_lsb, droop_lo_y_100ms_lsb)
let droop_100ms_lsb = max(droop_100ms_lsb, droop_lo_z_100ms_lsb)
let droop_100ms_lsb = max(droop_100ms_lsb, droop_hi_x_100ms_lsb)
let droop_100ms_lsb = max(droop_100ms_lsb, droop_hi_y_100ms_lsb)
let droop_100ms_lsb = max(droop_100ms_lsb, droop_hi_z_100ms_lsb)
let droop_difference_lsb = max(droop_lo_xz_10ms_lsb, droop_hi_xz_10ms_lsb)
print lsb_x lsb_y droop_lsb droop_100ms_lsb droop_difference_lsb
.endc

.end
