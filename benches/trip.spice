* one decision a run, clocked through the macro's strobe gate
* a 4 us period gives the trip point of a 1.1 kHz clock to within two bisection steps, in a fraction of the time
.param period=4u
.param half={period/2}
.param edge=10n
.param lag=20n
.param shift=0
.param fine=0
* pol sets the macro as a pol = 1 conversion holds it, and mirror = 1 repeats the search there
.param pol=0
.param mirror=0
.csparam mirror={mirror}

* supplies and references with their source impedance
* the reference steps by shift after sampling, which moves X alone through the sensor and the high plates
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vvddd vddd_s 0 {vdd}
rvddd vddd_s vddd 10
vvref vref_s 0 pwl(0 {vref} {period+lag} {vref} {period+lag+edge} {vref+shift})
rvref vref_s vref 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 10k

* logic, with the drive swapped from the start so that X and Z are sampled at vcm
* the plates hold code 454 (0111000110) of a 260 mmHg conversion at tt
* with pol = 1 the drive sits low and every dac pin is inverted, as a pol = 1 conversion holds the same code
vclk clk_s 0 pulse({vdd} 0 {half} {edge} {edge} {half-edge} {period})
rclk clk_s clk_in 1k
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2
vrst rst_s 0 pwl(0 0 {half/2} 0 {half/2+edge} {vdd})
rrst rst_s rst_n 1k
vsample sample_s 0 pwl(0 {vdd} {half+lag} {vdd} {half+lag+edge} 0)
rsample sample_s sample 1k
vdrive drive_s 0 {vdd*(1-pol)}
rdrive drive_s drive 1k
vcompen compen_s 0 pwl(0 0 {period+lag} 0 {period+lag+edge} {vdd})
rcompen compen_s compen 1k
vhigh high 0 {vdd}
rdac9 0 dac9 1k
rdac8 high dac8 1k
rdac7 high dac7 1k
rdac6 high dac6 1k
rdac5 0 dac5 1k
rdac4 0 dac4 1k
rdac3 0 dac3 1k
rdac2 high dac2 1k
rdac1 high dac1 1k
rdac0 0 dac0 1k
* pol = 1 pulls each pin to the other rail through its resistor. Current sources add no matrix entry,
* so at pol = 0 the search solves exactly the matrix it solves without them and keeps its trip point.
iflip9 0 dac9 {pol*vdd/1k}
iflip8 0 dac8 {-pol*vdd/1k}
iflip7 0 dac7 {-pol*vdd/1k}
iflip6 0 dac6 {-pol*vdd/1k}
iflip5 0 dac5 {pol*vdd/1k}
iflip4 0 dac4 {pol*vdd/1k}
iflip3 0 dac3 {pol*vdd/1k}
iflip2 0 dac2 {-pol*vdd/1k}
iflip1 0 dac1 {-pol*vdd/1k}
iflip0 0 dac0 {pol*vdd/1k}

* base or fine range, trim at its middle code
vfine fine_s 0 {fine*vdd}
rfsr0 fine_s fsr0 1k
rfsr1 0 fsr1 1k
rtrim3 high trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xsensor x drvs 0 sensor p_mmhg=260
xcore x drvs clk rst_n sample drive compen dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ fsr1 fsr0 trim3 trim2 trim1 trim0 comp vref vcm vdda vddd 0 cdc_core
xload comp 0 0 vddd vddd comp_read sky130_fd_sc_hd__buf_1

* reference level for the output, not part of the circuit
vthreshold threshold 0 {vdd/2}

.save v(x) v(xcore.z) v(xcore.strobe) v(comp) v(threshold) v(vdda) v(xcore.xcomp.drain_p) v(xcore.xcomp.drain_n)

* bisection on the reference step, 12 runs in all
* the trip point is read as X - Z just before the strobe, so kickback during the decision counts as offset
* every vector that outlives a run is made before the first one, because each run opens a new plot
.control
set num_threads=1
let period = 4u
let stop = 2*period - 100n
let max_step = period/400
let steps = 10
let bound = 40m
let low_shift = -bound
let high_shift = bound
let low_input = 0
let high_input = 0
let trial = 0
let runs = steps + 2
let trip_mv = 0
let polarity = 0
let polarities = 1 + mirror
while polarity < polarities
  alterparam pol = $&polarity
  let low_shift = -bound
  let high_shift = bound
  let trial = 0
  while trial < runs
    if trial eq 0
      let shift = low_shift
    end
    if trial eq 1
      let shift = high_shift
    end
    if trial > 1
      let shift = (low_shift + high_shift) / 2
    end
    alterparam shift = $&shift
    reset
    tran 1n $&stop 0 $&max_step
    let threshold = v(threshold)[0]
    meas tran strobe when v(xcore.strobe)=v(threshold) rise=1
    let moment = strobe - 20n
    let difference = v(x) - v(xcore.z)
    let point = floor(mean(time lt moment) * length(time) + 0.5)
    let input = difference[point-1] + (difference[point] - difference[point-1]) * (moment - time[point-1]) / (time[point] - time[point-1])
    let decision = v(comp)[length(time) - 1] gt threshold
    echo "pol $&polarity step $&trial: shift $&shift V, input $&input V, decision $&decision"
    if trial eq 0
      let low_input = input
      if decision
        echo "Error: the comparator decides high at the lowest step"
      end
    end
    if trial eq 1
      let high_input = input
      if decision eq 0
        echo "Error: the comparator decides low at the highest step"
      end
    end
    if trial > 1
      if decision
        let high_shift = shift
        let high_input = input
      else
        let low_shift = shift
        let low_input = input
      end
    end
    let trial = trial + 1
  end

  if polarity eq 0
    let offset_mv = 500 * (low_input + high_input)
    let resolution_uv = 1e6 * (high_input - low_input)
    let trip_mv = offset_mv
    print offset_mv resolution_uv

    * X - Z left by the release of the sample, read before the reference step
    let held = v(x) - v(xcore.z)
    meas tran pedestal find held at=$&period
    let pedestal_uv = 1e6 * pedestal

    * integration window: from the strobe until the drains have fallen 0.3 V together, short of the
    * latch nfets' threshold at every corner, so the noise estimate errs high
    let common = (v(xcore.xcomp.drain_p) + v(xcore.xcomp.drain_n)) / 2
    let limit = v(vdda)[0] - 0.3
    meas tran integrated when common=$&limit fall=1 from=$&strobe
    let integration_ns = 1e9 * (integrated - strobe)
    print pedestal_uv integration_ns
  else
    * a pol = 0 code reads -V0 C_X/q and a pol = 1 code +V1 C_X/q, so their mean keeps (V1 - V0)/2 at X
    let offset_mirror_mv = 500 * (low_input + high_input)
    let resolution_mirror_uv = 1e6 * (high_input - low_input)
    let offset_cds_mv = (offset_mirror_mv - trip_mv) / 2
    print offset_mirror_mv resolution_mirror_uv offset_cds_mv
  end
  let polarity = polarity + 1
end
.endc

