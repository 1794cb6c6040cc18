* crossing: one MSB cell switching, from the CLK pin to the switch pair

* ============================================================================
* crossing.sp           switch crossing, source node and stack of one cell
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
* Line L0 drives the MSB cell in block r2c2. It changes 1 ns after each CLK
* edge, so the edges at 3.0 ns and 5.5 ns turn the cell on and off. Every
* other line is high, so IOUTP sits near full scale, where the on switch has
* least headroom.
vd      d_src 0 pulse(0 {vdd} 1.5n 50p 50p 2.45n 5n)
rd      d_src L0 1k
vhigh   high 0 {vdd}
rl1   high L1   1k
rl2   high L2   1k
rl3   high L3   1k
rl4   high L4   1k
rl5   high L5   1k
rl6   high L6   1k
rl7   high L7   1k
rl8   high L8   1k
rl9   high L9   1k
rl10  high L10  1k
rl11  high L11  1k
rl12  high L12  1k
rl13  high L13  1k
rl14  high L14  1k
rl15  high L15  1k
rl16  high L16  1k
rl17  high L17  1k
rl18  high L18  1k

* ----------------------------------------------------------------------------
* Device under test, trimmed to 2.00 mA
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc

* KLU speeds up every transient step of the whole macro.
.options klu
.include $ROOT/benches/trim_search.inc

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
.ic v(xdut.xarray.xflop15.s)={vdd} v(xdut.xarray.xflop15.sb)=0
.ic v(xdut.xarray.xflop16.s)={vdd} v(xdut.xarray.xflop16.sb)=0
.ic v(xdut.xarray.xflop17.s)={vdd} v(xdut.xarray.xflop17.sb)=0
.ic v(xdut.xarray.xflop18.s)={vdd} v(xdut.xarray.xflop18.sb)=0

* ----------------------------------------------------------------------------
* Operating-point probes
* ----------------------------------------------------------------------------
* Bench copies of one unit source, its cascode and the SWP switch see the
* cell's node voltages through unity buffers, so their saturation and
* threshold voltages are those of the cell devices without naming devices
* inside the cell, which extraction renames. They draw nothing from the cell.
esd     p_ds  0 xdut.xarray.xcurrent.m_r9c9 0 1
escs    p_cs  0 xdut.xarray.xcurrent.cs0  0 1
eswp    p_swp 0 xdut.xarray.swp0 0 1
eoutp   p_out 0 IOUTP     0 1
evbn    p_vbn 0 xdut.vbn  0 1
evbc    p_vbc 0 xdut.vbc  0 1
xpsrc   p_ds  p_vbn 0     0 sky130_fd_pr__nfet_01v8     L=3.3  W=3   nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpcas   p_cs  p_vbc p_ds  0 sky130_fd_pr__nfet_01v8     L=1    W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpsw    p_out p_swp p_cs 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.save i(vloadp) i(vloadn) v(CLK) v(xdut.ck) v(L0) v(IOUTP) v(IOUTN)
.save v(xdut.xarray.q0) v(xdut.xarray.swp0) v(xdut.xarray.swn0) v(xdut.xarray.xcurrent.cs0) v(xdut.xarray.xcurrent.m_r9c9)
.save @m.xpsrc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpcas.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpsw.msky130_fd_pr__nfet_01v8_lvt[vth]

.tran 2p 7.5n
.csparam supply = {vdd}

* ============================================================================
* Measurements
* ============================================================================
* The switch turn-on voltage is the common source node's steady voltage plus
* the on switch's threshold at its operating point, which equals the gate high
* level less the on overdrive. The crossing margin is the voltage at which SWP
* and SWN cross, less that turn-on voltage.
.control
set num_threads=1
if $trim_ok = 0
  echo "full scale outside 2.00 mA +-2 % after trim, crossing not run"
  quit 1
end
run

let half = supply/2
let fault = 0
let vdsat_src  = @m.xpsrc.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cas  = @m.xpcas.msky130_fd_pr__nfet_01v8[vdsat]
let vth_switch = @m.xpsw.msky130_fd_pr__nfet_01v8_lvt[vth]
let src_margin = v(xdut.xarray.xcurrent.m_r9c9) - vdsat_src
let cas_margin = v(xdut.xarray.xcurrent.cs0) - v(xdut.xarray.xcurrent.m_r9c9) - vdsat_cas
let swp_minus_swn = v(xdut.xarray.swp0) - v(xdut.xarray.swn0)

* worst of the two edges
let crossing_worst = 1e9
let dip_worst      = -1e9
let stack_worst    = 1e9
let delay_worst    = -1e9
let fall_worst     = -1e9
let buffer_most    = -1e9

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
  meas tran vcross find v(xdut.xarray.swp0) when swp_minus_swn=0 cross=1 from=$&tedge to=$&tstop
  meas tran cs_steady find v(xdut.xarray.xcurrent.cs0) at=$&tstart

  * The probe copies the SWP switch, so the turn-on voltage is read where
  * SWP is on.
  if $edge = 2
    let ton = tstop
  else
    let ton = tstart
  end
  meas tran cs_on find v(xdut.xarray.xcurrent.cs0) at=$&ton
  meas tran vth_on find vth_switch at=$&ton
  meas tran cs_min min v(xdut.xarray.xcurrent.cs0) from=$&tedge to=$&tstop
  meas tran src_min min src_margin from=$&tedge to=$&tstop
  meas tran cas_min min cas_margin from=$&tedge to=$&tstop

  let vfall_hi = 0.9*supply
  let vfall_lo = 0.1*supply
  if $edge = 2
    meas tran tfall_hi when v(xdut.xarray.swn0)=vfall_hi fall=1 from=$&tedge to=$&tstop
    meas tran tfall_lo when v(xdut.xarray.swn0)=vfall_lo fall=1 from=$&tedge to=$&tstop
  else
    meas tran tfall_hi when v(xdut.xarray.swp0)=vfall_hi fall=1 from=$&tedge to=$&tstop
    meas tran tfall_lo when v(xdut.xarray.swp0)=vfall_lo fall=1 from=$&tedge to=$&tstop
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
    let dip = cs_steady - cs_min
    let stack = src_min
    if cas_min < stack
      let stack = cas_min
    end
    let delay = tcross - tclk
    let fall = tfall_lo - tfall_hi
    let buffer = tcko - tclk
    echo "edge $edge: crossing $&vcross V, turn-on $&turn_on V, source node $&cs_steady V, least $&cs_min V"
    if margin < crossing_worst
      let crossing_worst = margin
    end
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

if fault = 0
  let crossing_margin_mv = crossing_worst*1e3
  let source_node_dip_mv = dip_worst*1e3
  let stack_margin_mv = stack_worst*1e3
  let clock_to_crossing_ns = delay_worst*1e9
  let switch_fall_ns = fall_worst*1e9
  let clock_buffer_ns = buffer_most*1e9
  echo "crossing_margin_mv = $&crossing_margin_mv"
  echo "source_node_dip_mv = $&source_node_dip_mv"
  echo "stack_margin_mv = $&stack_margin_mv"
  echo "clock_to_crossing_ns = $&clock_to_crossing_ns"
  echo "switch_fall_ns = $&switch_fall_ns"
  echo "clock_buffer_ns = $&clock_buffer_ns"
else
  echo "error: a crossing measurement found nothing"
end
.endc

.end
