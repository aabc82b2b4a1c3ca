comparator: decisions at +-1 mV, output hold, delay, energy and leakage
.option gmin=1e-15 abstol=1e-15 vntol=1e-6
* gear and a tight reltol are needed, because with the defaults ngspice flips the output latch
* spuriously on a long time step with no input moving
.option method=gear reltol=1e-4

.param period={1/1.1k}
.param half={period/2}
.param vstep=1m

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 10
vlogic logic 0 {vdd}
rlogic logic vddd 10

* inputs around vcm, inp plays X and inn plays Z
vcmp cmp 0 pwl(0 {vcm+vstep/2} {period+half/2} {vcm+vstep/2} {period+half/2+10n} {vcm-vstep/2}
+ {2*period+half/2} {vcm-vstep/2} {2*period+half/2+10n} {vcm+vstep/2})
vcmn cmn 0 pwl(0 {vcm-vstep/2} {period+half/2} {vcm-vstep/2} {period+half/2+10n} {vcm+vstep/2}
+ {2*period+half/2} {vcm+vstep/2} {2*period+half/2+10n} {vcm-vstep/2})
rinp cmp inp 10k
rinn cmn inn 10k
cx inp 0 6.5p
cz inn 0 6.2p

* clock and clear
vclock clock 0 pulse(0 {vdd} {half} 10n 10n {half-10n} {period})
rclock clock clk 1k
vclear clear 0 pwl(0 0 {half/2} 0 {half/2+10n} {vdd})
rclear clear rst_n 1k

xdut inp inn clk rst_n out vdda 0 comparator
xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1
cwire out_buffered 0 5f

* reference level for the output, not part of the circuit
vthreshold threshold 0 {vdd/2}

.tran 10n {3*period+half} 0 2u

.control
run
let period = 1/1.1k
let half = period/2
let supply = v(supply)[0]
let threshold = v(threshold)[0]

* decisions, cycle 0 at +1 mV from clear, cycle 1 at -1 mV, cycle 2 at +1 mV
let at_0 = period - 20u
let at_1 = 2*period - 20u
let at_2 = 3*period - 20u
meas tran decide_pos_v find v(out) at=$&at_0
meas tran decide_neg_v find v(out) at=$&at_1
meas tran decide_pos_again_v find v(out) at=$&at_2

* out crosses mid-rail exactly three times in a clean run
let extra_cross = 0
meas tran extra_cross when v(out)=v(threshold) cross=4
if extra_cross > 0
  echo "Error: out crossed mid-rail more than three times"
end

* delay from clk to out, both directions
meas tran delay_rise trig v(clk) val=$&threshold rise=1 targ v(out) val=$&threshold rise=1
meas tran delay_fall trig v(clk) val=$&threshold rise=2 targ v(out) val=$&threshold fall=1
let delay_ns = 1e9 * max(delay_rise, delay_fall)
print delay_ns

* out across the falling clk edge, high and low
let edge_0 = period - 5u
let edge_0_end = period + 20u
let edge_1 = 2*period - 5u
let edge_1_end = 2*period + 20u
meas tran hold_high_pp pp v(out) from=$&edge_0 to=$&edge_0_end
meas tran hold_low_pp pp v(out) from=$&edge_1 to=$&edge_1_end
let out_step_mv = 1000 * max(hold_high_pp, hold_low_pp)
print out_step_mv

* kickback at the start of evaluation 1, where the input is -1 mV
let before = period + half - 5n
let start = period + half
let stop = period + half + 200n
let difference = v(inp) - v(inn)
meas tran inp_before find v(inp) at=$&before
meas tran inn_before find v(inn) at=$&before
meas tran difference_before find difference at=$&before
meas tran inp_low min v(inp) from=$&start to=$&stop
meas tran inn_low min v(inn) from=$&start to=$&stop
meas tran difference_low min difference from=$&start to=$&stop
meas tran difference_high max difference from=$&start to=$&stop
let kick_inp_mv = 1000 * (inp_before - inp_low)
let kick_inn_mv = 1000 * (inn_before - inn_low)
let kick_inp_fc = 7 * kick_inp_mv
let kick_inn_fc = 4 * kick_inn_mv
let kick_diff_mv = 1000 * max(difference_high - difference_before, difference_before - difference_low)
print kick_inp_mv kick_inn_mv kick_inp_fc kick_inn_fc kick_diff_mv

* energy over one whole period with a change of decision, and leakage late in each phase
let cycle_start = period + half - 1u
let cycle_end = 2*period + half - 1u
let evaluate_start = period + half + half/2
let evaluate_end = 2*period - 1u
let precharge_start = 2*period + half/4
let precharge_end = 2*period + half - 1u
meas tran charge_cycle integ i(vsupply) from=$&cycle_start to=$&cycle_end
meas tran current_evaluate avg i(vsupply) from=$&evaluate_start to=$&evaluate_end
meas tran current_precharge avg i(vsupply) from=$&precharge_start to=$&precharge_end
let energy_pj = -1e12 * supply * charge_cycle
let leak_evaluate_pa = -1e12 * current_evaluate
let leak_precharge_pa = -1e12 * current_precharge
let energy_conversion_pj = 10 * energy_pj + 1e12 * supply * leak_precharge_pa * 1e-12 * period
print energy_pj leak_evaluate_pa leak_precharge_pa energy_conversion_pj
.endc

.end
