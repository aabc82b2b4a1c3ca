droop of the floating nodes over 10 ms and 100 ms holds, T-switch and plain copies

* gear, because trapezoidal integration rings by 50 uV on the sampled nodes while the switches are on
.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.include sensor.spice
.include ../spice/cdac.spice
.include droop_plain.spice

* sample until 455 us, swap at 909 us, hold from 920 us, step bit 0 at 101 ms
.param tsample=455u tswap=909u thold=920u tedge=10n tstep=101m

* bench impedances, sensor at 520 mmHg
* the comparator is held in precharge with its output latch cleared, so its input gates load x and z as between decisions
.subckt holdcase_t x z s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 supply cmsource samplesource samplebsource drivesource returnsource
xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vcm sample sampleb 0 cdac
xsensor x drvs 0 sensor p_mmhg=520
xcomp x z 0 0 out vdda 0 comparator
cout out 0 2f
rvdda supply vdda 10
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

.subckt holdcase_plain x z s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 supply cmsource samplesource samplebsource drivesource returnsource
xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vcm sample sampleb 0 cdac_plain
xsensor x drvs 0 sensor p_mmhg=520
xcomp x z 0 0 out vdda 0 comparator
cout out 0 2f
rvdda supply vdda 10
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
vsupply supply 0 {vdd}
vcmsource cmsource 0 {vcm}
vrefsource refsource 0 {vref}

* clocks
* the corner at thold forces a time point there, which the drift is measured from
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
xt_lo t_lo_x t_lo_z fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ supply cmsource samplesource samplebsource drivesource returnsource holdcase_t
xplain_lo plain_lo_x plain_lo_z fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ supply cmsource samplesource samplebsource drivesource returnsource holdcase_plain

* y high: plates of bits 4 to 0 high in hold
xt_hi t_hi_x t_hi_z fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ supply cmsource samplesource samplebsource drivesource returnsource holdcase_t
xplain_hi plain_hi_x plain_hi_z fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ supply cmsource samplesource samplebsource drivesource returnsource holdcase_plain

.control
set num_threads=1
save t_lo_x t_lo_z xt_lo.xcdac.y t_hi_x t_hi_z xt_hi.xcdac.y
save plain_lo_x plain_lo_z xplain_lo.xcdac.y plain_hi_x plain_hi_z xplain_hi.xcdac.y
foreach copy t plain
  foreach case lo hi
    foreach node x y z
      save @m.x{$copy}_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[ibd]
      save @m.x{$copy}_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[id]
      save @m.x{$copy}_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[igidl]
    end
  end
end

tran 10u 101.1m 0 20u

* drift of each node since the start of hold
let hold = mean(time lt 919.99u) * length(time)
foreach copy t plain
  foreach case lo hi
    let drift = v({$copy}_{$case}_x) - v({$copy}_{$case}_x)[hold]
    meas tran dv_{$copy}_{$case}_x_10ms find drift at=10.92m
    meas tran dv_{$copy}_{$case}_x_100ms find drift at=100.92m
    let drift = v(x{$copy}_{$case}.xcdac.y) - v(x{$copy}_{$case}.xcdac.y)[hold]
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

* step of x and y when the bit 0 plate rises
let before = mean(time lt 100.99m) * length(time)
let rise = v(t_lo_x) - v(t_lo_x)[before]
meas tran lsb_x find rise at=101.05m
let rise = v(xt_lo.xcdac.y) - v(xt_lo.xcdac.y)[before]
meas tran lsb_y find rise at=101.05m

* currents into each node at the start of hold
foreach case lo hi
  foreach node x y z
    let junction = @m.xt_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[ibd]
    let channel = -@m.xt_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[id]
    let gidl = -@m.xt_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[igidl]
    meas tran i_t_{$case}_{$node}_junction find junction at=920u
    meas tran i_t_{$case}_{$node}_channel find channel at=920u
    meas tran i_t_{$case}_{$node}_gidl find gidl at=920u
  end
end
foreach case lo hi
  foreach node x y z
    let junction = @m.xplain_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[ibd]
    let channel = -@m.xplain_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[id]
    let gidl = -@m.xplain_{$case}.xcdac.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[igidl]
    meas tran i_plain_{$case}_{$node}_junction find junction at=920u
    meas tran i_plain_{$case}_{$node}_channel find channel at=920u
    meas tran i_plain_{$case}_{$node}_gidl find gidl at=920u
  end
end
.endc

.end
