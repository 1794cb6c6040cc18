* trim: full-scale trim search of the analog core

* ============================================================================
* trim.sp               full scale before and after the trim search
* ============================================================================

* The static bench's circuit and trim search, without its transfer, so that
* the tone and step benches take the code that the static bench finds.
.include $ROOT/benches/static_sweep.inc

.end
