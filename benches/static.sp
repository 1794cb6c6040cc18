* static: trimmed full scale, then INL and DNL from the twenty cell states

* ============================================================================
* static.sp             trim search and static transfer of the DAC core
* ============================================================================

* Every code of the transfer is a sum of cell currents, so the DC sweep runs
* through the twenty states that fix them all (every cell off, then each cell
* on alone) and measure/linearity.py builds the 256 codes from those. The
* static_full bench sweeps every code as well and bounds the difference.
.control
set static_sweeps = ( 20 )
.endc

.include $ROOT/benches/static_sweep.inc
.include $ROOT/benches/static_transfer.inc

.end
