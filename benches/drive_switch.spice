drive_switch settling, non-overlap, plate extremes and energy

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

xdut drive drvs drvr vref vdda 0 drive_switch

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

.control
set num_threads=1
save v(drive) v(drvs) v(drvr) i(vvref) i(vvdda)
+ v(xdut.drvs_high_on) v(xdut.drvs_high_off) v(xdut.drvr_high_on) v(xdut.drvr_high_off)
.endc

.tran 1n 930u 0 1u

.end
