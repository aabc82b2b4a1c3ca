* converter testbench around cdc_core, shared by the conversion and power benches
* the including deck sets p_mmhg, fsr, trim, cds, release and sensor_base, and defines the model sar_logic (d_cosim)
* fsr, trim and cds are the host's mode pins; a reset released in the low phase of the clock lets the
* first conversion take them, where one released in the high phase starts in the reset mode
.param period={1/1.1k}
.param edge=10n

* supplies and references with their source impedance
* each is drawn as its Norton equivalent, because the branch current of a voltage source carrying
* a few femtoamperes cannot converge to abstol, and ngspice then crawls or stops on the time step
ivdda 0 vdda {vdd/10}
rvdda vdda 0 10
ivddd 0 vddd {vdd/10}
rvddd vddd 0 10
ivref 0 vref {vref/1k}
rvref vref 0 1k
ivcm 0 vcm {vcm/10k}
rvcm vcm 0 10k

* clock starts high in cycle 0, so sampling ends on the first falling edge
vclk clk_s 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_s clk_in 1k
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2
vrst rst_s 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst rst_s rst_in 1k
xrstbuf rst_in 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* mode pins, static from the host
vfsr1 fsr1_pin 0 {vdd*floor(fsr/2)}
vfsr0 fsr0_pin 0 {vdd*(fsr-2*floor(fsr/2))}
vtrim3 trim3_pin 0 {vdd*floor(trim/8)}
vtrim2 trim2_pin 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1_pin 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0_pin 0 {vdd*(trim-2*floor(trim/2))}
vcds cds_pin 0 {vdd*cds}

* sensor and converter
xsensor x drvs 0 sensor p_mmhg={p_mmhg} base={sensor_base}
xcore x drvs clk rst_n sample drive compen dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ fsr1 fsr0 trim3 trim2 trim1 trim0 comp vref vcm vdda vddd 0 cdc_core

* logic through d_cosim
* the library lists its outputs by width, so the readout comes ahead of the core's pins
ain [clk rst_n comp fsr1_pin fsr0_pin trim3_pin trim2_pin trim1_pin trim0_pin cds_pin]
+ [clk_d rst_d comp_d hfsr1_d hfsr0_d htrim3_d htrim2_d htrim1_d htrim0_d hcds_d] to_digital
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
alogic [clk_d rst_d comp_d hfsr1_d hfsr0_d htrim3_d htrim2_d htrim1_d htrim0_d hcds_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d range1_d range0_d pol_d valid_d
+ sample_d drive_d compen_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ fsr1_d fsr0_d trim3_d trim2_d trim1_d trim0_d] sar_logic
aout [sample_d drive_d compen_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ fsr1_d fsr0_d trim3_d trim2_d trim1_d trim0_d]
+ [sample drive compen dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 fsr1 fsr0 trim3 trim2 trim1 trim0] to_analog
acode [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d range1_d range0_d pol_d valid_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range1 range0 pol valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

* the readout pins only carry the code to the measurements
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
crange1 range1 0 10f
crange0 range0 0 10f
cpol pol 0 10f
cvalid valid 0 10f

.option gmin=1e-15 abstol=1e-15 vntol=1e-6
