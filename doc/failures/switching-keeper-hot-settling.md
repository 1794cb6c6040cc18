# Full-scale step late at slow transistors, 1.62 V and 85 C

The settling row (full-scale step settled to 0.5 LSB within 1.5 ns, extracted array) held at the three locked corners, 1.256, 1.387 and 1.186 ns in the clean-clone CI run of 127971d, but the extracted step settled in 1.551 ns at slow transistors, 1.62 V and 85 C with high resistors and capacitors (ss_1v62_85; `signoff run signoff/csdac_hot.toml` on 04414fe, SIGNOFF FAIL). The step bench at every crossing of supply and temperature with tt, ss and ff (`signoff sim corners/crossings.toml step` on 04414fe) put that corner worst, ahead of tt_1v62_85 at 1.406 ns. The settling row had run only at the locked corners, which pair slow transistors with -40 C, and the corner crossings had not run the step bench.

## Cause

A copy of the step deck at ss_1v62_85 saved the common-source node of MSB cell 0, its two switch gates, VBC, VBN and the source node of one of its cascodes. Each switch gate is driven by a NAND of the cell flip-flop's output and the other gate delayed by two inverters. When the flip-flop output rises at the edge that turns the cell over, it turns off one pull-up of the gate that is still high (MP_NA, W = 3 um), and that device's gate-drain capacitance kicks the gate, held only by the other pull-up, a 0.42 um keeper. The gate of the conducting switch rose 86 mV above AVDD and the common-source node followed it by 22 mV before the other switch turned on. The overlap of the two gates then lifted the node to 58 mV above its level. All fifteen MSB common-source nets carry 121 fF to 122 fF of shielded wiring and sixteen cascode drains, and each couples to VBC through 10.4 fF of wiring and the cascodes' gate-drain overlap, so VBC rose 5 mV. The common-source nodes and VBC then returned with a time constant of about 0.3 ns, set by the switch transconductance, which is least when slow and hot. The output that takes the current carried that tail, 0.57 LSB at 1.5 ns.

The following copies of the deck, each run once at ss_1v62_85, measured how much each part contributed (settling in ns, 1.551 as drawn).

| Copy | Settling (ns) |
|---|---|
| 2, 4, 8 or 16 pF more on VBC | 1.515, 1.489, 1.461, 1.450 |
| 16 pF more on VBN | 1.588 |
| MSB common-source capacitance to AVSS times 0.7 | 1.440 |
| LSB common-source capacitance to AVSS times 0.3 | 1.507 |
| both keepers 1.0, 1.5 or 3.0 um wide (drain resistance left at the 0.42 um value) | 1.418, 1.378, 1.320 |
| delay inverters twice as wide | 1.441 |

## Attempts

1. VBC's MIM capacitor five times as large (about 9.6 pF): 1.461 ns at ss_1v62_85 and 1.338, 1.216 and 1.153 ns at ss_1v62_m40, tt_1v80_27 and ff_1v98_85, but the start-up bench's figure at ss_1v62_m40 rose from 1.50 us to 2.04 us, because the cascode bias charges the capacitor from 15.7 uA. Left out, since the start-up figure stands on the pending list.
2. Keepers of 1.5 um in both NANDs: 1.324 ns at ss_1v62_85 and 1.236, 1.088 and 1.017 ns at the locked corners, crossing margins up by 6 mV to 11 mV, but the model's SFDR at bin 61 fell to 49.53 dBc at ff_1v98_85, under the 50 dBc stretch row that it met (50.37 dBc). Left out.
3. Keepers of 1.0 um: 1.380 ns at ss_1v62_85 and 1.264, 1.140 and 1.070 ns at the locked corners; MSB crossing margins 175.0, 201.1 and 224.0 mV, and the model's SFDR at bin 61 54.18, 52.16 and 51.34 dBc at ss, tt and ff (`signoff sim` of step, crossing and model on the extracted array). Kept. A keeper of 0.7 um gave 1.437 ns and 50.24 dBc at ff_1v98_85.

The keeper holds the conducting switch's gate at AVDD against the kick, so the common-source node moves less and returns sooner. Its gate is the delayed copy of the other output, as is the gate of the series pull-down, so the larger keeper never fights the pull-down.
