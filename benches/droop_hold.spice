* stimulus and bench impedances of the droop testbenches

* sample until 455 us, swap at 909 us, hold from 920 us, step bit 0 to vcm at 101 ms and on to vref at 101.1 ms
.param tsample=455u tswap=909u thold=920u tedge=10n tstep=101m tfull=101.1m

* sensor at 520 mmHg
.subckt hold_fixture x drvs drvr vcm sample sampleb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 cmsource samplesource samplebsource drivesource returnsource
xsensor x drvs 0 sensor p_mmhg=520
rvcm cmsource vcm 10k
rsample samplesource sample 1k
rsampleb samplebsource sampleb 1k
rdrvs drivesource drvs 1k
rdrvr returnsource drvr 1k
rb9 s9 b9 1k
rb8 s8 b8 1k
rb7 s7 b7 1k
rb6 s6 b6 1k
rb5 s5 b5 1k
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k
.ends

* supplies
vcmsource cmsource 0 {vcm}
vrefsource refsource 0 {vref}

* clocks
* the corner at thold forces a time point there, which the drift is measured from
vsample samplesource 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0 {thold} 0)
vsampleb samplebsource 0 pwl(0 0 {tsample} 0 {tsample+tedge} {vdd})

* drive swap
vdrive drivesource 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vref})
vreturn returnsource 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0)

* plates
* bits 9, 7 and 6 cancel the 520 mmHg charge at tt and leave x within 0.15 V of vcm at every corner
vfall fallsource 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0)
vrise risesource 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vref})
vbit0 bit0source 0 pwl(0 {vref} {tswap} {vref} {tswap+tedge} 0 {tstep} 0 {tstep+tedge} {vcm} {tfull} {vcm} {tfull+tedge} {vref})
