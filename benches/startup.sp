* startup: full-scale current after a 1 us supply ramp, two VREF cases

* ============================================================================
* startup.sp           bias start-up from a supply ramp
* ============================================================================

.include $ROOT/spice/cell_array.spice
.include $ROOT/spice/csdac.spice

* ----------------------------------------------------------------------------
* Supply ramp and reference
* ----------------------------------------------------------------------------
* vref_early = 1 holds VREF at 0.4 V before AVDD rises, and vref_early = 0
* ramps it with AVDD.
.param vref_early = 1
.param ramp = 1u
Vavdd    AVDD     0        PWL(0 0 {ramp} {vdd})
Vref     vref_src 0        PWL(0 {0.4*vref_early} {ramp} 0.4)
Rref     vref_src VREF     10k

* ----------------------------------------------------------------------------
* Outputs: 50 ohm and 2 pF to AVDD, sensed at the pins
* ----------------------------------------------------------------------------
Vsensep  outp     IOUTP    0
Vsensen  outn     IOUTN    0
Rloadp   AVDD     outp     50
Rloadn   AVDD     outn     50
Cloadp   outp     AVDD     2p
Cloadn   outn     AVDD     2p

* ----------------------------------------------------------------------------
* Trim code 15, mid-scale code, clock
* ----------------------------------------------------------------------------
* Static lines follow the ramping supply through their source resistance.
* Three clock pulses after the ramp load the cell flip-flops, and the clock
* then stays low.
Rtrim4   0        TRIM4    1k
Rtrim3   AVDD     TRIM3    1k
Rtrim2   AVDD     TRIM2    1k
Rtrim1   AVDD     TRIM1    1k
Rtrim0   AVDD     TRIM0    1k
Rl0      AVDD     L0       1k
Rl1      AVDD     L1       1k
Rl2      AVDD     L2       1k
Rl3      AVDD     L3       1k
Rl4      AVDD     L4       1k
Rl5      AVDD     L5       1k
Rl6      AVDD     L6       1k
Rl7      0        L7       1k
Rl8      0        L8       1k
Rl9      0        L9       1k
Rl10     0        L10      1k
Rl11     0        L11      1k
Rl12     0        L12      1k
Rl13     0        L13      1k
Rl14     0        L14      1k
Rl15     AVDD     L15      1k
Rl16     AVDD     L16      1k
Rl17     AVDD     L17      1k
Rl18     AVDD     L18      1k
Vclk     clk_src  0        PWL(0 0 1.5u 0 1.50005u {vdd} 1.50125u {vdd} 1.5013u 0
+                              1.5025u 0 1.50255u {vdd} 1.50375u {vdd} 1.5038u 0
+                              1.505u 0 1.50505u {vdd} 1.50625u {vdd} 1.5063u 0)
Rclk     clk_src  CLK      1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xcore    AVDD 0 CLK
+        L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+        TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN csdac_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* KLU factors the extracted array in about half the time of Sparse. It moved
* settle_us at tt_1v80_27 by 0.08 ns, inside the clock glitch that sets it
* (doc/failures/bench-startup-clock-glitch.md).
.options klu

* Each run settles within 1% of its own final value, taken as the mean of the
* last 0.5 us, and must have been inside that band for at least 1 us by the end.
.control
set num_threads=1
save i(vsensep) i(vsensen)

foreach vref_case 1 0
  alterparam vref_early = $vref_case
  reset
  tran 1n 10u 0 10n
  rusage totiter traniter accept rejected trantime

  let full_scale = i(vsensep) + i(vsensen)
  let final_value = -1
  let settle = -1
  meas tran final_value avg full_scale from=9.5u to=10u
  let rel_error = abs(full_scale / final_value - 1)
  meas tran settle when rel_error=0.01 cross=last

  if settle > 0 & settle < 9u & final_value > 1m
    let settle_case = settle * 1e6
  else
    let settle_case = 1e9
  end
  let final_ma = final_value * 1000
  echo "vref_early $vref_case: full scale $&final_ma mA, settled at $&settle_case us"
  set settle_$vref_case = "$&settle_case"
  destroy all
end

let settle_us = max($settle_1, $settle_0)
if settle_us < 1e9
  echo "settle_us = $&settle_us"
else
  echo "full-scale current did not settle in one of the two runs"
end
.endc

.end
