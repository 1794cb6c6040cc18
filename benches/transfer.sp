* transfer: carry codes and every cell state swept through the flip-flops

* ============================================================================
* transfer.sp           carry codes against the cell-state sum
* ============================================================================

* The static bench builds the transfer from twenty cell states. This deck
* sweeps those states and then code 0, code 255 and both sides of every MSB
* carry (16k - 1 and 16k), where a sum of cell states is most likely to part
* from the swept transfer, in the same run, on the same netlist, sample and
* trim code. transfer_full.sp sweeps all 256 codes outside CI.
.control
set static_sweeps = ( 20 32 )
.endc

.include $ROOT/benches/static_sweep.inc
.include $ROOT/benches/static_transfer.inc

.end
