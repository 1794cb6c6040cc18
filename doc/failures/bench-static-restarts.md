# Restarted points of the continued DC sweep

A point of the continued DC sweep that Newton does not converge restarts from junction defaults. Each restart costs 5 s to 40 s of gmin or source stepping, and where source stepping fails ngspice falls back to a transient operating point, which costs more. A restart while CLK = 0 is harmless, because every master follows its data line and the next clock ramp recaptures every slave. A restart while CK is high or turning over leaves the holding masters in arbitrary states.

## 1. First observations

With KLU the clock ramp restarted at tt_1v80_27 and ss_1v62_m40, so the benches use Sparse. With Sparse and seed 1 at tt_1v80_27 the trim sweep, which stepped the code at CLK = AVDD, restarted seven times in 130 points and the run was stopped after more than ten minutes. A 1 Tohm shunt on every node (rshunt), gmin = 1e-10 and itl2 = 2000 did not remove these restarts. The nominal ss_1v62_m40 state sweep restarted nine times and ended with 361 wrong cells and 199 mid-rail switch gates (signoff sim of the static bench).

## 2. Attempts

The attempts are listed below, all on the schematic with estimated wire loads (extracted current_array where the bench includes it).

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Every change of the data lines and the trim code ramped over four points while CLK = 0, and followed by two points without a change. The trim search reads code 15, then the two codes around the code predicted from it, then one code more until two neighbours bracket 2.00 mA, each reading after its own clock ramp. Wrong steps swept once more in a second analysis. | signoff sim, static, tt_1v80_27 samples 1 and 2, ss_1v62_m40 nominal | The trim search took 3 readings in two analyses with no restart at either corner. The state sweeps still restarted (3 to 8 times). Nominal ss_1v62_m40 ended with 361 wrong cells again, and sample 2 at tt_1v80_27 had step 9 wrong in both sweeps. |
| 2 | Bench source that moves CLK until CK meets a ramped target (a servo on the clock buffer). | ngspice through its shared library, nominal ss_1v62_m40, first 111 points | Every point restarted, even while CLK was clamped at 0. Dropped. |
| 3 | The trim search's first analysis finds the CLK level at which CK crosses AVDD / 2, and every later analysis steps CLK through a span of 20 mV centred there, 0.83 mV a point. | signoff sim, static, ss_1v62_m40 nominal, tt_1v80_27 sample 1, ff_1v98_85 sample 2 | Nominal ss_1v62_m40 resolved every cell with no restart in 159 s. At tt_1v80_27 with seed 1 the state sweep restarted three times in its first blocks, and ff_1v98_85 sample 2 restarted more than ten times. Both runs were stopped. |
| 4 | As attempt 3, with the threshold found again in the second analysis and a span of 6 mV (0.25 mV a point) for the state sweep. | signoff sim, static, tt_1v80_27 sample 1 | The two analyses put the threshold at 0.8344 V and 0.8339 V, and the state sweep still restarted twice in its first blocks, with source stepping failing. Stopped and not kept. |

## 3. Cause found

The restarts of the state sweep were located by running the nominal ss_1v62_m40 sweep through the ngspice shared library, which reports each converged point and interleaves the solver's notes with them. Every restart fell at phase 20, the first point after CK had turned over (CK went from 0.08 V to 1.62 V between CLK = 0.710 V and 0.720 V). In every block without a restart, the point at which CK jumped left 18 of the 19 cells with switch gates at mid-rail, and the next block then restarted at the same phase. The trim steps and the data line changes caused none of them.

A latch that sees its clock jump from rail to rail in one point can settle on its balanced solution, which DC accepts as readily as either stable one, and from such a point Newton often fails at the next jump. With CLK stepped by 0.67 mV through the threshold (0.707 V to 0.723 V), CK moved by at most 0.18 V a point and the same sweep resolved blocks 0 to 5 with no restart and no mid-rail gate. Attempt 3 makes this span follow the clock buffer's threshold at every corner and sample.

## 4. Still open

At tt_1v80_27 with seed 1 the restarts lie inside the fine span (the first at the point 1.7 mV below the measured threshold, in a run of the state sweep through the ngspice shared library), and finer steps did not remove them. So at that corner Newton fails where CK turns over even when CK moves by a small fraction of the supply a point, and the cause is not yet known. Where source stepping fails, ngspice falls back to a transient operating point, and one such restart cost 105 s, so these runs cannot fail early. The fix is open after four recorded attempts.
