* loop: loop gain and saturation margins of the bias amplifier

* ============================================================================
* loop.sp              loop gain of the bias amplifier
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and trim code 15
* ----------------------------------------------------------------------------
Vavdd    avdd     0        {vdd}
Vref     vsrc     0        dc 0.4 ac 1
Rref     vsrc     vref     10k
Vhigh    high     0        {vdd}
Rtrim4   0        trim4    1k
Rtrim3   high     trim3    1k
Rtrim2   high     trim2    1k
Rtrim1   high     trim1    1k
Rtrim0   high     trim0    1k

* ----------------------------------------------------------------------------
* Bias cells
* ----------------------------------------------------------------------------
Xdut     avdd 0 vref trim4 trim3 trim2 trim1 trim0 vbn ibc  bias
Xcasc    avdd 0 ibc vbc                                     cascode_bias

* ----------------------------------------------------------------------------
* Array load: 255 unit sources on VBN, 255 cascodes on VBC
* ----------------------------------------------------------------------------
Xsource  src vbn 0 0   sky130_fd_pr__nfet_01v8 W=3 L=3.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=255
Xcascode top vbc src 0 sky130_fd_pr__nfet_01v8 W=2 L=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=255
Rout     avdd     top      25

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A plate left floating by a broken connection has no DC path, and the
* operating point then fails into a wrong state. The shunt gives every node
* 1 Tohm to ground.
.option rshunt=1e12

.control
set num_threads=1

* Saturation margins of the amplifier devices
op

let margins = vector(10)
let margins[0] = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[4] = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let margins[5] = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[6] = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let margins[7] = abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let margins[8] = abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
let margins[9] = abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
let sat_margin = 1000 * vecmin(margins)
set sat_margin_mv = "$&sat_margin"

* Loop gain
* VREF drives the inverting input of the pair, so the AC source is a series
* injection at the amplifier input, and T = H / (1 - H) with H = fb / VREF.
ac dec 100 1k 1g
let h = v(xdut.fb) / v(vref)
let t = h / (1 - h)
let t_mag = mag(t)
let t_phase = 180 / pi * cph(t)

let ugf = -1
let phase_at_ugf = -1000
meas ac ugf when t_mag=1 fall=1
meas ac phase_at_ugf find t_phase at=ugf

if ugf > 0 & phase_at_ugf > -900
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf_mhz"
else
  echo "loop gain never crosses unity"
end
echo "opamp_sat_margin_mv = $sat_margin_mv"
.endc

.end
