# Transient start on the extracted array with KLU

Once the tone, step and crossing benches simulated the extracted current_array and the cell flip-flop with its buffered slave, the crossing and step transients stopped at their first time point with "Timestep too small; initial timepoint" (trouble at IOUTP, SWP0 or a driver node), at tt_1v80_27, after an operating point that had converged. The same decks ran on the schematic array (`signoff sim --schematic` of crossing and tone at tt_1v80_27), and dropping the flip-flop initial conditions, adding a .nodeset in their place, raising reltol or moving the first clock edge did not help on the extracted array (plain ngspice runs of the step and crossing decks in their run folders). With the Sparse solver in place of KLU both decks ran through: the crossing deck gave a 265.6 mV crossing margin and the step deck settled in 1.150 ns up and 1.149 ns down at the least logic delay (same runs, extracted array). The crossing and step decks therefore used Sparse until the node shunt below.

The tone deck met the same stop with KLU (trouble at SWP4, `signoff sim signoff/csdac.toml tone --corner tt_1v80_27` on the extracted array) and runs with Sparse: SFDR 57.98 dBc, ENOB 7.958 bit and 5.00 mW in about 16 minutes on a shared machine, against 58.32 dBc and 8.003 bit on the schematic array with KLU. Both runs took the same 52,100 Newton iterations and 12,425 time points, but an iteration costs about 15 ms on the flat extracted netlist with Sparse against 10 ms on the schematic with KLU, so the tone now misses its budget of 10 minutes of one core. Without the flip-flop initial conditions KLU passed the first time point of the tone deck, but the run had not finished after 9 minutes and was stopped.

The cause lies in the extracted coupling capacitors. Of the 2,100 capacitors of the extraction, 1,784 join two signal nets and 316 go to AVSS. Scratch runs of the step deck of f205d89 (`step_delay_min`, tt_1v80_27, trim code 15, run with sign-off's start-up file) reached 21 ns with KLU in 60 s to 65 s on the schematic array, on the extracted array without its capacitors and on the extracted array with only the 316 grounded capacitors, each after a direct operating point. With all 2,100 capacitors the operating point also converged directly (29 iterations), so the deck no longer stops at its first time point, but every time point took about 12 Newton iterations instead of 3.5 (13,302 iterations to 19.5 ns) and the transient had not reached 22 ns after 410 s. A 1e15 ohm shunt on every node, which moves no node by a measurable amount, gave the same 4,235 iterations to 21 ns as a 1e12 ohm shunt, so the stall lies in the factorisation and not in the circuit.

The tone and step decks now use KLU with `.options rshunt=1e15`. With the shunt their operating point needs dynamic gmin stepping (314 iterations, about 16 s at tt_1v80_27), where Sparse needed true gmin stepping on both arrays at tt_1v80_27 (120 s to 140 s), and a step transient at tt_1v80_27 takes about 115 s instead of about 330 s. A 1e12 ohm shunt was tried first and gave the same run times, but its tone at ss_1v62_m40 read 0.059 bit less ENOB than Sparse, from differences in the time steps through the switching edges (doc/trtol.md, section 5). The crossing deck uses KLU with a 1e12 ohm shunt (design-failure note on the crossing solver).
