# Floating drains in the top dummy row

The first LVS of the drawn array counted 546 nfet_01v8 in the layout against 510 in the schematic, with 36 extra devices on AVSS and 18 nets of one terminal along the top edge. Every dummy ties its middle node and its cascode drain to the AVSS strap in met2 through via1, but the straps ended at the AVSS rail of the top ring row, below that row's vias. The 18 dummies there kept floating drains and were not dropped as shorted dummies. The straps now run up to the drain pads of the top row, and LVS matches 686 devices and 43 ports.
