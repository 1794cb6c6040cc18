* crossing: MSB cell 0 and the four LSB cells switching, from the CLK pin to the switch pairs

* ============================================================================
* crossing.sp           switch crossings, source node and stack of the cells
* ============================================================================

.include $ROOT/spice/cell_array.spice
.include $ROOT/spice/csdac.spice

* ----------------------------------------------------------------------------
* Supply, reference and loads
* ----------------------------------------------------------------------------
vavdd   AVDD 0 {vdd}
vref    vref_src 0 0.4
rref    vref_src VREF 10k
vloadp  AVDD loadp 0
vloadn  AVDD loadn 0
rloadp  loadp IOUTP 50
rloadn  loadn IOUTN 50
cloadp  IOUTP AVDD 2p
cloadn  IOUTN AVDD 2p

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk    clk_src CLK 50

* ----------------------------------------------------------------------------
* Data
* ----------------------------------------------------------------------------
* Line L0 drives MSB cell 0 and lines L15..L18 the four LSB cells. They change
* 1 ns after each CLK edge, so the edges at 3.0 ns and 5.5 ns turn the cells
* on and off. Every other line is high, so IOUTP sits near full scale, where
* the on switch has least headroom.
vd      d_src 0 pulse(0 {vdd} 1.5n 50p 50p 2.45n 5n)
rd0     d_src L0   1k
rd15    d_src L15  1k
rd16    d_src L16  1k
rd17    d_src L17  1k
rd18    d_src L18  1k
vhigh   high 0 {vdd}
rl1     high L1    1k
rl2     high L2    1k
rl3     high L3    1k
rl4     high L4    1k
rl5     high L5    1k
rl6     high L6    1k
rl7     high L7    1k
rl8     high L8    1k
rl9     high L9    1k
rl10    high L10   1k
rl11    high L11   1k
rl12    high L12   1k
rl13    high L13   1k
rl14    high L14   1k

* ----------------------------------------------------------------------------
* Device under test, trimmed to 2.00 mA
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc

* KLU with a 1 Tohm shunt on every node. Sparse reaches the operating point
* only by true gmin stepping and took twice as long for the same figures. In
* earlier runs KLU without the shunt stopped at the first time point. It now
* runs, but the shunt stays (doc/failures/bench-crossing-solver.md).
.options klu rshunt=1e12

* ----------------------------------------------------------------------------
* Flip-flop states before the transient
* ----------------------------------------------------------------------------
* The slaves hold while CLK is low, so each is set to its data line for the
* operating point and released at time zero (see cells_off.inc).
.ic v(xdut.xarray.xflop0.s)=0 v(xdut.xarray.xflop0.sb)={vdd}
.ic v(xdut.xarray.xflop1.s)={vdd} v(xdut.xarray.xflop1.sb)=0
.ic v(xdut.xarray.xflop2.s)={vdd} v(xdut.xarray.xflop2.sb)=0
.ic v(xdut.xarray.xflop3.s)={vdd} v(xdut.xarray.xflop3.sb)=0
.ic v(xdut.xarray.xflop4.s)={vdd} v(xdut.xarray.xflop4.sb)=0
.ic v(xdut.xarray.xflop5.s)={vdd} v(xdut.xarray.xflop5.sb)=0
.ic v(xdut.xarray.xflop6.s)={vdd} v(xdut.xarray.xflop6.sb)=0
.ic v(xdut.xarray.xflop7.s)={vdd} v(xdut.xarray.xflop7.sb)=0
.ic v(xdut.xarray.xflop8.s)={vdd} v(xdut.xarray.xflop8.sb)=0
.ic v(xdut.xarray.xflop9.s)={vdd} v(xdut.xarray.xflop9.sb)=0
.ic v(xdut.xarray.xflop10.s)={vdd} v(xdut.xarray.xflop10.sb)=0
.ic v(xdut.xarray.xflop11.s)={vdd} v(xdut.xarray.xflop11.sb)=0
.ic v(xdut.xarray.xflop12.s)={vdd} v(xdut.xarray.xflop12.sb)=0
.ic v(xdut.xarray.xflop13.s)={vdd} v(xdut.xarray.xflop13.sb)=0
.ic v(xdut.xarray.xflop14.s)={vdd} v(xdut.xarray.xflop14.sb)=0
.ic v(xdut.xarray.xflop15.s)=0 v(xdut.xarray.xflop15.sb)={vdd}
.ic v(xdut.xarray.xflop16.s)=0 v(xdut.xarray.xflop16.sb)={vdd}
.ic v(xdut.xarray.xflop17.s)=0 v(xdut.xarray.xflop17.sb)={vdd}
.ic v(xdut.xarray.xflop18.s)=0 v(xdut.xarray.xflop18.sb)={vdd}

* ----------------------------------------------------------------------------
* Operating-point probes
* ----------------------------------------------------------------------------
* Bench copies of the unit source, its cascode and each measured cell's own
* switch pair see the cell's node voltages through unity buffers, so their
* saturation and threshold voltages are those of the cell devices without
* naming devices inside the drawn array, which extraction renames. The
* copies draw nothing from the cells. Each copy's SWN device is held off.
esd     p_ds    0 xdut.xarray.xcurrent.m_r8c4 0 1
eout    p_out   0 IOUTP     0 1
evbn    p_vbn   0 xdut.vbn  0 1
evbc    p_vbc   0 xdut.vbc  0 1
ecs0    p_cs0   0 xdut.xarray.xcurrent.cs0  0 1
ecs15   p_cs15  0 xdut.xarray.xcurrent.cs15 0 1
ecs16   p_cs16  0 xdut.xarray.xcurrent.cs16 0 1
ecs17   p_cs17  0 xdut.xarray.xcurrent.cs17 0 1
ecs18   p_cs18  0 xdut.xarray.xcurrent.cs18 0 1
eswp0   p_swp0  0 xdut.xarray.swp0  0 1
eswp15  p_swp15 0 xdut.xarray.swp15 0 1
eswp16  p_swp16 0 xdut.xarray.swp16 0 1
eswp17  p_swp17 0 xdut.xarray.swp17 0 1
eswp18  p_swp18 0 xdut.xarray.swp18 0 1
xpsrc   p_ds   p_vbn  0                      unit_source
xpcas   p_cs0  p_vbc  p_ds   0               unit_cascode
xpsw0   p_out  p_out  p_swp0  0 p_cs0  0     switch_pair
xpsw15  p_out  p_out  p_swp15 0 p_cs15 0     switch_pair_lsb1
xpsw16  p_out  p_out  p_swp16 0 p_cs16 0     switch_pair_lsb2
xpsw17  p_out  p_out  p_swp17 0 p_cs17 0     switch_pair_lsb4
xpsw18  p_out  p_out  p_swp18 0 p_cs18 0     switch_pair_lsb8

.save i(vloadp) i(vloadn) v(CLK) v(xdut.ck) v(IOUTP) v(IOUTN) v(xdut.xarray.xcurrent.m_r8c4)
.save v(xdut.xarray.swp0)  v(xdut.xarray.swn0)  v(xdut.xarray.xcurrent.cs0)
.save v(xdut.xarray.swp15) v(xdut.xarray.swn15) v(xdut.xarray.xcurrent.cs15)
.save v(xdut.xarray.swp16) v(xdut.xarray.swn16) v(xdut.xarray.xcurrent.cs16)
.save v(xdut.xarray.swp17) v(xdut.xarray.swn17) v(xdut.xarray.xcurrent.cs17)
.save v(xdut.xarray.swp18) v(xdut.xarray.swn18) v(xdut.xarray.xcurrent.cs18)
.save @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpcas.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpsw0.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xpsw15.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xpsw16.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xpsw17.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xpsw18.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]

* The step is held to 5 ps. A 2 ps step took twice the iterations and moved
* the crossing margins by 0.43 mV at most (doc/failures/bench-crossing-solver.md).
* The model bench reads the glitch of the third edge up to 7.4 ns.
.tran 2p 7.5n 0 5p
.csparam supply = {vdd}

* ============================================================================
* Measurements
* ============================================================================
* The switch turn-on voltage is the common source node's steady voltage plus
* the on switch's threshold at its operating point, which equals the gate high
* level less the on overdrive. The crossing margin is the voltage at which SWP
* and SWN cross, less that turn-on voltage. Cell 0 gets every figure, the LSB
* cells 15..18 their crossing margins.
.control
set num_threads=1
run
rusage totiter traniter accept rejected trantime

let half = supply/2
let fault = 0
let vdsat_src  = @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cas  = @m.xpcas.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let src_margin = v(xdut.xarray.xcurrent.m_r8c4) - vdsat_src
let cas_margin = v(xdut.xarray.xcurrent.cs0) - v(xdut.xarray.xcurrent.m_r8c4) - vdsat_cas
let vth_0  = @m.xpsw0.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_15 = @m.xpsw15.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_16 = @m.xpsw16.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_17 = @m.xpsw17.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_18 = @m.xpsw18.xmswp.msky130_fd_pr__nfet_01v8_lvt[vth]

* worst of the two edges, cell 0
let dip_worst      = -1e9
let stack_worst    = 1e9
let delay_worst    = -1e9
let fall_worst     = -1e9
let buffer_most    = -1e9

foreach cell 0 15 16 17 18
  let crossing_worst = 1e9
  let vth_switch = vth_$cell
  let swp = v(xdut.xarray.swp$cell)
  let swn = v(xdut.xarray.swn$cell)
  let cs = v(xdut.xarray.xcurrent.cs$cell)
  let swp_minus_swn = swp - swn

  * Edge 2 (3.0 ns) turns the cell on, edge 3 (5.5 ns) turns it off.
  foreach edge 2 3
    let tedge = 0.5e-9 + ($edge - 1)*2.5e-9
    let tstart = tedge - 0.1e-9
    let tstop = tedge + 1.5e-9

    * Each result starts from a sentinel, because a failed measure keeps its
    * earlier value.
    let tclk = -1
    let tcko = -1
    let tcross = -1
    let vcross = -1
    let cs_steady = -1
    let cs_on = -1
    let vth_on = -1
    let cs_min = -1
    let src_min = -1e9
    let cas_min = -1e9
    let tfall_hi = -1
    let tfall_lo = -1

    meas tran tclk when v(CLK)=half rise=$edge
    meas tran tcko when v(xdut.ck)=half rise=$edge
    if $edge = 2
      meas tran tcross when swp_minus_swn=0 rise=1 from=$&tedge to=$&tstop
    else
      meas tran tcross when swp_minus_swn=0 fall=1 from=$&tedge to=$&tstop
    end
    meas tran vcross find swp when swp_minus_swn=0 cross=1 from=$&tedge to=$&tstop
    meas tran cs_steady find cs at=$&tstart

    * The probe copies the SWP switch, so the turn-on voltage is read where
    * SWP is on.
    if $edge = 2
      let ton = tstop
    else
      let ton = tstart
    end
    meas tran cs_on find cs at=$&ton
    meas tran vth_on find vth_switch at=$&ton
    meas tran cs_min min cs from=$&tedge to=$&tstop
    meas tran src_min min src_margin from=$&tedge to=$&tstop
    meas tran cas_min min cas_margin from=$&tedge to=$&tstop

    let vfall_hi = 0.9*supply
    let vfall_lo = 0.1*supply
    if $edge = 2
      meas tran tfall_hi when swn=vfall_hi fall=1 from=$&tedge to=$&tstop
      meas tran tfall_lo when swn=vfall_lo fall=1 from=$&tedge to=$&tstop
    else
      meas tran tfall_hi when swp=vfall_hi fall=1 from=$&tedge to=$&tstop
      meas tran tfall_lo when swp=vfall_lo fall=1 from=$&tedge to=$&tstop
    end

    * measure checks
    if tclk < 0 | tcko < 0 | tcross < 0 | vcross < 0 | cs_steady < 0 | cs_on < 0 | vth_on < 0
      let fault = 1
    end
    if cs_min < 0 | src_min < -1e8 | cas_min < -1e8 | tfall_hi < 0 | tfall_lo < 0
      let fault = 1
    end

    if fault = 0
      let turn_on = cs_on + vth_on
      let margin = vcross - turn_on
      echo "cell $cell edge $edge: crossing $&vcross V, turn-on $&turn_on V, source node $&cs_steady V, least $&cs_min V"
      if margin < crossing_worst
        let crossing_worst = margin
      end
    end

    if fault = 0 & $cell = 0
      let dip = cs_steady - cs_min
      let stack = src_min
      if cas_min < stack
        let stack = cas_min
      end
      let delay = tcross - tclk
      let fall = tfall_lo - tfall_hi
      let buffer = tcko - tclk
      if dip > dip_worst
        let dip_worst = dip
      end
      if stack < stack_worst
        let stack_worst = stack
      end
      if delay > delay_worst
        let delay_worst = delay
      end
      if fall > fall_worst
        let fall_worst = fall
      end
      if buffer > buffer_most
        let buffer_most = buffer
      end
    end
  end
  let margin_$cell = crossing_worst
end

* LSB cells 15..18 carry 1, 2, 4 and 8 units
if fault = 0
  let crossing_margin_mv = margin_0*1e3
  let source_node_dip_mv = dip_worst*1e3
  let stack_margin_mv = stack_worst*1e3
  let clock_to_crossing_ns = delay_worst*1e9
  let switch_fall_ns = fall_worst*1e9
  let clock_buffer_ns = buffer_most*1e9
  let lsb1_crossing_margin_mv = margin_15*1e3
  let lsb2_crossing_margin_mv = margin_16*1e3
  let lsb4_crossing_margin_mv = margin_17*1e3
  let lsb8_crossing_margin_mv = margin_18*1e3
  let lsb_crossing_margin_mv = lsb1_crossing_margin_mv
  if lsb2_crossing_margin_mv < lsb_crossing_margin_mv
    let lsb_crossing_margin_mv = lsb2_crossing_margin_mv
  end
  if lsb4_crossing_margin_mv < lsb_crossing_margin_mv
    let lsb_crossing_margin_mv = lsb4_crossing_margin_mv
  end
  if lsb8_crossing_margin_mv < lsb_crossing_margin_mv
    let lsb_crossing_margin_mv = lsb8_crossing_margin_mv
  end
  echo "crossing_margin_mv = $&crossing_margin_mv"
  echo "source_node_dip_mv = $&source_node_dip_mv"
  echo "stack_margin_mv = $&stack_margin_mv"
  echo "clock_to_crossing_ns = $&clock_to_crossing_ns"
  echo "switch_fall_ns = $&switch_fall_ns"
  echo "clock_buffer_ns = $&clock_buffer_ns"
  echo "lsb1_crossing_margin_mv = $&lsb1_crossing_margin_mv"
  echo "lsb2_crossing_margin_mv = $&lsb2_crossing_margin_mv"
  echo "lsb4_crossing_margin_mv = $&lsb4_crossing_margin_mv"
  echo "lsb8_crossing_margin_mv = $&lsb8_crossing_margin_mv"
  echo "lsb_crossing_margin_mv = $&lsb_crossing_margin_mv"
else
  echo "error: a crossing measurement found nothing"
end
.endc

.end
