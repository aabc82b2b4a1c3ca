tswitch on-resistance, off leakage and settling

* gear, because trapezoidal integration rings by 50 uV on the sampled nodes while the switches are on
.option gmin=1e-15 abstol=1e-15 vntol=1e-6 method=gear
.include sensor.spice

.subckt tswitch_plain node level vcm on onb vss
xm1 node on level vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1218 pd=1.37 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supplies
vsupply supply 0 {vdd}
rvdda supply vdda 10
vcmsource cmsource 0 {vcm}
vrefsource refsource 0 {vref}
rvref refsource vref 1k

* static gate levels
rhigh supply high 1k
rlow 0 low 1k

* on-resistance with the switch on, 1 mV across it
rvcmon cmsource vcmon 10k
vnodeon nodeon 0 {vcm+1m}
xon nodeon vcmon vcmon high low 0 tswitch

* off leakage at the common mode and at the ends of the swing of y
rvcmoff cmsource vcmoff 10k
vnodemid nodemid 0 {vcm}
vnodelo nodelo 0 {vcm-15/64*vref}
vnodehi nodehi 0 {vcm+16/64*vref}
xmid nodemid vcmoff vcmoff low high 0 tswitch
xlo nodelo vcmoff vcmoff low high 0 tswitch
xhi nodehi vcmoff vcmoff low high 0 tswitch
rvcmplain cmsource vcmplain 10k
vplainmid plainmid 0 {vcm}
vplainlo plainlo 0 {vcm-15/64*vref}
vplainhi plainhi 0 {vcm+16/64*vref}
xplainmid plainmid vcmplain vcmplain low high 0 tswitch_plain
xplainlo plainlo vcmplain vcmplain low high 0 tswitch_plain
xplainhi plainhi vcmplain vcmplain low high 0 tswitch_plain

* settling of x with the array and the 520 mmHg sensor
* the bit 9 plate falls while the switch is open, which moves x by about 0.25 V
rvcmsettle cmsource vcmsettle 10k
vsample samplesource 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 30u 0 30.01u {vdd})
vsampleb samplebsource 0 pwl(0 0 10u 0 10.01u {vdd} 30u {vdd} 30.01u 0)
rsample samplesource sample 1k
rsampleb samplebsource sampleb 1k
vmsb msbsource 0 pwl(0 {vref} 20u {vref} 20.01u 0)
rmsb msbsource msb 1k
rplate refsource plates 1k
rdrive 0 drvs 1k
rreturn refsource drvr 1k
xarray settle y z msb plates plates plates plates 0 plates plates plates plates drvs drvr 0 0 0 0 0 cap_array
xsettle settle vcmsettle vcmsettle sample sampleb 0 tswitch
xswitchy y vcmsettle vcmsettle sample sampleb 0 tswitch
xswitchz z vcmsettle vcmsettle sample sampleb 0 tswitch
xsensor settle drvs 0 sensor p_mmhg=520

.control
set num_threads=1
save v(nodeon) v(vcmon) i(vnodeon) i(vnodemid) i(vnodelo) i(vnodehi) i(vplainmid) i(vplainlo) i(vplainhi) v(settle) v(vcmsettle)
tran 100n 485u 0 1u

let ron = (v(vcmon) - v(nodeon)) / i(vnodeon)
meas tran ron_ohm find ron at=480u

* current into the held node, positive when the cell charges it
let leak = i(vnodemid) * 1e15
meas tran leak_fa find leak at=480u
let leak = i(vnodelo) * 1e15
meas tran leak_lo_fa find leak at=480u
let leak = i(vnodehi) * 1e15
meas tran leak_hi_fa find leak at=480u
let leak = i(vplainmid) * 1e15
meas tran leak_plain_fa find leak at=480u
let leak = i(vplainlo) * 1e15
meas tran leak_plain_lo_fa find leak at=480u
let leak = i(vplainhi) * 1e15
meas tran leak_plain_hi_fa find leak at=480u

let error = v(settle) - v(vcmsettle)
let errormv = error * 1e3
let erroruv = error * 1e6
meas tran settle_step_mv find errormv at=29u
meas tran settle_residue_uv find erroruv at=485u
.endc

.end
