offset: comparator trip point with its real loads, one mismatch sample a run
.option gmin=1e-15 abstol=1e-15 vntol=1e-6
* gear and a tight reltol are needed, because with the defaults ngspice flips the output latch
* spuriously on a long time step with no input moving
.option method=gear reltol=1e-4
.param mc_mm_switch=1

* one decision a microsecond, 1 mV apart over +-15 mV, then 0.1 mV apart around the first flip
.param period=1u
.param ramp_start=2u
.param centre=0
.param span=30m
.param ramp_time=30u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 10
vlogic logic 0 {vdd}
rlogic logic vddd 10

* differential ramp around vcm, inp plays X and inn plays Z
vcmp cmp 0 pwl(0 {vcm+(centre-span/2)/2} {ramp_start} {vcm+(centre-span/2)/2} {ramp_start+ramp_time} {vcm+(centre+span/2)/2})
vcmn cmn 0 pwl(0 {vcm-(centre-span/2)/2} {ramp_start} {vcm-(centre-span/2)/2} {ramp_start+ramp_time} {vcm-(centre+span/2)/2})
rinp cmp inp 10k
rinn cmn inn 10k
cx inp 0 6.5p
cz inn 0 6.2p

* clock and clear
vclock clock 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclock clock clk 1k
vclear clear 0 pwl(0 0 {period/4} 0 {period/4+10n} {vdd})
rclear clear rst_n 1k

xdut inp inn clk rst_n out vdda 0 comparator
xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1
cwire out_buffered 0 5f

* reference level for the output, not part of the circuit
vthreshold threshold 0 {vdd/2}

* longer steps let the latch flip spuriously even with the options above
.tran 1n 32u 0 5n

* the differential is taken at the sources, so that kickback counts as offset
.control
run
let difference = v(cmp) - v(cmn)
meas tran coarse find difference when v(out)=v(threshold) rise=1
if coarse < -14.4m
  echo "Error: the trip point lies below the ramp"
end
let fine_centre = coarse - 0.5m
let fine_lowest = coarse - 1.4m
set fine_lowest = "$&fine_lowest"
alterparam centre = $&fine_centre
alterparam span = 2m
alterparam ramp_time = 20u
reset
tran 1n 22u 0 5n
let difference = v(cmp) - v(cmn)
meas tran trip find difference when v(out)=v(threshold) rise=1
if trip < $fine_lowest
  echo "Error: the trip point lies below the fine ramp"
end
let later_fall = 0
meas tran later_fall when v(out)=v(threshold) fall=1
if later_fall > 0
  echo "Error: out fell after its first rise on a rising ramp"
end
let offset_mv = trip * 1000
print offset_mv
.endc

.end
