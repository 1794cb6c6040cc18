* ============================================================================
* csdac.spice           analog core and top level of the DAC macro
* ============================================================================

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
* The nineteen data lines L0..L18 come from the logic's output register:
* L0..L14 are thermometer steps 1..15, L15..L18 the LSB cells of 1, 2, 4 and
* 8 units.
.subckt csdac_core AVDD AVSS CLK
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN

xbias   AVDD AVSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN IBC   bias
xcbias  AVDD AVSS IBC VBC                                      cascode_bias
xclock  AVDD AVSS CLK CK                                       clock_buffer
xarray  AVDD AVSS CK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       VBN VBC IOUTP IOUTN                                    cell_array

* Estimated wire loads
cibc    IBC   AVSS 20f
cclk    CLK   AVSS 30f

.ends csdac_core

* ----------------------------------------------------------------------------
* Top level with the logic
* ----------------------------------------------------------------------------
* The logic runs in d_cosim (spice/logic_cosim.spice), so DVDD and DVSS carry
* no transistor current in ngspice.
.subckt csdac AVDD AVSS DVDD DVSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN

xlogic  CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       DVDD DVSS                                              csdac_logic_cosim
xcore   AVDD AVSS CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN         csdac_core

.ends csdac
