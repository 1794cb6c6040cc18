* transfer: every code and every cell state swept through the flip-flops

* ============================================================================
* transfer.sp           full static transfer against the cell-state sum
* ============================================================================

* The static bench builds the transfer from twenty cell states. This deck
* sweeps those states and then all 256 codes in the same run, on the same
* netlist, sample and trim code, so that measure/linearity.py can bound the
* difference between the two transfers.
.control
set static_sweeps = ( 20 256 )
.endc

.include $ROOT/benches/static_sweep.inc
.include $ROOT/benches/static_transfer.inc

.end
