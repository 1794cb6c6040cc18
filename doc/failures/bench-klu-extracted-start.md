# Transient start on the extracted array with KLU

Once the tone, step and crossing benches simulated the extracted current_array and the cell flip-flop with its buffered slave, the crossing and step transients stopped at their first time point with "Timestep too small; initial timepoint" (trouble at IOUTP, SWP0 or a driver node), at tt_1v80_27, after an operating point that had converged. The same decks ran on the schematic array (`signoff sim --schematic` of crossing and tone at tt_1v80_27), and dropping the flip-flop initial conditions, adding a .nodeset in their place, raising reltol or moving the first clock edge did not help on the extracted array (plain ngspice runs of the step and crossing decks in their run folders). With the Sparse solver in place of KLU both decks ran through: the crossing deck gave a 265.6 mV crossing margin and the step deck settled in 1.150 ns up and 1.149 ns down at the least logic delay (same runs, extracted array). The crossing and step decks therefore use Sparse. The cause inside KLU was not found.

The tone deck met the same stop with KLU (trouble at SWP4, `signoff sim signoff/csdac.toml tone --corner tt_1v80_27` on the extracted array) and runs with Sparse: SFDR 57.98 dBc, ENOB 7.958 bit and 5.00 mW in about 16 minutes on a shared machine, against 58.32 dBc and 8.003 bit on the schematic array with KLU. Both runs took the same 52,100 Newton iterations and 12,425 time points, but an iteration costs about 15 ms on the flat extracted netlist with Sparse against 10 ms on the schematic with KLU, so the tone now misses its budget of 10 minutes of one core. Without the flip-flop initial conditions KLU passed the first time point of the tone deck, but the run had not finished after 9 minutes and was stopped.
