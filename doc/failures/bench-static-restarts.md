# Restarted points of the continued sweep at tt_1v80_27

A point of the continued DC sweep that Newton does not converge restarts from junction defaults, and each restart costs 5 s to 40 s of source stepping. With KLU the clock ramp restarted at tt_1v80_27 and ss_1v62_m40, so the benches use Sparse, which ran the ss_1v62_m40 and ff_1v98_85 sweeps without a restart. At tt_1v80_27 Sparse still restarts. Without mismatch the static run had one restart and resolved every cell in 121 s, but with seed 1 the trim sweep alone restarted seven times in its 130 points and the run took more than ten minutes before it was stopped (plain ngspice runs of the static deck, schematic). The restarts fall in the part of the sweep where the trim code steps at CLK = AVDD, not in the clock ramp. A 1 Tohm shunt on every node (rshunt) and gmin = 1e-10 did not remove them, and neither did itl2 = 2000, so Newton does not merely run out of iterations there. The cause is open. Restarts also occur at the other corners once mismatch or the nominal ss_1v62_m40 corner is drawn (nine in the nominal ss_1v62_m40 state sweep, which then ended with 361 wrong cells, signoff sim of the static bench with --samples 3), and the cell check stops every such run.
