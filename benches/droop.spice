droop of the floating nodes over 10 ms and 100 ms holds, drawn T-switch array beside schematic, plain and mirrored copies

* gear, because trapezoidal integration rings by 50 uV on the sampled nodes while the switches are on
.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.include sensor.spice
.include ../spice/cdac.spice
.include droop_copies.spice
.include droop_hold.spice

* t is the drawn array, s the same array from its schematic and plain the copy with M1 alone
* y low: plates of bits 4 to 0 low in hold, y high: plates of bits 4 to 0 high in hold
* the comparator is held in precharge with its output latch cleared, so its input gates load x and z as between decisions
vsupply supply 0 {vdd}
rvdda supply vdda 10
xt_lo t_lo_x t_lo_z t_lo_b9 t_lo_b8 t_lo_b7 t_lo_b6 t_lo_b5 t_lo_b4 t_lo_b3 t_lo_b2 t_lo_b1 t_lo_b0 t_lo_drvs t_lo_drvr 0 0 0 0 t_lo_vcm t_lo_sample t_lo_sampleb 0 cdac
xt_lo_fixture t_lo_x t_lo_drvs t_lo_drvr t_lo_vcm t_lo_sample t_lo_sampleb t_lo_b9 t_lo_b8 t_lo_b7 t_lo_b6 t_lo_b5 t_lo_b4 t_lo_b3 t_lo_b2 t_lo_b1 t_lo_b0
+ fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xt_lo_comparator t_lo_x t_lo_z 0 0 0 t_lo_out vdda 0 comparator
ct_lo_out t_lo_out 0 2f
xs_lo s_lo_x s_lo_z s_lo_b9 s_lo_b8 s_lo_b7 s_lo_b6 s_lo_b5 s_lo_b4 s_lo_b3 s_lo_b2 s_lo_b1 s_lo_b0 s_lo_drvs s_lo_drvr 0 0 0 0 s_lo_vcm s_lo_sample s_lo_sampleb 0 cdac_schematic
xs_lo_fixture s_lo_x s_lo_drvs s_lo_drvr s_lo_vcm s_lo_sample s_lo_sampleb s_lo_b9 s_lo_b8 s_lo_b7 s_lo_b6 s_lo_b5 s_lo_b4 s_lo_b3 s_lo_b2 s_lo_b1 s_lo_b0
+ fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xs_lo_comparator s_lo_x s_lo_z 0 0 0 s_lo_out vdda 0 comparator
cs_lo_out s_lo_out 0 2f
xplain_lo plain_lo_x plain_lo_z plain_lo_b9 plain_lo_b8 plain_lo_b7 plain_lo_b6 plain_lo_b5 plain_lo_b4 plain_lo_b3 plain_lo_b2 plain_lo_b1 plain_lo_b0 plain_lo_drvs plain_lo_drvr 0 0 0 0 plain_lo_vcm plain_lo_sample plain_lo_sampleb 0 cdac_plain
xplain_lo_fixture plain_lo_x plain_lo_drvs plain_lo_drvr plain_lo_vcm plain_lo_sample plain_lo_sampleb plain_lo_b9 plain_lo_b8 plain_lo_b7 plain_lo_b6 plain_lo_b5 plain_lo_b4 plain_lo_b3 plain_lo_b2 plain_lo_b1 plain_lo_b0
+ fallsource refsource fallsource fallsource refsource 0 fallsource fallsource fallsource bit0source
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xplain_lo_comparator plain_lo_x plain_lo_z 0 0 0 plain_lo_out vdda 0 comparator
cplain_lo_out plain_lo_out 0 2f
xt_hi t_hi_x t_hi_z t_hi_b9 t_hi_b8 t_hi_b7 t_hi_b6 t_hi_b5 t_hi_b4 t_hi_b3 t_hi_b2 t_hi_b1 t_hi_b0 t_hi_drvs t_hi_drvr 0 0 0 0 t_hi_vcm t_hi_sample t_hi_sampleb 0 cdac
xt_hi_fixture t_hi_x t_hi_drvs t_hi_drvr t_hi_vcm t_hi_sample t_hi_sampleb t_hi_b9 t_hi_b8 t_hi_b7 t_hi_b6 t_hi_b5 t_hi_b4 t_hi_b3 t_hi_b2 t_hi_b1 t_hi_b0
+ fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xt_hi_comparator t_hi_x t_hi_z 0 0 0 t_hi_out vdda 0 comparator
ct_hi_out t_hi_out 0 2f
xs_hi s_hi_x s_hi_z s_hi_b9 s_hi_b8 s_hi_b7 s_hi_b6 s_hi_b5 s_hi_b4 s_hi_b3 s_hi_b2 s_hi_b1 s_hi_b0 s_hi_drvs s_hi_drvr 0 0 0 0 s_hi_vcm s_hi_sample s_hi_sampleb 0 cdac_schematic
xs_hi_fixture s_hi_x s_hi_drvs s_hi_drvr s_hi_vcm s_hi_sample s_hi_sampleb s_hi_b9 s_hi_b8 s_hi_b7 s_hi_b6 s_hi_b5 s_hi_b4 s_hi_b3 s_hi_b2 s_hi_b1 s_hi_b0
+ fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xs_hi_comparator s_hi_x s_hi_z 0 0 0 s_hi_out vdda 0 comparator
cs_hi_out s_hi_out 0 2f
xplain_hi plain_hi_x plain_hi_z plain_hi_b9 plain_hi_b8 plain_hi_b7 plain_hi_b6 plain_hi_b5 plain_hi_b4 plain_hi_b3 plain_hi_b2 plain_hi_b1 plain_hi_b0 plain_hi_drvs plain_hi_drvr 0 0 0 0 plain_hi_vcm plain_hi_sample plain_hi_sampleb 0 cdac_plain
xplain_hi_fixture plain_hi_x plain_hi_drvs plain_hi_drvr plain_hi_vcm plain_hi_sample plain_hi_sampleb plain_hi_b9 plain_hi_b8 plain_hi_b7 plain_hi_b6 plain_hi_b5 plain_hi_b4 plain_hi_b3 plain_hi_b2 plain_hi_b1 plain_hi_b0
+ fallsource refsource fallsource fallsource refsource risesource refsource refsource refsource refsource
+ cmsource samplesource samplebsource drivesource returnsource hold_fixture
xplain_hi_comparator plain_hi_x plain_hi_z 0 0 0 plain_hi_out vdda 0 comparator
cplain_hi_out plain_hi_out 0 2f

* mirror is the drawn array held as a pol = 1 conversion holds the same code as t. It samples with the
* drive high and every plate at the other rail, then the drive and every plate that moves swap the other
* way, so x and y settle as far from vcm as in t but on the other side, and z stays at vcm.
* mirror_lo mirrors t_lo, so its y sits at the high end, and mirror_hi mirrors t_hi.
xmirror_lo mirror_lo_x mirror_lo_z mirror_lo_b9 mirror_lo_b8 mirror_lo_b7 mirror_lo_b6 mirror_lo_b5 mirror_lo_b4 mirror_lo_b3 mirror_lo_b2 mirror_lo_b1 mirror_lo_b0 mirror_lo_drvs mirror_lo_drvr 0 0 0 0 mirror_lo_vcm mirror_lo_sample mirror_lo_sampleb 0 cdac
xmirror_lo_fixture mirror_lo_x mirror_lo_drvs mirror_lo_drvr mirror_lo_vcm mirror_lo_sample mirror_lo_sampleb mirror_lo_b9 mirror_lo_b8 mirror_lo_b7 mirror_lo_b6 mirror_lo_b5 mirror_lo_b4 mirror_lo_b3 mirror_lo_b2 mirror_lo_b1 mirror_lo_b0
+ risesource 0 risesource risesource 0 refsource risesource risesource risesource risesource
+ cmsource samplesource samplebsource returnsource drivesource hold_fixture
xmirror_lo_comparator mirror_lo_x mirror_lo_z 0 0 0 mirror_lo_out vdda 0 comparator
cmirror_lo_out mirror_lo_out 0 2f
xmirror_hi mirror_hi_x mirror_hi_z mirror_hi_b9 mirror_hi_b8 mirror_hi_b7 mirror_hi_b6 mirror_hi_b5 mirror_hi_b4 mirror_hi_b3 mirror_hi_b2 mirror_hi_b1 mirror_hi_b0 mirror_hi_drvs mirror_hi_drvr 0 0 0 0 mirror_hi_vcm mirror_hi_sample mirror_hi_sampleb 0 cdac
xmirror_hi_fixture mirror_hi_x mirror_hi_drvs mirror_hi_drvr mirror_hi_vcm mirror_hi_sample mirror_hi_sampleb mirror_hi_b9 mirror_hi_b8 mirror_hi_b7 mirror_hi_b6 mirror_hi_b5 mirror_hi_b4 mirror_hi_b3 mirror_hi_b2 mirror_hi_b1 mirror_hi_b0
+ risesource 0 risesource risesource 0 fallsource 0 0 0 0
+ cmsource samplesource samplebsource returnsource drivesource hold_fixture
xmirror_hi_comparator mirror_hi_x mirror_hi_z 0 0 0 mirror_hi_out vdda 0 comparator
cmirror_hi_out mirror_hi_out 0 2f

.control
set num_threads=1
foreach copy t s plain mirror
  foreach case lo hi
    save {$copy}_{$case}_x {$copy}_{$case}_z x{$copy}_{$case}.y
  end
end

* device currents only in the schematic copies, because the extracted array's devices are renumbered
foreach copy s plain
  foreach case lo hi
    foreach node x y z
      save @m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[ibd]
      save @m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[id]
      save @m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[igidl]
    end
  end
end

tran 10u 101.2m 0 20u

* drift of each node since the start of hold
let hold = mean(time lt 919.99u) * length(time)
foreach copy t s plain mirror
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

* traces for the datasheet's droop plot, in the run folder
set wr_singlescale
wrdata droop_traces.txt v(t_lo_x) v(t_lo_z) v(t_hi_x) v(t_hi_z) v(s_lo_x) v(s_lo_z) v(s_hi_x) v(s_hi_z)
+ v(plain_lo_x) v(plain_lo_z) v(plain_hi_x) v(plain_hi_z)

* steps of x and y of the drawn array as the bit 0 plate rises to vcm, one LSB of the fine range,
* and on to vref, one LSB of the base range
let before = mean(time lt 100.99m) * length(time)
let rise = v(t_lo_x) - v(t_lo_x)[before]
meas tran lsb_x_fine find rise at=101.05m
meas tran lsb_x find rise at=101.15m
let rise = v(xt_lo.y) - v(xt_lo.y)[before]
meas tran lsb_y_fine find rise at=101.05m
meas tran lsb_y find rise at=101.15m

* currents into each node at the start of hold
foreach copy s plain
  foreach case lo hi
    foreach node x y z
      let junction = @m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[ibd]
      let channel = -@m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[id]
      let gidl = -@m.x{$copy}_{$case}.xswitch{$node}.xm1.msky130_fd_pr__nfet_01v8[igidl]
      meas tran i_{$copy}_{$case}_{$node}_junction find junction at=920u
      meas tran i_{$copy}_{$case}_{$node}_channel find channel at=920u
      meas tran i_{$copy}_{$case}_{$node}_gidl find gidl at=920u
    end
  end
end
.endc

.end
