* outcap: output capacitance of the current_array at codes 0, 128 and 255

* ============================================================================
* outcap.sp             output capacitance at three codes
* ============================================================================

.param low_on = 0
.param high_on = 0

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
vavdd    AVDD     0        {vdd}
vmeasp   AVDD     loadp    0 ac 1
vmeasn   AVDD     loadn    0 ac 0
rloadp   loadp    IOUTP    50
rloadn   loadn    IOUTN    50

* ----------------------------------------------------------------------------
* Bias replicas
* ----------------------------------------------------------------------------
* Sixteen source-sized devices in one instance, because the deck runs
* without mismatch.
ibn      AVDD     VBN      {16 * 7.843u}
xrn      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
ibc      AVDD     VBC      7.843u
xrc      VBC VBC shift 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs      0 shift 0  sky130_fd_pr__res_high_po_1p41 L=170 mult=1 m=1

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
* Cells 0..7 are on from code 128, cells 8..18 only at code 255.
vlowp    gate_lp  0        {vdd * low_on}
vlown    gate_ln  0        {vdd * (1 - low_on)}
vhighp   gate_hp  0        {vdd * high_on}
vhighn   gate_hn  0        {vdd * (1 - high_on)}

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
xdut     0 VBN VBC IOUTP IOUTN
+        gate_lp gate_ln gate_lp gate_ln gate_lp gate_ln gate_lp gate_ln
+        gate_lp gate_ln gate_lp gate_ln gate_lp gate_ln gate_lp gate_ln
+        gate_hp gate_hn gate_hp gate_hn gate_hp gate_hn gate_hp gate_hn
+        gate_hp gate_hn gate_hp gate_hn gate_hp gate_hn gate_hp gate_hn
+        gate_hp gate_hn gate_hp gate_hn gate_hp gate_hn  current_array

.control
set num_threads=1
foreach code 0 128 255
  if $code = 128
    alterparam low_on = 1
    reset
  end
  if $code = 255
    alterparam high_on = 1
    reset
  end

* Each output is driven in turn through its 50 ohm load while the other
* sits at AC ground, as in the unit bench.
  alter @vmeasp[acmag] = 1
  alter @vmeasn[acmag] = 0
  ac lin 1 100meg 100meg
  let cout = imag(1 / (-1 / i(vmeasp) - 50)) / (2 * pi * 100e6) * 1e15
  echo "cout_p_code{$code}_ff = $&cout"
  alter @vmeasp[acmag] = 0
  alter @vmeasn[acmag] = 1
  ac lin 1 100meg 100meg
  let cout = imag(1 / (-1 / i(vmeasn) - 50)) / (2 * pi * 100e6) * 1e15
  echo "cout_n_code{$code}_ff = $&cout"
end
.endc

.end
