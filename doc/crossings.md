# Corner crossings

The three locked corners pair slow transistors with low supply, cold and high resistors, and fast transistors with high supply, hot and low resistors. The specification's ranges also allow three crossings that those corners do not reach, and each block's shortest bench was run once at each of them. The corners are kept in corners/crossings.toml, which includes the sign-off configuration and adds only the corners, so CI never runs them. `make crossings` runs the benches below through `signoff sim corners/crossings.toml BENCH --corner NAME` and keeps the logs in build/crossings.

## 1. Corners

The crossings are defined in the following table.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors | Stress |
|---|---|---|---|---|---|
| ff_1v62_85 | ff | 1.62 | 85 | typical | fast and hot at low supply: least headroom under the switches |
| ss_1v62_m40_rclow | ss | 1.62 | -40 | low | slow transistors, high reference current: trim at its low end |
| ff_1v98_85_rchigh | ff | 1.98 | 85 | high | fast transistors, low reference current: trim at its high end |

## 2. Results

Every figure below is from the schematic with estimated wire loads, and each column comes from one run of `signoff sim corners/crossings.toml BENCH --corner NAME`, with BENCH named in the last column.

| Figure | ff_1v62_85 | ss_1v62_m40_rclow | ff_1v98_85_rchigh | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 90.1 | 90.0 | 95.6 | min 60 | loop |
| Loop unity gain (MHz) | 2.03 | 4.71 | 2.18 | - | loop |
| Op-amp saturation margin (mV) | 150.9 | 168.7 | 143.3 | - | loop |
| Start-up to 1 % (us) | 1.513 | 1.501 | 1.652 | max 5 | startup |
| Full scale at code 15, start-up transient (mA) | 1.9329 | 2.3968 | 1.7137 | - | startup |
| Trim code | 31 (see 3.1) | 2 | 28 | 0 to 31 | trim |
| Full scale after trim (mA) | 1.6377 (see 3.1) | 1.9877 | 1.9978 | 1.96 to 2.04 | trim |
| Trim code, crossing deck | 18 | 2 | 28 | 0 to 31 | crossing |
| Full scale after trim, crossing deck (mA) | 2.0058 | 1.9877 | 1.9978 | 1.96 to 2.04 | crossing |
| MSB crossing above switch turn-on (mV) | 326.9 | 250.3 | 292.6 | min 50 | crossing |
| Least LSB crossing above switch turn-on (mV) | 295.1 | 258.0 | 260.5 | min 50 | crossing |
| Common-source dip (mV) | 22.4 | 14.5 | 28.5 | - | crossing |
| Least stack margin (mV) | 58.6 | 107.8 | 75.6 | - | crossing |
| CLK pin to crossing (ns) | 0.359 | 0.498 | 0.271 | 0.6 or less | crossing |

The same crossing bench at the locked corners gives the figures below, each from `signoff sim signoff/csdac.toml crossing --corner NAME` on the schematic, for comparison with the crossings.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|
| Trim code | 15 | 24 | 6 |
| MSB crossing above switch turn-on (mV) | 276.4 | 252.5 | 294.1 |
| 1-unit LSB crossing above its turn-on (mV) | 267.0 | 259.9 | 261.9 |
| 2-unit LSB crossing above its turn-on (mV) | 281.8 | 277.3 | 273.3 |
| 4-unit LSB crossing above its turn-on (mV) | 289.3 | 284.0 | 290.5 |
| 8-unit LSB crossing above its turn-on (mV) | 282.2 | 265.8 | 288.4 |
| Common-source dip (mV) | 21.8 | 15.3 | 28.5 |
| Least stack margin (mV) | 105.5 | 120.3 | 95.4 |
| CLK pin to crossing (ns) | 0.341 | 0.498 | 0.271 |

Every block works at the three crossings, and every row that these benches feed holds, except the trim bench's reading at ff_1v62_85.

## 3. Findings

### 3.1 Trim reading at ff_1v62_85

The trim bench read 1.4979 mA at code 15 at ff_1v62_85, so its search ran to code 31 and stopped at 1.6377 mA, outside the 1.96 to 2.04 mA row. The circuit itself delivers the current. The crossing deck, which runs the same trim search on the same netlist with its data lines high instead of low, read 1.9329 mA at code 15 and trimmed to 2.0058 mA at code 18, and the start-up transient settled at 1.9329 mA at code 15. A scratch DC sweep of the trim deck at this corner showed all nineteen cells balanced at CLK = AVDD, with SWP and SWN both at 0.834 V, where the search reads the full scale. The fault therefore lies in the trim bench's DC reading, not in the bias or the array: its DC points restart from junction defaults and can land on the balanced state, and the search does not yet reject a reading with a switch gate between 10 % and 90 % of AVDD. The case is kept as the trim bench at ff_1v62_85 in `make crossings`.

The trim search of that time read its full scale at CLK = AVDD in a continued DC sweep, after a clock ramp centred on the clock buffer's threshold, and stopped on any reading with a switch gate between 10 % and 90 % of AVDD. The present search sets the slaves instead of clocking them and keeps the rejection (section 5 of the static method note); the crossings were not rerun with it. With that search the trim bench at ff_1v62_85 reads 1.9353 mA at code 15 and trims to 2.0084 mA at code 18 in three readings, inside the row (`signoff sim corners/crossings.toml trim --corner ff_1v62_85`, schematic blocks with the extracted current_array).

### 3.2 Stack margin when fast and hot at low supply

At ff_1v62_85 the unit source keeps 58.6 mV above its saturation voltage during switching, the least of any corner run (75.6 mV at ff_1v98_85_rchigh, 107.8 mV at ss_1v62_m40_rclow, and 95 to 120 mV at the locked corners). The stack still holds its 50 mV margin there, with the crossing 327 mV above the switch turn-on, so no block was changed.

## 4. Redrawn array

The four benches were run again at the three crossings by `make crossings` on 2e4c5ba, with the redrawn current_array extracted, switches of 1.5 times their first W/L and switch-driver keepers of 1.0 um (design-failure note "Full-scale step late at slow transistors, 1.62 V and 85 C"). Every block works there and every row that these benches feed holds, the trim bench included. The figures are given below.

| Figure | ff_1v62_85 | ss_1v62_m40_rclow | ff_1v98_85_rchigh | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 90.1 | 90.0 | 95.6 | min 60 | loop |
| Start-up to 1 % (us) | 1.522 | 1.501 | 1.660 | max 5 | startup |
| Trim code | 18 | 2 | 28 | 0 to 31 | trim |
| Full scale after trim (mA) | 2.0089 | 1.9911 | 2.0005 | 1.96 to 2.04 | trim |
| MSB crossing above switch turn-on (mV) | 261.7 | 175.0 | 225.0 | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 227.7 | 181.1 | 195.3 | min 50 | crossing |
| Common-source dip (mV) | 8.1 | 5.3 | 7.9 | - | crossing |
| Least stack margin (mV) | 59.9 | 139.8 | 76.3 | - | crossing |
| CLK pin to crossing (ns) | 0.375 | 0.519 | 0.284 | 0.6 or less | crossing |

The least stack margin is again at ff_1v62_85, 59.9 mV against 58.6 mV on the first array, and the MSB crossing margin is 65 mV to 75 mV below the first array's at every crossing, because the wider switches run at a lower overdrive and so turn on at a higher gate voltage.

## 5. Settling at the crossings of supply and temperature

The locked corners pair slow transistors with -40 C, and the full-scale step is slowest where the switches' drive is least, which is slow and hot at low supply. The step bench was therefore run on the extracted array at every crossing of 1.62 V and 1.98 V with -40 C and 85 C for each process, the slow corners with high resistors and capacitors and the fast ones with low, as the locked corners pair them (ff_1v62_85 keeps the typical ones of section 1). `make crossings` runs them through one `signoff sim` of corners/crossings.toml's step bench over those ten corners, and CI holds ss_1v62_85 to the 1.5 ns settling limit in the row settling_ss_1v62_85 of signoff/csdac_hot.toml. The figures below are from `make crossings` on 2e4c5ba, with 04414fe, which had 0.42 um driver keepers, beside them.

| Corner | Resistors, capacitors | Settling, 2e4c5ba (ns) | Each output alone, 2e4c5ba (ns) | Settling, 04414fe (ns) | Limit |
|---|---|---|---|---|---|
| tt_1v62_m40 | typical | 1.174 | 1.244 | 1.276 | max 1.5 (settling) |
| tt_1v62_85 | typical | 1.273 | 1.411 | 1.406 | max 1.5 (settling) |
| tt_1v98_m40 | typical | 1.059 | 1.134 | 1.147 | max 1.5 (settling) |
| tt_1v98_85 | typical | 1.123 | 1.236 | 1.253 | max 1.5 (settling) |
| ss_1v62_85 | high | 1.380 | 1.571 | 1.551 | max 1.5 (settling) |
| ss_1v98_m40 | high | 1.088 | 1.158 | 1.208 | max 1.5 (settling) |
| ss_1v98_85 | high | 1.175 | 1.302 | 1.328 | max 1.5 (settling) |
| ff_1v62_m40 | low | 1.117 | 1.190 | 1.200 | max 1.5 (settling) |
| ff_1v62_85 | typical | 1.188 | 1.311 | 1.299 | max 1.5 (settling) |
| ff_1v98_m40 | low | 1.017 | 1.087 | 1.110 | max 1.5 (settling) |

Settling is the bench's own figure: the differential output against half of its code step, the later of the two logic delays. The column of each output alone gives the latest of IOUTP and IOUTN, each against half of its own code step (settle_outputs_ns), which no row bounds. Slow and hot at low supply is the worst corner, 1.380 ns against 1.264 ns at ss_1v62_m40 (both in the clean-clone CI run of b059b55, which gives the same 1.380 ns as the run above), and every crossing holds the settling limit. Each output alone settles in 1.571 ns at ss_1v62_85, later than the differential output, because the output that takes the current carries the tail of the common-source nodes while the other is already settled.
