comparator: decisions at +-1 mV, output hold, delay, energy and leakage
.option gmin=1e-15 abstol=1e-15 vntol=1e-6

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
cx inp 0 7p
cz inn 0 4p

* clock and clear
vclock clock 0 pulse(0 {vdd} {half} 10n 10n {half-10n} {period})
rclock clock clk 1k
vclear clear 0 pwl(0 0 {half/2} 0 {half/2+10n} {vdd})
rclear clear rst_n 1k

xdut inp inn clk rst_n out vdda 0 comparator
xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1
cwire out_buffered 0 5f

.tran 10n {3*period+half} 0 2u

* decisions, cycle 0 at +1 mV from clear, cycle 1 at -1 mV, cycle 2 at +1 mV
.meas tran decide_pos_v find v(out) at={2*half-20u}
.meas tran decide_neg_v find v(out) at={period+2*half-20u}
.meas tran decide_pos_again_v find v(out) at={2*period+2*half-20u}

* delay from clk to out, both directions
.meas tran delay_rise_ns trig v(clk) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_fall_ns trig v(clk) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=1
.meas tran delay_ns param='max(delay_rise_ns, delay_fall_ns)*1e9'

* out across the falling clk edge, high and low
.meas tran hold_high_pp pp v(out) from={period-5u} to={period+20u}
.meas tran hold_low_pp pp v(out) from={2*period-5u} to={2*period+20u}
.meas tran out_step_mv param='max(hold_high_pp, hold_low_pp)*1000'

* kickback at the start of evaluation
.meas tran inp_before find v(inp) at={period+half-5n}
.meas tran inn_before find v(inn) at={period+half-5n}
.meas tran inp_low min v(inp) from={period+half} to={period+half+200n}
.meas tran inn_low min v(inn) from={period+half} to={period+half+200n}
.meas tran inp_high max v(inp) from={period+half} to={period+half+200n}
.meas tran inn_high max v(inn) from={period+half} to={period+half+200n}
.meas tran kick_inp_mv param='1000*max(abs(inp_low-inp_before), abs(inp_high-inp_before))'
.meas tran kick_inn_mv param='1000*max(abs(inn_low-inn_before), abs(inn_high-inn_before))'
.meas tran kick_inp_fc param='kick_inp_mv*7'
.meas tran kick_inn_fc param='kick_inn_mv*4'
.meas tran diff_before find par('v(inp)-v(inn)') at={period+half-5n}
.meas tran diff_low min par('v(inp)-v(inn)') from={period+half} to={period+half+200n}
.meas tran diff_high max par('v(inp)-v(inn)') from={period+half} to={period+half+200n}
.meas tran kick_diff_mv param='1000*max(abs(diff_low-diff_before), abs(diff_high-diff_before))'

* energy over one whole period with a change of decision, and leakage late in each phase
.meas tran charge_cycle integ i(vsupply) from={period+half-1u} to={2*period+half-1u}
.meas tran energy_pj param='-charge_cycle*vdd*1e12'
.meas tran current_evaluate avg i(vsupply) from={period+half+half/2} to={2*period-1u}
.meas tran current_precharge avg i(vsupply) from={2*period+half/4} to={2*period+half-1u}
.meas tran leak_evaluate_pa param='-current_evaluate*1e12'
.meas tran leak_precharge_pa param='-current_precharge*1e12'
.meas tran energy_conversion_pj param='10*energy_pj+leak_precharge_pa*1e-12*vdd*period*1e12'

.end
