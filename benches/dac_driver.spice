dac_driver settling, energy and leakage, with vdac at vref and at vcm

.include sensor.spice

.option gmin=1e-15 abstol=1e-15 vntol=1e-6 reltol=1e-5

* supplies and references
vvddd vddd_source 0 {vdd}
rvddd vddd_source vddd 10
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 10
vvref vref_source 0 {vref}
rvref vref_source vref 1k
vvcm vcm_source 0 {vcm}

* every bit from a kit buffer, set at 10 us and cleared at 470 us
vd d_source 0 pulse(0 {vdd} 10u 10n 10n 460u 1)
rd d_source d_in 1k
xbuffer9 d_in 0 0 vddd vddd d9 sky130_fd_sc_hd__buf_2
xbuffer8 d_in 0 0 vddd vddd d8 sky130_fd_sc_hd__buf_2
xbuffer7 d_in 0 0 vddd vddd d7 sky130_fd_sc_hd__buf_2
xbuffer6 d_in 0 0 vddd vddd d6 sky130_fd_sc_hd__buf_2
xbuffer5 d_in 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
xbuffer4 d_in 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
xbuffer3 d_in 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
xbuffer2 d_in 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuffer1 d_in 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuffer0 d_in 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vref vdda 0 dac_driver

.subckt plates x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
* plates, 16 8 4 2 1 units on each side of the bridge
xc9_1 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_2 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_3 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_4 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_5 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_6 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_7 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_8 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_9 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_10 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_11 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_12 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_13 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_14 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_15 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc9_16 x b9 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_1 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_2 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_3 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_4 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_5 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_6 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_7 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc8_8 x b8 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc7_1 x b7 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc7_2 x b7 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc7_3 x b7 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc7_4 x b7 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc6_1 x b6 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc6_2 x b6 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc5_1 x b5 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_1 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_2 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_3 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_4 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_5 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_6 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_7 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_8 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_9 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_10 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_11 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_12 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_13 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_14 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_15 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc4_16 y b4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_1 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_2 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_3 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_4 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_5 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_6 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_7 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc3_8 y b3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2_1 y b2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2_2 y b2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2_3 y b2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2_4 y b2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_1 y b1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1_2 y b1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc0_1 y b0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* rest of X and Y, held at VCM as while sampling
* Cr and Coff return to driven plates, so they are taken to ground here.
xsensor x 0 0 sensor p_mmhg=0
xcr1 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr2 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr3 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr4 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr5 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr6 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr7 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr8 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr9 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr10 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr11 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr12 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr13 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr14 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr15 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr16 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr17 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr18 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr19 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr20 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr21 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr22 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr23 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr24 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr25 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff1 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff2 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff3 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff4 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcoff5 x 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xca1 x y sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xca2 x y sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye1 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye2 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye3 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye4 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye5 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye6 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye7 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye8 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye9 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye10 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye11 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye12 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye13 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye14 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye15 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye16 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye17 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye18 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye19 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye20 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye21 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye22 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye23 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye24 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye25 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye26 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye27 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye28 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye29 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcye30 y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcterm y 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends

xload x y b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 plates
rvcmx vcm_source x 10k
rvcmy vcm_source y 10k

* the fine range's copy: plates between ground and vcm, from its own vcm source through 10 kohm
* the plate pfets' wells stay on vref
vvdda_cm vdda_cm_source 0 {vdd}
rvdda_cm vdda_cm_source vdda_cm 10
vvref_cm vref_cm 0 {vref}
vvdac_cm vdac_cm_source 0 {vcm}
rvdac_cm vdac_cm_source vdac_cm 10k
xbuffer9_cm d_in 0 0 vddd vddd d9_cm sky130_fd_sc_hd__buf_2
xbuffer8_cm d_in 0 0 vddd vddd d8_cm sky130_fd_sc_hd__buf_2
xbuffer7_cm d_in 0 0 vddd vddd d7_cm sky130_fd_sc_hd__buf_2
xbuffer6_cm d_in 0 0 vddd vddd d6_cm sky130_fd_sc_hd__buf_2
xbuffer5_cm d_in 0 0 vddd vddd d5_cm sky130_fd_sc_hd__buf_2
xbuffer4_cm d_in 0 0 vddd vddd d4_cm sky130_fd_sc_hd__buf_2
xbuffer3_cm d_in 0 0 vddd vddd d3_cm sky130_fd_sc_hd__buf_2
xbuffer2_cm d_in 0 0 vddd vddd d2_cm sky130_fd_sc_hd__buf_2
xbuffer1_cm d_in 0 0 vddd vddd d1_cm sky130_fd_sc_hd__buf_2
xbuffer0_cm d_in 0 0 vddd vddd d0_cm sky130_fd_sc_hd__buf_2
xdut_cm d9_cm d8_cm d7_cm d6_cm d5_cm d4_cm d3_cm d2_cm d1_cm d0_cm b9_cm b8_cm b7_cm b6_cm b5_cm b4_cm b3_cm b2_cm b1_cm b0_cm
+ vdac_cm vref_cm vdda_cm 0 dac_driver
xload_cm x_cm y_cm b9_cm b8_cm b7_cm b6_cm b5_cm b4_cm b3_cm b2_cm b1_cm b0_cm plates
rvcmx_cm vcm_source x_cm 10k
rvcmy_cm vcm_source y_cm 10k

* edges at the cell input
.meas tran set_edge when v(d9)='vdd/2' rise=1
.meas tran clear_edge when v(d9)='vdd/2' fall=1

* settling of the largest plate on each side to 50 uV of the rails
.meas tran msb_down when v(b9)=50u fall=last from=10u to=460u
.meas tran lsb_down when v(b4)=50u fall=last from=10u to=460u
.meas tran msb_up when v(b9)='vref-50u' rise=last from=470u to=925u
.meas tran lsb_up when v(b4)='vref-50u' rise=last from=470u to=925u
.meas tran settle_us param='max(max(msb_down, lsb_down) - set_edge, max(msb_up, lsb_up) - clear_edge)*1e6'

* error left after 450 us
.meas tran msb_low find v(b9) at=460u
.meas tran lsb_low find v(b4) at=460u
.meas tran msb_high find v(b9) at=920u
.meas tran lsb_high find v(b4) at=920u
.meas tran error_uv param='max(max(abs(msb_low), abs(lsb_low)), max(vref - msb_high, vref - lsb_high))*1e6'

* energy from VREF for all ten plates
.meas tran vref_charge_set integ i(vvref) from=9u to=400u
.meas tran vref_charge_clear integ i(vvref) from=469u to=860u
.meas tran energy_pj param='-0.5*(vref_charge_set + vref_charge_clear)*vref*1e12'

* static current of VREF, both states
.meas tran vref_current_set avg i(vvref) from=440u to=460u
.meas tran vref_current_clear avg i(vvref) from=900u to=920u
.meas tran leak_na param='-max(vref_current_set, vref_current_clear)*1e9'

* energy of the bit inverters from vdda
.meas tran vdda_charge_set integ i(vvdda) from=9u to=400u
.meas tran vdda_charge_clear integ i(vvdda) from=469u to=860u
.meas tran inverter_energy_pj param='-0.5*(vdda_charge_set + vdda_charge_clear)*vdd*1e12'

* the same figures for the copy whose high level is vcm
.meas tran msb_down_vcm when v(b9_cm)=50u fall=last from=10u to=460u
.meas tran lsb_down_vcm when v(b4_cm)=50u fall=last from=10u to=460u
.meas tran msb_up_vcm when v(b9_cm)='vcm-50u' rise=last from=470u to=925u
.meas tran lsb_up_vcm when v(b4_cm)='vcm-50u' rise=last from=470u to=925u
.meas tran settle_vcm_us param='max(max(msb_down_vcm, lsb_down_vcm) - set_edge, max(msb_up_vcm, lsb_up_vcm) - clear_edge)*1e6'
.meas tran msb_low_vcm find v(b9_cm) at=460u
.meas tran lsb_low_vcm find v(b4_cm) at=460u
.meas tran msb_high_vcm find v(b9_cm) at=920u
.meas tran lsb_high_vcm find v(b4_cm) at=920u
.meas tran error_vcm_uv param='max(max(abs(msb_low_vcm), abs(lsb_low_vcm)), max(vcm - msb_high_vcm, vcm - lsb_high_vcm))*1e6'
.meas tran vdac_charge_set_vcm integ i(vvdac_cm) from=9u to=400u
.meas tran vdac_charge_clear_vcm integ i(vvdac_cm) from=469u to=860u
.meas tran energy_vcm_pj param='-0.5*(vdac_charge_set_vcm + vdac_charge_clear_vcm)*vcm*1e12'
.meas tran vdda_charge_set_vcm integ i(vvdda_cm) from=9u to=400u
.meas tran vdda_charge_clear_vcm integ i(vvdda_cm) from=469u to=860u
.meas tran inverter_energy_vcm_pj param='-0.5*(vdda_charge_set_vcm + vdda_charge_clear_vcm)*vdd*1e12'
.meas tran vdac_current_set_vcm avg i(vvdac_cm) from=440u to=460u
.meas tran vdac_current_clear_vcm avg i(vvdac_cm) from=900u to=920u
.meas tran leak_vcm_na param='-max(vdac_current_set_vcm, vdac_current_clear_vcm)*1e9'

.control
save v(d9) v(b9) v(b4) v(x) v(y) v(vref) i(vvref) i(vvdda)
+ v(b9_cm) v(b4_cm) i(vvdac_cm) i(vvdda_cm)
.endc

.tran 1n 930u 0 1u

.end
