* ============================================================================
* trim_pins.inc         bench sources on the five trim pins
* ============================================================================

* vtrim carries the code as a voltage (1 V a code) and the B-sources decode
* it into the pins. The code defaults to the nominal 15. A later .param
* trim_code line, or alter on vtrim, sets another. A deck that sweeps the
* code drives trim_sweep with the code plus 1, which overrides vtrim.
.param trim_code = 15
vtrim   trim_select 0 {trim_code}
rtsweep trim_sweep 0 1
btcode  trim_now 0 V = V(trim_sweep) > 0.5 ? floor(V(trim_sweep) - 1 + 1e-3) : floor(V(trim_select) + 1e-3)
btrim4  trim4_src 0 V = {vdd} * (floor(V(trim_now)/16 + 1e-3) - 2*floor(V(trim_now)/32 + 1e-3))
btrim3  trim3_src 0 V = {vdd} * (floor(V(trim_now)/8 + 1e-3)  - 2*floor(V(trim_now)/16 + 1e-3))
btrim2  trim2_src 0 V = {vdd} * (floor(V(trim_now)/4 + 1e-3)  - 2*floor(V(trim_now)/8 + 1e-3))
btrim1  trim1_src 0 V = {vdd} * (floor(V(trim_now)/2 + 1e-3)  - 2*floor(V(trim_now)/4 + 1e-3))
btrim0  trim0_src 0 V = {vdd} * (V(trim_now)                  - 2*floor(V(trim_now)/2 + 1e-3))
rtrim4  trim4_src TRIM4 1k
rtrim3  trim3_src TRIM3 1k
rtrim2  trim2_src TRIM2 1k
rtrim1  trim1_src TRIM1 1k
rtrim0  trim0_src TRIM0 1k
