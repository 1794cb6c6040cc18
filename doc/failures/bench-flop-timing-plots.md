# Control vectors lost between transients

The first cut of benches/flop_timing.sp kept the CK edge time, the bisection bounds and the loop counter as vectors made by let. Each tran makes a new current plot, so after the second run every such vector was unknown, `meas ... from=$&tck` failed and the loop never advanced (ss_1v62_m40 run of the flop_timing bench, errors "no such variable" in its log). The values that outlive a transient are now shell variables made by set, brought back into let expressions as text, and the loop is a repeat of fixed count.
