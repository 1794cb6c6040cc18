* flop_timing: setup and hold of the cell flip-flop at its own clock pin

* ============================================================================
* flop_timing.sp        cell_flop setup and hold by bisection
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* CK comes from the clock buffer, loaded by the flop under test and eighteen
* more, as in the cell array. The edge under test is the second one.
vavdd   AVDD 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk    clk_src CLK 50
xclock  AVDD 0 CLK CK clock_buffer

* ----------------------------------------------------------------------------
* Data line
* ----------------------------------------------------------------------------
* One edge from d_start to d_end at t_data, through the output resistance of
* the logic's cell, then to d_back t_width later (a return for the hold runs).
.param t_data  = 2.0n
.param t_width = 1.5n
.param d_start = 0
.param d_end   = {vdd}
.param d_back  = {vdd}
.param t_edge  = 80p
vdata   d_src 0 pwl(0 {d_start} {t_data} {d_start} {t_data + t_edge} {d_end}
+                   {t_data + t_width} {d_end} {t_data + t_width + t_edge} {d_back})
rdata   d_src D 1k

* ----------------------------------------------------------------------------
* Flip-flop under test and its load
* ----------------------------------------------------------------------------
xdut    AVDD 0 CK D Q QB cell_flop
xdriver AVDD 0 Q QB SWP SWN switch_driver
cswp    SWP 0 20f
cswn    SWN 0 20f

xload1  AVDD 0 CK 0 q1  qb1  cell_flop
xload2  AVDD 0 CK 0 q2  qb2  cell_flop
xload3  AVDD 0 CK 0 q3  qb3  cell_flop
xload4  AVDD 0 CK 0 q4  qb4  cell_flop
xload5  AVDD 0 CK 0 q5  qb5  cell_flop
xload6  AVDD 0 CK 0 q6  qb6  cell_flop
xload7  AVDD 0 CK 0 q7  qb7  cell_flop
xload8  AVDD 0 CK 0 q8  qb8  cell_flop
xload9  AVDD 0 CK 0 q9  qb9  cell_flop
xload10 AVDD 0 CK 0 q10 qb10 cell_flop
xload11 AVDD 0 CK 0 q11 qb11 cell_flop
xload12 AVDD 0 CK 0 q12 qb12 cell_flop
xload13 AVDD 0 CK 0 q13 qb13 cell_flop
xload14 AVDD 0 CK 0 q14 qb14 cell_flop
xload15 AVDD 0 CK 0 q15 qb15 cell_flop
xload16 AVDD 0 CK 0 q16 qb16 cell_flop
xload17 AVDD 0 CK 0 q17 qb17 cell_flop
xload18 AVDD 0 CK 0 q18 qb18 cell_flop

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* A run passes when Q reaches the captured level within 110% of the clock to
* Q delay of a run with the data 0.8 ns from the edge (10% push-out). The
* offset is read at the D and CK pins at half the supply, positive for data
* that settles before the edge (setup) or leaves after it (hold). Twelve
* halvings of a 600 ps interval resolve it to 0.15 ps.
.csparam supply = {vdd}

* Every simulation makes a new current plot, so the values that outlive one
* are kept as shell variables (set) and brought back with let.
.control
set num_threads=1

let half = supply/2
set half = "$&half"
set fault = 0
set setup_worst = -1
set hold_worst = -1
set edge_half = 40e-12
set width = 1.5e-9

* CK edge under test
alterparam t_data = 0.2n
reset
tran 2p 5n
let tck = -1
meas tran tck when v(CK)=$half rise=2
if tck < 0
  set fault = 1
  echo "error: no clock edge at CK"
end
set tck = "$&tck"

* Edge 1 moves the data up, edge 2 down. Check 1 is setup, check 2 hold.
foreach edge 1 2
  if $edge = 1
    alterparam d_start = 0
    alterparam d_end = $&supply
    set level = "$&supply"
    set q_edge = rise
  else
    alterparam d_start = $&supply
    alterparam d_end = 0
    set level = 0
    set q_edge = fall
  end

  foreach check 1 2
    * A setup run keeps the new level, a hold run takes the old one back.
    if $check = 1
      if $edge = 1
        alterparam d_back = $&supply
      else
        alterparam d_back = 0
      end
    else
      if $edge = 1
        alterparam d_back = 0
      else
        alterparam d_back = $&supply
      end
    end

    * Reference run, data 0.8 ns from the edge
    if $check = 1
      let t_try = $tck - 0.8e-9 - $edge_half
    else
      let t_try = $tck + 0.8e-9 - $width - $edge_half
    end
    alterparam t_data = $&t_try
    reset
    tran 2p 5n
    let tq = -1
    meas tran tq when v(Q)=$half $q_edge=1 from=$tck
    if tq < 0
      set fault = 1
      echo "error: data edge $edge check $check reference run captured nothing"
    end
    let tcq = tq - $tck
    let limit = $tck + 1.1*tcq
    set tcq = "$&tcq"
    set limit = "$&limit"

    set pass_offset = 300e-12
    set fail_offset = -300e-12
    repeat 12
      let offset = ($pass_offset + $fail_offset)/2
      if $check = 1
        let t_try = $tck - offset - $edge_half
      else
        let t_try = $tck + offset - $width - $edge_half
      end
      set offset = "$&offset"
      alterparam t_data = $&t_try
      reset
      tran 2p 5n
      let tq = -1
      meas tran tq when v(Q)=$half $q_edge=1 from=$tck
      let q_end = v(Q)[length(v(Q)) - 1]
      let passed = 0
      if tq > 0
        if tq <= $limit
          if abs(q_end - $level) < 0.1*supply
            let passed = 1
          end
        end
      end
      if passed = 1
        set pass_offset = $offset
      else
        set fail_offset = $offset
      end
    end

    * Pin offset of the last passing run
    if $check = 1
      let t_try = $tck - $pass_offset - $edge_half
    else
      let t_try = $tck + $pass_offset - $width - $edge_half
    end
    alterparam t_data = $&t_try
    reset
    tran 2p 5n
    let td = -1
    let tk = -1
    if $check = 1
      meas tran td when v(D)=$half cross=1
    else
      meas tran td when v(D)=$half cross=2
    end
    meas tran tk when v(CK)=$half rise=2
    if td < 0 | tk < 0
      set fault = 1
      echo "error: data edge $edge check $check pin edges not found"
    end
    if $check = 1
      let pin_offset = tk - td
      let worst = $setup_worst
    else
      let pin_offset = td - tk
      let worst = $hold_worst
    end
    if pin_offset > worst
      let worst = pin_offset
    end
    if $check = 1
      set setup_worst = "$&worst"
    else
      set hold_worst = "$&worst"
    end
    let pin_ps = pin_offset*1e12
    let tcq_ps = $tcq*1e12
    echo "data edge $edge check $check: $&pin_ps ps at the pins, clock to Q $&tcq_ps ps"
  end
end

if $fault = 0
  let flop_setup_ns = $setup_worst*1e9
  let flop_hold_ns = $hold_worst*1e9
  echo "flop_setup_ns = $&flop_setup_ns"
  echo "flop_hold_ns = $&flop_hold_ns"
else
  echo "error: a flip-flop timing measurement found nothing"
end
.endc

.end
