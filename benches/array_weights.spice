weights of the array seen at x, and the coupling from x to y

* x is held at vcm and the charge drawn into it is read as a transcapacitance at 1 MHz,
* one plate driven at a time, with every switch holding as in a conversion
.include ../spice/cdac.spice
.param frequency=1meg

xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample sampleb 0 cdac
vx x 0 {vcm}
vz z 0 dc {vcm} ac 0
vvcm vcm 0 {vcm}
vsample sample 0 0
vsampleb sampleb 0 {vdd}
vb9 b9 0 dc {vref} ac 0
vb8 b8 0 dc {vref} ac 0
vb7 b7 0 dc {vref} ac 0
vb6 b6 0 dc {vref} ac 0
vb5 b5 0 dc {vref} ac 0
vb4 b4 0 dc {vref} ac 0
vb3 b3 0 dc {vref} ac 0
vb2 b2 0 dc {vref} ac 0
vb1 b1 0 dc {vref} ac 0
vb0 b0 0 dc {vref} ac 0
vdrvs drvs 0 dc 0 ac 0
vdrvr drvr 0 dc {vref} ac 0

* trim plates on vss, as at trim = 1000
vt2 t2 0 dc 0 ac 0
vt1 t1 0 dc 0 ac 0
vt0 t0 0 dc 0 ac 0
vtn tn 0 dc 0 ac 0

* one kit unit on its own, for the bridge against the model
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
vunit unit_top 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2 * pi * 1e6

* plates one at a time: ac1 to ac16 in this order
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn
  alter @v{$plate}[acmag] = 1
  ac lin 1 1meg 1meg
  let w = abs(imag(vx#branch)) / omega
  let gain_y = abs(v(xcdac.y))
  alter @v{$plate}[acmag] = 0
end

* z driven alone: ac17
alter @vz[acmag] = 1
ac lin 1 1meg 1meg
let cz = abs(imag(vz#branch)) / omega
alter @vz[acmag] = 0

* x driven alone, every plate held: its whole capacitance, and the unit on its own
alter @vx[acmag] = 1
ac lin 1 1meg 1meg
let cx = abs(imag(vx#branch)) / omega
let unit_model = abs(imag(vunit#branch)) / omega

* bit 5 is one MSB unit; bits 4 to 0 plus the terminating unit (taken as bit 0) should weigh the same
let msb_unit_ff = ac5.w * 1e15
let lsb_side_weight = (ac6.w + ac7.w + ac8.w + ac9.w + 2 * ac10.w) / ac5.w
let bit4_weight = ac6.w / ac5.w * 2
let bit3_weight = ac7.w / ac5.w * 4
let bit2_weight = ac8.w / ac5.w * 8
let bit1_weight = ac9.w / ac5.w * 16
let bit0_weight = ac10.w / ac5.w * 32
let bit9_weight = ac1.w / ac5.w / 16
let bit8_weight = ac2.w / ac5.w / 8
let bit7_weight = ac3.w / ac5.w / 4
let bit6_weight = ac4.w / ac5.w / 2

* the current into x from bit 4 flows through y alone, so it gives the whole x to y capacitance
let xy_total_ff = ac6.w / ac6.gain_y * 1e15

* coupling beyond the bridge, each bridge unit taken as the drawn bit-5 unit, so that the
* contact coupling inside a unit's footprint counts as part of the unit
let xy_coupling_ff = xy_total_ff - 2 * msb_unit_ff
* the same against the kit's model alone
let xy_coupling_model_ff = xy_total_ff - 2 * unit_model * 1e15
let unit_model_ff = unit_model * 1e15
let contact_coupling_ff = msb_unit_ff - unit_model_ff

let cr_units = ac12.w / ac5.w
let coff_units = ac11.w / ac5.w
let cx_ff = cx * 1e15
let cz_ff = ac17.cz * 1e15

* trim plates in MSB units of 32 LSB, and against the single unit t0
let t2_units = ac13.w / ac5.w
let t1_units = ac14.w / ac5.w
let t0_units = ac15.w / ac5.w
let tn_units = ac16.w / ac5.w
let t2_over_t0 = ac13.w / ac15.w
let t1_over_t0 = ac14.w / ac15.w
let tn_over_t0 = ac16.w / ac15.w

print msb_unit_ff unit_model_ff contact_coupling_ff
print bit9_weight bit8_weight bit7_weight bit6_weight
print bit4_weight bit3_weight bit2_weight bit1_weight bit0_weight
print lsb_side_weight
print xy_total_ff xy_coupling_ff xy_coupling_model_ff
print cr_units coff_units cx_ff cz_ff
print t2_units t1_units t0_units tn_units
print t2_over_t0 t1_over_t0 tn_over_t0
.endc

.end
