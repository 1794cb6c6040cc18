* transfer_full: every code and every cell state swept through the flip-flops

* ============================================================================
* transfer_full.sp      whole static transfer against the cell-state sum
* ============================================================================

* As transfer.sp, with all 256 codes in the code sweep.
.control
set static_sweeps = ( 20 256 )
.endc

.include $ROOT/benches/static_sweep.inc
.include $ROOT/benches/static_transfer.inc

.end
