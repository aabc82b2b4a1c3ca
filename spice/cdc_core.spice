* jackdaw-cdc analog macro
.subckt cdc_core x drvs clk rst_n sample drive compen dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ fsr1 fsr0 trim3 trim2 trim1 trim0 comp vref vcm vdda vddd vss

* logic pin buffers on vddd
xbclk clk vss vss vddd vddd clk_i sky130_fd_sc_hd__clkbuf_1
xbrst rst_n vss vss vddd vddd rst_i sky130_fd_sc_hd__buf_1
xbsample sample vss vss vddd vddd sample_i sky130_fd_sc_hd__buf_2
xisample sample_i vss vss vddd vddd sampleb_i sky130_fd_sc_hd__inv_2
xbdrive drive vss vss vddd vddd drive_i sky130_fd_sc_hd__buf_1
xbcompen compen vss vss vddd vddd compen_i sky130_fd_sc_hd__buf_1
xbdac9 dac9 vss vss vddd vddd d9 sky130_fd_sc_hd__buf_1
xbdac8 dac8 vss vss vddd vddd d8 sky130_fd_sc_hd__buf_1
xbdac7 dac7 vss vss vddd vddd d7 sky130_fd_sc_hd__buf_1
xbdac6 dac6 vss vss vddd vddd d6 sky130_fd_sc_hd__buf_1
xbdac5 dac5 vss vss vddd vddd d5 sky130_fd_sc_hd__buf_1
xbdac4 dac4 vss vss vddd vddd d4 sky130_fd_sc_hd__buf_1
xbdac3 dac3 vss vss vddd vddd d3 sky130_fd_sc_hd__buf_1
xbdac2 dac2 vss vss vddd vddd d2 sky130_fd_sc_hd__buf_1
xbdac1 dac1 vss vss vddd vddd d1 sky130_fd_sc_hd__buf_1
xbdac0 dac0 vss vss vddd vddd d0 sky130_fd_sc_hd__buf_1
xbfsr1 fsr1 vss vss vddd vddd coarse sky130_fd_sc_hd__buf_1
xbfsr0 fsr0 vss vss vddd vddd fine sky130_fd_sc_hd__buf_1
xbtrim3 trim3 vss vss vddd vddd tr3 sky130_fd_sc_hd__buf_1
xbtrim2 trim2 vss vss vddd vddd tr2 sky130_fd_sc_hd__buf_1
xbtrim1 trim1 vss vss vddd vddd tr1 sky130_fd_sc_hd__buf_1
xbtrim0 trim0 vss vss vddd vddd tr0 sky130_fd_sc_hd__buf_1
xbcomp comp_i vss vss vddd vddd comp sky130_fd_sc_hd__buf_1

* the comparator evaluates only in the low phase while compen is high
xstrobe clk_i compen_i vss vss vddd vddd strobe sky130_fd_sc_hd__and2b_1

xrange fine coarse vdac vdrv vref vcm vdda vss range_switch
xdrive drive_i drvs drvr vdrv vref vdda vss drive_switch
xdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdac vref vdda vss dac_driver
xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample_i sampleb_i vss cdac
xtrim tr3 tr2 tr1 tr0 drvs drvr t2 t1 t0 tn vref vdda vss trim_driver
xcomp x z strobe rst_i fine comp_i vdda vss comparator

* reference decoupling, mim over the drivers
* a MOS gate would be four times denser, but the kit's models carry no gate tunnelling current to count against vref and vcm
* 10.9 pF holds vref within 0.25 mV at the strobe, and more buys little because the plate drivers set the rest
xdecapref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapref5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapref6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF takes the sampling switches' charge when sample falls, about 0.6 fC, so vcm moves 0.3 mV instead of 40 mV
xdecapcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the plates and the drive take their charge from decoupling on vdac and vdrv, which the range
* switch refills over microseconds, so vcm stays within tens of millivolts in the fine and coarse ranges
* 3.6 pF on vdrv also keeps x's dip at the base swap no deeper than with the drive on vref
xdecapdrv1 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapdrv2 vdrv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecapdac vdac vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads until the core is drawn
cw_strobe strobe vss 5f
cw_sample sample_i vss 10f
cw_sampleb sampleb_i vss 10f
cw_drvr drvr vss 20f
cw_comp comp_i vss 3f
cw_fine fine vss 10f
cw_coarse coarse vss 10f
cw_tr3 tr3 vss 5f
cw_tr2 tr2 vss 5f
cw_tr1 tr1 vss 5f
cw_tr0 tr0 vss 5f
.ends
