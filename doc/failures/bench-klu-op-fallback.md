# KLU crash after a failed first point

With KLU, a 1 Tohm node shunt and source stepping at the first point of every analysis, the static run of ss_1v62_m40 sample 5 ended with ngspice exit code -11 (`signoff sim -j 2` of the static bench over the three corners, extracted array). Source stepping had failed at the first point of the trim analysis (every line high, code 0), ngspice fell back to a transient operating point, reported it finished, and crashed. The same analysis ran through with Sparse, and it crashed again with KLU when the trim codes started at 15 (plain ngspice runs of the deck in a copy of the run folder). With dynamic gmin stepping first, the same first point converged in 7 s and the state sweep of that sample had no restart at all. At 1.62 V the static decks therefore give gminsteps = 1 after every reset, so that source stepping, and the transient fallback behind it, come only after dynamic gmin stepping has failed. The crash inside ngspice was not traced.
