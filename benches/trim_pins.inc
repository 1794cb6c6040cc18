* ============================================================================
* trim_pins.inc         bench sources on the five trim pins
* ============================================================================

* The code defaults to the nominal 15. A later .param trim_code line, or alter
* on the sources, sets another.
.param trim_code = 15
vtrim4  trim4_src 0 {vdd*floor(trim_code/16)}
vtrim3  trim3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim2  trim2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim1  trim1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0  trim0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim4  trim4_src TRIM4 1k
rtrim3  trim3_src TRIM3 1k
rtrim2  trim2_src TRIM2 1k
rtrim1  trim1_src TRIM1 1k
rtrim0  trim0_src TRIM0 1k
