drive_switch settling, non-overlap, plate extremes and energy, with vdrv at vref and at vcm

.include sensor.spice

.option gmin=1e-15 abstol=1e-15 vntol=1e-6 reltol=1e-5

* supplies and references
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 10
vvddd vddd_source 0 {vdd}
rvddd vddd_source vddd 10
vvref vref_source 0 {vref}
rvref vref_source vref 1k
vvcm vcm_source 0 {vcm}
rvcm vcm_source x 10k

* drive from a kit buffer, up at 10 us and down at 470 us
vdrive drive_source 0 pulse(0 {vdd} 10u 10n 10n 460u 1)
rdrive drive_source drive_in 1k
xbuffer drive_in 0 0 vddd vddd drive sky130_fd_sc_hd__buf_2

xdut drive drvs drvr vref vref vdda 0 drive_switch

* largest sensor, Coff and Cr
* X is held at VCM as while sampling, which loads the plates most
xsensor x drvs 0 sensor p_mmhg=520
xcoff1 x drvs sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff2 x drvs sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff3 x drvs sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff4 x drvs sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff5 x drvs sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr1 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr2 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr3 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr4 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr5 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr6 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr7 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr8 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr9 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr10 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr11 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr12 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr13 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr14 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr15 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr16 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr17 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr18 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr19 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr20 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr21 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr22 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr23 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr24 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr25 x drvr sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* the coarse range's copy: the high level is vcm, from its own source through the same 1 kohm
* its wells stay on vref, and its supplies are its own so that each copy's energy is its own
vvdda_cm vdda_cm_source 0 {vdd}
rvdda_cm vdda_cm_source vdda_cm 10
vvref_cm vref_cm 0 {vref}
vvdrv_cm vdrv_cm_source 0 {vcm}
rvdrv_cm vdrv_cm_source vdrv_cm 1k
vvcm_cm vcm_cm_source 0 {vcm}
rvcm_cm vcm_cm_source x_cm 10k
xbuffer_cm drive_in 0 0 vddd vddd drive_cm sky130_fd_sc_hd__buf_2
xdut_cm drive_cm drvs_cm drvr_cm vdrv_cm vref_cm vdda_cm 0 drive_switch
xsensor_cm x_cm drvs_cm 0 sensor p_mmhg=520
xcoff1_cm x_cm drvs_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff2_cm x_cm drvs_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff3_cm x_cm drvs_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff4_cm x_cm drvs_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff5_cm x_cm drvs_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr1_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr2_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr3_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr4_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr5_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr6_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr7_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr8_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr9_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr10_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr11_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr12_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr13_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr14_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr15_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr16_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr17_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr18_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr19_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr20_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr21_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr22_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr23_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr24_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr25_cm x_cm drvr_cm sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* edges at the cell input
.meas tran rise_edge when v(drive)='vdd/2' rise=1
.meas tran fall_edge when v(drive)='vdd/2' fall=1

* settling to 50 uV of the rails
.meas tran drvs_up when v(drvs)='vref-50u' rise=last from=10u to=460u
.meas tran drvr_down when v(drvr)=50u fall=last from=10u to=460u
.meas tran drvs_down when v(drvs)=50u fall=last from=470u to=925u
.meas tran drvr_up when v(drvr)='vref-50u' rise=last from=470u to=925u
.meas tran settle_us param='max(max(drvs_up, drvr_down) - rise_edge, max(drvs_down, drvr_up) - fall_edge)*1e6'

* error left after 450 us
.meas tran drvs_high find v(drvs) at=460u
.meas tran drvr_low find v(drvr) at=460u
.meas tran drvs_low find v(drvs) at=920u
.meas tran drvr_high find v(drvr) at=920u
.meas tran error_uv param='max(max(vref - drvs_high, abs(drvr_low)), max(abs(drvs_low), vref - drvr_high))*1e6'

* Non-overlap counts a switch as on once its gate is 0.3 V past its off rail, below
* the threshold at every corner, so the figure is conservative.
.meas tran old_n_rise when v(xdut.drvr_high_on)=0.3 fall=1 td=10u
.meas tran old_p_rise when v(xdut.drvr_high_off)='vdd-0.3' rise=1 td=10u
.meas tran new_n_rise when v(xdut.drvs_high_on)=0.3 rise=1 td=10u
.meas tran new_p_rise when v(xdut.drvs_high_off)='vdd-0.3' fall=1 td=10u
.meas tran old_n_fall when v(xdut.drvs_high_on)=0.3 fall=1 td=470u
.meas tran old_p_fall when v(xdut.drvs_high_off)='vdd-0.3' rise=1 td=470u
.meas tran new_n_fall when v(xdut.drvr_high_on)=0.3 rise=1 td=470u
.meas tran new_p_fall when v(xdut.drvr_high_off)='vdd-0.3' fall=1 td=470u
.meas tran nonoverlap_ns param='min(min(new_n_rise, new_p_rise) - max(old_n_rise, old_p_rise), min(new_n_fall, new_p_fall) - max(old_n_fall, old_p_fall))*1e9'

* plates through each swap, against the rails 0 and vref
.meas tran drvs_lowest_rise_v min v(drvs) from=10u to=11u
.meas tran drvs_highest_rise_v max v(drvs) from=10u to=11u
.meas tran drvr_lowest_rise_v min v(drvr) from=10u to=11u
.meas tran drvr_highest_rise_v max v(drvr) from=10u to=11u
.meas tran drvs_lowest_fall_v min v(drvs) from=470u to=471u
.meas tran drvs_highest_fall_v max v(drvs) from=470u to=471u
.meas tran drvr_lowest_fall_v min v(drvr) from=470u to=471u
.meas tran drvr_highest_fall_v max v(drvr) from=470u to=471u
.meas tran beyond_rails_v param='max(max(max(-drvs_lowest_rise_v, -drvr_lowest_rise_v), max(-drvs_lowest_fall_v, -drvr_lowest_fall_v)),
+ max(max(drvs_highest_rise_v, drvr_highest_rise_v), max(drvs_highest_fall_v, drvr_highest_fall_v)) - vref)'

* energy drawn per swap, 390 us windows
.meas tran vref_charge_rise integ i(vvref) from=9u to=400u
.meas tran vref_charge_fall integ i(vvref) from=469u to=860u
.meas tran vdda_charge_rise integ i(vvdda) from=9u to=400u
.meas tran vdda_charge_fall integ i(vvdda) from=469u to=860u
.meas tran energy_pj param='-0.5*(vref_charge_rise + vref_charge_fall)*vref*1e12'
.meas tran drive_energy_pj param='-0.5*(vdda_charge_rise + vdda_charge_fall)*vdd*1e12'

* static current of VREF, both states
.meas tran vref_current_high avg i(vvref) from=440u to=460u
.meas tran vref_current_low avg i(vvref) from=900u to=920u
.meas tran leak_na param='-max(vref_current_high, vref_current_low)*1e9'

* time for drvs to come within 10 mV of its new rail after the drive edge, both swaps
.meas tran drvs_near_rise when v(drvs)='vref-10m' rise=1 from=10u to=460u
.meas tran drvs_near_fall when v(drvs)=10m fall=1 from=470u to=925u
.meas tran swap_ns param='max(drvs_near_rise - rise_edge, drvs_near_fall - fall_edge)*1e9'

* the same figures for the copy whose high level is vcm
.meas tran drvs_up_vcm when v(drvs_cm)='vcm-50u' rise=last from=10u to=460u
.meas tran drvr_down_vcm when v(drvr_cm)=50u fall=last from=10u to=460u
.meas tran drvs_down_vcm when v(drvs_cm)=50u fall=last from=470u to=925u
.meas tran drvr_up_vcm when v(drvr_cm)='vcm-50u' rise=last from=470u to=925u
.meas tran settle_vcm_us param='max(max(drvs_up_vcm, drvr_down_vcm) - rise_edge, max(drvs_down_vcm, drvr_up_vcm) - fall_edge)*1e6'
.meas tran drvs_high_vcm find v(drvs_cm) at=460u
.meas tran drvr_low_vcm find v(drvr_cm) at=460u
.meas tran drvs_low_vcm find v(drvs_cm) at=920u
.meas tran drvr_high_vcm find v(drvr_cm) at=920u
.meas tran error_vcm_uv param='max(max(vcm - drvs_high_vcm, abs(drvr_low_vcm)), max(abs(drvs_low_vcm), vcm - drvr_high_vcm))*1e6'
.meas tran old_n_rise_vcm when v(xdut_cm.drvr_high_on)=0.3 fall=1 td=10u
.meas tran old_p_rise_vcm when v(xdut_cm.drvr_high_off)='vdd-0.3' rise=1 td=10u
.meas tran new_n_rise_vcm when v(xdut_cm.drvs_high_on)=0.3 rise=1 td=10u
.meas tran new_p_rise_vcm when v(xdut_cm.drvs_high_off)='vdd-0.3' fall=1 td=10u
.meas tran old_n_fall_vcm when v(xdut_cm.drvs_high_on)=0.3 fall=1 td=470u
.meas tran old_p_fall_vcm when v(xdut_cm.drvs_high_off)='vdd-0.3' rise=1 td=470u
.meas tran new_n_fall_vcm when v(xdut_cm.drvr_high_on)=0.3 rise=1 td=470u
.meas tran new_p_fall_vcm when v(xdut_cm.drvr_high_off)='vdd-0.3' fall=1 td=470u
.meas tran nonoverlap_vcm_ns param='min(min(new_n_rise_vcm, new_p_rise_vcm) - max(old_n_rise_vcm, old_p_rise_vcm), min(new_n_fall_vcm, new_p_fall_vcm) - max(old_n_fall_vcm, old_p_fall_vcm))*1e9'
.meas tran drvs_lowest_rise_vcm_v min v(drvs_cm) from=10u to=11u
.meas tran drvs_highest_rise_vcm_v max v(drvs_cm) from=10u to=11u
.meas tran drvr_lowest_rise_vcm_v min v(drvr_cm) from=10u to=11u
.meas tran drvr_highest_rise_vcm_v max v(drvr_cm) from=10u to=11u
.meas tran drvs_lowest_fall_vcm_v min v(drvs_cm) from=470u to=471u
.meas tran drvs_highest_fall_vcm_v max v(drvs_cm) from=470u to=471u
.meas tran drvr_lowest_fall_vcm_v min v(drvr_cm) from=470u to=471u
.meas tran drvr_highest_fall_vcm_v max v(drvr_cm) from=470u to=471u
.meas tran beyond_rails_vcm_v param='max(max(max(-drvs_lowest_rise_vcm_v, -drvr_lowest_rise_vcm_v), max(-drvs_lowest_fall_vcm_v, -drvr_lowest_fall_vcm_v)),
+ max(max(drvs_highest_rise_vcm_v, drvr_highest_rise_vcm_v), max(drvs_highest_fall_vcm_v, drvr_highest_fall_vcm_v)) - vcm)'
* time for drvs to come within 10 mV of its new rail after the drive edge, both swaps
.meas tran drvs_near_rise_vcm when v(drvs_cm)='vcm-10m' rise=1 from=10u to=460u
.meas tran drvs_near_fall_vcm when v(drvs_cm)=10m fall=1 from=470u to=925u
.meas tran swap_vcm_ns param='max(drvs_near_rise_vcm - rise_edge, drvs_near_fall_vcm - fall_edge)*1e9'
.meas tran vdrv_charge_rise_vcm integ i(vvdrv_cm) from=9u to=400u
.meas tran vdrv_charge_fall_vcm integ i(vvdrv_cm) from=469u to=860u
.meas tran vdda_charge_rise_vcm integ i(vvdda_cm) from=9u to=400u
.meas tran vdda_charge_fall_vcm integ i(vvdda_cm) from=469u to=860u
.meas tran energy_vcm_pj param='-0.5*(vdrv_charge_rise_vcm + vdrv_charge_fall_vcm)*vcm*1e12'
.meas tran drive_energy_vcm_pj param='-0.5*(vdda_charge_rise_vcm + vdda_charge_fall_vcm)*vdd*1e12'
.meas tran vdrv_current_high_vcm avg i(vvdrv_cm) from=440u to=460u
.meas tran vdrv_current_low_vcm avg i(vvdrv_cm) from=900u to=920u
.meas tran leak_vcm_na param='-max(vdrv_current_high_vcm, vdrv_current_low_vcm)*1e9'

.control
set num_threads=1
save v(drive) v(drvs) v(drvr) i(vvref) i(vvdda)
+ v(xdut.drvs_high_on) v(xdut.drvs_high_off) v(xdut.drvr_high_on) v(xdut.drvr_high_off)
+ v(drvs_cm) v(drvr_cm) i(vvdrv_cm) i(vvdda_cm)
+ v(xdut_cm.drvs_high_on) v(xdut_cm.drvs_high_off) v(xdut_cm.drvr_high_on) v(xdut_cm.drvr_high_off)
.endc

.tran 1n 930u 0 1u

.end
