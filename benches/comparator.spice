comparator on the converter's loads, base and fine range: kick at 10 ns, decisions at +-2 LSB, output hold, delay, energy
.option gmin=1e-15 abstol=1e-15 vntol=1e-6
* gear and a tight reltol are needed, because with the defaults ngspice flips the output latch
* spuriously on a long time step with no input moving
.option method=gear reltol=1e-4
.include ../spice/cdac.spice
.include ../spice/cdc_core.spice
.include sensor.spice

.param period={1/1.1k}
.param half={period/2}
.param edge=10n
.param lag=20n

* one converter with its own supplies, sensor and code
* the code sets which plates hang on vref, and bits 2 and 1 come from the shared sources
.subckt copy clk_s rst_s sample_s drive_s compen_s dac2_s dac1_s
+ p_mmhg=0 bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit0=0 fine=0
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vvddd vddd_s 0 {vdd}
rvddd vddd_s vddd 10
vvref vref_s 0 {vref}
rvref vref_s vref 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 10k

rclk clk_s clk_in 1k
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2
rrst rst_s rst_n 1k
rsample sample_s sample 1k
rdrive drive_s drive 1k
rcompen compen_s compen 1k
rdac2 dac2_s dac2 1k
rdac1 dac1_s dac1 1k
vdac9 dac9_s 0 {bit9*vdd}
rdac9 dac9_s dac9 1k
vdac8 dac8_s 0 {bit8*vdd}
rdac8 dac8_s dac8 1k
vdac7 dac7_s 0 {bit7*vdd}
rdac7 dac7_s dac7 1k
vdac6 dac6_s 0 {bit6*vdd}
rdac6 dac6_s dac6 1k
vdac5 dac5_s 0 {bit5*vdd}
rdac5 dac5_s dac5 1k
vdac4 dac4_s 0 {bit4*vdd}
rdac4 dac4_s dac4 1k
vdac3 dac3_s 0 {bit3*vdd}
rdac3 dac3_s dac3 1k
vdac0 dac0_s 0 {bit0*vdd}
rdac0 dac0_s dac0 1k

* base or fine range, trim at its middle code
vfsr0 fsr0_s 0 {fine*vdd}
rfsr0 fsr0_s fsr0 1k
vtrim3 trim3_s 0 {vdd}
rtrim3 trim3_s trim3 1k
rfsr1 0 fsr1 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xsensor x drvs 0 sensor p_mmhg={p_mmhg}
xcore x drvs clk rst_n sample drive compen dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ fsr1 fsr0 trim3 trim2 trim1 trim0 comp vref vcm vdda vddd 0 cdc_core
xload comp 0 0 vddd vddd comp_read sky130_fd_sc_hd__buf_1
.ends

* logic, as the converter's register outputs but with the drive swapped from the start
* X and Z are then sampled with the sensor on vref and the code on the plates, and hold at vcm
* without a search. Cycles 1, 2 and 3 evaluate +2 LSB, -2 LSB and +2 LSB.
vclk clk_s 0 pulse({vdd} 0 {half} {edge} {edge} {half-edge} {period})
vrst rst_s 0 pwl(0 0 50u 0 {50u+edge} {vdd})
vsample sample_s 0 pwl(0 {vdd} {half+lag} {vdd} {half+lag+edge} 0)
vdrive drive_s 0 {vdd}
vcompen compen_s 0 pwl(0 0 {period+lag} 0 {period+lag+edge} {vdd})
vdac1 dac1_s 0 pwl(0 {vdd} {period+lag} {vdd} {period+lag+edge} 0)
vdac2 dac2_s 0 pwl(0 0 {2*period+lag} 0 {2*period+lag+edge} {vdd} {3*period+lag} {vdd} {3*period+lag+edge} 0)

* codes near those of a conversion at tt, sampled with bit 2 clear and bit 1 set
* 0 mmHg at 163 (0010100011), 520 mmHg at 739 (1011100011)
x0mmhg clk_s rst_s sample_s drive_s compen_s dac2_s dac1_s copy p_mmhg=0
+ bit9=0 bit8=0 bit7=1 bit6=0 bit5=1 bit4=0 bit3=0 bit0=1
x520mmhg clk_s rst_s sample_s drive_s compen_s dac2_s dac1_s copy p_mmhg=520
+ bit9=1 bit8=0 bit7=1 bit6=1 bit5=1 bit4=0 bit3=0 bit0=1

* the same two in the fine range, where the plates step by vcm, so the inputs are +-2 LSB of that range
x0mmhg_fine clk_s rst_s sample_s drive_s compen_s dac2_s dac1_s copy p_mmhg=0 fine=1
+ bit9=0 bit8=0 bit7=1 bit6=0 bit5=1 bit4=0 bit3=0 bit0=1
x520mmhg_fine clk_s rst_s sample_s drive_s compen_s dac2_s dac1_s copy p_mmhg=520 fine=1
+ bit9=1 bit8=0 bit7=1 bit6=1 bit5=1 bit4=0 bit3=0 bit0=1

* reference level for the output, not part of the circuit
vthreshold threshold 0 {vdd/2}

.save v(x0mmhg.x) v(x0mmhg.xcore.z) v(x0mmhg.xcore.strobe) v(x0mmhg.comp) v(x0mmhg.vref) v(x0mmhg.vcm) i(v.x0mmhg.vvdda)
+ v(x520mmhg.x) v(x520mmhg.xcore.z) v(x520mmhg.xcore.strobe) v(x520mmhg.comp) v(x520mmhg.vref) v(x520mmhg.vcm) i(v.x520mmhg.vvdda)
+ v(x0mmhg_fine.x) v(x0mmhg_fine.xcore.z) v(x0mmhg_fine.xcore.strobe) v(x0mmhg_fine.comp) v(x0mmhg_fine.vref) v(x0mmhg_fine.vcm) i(v.x0mmhg_fine.vvdda)
+ v(x520mmhg_fine.x) v(x520mmhg_fine.xcore.z) v(x520mmhg_fine.xcore.strobe) v(x520mmhg_fine.comp) v(x520mmhg_fine.vref) v(x520mmhg_fine.vcm) i(v.x520mmhg_fine.vvdda)
+ v(threshold)
* a 2 us step let the output latch of a fine-range copy flip within one step at a strobe edge
.tran 1n {4*period} 0 0.5u

.control
set num_threads=1
run
let period = 1/1.1k
let half = period/2
let supply = v(threshold)[0] * 2
let threshold = v(threshold)[0]

foreach tag 0mmhg 520mmhg 0mmhg_fine 520mmhg_fine
  let difference = v(x{$tag}.x) - v(x{$tag}.xcore.z)

  * strobe rises at 1.5, 2.5 and 3.5 periods
  meas tran strobe_1 when v(x{$tag}.xcore.strobe)=v(threshold) rise=1
  meas tran strobe_2 when v(x{$tag}.xcore.strobe)=v(threshold) rise=2
  meas tran strobe_3 when v(x{$tag}.xcore.strobe)=v(threshold) rise=3

  * input before each strobe and its change 10 ns later
  * times are found by index, because a time passed as text keeps six digits and lands nanoseconds off
  let worst_kick = 0
  let worst_peak = 0
  foreach index 1 2 3
    let strobe = strobe_$index
    let moment = strobe - 20n
    let point = floor(mean(time lt moment) * length(time) + 0.5)
    let input_$index = difference[point-1] + (difference[point] - difference[point-1]) * (moment - time[point-1]) / (time[point] - time[point-1])
    let moment = strobe + 10n
    let point = floor(mean(time lt moment) * length(time) + 0.5)
    let later = difference[point-1] + (difference[point] - difference[point-1]) * (moment - time[point-1]) / (time[point] - time[point-1])
    let kick = later - input_$index
    if abs(kick) > abs(worst_kick)
      let worst_kick = kick
    end
    let window = (time ge strobe - 20n) * (time le moment)
    let peak = vecmax(abs(difference - input_$index) * window)
    if peak > worst_peak
      let worst_peak = peak
    end
  end
  let input_pos_mv = 1000 * input_1
  let input_neg_mv = 1000 * input_2
  let input_pos_again_mv = 1000 * input_3
  let kick_10ns_uv = 1e6 * worst_kick
  let kick_peak_mv = 1000 * worst_peak
  echo "input_pos_{$tag}_mv = $&input_pos_mv"
  echo "input_neg_{$tag}_mv = $&input_neg_mv"
  echo "input_pos_again_{$tag}_mv = $&input_pos_again_mv"
  echo "kick_10ns_{$tag}_uv = $&kick_10ns_uv"
  echo "kick_peak_{$tag}_mv = $&kick_peak_mv"

  * decisions, read before the rising edge that would apply them
  let at_1 = 2*period - 20u
  let at_2 = 3*period - 20u
  let at_3 = 4*period - 20u
  meas tran decide_1 find v(x{$tag}.comp) at=$&at_1
  meas tran decide_2 find v(x{$tag}.comp) at=$&at_2
  meas tran decide_3 find v(x{$tag}.comp) at=$&at_3
  echo "decide_pos_{$tag}_v = $&decide_1"
  echo "decide_neg_{$tag}_v = $&decide_2"
  echo "decide_pos_again_{$tag}_v = $&decide_3"

  * comp crosses mid-rail exactly three times in a clean run
  let extra_cross = 0
  meas tran extra_cross when v(x{$tag}.comp)=v(threshold) cross=4
  if extra_cross > 0
    echo "Error: comp of x{$tag} crossed mid-rail more than three times"
  end

  * delay from strobe to comp, both directions
  meas tran delay_rise trig v(x{$tag}.xcore.strobe) val=$&threshold rise=1 targ v(x{$tag}.comp) val=$&threshold rise=1
  meas tran delay_fall trig v(x{$tag}.xcore.strobe) val=$&threshold rise=2 targ v(x{$tag}.comp) val=$&threshold fall=1
  let delay_ns = 1e9 * max(delay_rise, delay_fall)
  echo "delay_{$tag}_ns = $&delay_ns"

  * comp across the rising clock edge, high and low
  let edge_1 = 2*period - 5u
  let edge_1_end = 2*period + 20u
  let edge_2 = 3*period - 5u
  let edge_2_end = 3*period + 20u
  meas tran hold_high_pp pp v(x{$tag}.comp) from=$&edge_1 to=$&edge_1_end
  meas tran hold_low_pp pp v(x{$tag}.comp) from=$&edge_2 to=$&edge_2_end
  let out_step_mv = 1000 * max(hold_high_pp, hold_low_pp)
  echo "out_step_{$tag}_mv = $&out_step_mv"

  * energy from vdda over the period that holds the change of decision, and leakage late in each phase
  let cycle_start = period + half - 1u
  let cycle_end = 2*period + half - 1u
  let evaluate_start = period + half + half/2
  let evaluate_end = 2*period - 1u
  let precharge_start = 2*period + half/4
  let precharge_end = 2*period + half - 1u
  meas tran charge_cycle integ i(v.x{$tag}.vvdda) from=$&cycle_start to=$&cycle_end
  meas tran current_evaluate avg i(v.x{$tag}.vvdda) from=$&evaluate_start to=$&evaluate_end
  meas tran current_precharge avg i(v.x{$tag}.vvdda) from=$&precharge_start to=$&precharge_end
  let energy_pj = -1e12 * supply * charge_cycle
  let leak_evaluate_pa = -1e12 * current_evaluate
  let leak_precharge_pa = -1e12 * current_precharge
  echo "energy_{$tag}_pj = $&energy_pj"
  echo "leak_evaluate_{$tag}_pa = $&leak_evaluate_pa"
  echo "leak_precharge_{$tag}_pa = $&leak_precharge_pa"

  * vcm when sample falls and vref after the first strobe, against their levels just before
  let sample_before = half - 1u
  let sample_settled = half + 2u
  meas tran vcm_level find v(x{$tag}.vcm) at=$&sample_before
  meas tran vcm_low min v(x{$tag}.vcm) from=$&sample_before to=$&sample_settled
  meas tran vcm_high max v(x{$tag}.vcm) from=$&sample_before to=$&sample_settled
  let vcm_step_mv = 1000 * max(vcm_level - vcm_low, vcm_high - vcm_level)
  echo "vcm_step_{$tag}_mv = $&vcm_step_mv"
  let strobe_before = strobe_1 - 20n
  let strobe_settled = strobe_1 + 1u
  meas tran vref_level find v(x{$tag}.vref) at=$&strobe_before
  meas tran vref_low min v(x{$tag}.vref) from=$&strobe_before to=$&strobe_settled
  meas tran vref_high max v(x{$tag}.vref) from=$&strobe_before to=$&strobe_settled
  let vref_step_uv = 1e6 * max(vref_level - vref_low, vref_high - vref_level)
  echo "vref_step_{$tag}_uv = $&vref_step_uv"
end
.endc

.end
