trim_driver plate levels before and after the drive swap, one driver for each trim code

.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.param tswap=20u tedge=10n

* each plate carries its units of the array, top plates held at vcm
.subckt plates t2 t1 t0 tn top
xt2_0 top t2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt2_1 top t2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt2_2 top t2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt2_3 top t2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt1_0 top t1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt1_1 top t1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xt0 top t0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xtn top tn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
.ends

* supplies
vsupply supply 0 {vdd}
rvdda supply vdda 10
vrefsource refsource 0 {vref}
rvref refsource vref 10
vcmsource vcm 0 {vcm}

* drive as the drive switch gives it: drvs low and drvr high while sampling, swapped at tswap
vdrive drivesource 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vref})
vreturn returnsource 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0)

* trim bits through the output resistance of a logic buffer
vhigh high 0 {vdd}

* trim = 0000
rtrim3_0000 0 c0000_trim3 1k
rtrim2_0000 0 c0000_trim2 1k
rtrim1_0000 0 c0000_trim1 1k
rtrim0_0000 0 c0000_trim0 1k
rdrvs_0000 drivesource c0000_drvs 1k
rdrvr_0000 returnsource c0000_drvr 1k
xdriver_0000 c0000_trim3 c0000_trim2 c0000_trim1 c0000_trim0 c0000_drvs c0000_drvr c0000_t2 c0000_t1 c0000_t0 c0000_tn vref vdda 0 trim_driver
xplates_0000 c0000_t2 c0000_t1 c0000_t0 c0000_tn vcm plates

* trim = 0111
rtrim3_0111 0 c0111_trim3 1k
rtrim2_0111 high c0111_trim2 1k
rtrim1_0111 high c0111_trim1 1k
rtrim0_0111 high c0111_trim0 1k
rdrvs_0111 drivesource c0111_drvs 1k
rdrvr_0111 returnsource c0111_drvr 1k
xdriver_0111 c0111_trim3 c0111_trim2 c0111_trim1 c0111_trim0 c0111_drvs c0111_drvr c0111_t2 c0111_t1 c0111_t0 c0111_tn vref vdda 0 trim_driver
xplates_0111 c0111_t2 c0111_t1 c0111_t0 c0111_tn vcm plates

* trim = 1000
rtrim3_1000 high c1000_trim3 1k
rtrim2_1000 0 c1000_trim2 1k
rtrim1_1000 0 c1000_trim1 1k
rtrim0_1000 0 c1000_trim0 1k
rdrvs_1000 drivesource c1000_drvs 1k
rdrvr_1000 returnsource c1000_drvr 1k
xdriver_1000 c1000_trim3 c1000_trim2 c1000_trim1 c1000_trim0 c1000_drvs c1000_drvr c1000_t2 c1000_t1 c1000_t0 c1000_tn vref vdda 0 trim_driver
xplates_1000 c1000_t2 c1000_t1 c1000_t0 c1000_tn vcm plates

* trim = 1111
rtrim3_1111 high c1111_trim3 1k
rtrim2_1111 high c1111_trim2 1k
rtrim1_1111 high c1111_trim1 1k
rtrim0_1111 high c1111_trim0 1k
rdrvs_1111 drivesource c1111_drvs 1k
rdrvr_1111 returnsource c1111_drvr 1k
xdriver_1111 c1111_trim3 c1111_trim2 c1111_trim1 c1111_trim0 c1111_drvs c1111_drvr c1111_t2 c1111_t1 c1111_t0 c1111_tn vref vdda 0 trim_driver
xplates_1111 c1111_t2 c1111_t1 c1111_t0 c1111_tn vcm plates

* trim = 0101
rtrim3_0101 0 c0101_trim3 1k
rtrim2_0101 high c0101_trim2 1k
rtrim1_0101 0 c0101_trim1 1k
rtrim0_0101 high c0101_trim0 1k
rdrvs_0101 drivesource c0101_drvs 1k
rdrvr_0101 returnsource c0101_drvr 1k
xdriver_0101 c0101_trim3 c0101_trim2 c0101_trim1 c0101_trim0 c0101_drvs c0101_drvr c0101_t2 c0101_t1 c0101_t0 c0101_tn vref vdda 0 trim_driver
xplates_0101 c0101_t2 c0101_t1 c0101_t0 c0101_tn vcm plates

* trim = 1010
rtrim3_1010 high c1010_trim3 1k
rtrim2_1010 0 c1010_trim2 1k
rtrim1_1010 high c1010_trim1 1k
rtrim0_1010 0 c1010_trim0 1k
rdrvs_1010 drivesource c1010_drvs 1k
rdrvr_1010 returnsource c1010_drvr 1k
xdriver_1010 c1010_trim3 c1010_trim2 c1010_trim1 c1010_trim0 c1010_drvs c1010_drvr c1010_t2 c1010_t1 c1010_t0 c1010_tn vref vdda 0 trim_driver
xplates_1010 c1010_t2 c1010_t1 c1010_t0 c1010_tn vcm plates

.control
set num_threads=1
save c0000_t2 c0000_t1 c0000_t0 c0000_tn c0111_t2 c0111_t1 c0111_t0 c0111_tn c1000_t2 c1000_t1 c1000_t0 c1000_tn c1111_t2 c1111_t1 c1111_t0 c1111_tn c0101_t2 c0101_t1 c0101_t0 c0101_tn c1010_t2 c1010_t1 c1010_t0 c1010_tn vref
tran 10n 40u 0 100n

meas tran vref_level find v(vref) at=19u

* each plate just before the swap and 10 us after it, and the step in units that the trim gives
foreach code 0000 0111 1000 1111 0101 1010
  foreach plate t2 t1 t0 tn
    meas tran {$plate}_before_{$code} find v(c{$code}_{$plate}) at=19u
    meas tran {$plate}_after_{$code} find v(c{$code}_{$plate}) at=30u
  end
  let step_units_{$code} = (4 * (t2_after_{$code} - t2_before_{$code}) + 2 * (t1_after_{$code} - t1_before_{$code})
  + + t0_after_{$code} - t0_before_{$code} + tn_after_{$code} - tn_before_{$code}) / vref_level
  print step_units_{$code}
end
.endc

.end
