* ============================================================================
* logic_cosim.spice        csdac_logic in d_cosim, with bridges and delay
* ============================================================================

* ----------------------------------------------------------------------------
* Clock-to-output window
* ----------------------------------------------------------------------------
* From the CLK pin to the output ports, clock tree and 5% derate included, as
* the OpenROAD flow of the logic reports them (signoff sim of the flow bench,
* commit aeb8b00): least at ff_n40C_1v95 and ff_100C_1v95, greatest at
* ss_n40C_1v60 and ss_100C_1v60.
.param logic_delay_min = 0.453n
.param logic_delay_max = 1.603n
.param logic_delay     = {logic_delay_max}

* Bridge timing
.param logic_in_delay  = 1p
.param logic_edge      = 80p
.param logic_rout      = 1k

.subckt csdac_logic_cosim CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+ AVDD AVSS

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
ainput [%vd(CLK AVSS) %vd(RST_N AVSS) %vd(D7 AVSS) %vd(D6 AVSS) %vd(D5 AVSS)
+       %vd(D4 AVSS) %vd(D3 AVSS) %vd(D2 AVSS) %vd(D1 AVSS) %vd(D0 AVSS)]
+      [clk_d rst_n_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={logic_in_delay} fall_delay={logic_in_delay}

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
* The RTL has no delays, so the clock-to-output delay is the d_cosim output
* delay. The input bridge delay and half the output edge are taken off, so
* that logic_delay runs from CLK at vdd/2 to the bridge output at vdd/2.
alogic [clk_d rst_n_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+      [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18]
+      logic_core
.model logic_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/csdac_logic.vvp"]
+ delay={logic_delay - logic_in_delay - logic_edge/2}

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
aoutput [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18]
+       [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18]
+       logic_output
* Lines still unknown before the first clock edge are driven low, so that the
* operating point starts every cell from a defined code.
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise={logic_edge} t_fall={logic_edge}

* Standard-cell output resistance
rout0  s0  L0  {logic_rout}
rout1  s1  L1  {logic_rout}
rout2  s2  L2  {logic_rout}
rout3  s3  L3  {logic_rout}
rout4  s4  L4  {logic_rout}
rout5  s5  L5  {logic_rout}
rout6  s6  L6  {logic_rout}
rout7  s7  L7  {logic_rout}
rout8  s8  L8  {logic_rout}
rout9  s9  L9  {logic_rout}
rout10 s10 L10 {logic_rout}
rout11 s11 L11 {logic_rout}
rout12 s12 L12 {logic_rout}
rout13 s13 L13 {logic_rout}
rout14 s14 L14 {logic_rout}
rout15 s15 L15 {logic_rout}
rout16 s16 L16 {logic_rout}
rout17 s17 L17 {logic_rout}
rout18 s18 L18 {logic_rout}

.ends csdac_logic_cosim
