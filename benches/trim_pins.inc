* ============================================================================
* trim_pins.inc         bench sources on the five trim pins
* ============================================================================

* vtrim carries the code as a voltage (1 V a code) and the B-sources decode
* it into the pins, as fractions of AVDD. The code defaults to the nominal
* 15. A later .param trim_code line, or alter on vtrim, sets another. A deck
* that sweeps the code drives trim_sweep with the code plus 1, which
* overrides vtrim, and may blend each pin from the previous code (trim_back,
* the code plus 1) by the weight on trim_mix, so that a code step is ramped
* over several points.
.param trim_code = 15
vtrim   trim_index  0 {trim_code}
btrim   trim_select 0 V = V(trim_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
rtsweep trim_sweep 0 1
rtback  trim_back  0 1
rtmix   trim_mix   0 1
btcode  trim_now  0 V = V(trim_sweep) > 0.5 ? floor(V(trim_sweep) - 1 + 1e-3) : floor(V(trim_select) + 1e-3)
btold   trim_old  0 V = V(trim_back) > 0.5 ? floor(V(trim_back) - 1 + 1e-3) : V(trim_now)

.func trim_bit(c, w) = floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)
btrim4  trim4_src 0 V = V(AVDD) * (trim_bit(V(trim_now), 16) + V(trim_mix)*(trim_bit(V(trim_old), 16) - trim_bit(V(trim_now), 16)))
btrim3  trim3_src 0 V = V(AVDD) * (trim_bit(V(trim_now), 8)  + V(trim_mix)*(trim_bit(V(trim_old), 8)  - trim_bit(V(trim_now), 8)))
btrim2  trim2_src 0 V = V(AVDD) * (trim_bit(V(trim_now), 4)  + V(trim_mix)*(trim_bit(V(trim_old), 4)  - trim_bit(V(trim_now), 4)))
btrim1  trim1_src 0 V = V(AVDD) * (trim_bit(V(trim_now), 2)  + V(trim_mix)*(trim_bit(V(trim_old), 2)  - trim_bit(V(trim_now), 2)))
btrim0  trim0_src 0 V = V(AVDD) * (trim_bit(V(trim_now), 1)  + V(trim_mix)*(trim_bit(V(trim_old), 1)  - trim_bit(V(trim_now), 1)))
rtrim4  trim4_src TRIM4 1k
rtrim3  trim3_src TRIM3 1k
rtrim2  trim2_src TRIM2 1k
rtrim1  trim1_src TRIM1 1k
rtrim0  trim0_src TRIM0 1k
