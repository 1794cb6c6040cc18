* ============================================================================
* cell_array.spice      cell flip-flops and drivers around the drawn array
* ============================================================================

* Line Lk drives cell k of current_array: L0..L14 are thermometer steps
* 1..15, L15..L18 the LSB cells of 1, 2, 4 and 8 units. Every cell, LSB cells
* too, has the same flip-flop and driver, so the nineteen cells switch with
* one delay.

.subckt cell_array AVDD AVSS CK L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18 VBN VBC IOUTP IOUTN

* ----------------------------------------------------------------------------
* Retiming flip-flops and switch drivers
* ----------------------------------------------------------------------------
xflop0   AVDD AVSS CK L0   Q0   QB0         cell_flop
xdrv0    AVDD AVSS Q0   QB0   SWP0   SWN0    switch_driver
xflop1   AVDD AVSS CK L1   Q1   QB1         cell_flop
xdrv1    AVDD AVSS Q1   QB1   SWP1   SWN1    switch_driver
xflop2   AVDD AVSS CK L2   Q2   QB2         cell_flop
xdrv2    AVDD AVSS Q2   QB2   SWP2   SWN2    switch_driver
xflop3   AVDD AVSS CK L3   Q3   QB3         cell_flop
xdrv3    AVDD AVSS Q3   QB3   SWP3   SWN3    switch_driver
xflop4   AVDD AVSS CK L4   Q4   QB4         cell_flop
xdrv4    AVDD AVSS Q4   QB4   SWP4   SWN4    switch_driver
xflop5   AVDD AVSS CK L5   Q5   QB5         cell_flop
xdrv5    AVDD AVSS Q5   QB5   SWP5   SWN5    switch_driver
xflop6   AVDD AVSS CK L6   Q6   QB6         cell_flop
xdrv6    AVDD AVSS Q6   QB6   SWP6   SWN6    switch_driver
xflop7   AVDD AVSS CK L7   Q7   QB7         cell_flop
xdrv7    AVDD AVSS Q7   QB7   SWP7   SWN7    switch_driver
xflop8   AVDD AVSS CK L8   Q8   QB8         cell_flop
xdrv8    AVDD AVSS Q8   QB8   SWP8   SWN8    switch_driver
xflop9   AVDD AVSS CK L9   Q9   QB9         cell_flop
xdrv9    AVDD AVSS Q9   QB9   SWP9   SWN9    switch_driver
xflop10  AVDD AVSS CK L10  Q10  QB10        cell_flop
xdrv10   AVDD AVSS Q10  QB10  SWP10  SWN10   switch_driver
xflop11  AVDD AVSS CK L11  Q11  QB11        cell_flop
xdrv11   AVDD AVSS Q11  QB11  SWP11  SWN11   switch_driver
xflop12  AVDD AVSS CK L12  Q12  QB12        cell_flop
xdrv12   AVDD AVSS Q12  QB12  SWP12  SWN12   switch_driver
xflop13  AVDD AVSS CK L13  Q13  QB13        cell_flop
xdrv13   AVDD AVSS Q13  QB13  SWP13  SWN13   switch_driver
xflop14  AVDD AVSS CK L14  Q14  QB14        cell_flop
xdrv14   AVDD AVSS Q14  QB14  SWP14  SWN14   switch_driver
xflop15  AVDD AVSS CK L15  Q15  QB15        cell_flop
xdrv15   AVDD AVSS Q15  QB15  SWP15  SWN15   switch_driver
xflop16  AVDD AVSS CK L16  Q16  QB16        cell_flop
xdrv16   AVDD AVSS Q16  QB16  SWP16  SWN16   switch_driver
xflop17  AVDD AVSS CK L17  Q17  QB17        cell_flop
xdrv17   AVDD AVSS Q17  QB17  SWP17  SWN17   switch_driver
xflop18  AVDD AVSS CK L18  Q18  QB18        cell_flop
xdrv18   AVDD AVSS Q18  QB18  SWP18  SWN18   switch_driver

* ----------------------------------------------------------------------------
* Drawn array
* ----------------------------------------------------------------------------
xcurrent AVSS VBN VBC IOUTP IOUTN
+       SWP0 SWN0 SWP1 SWN1 SWP2 SWN2 SWP3 SWN3
+       SWP4 SWN4 SWP5 SWN5 SWP6 SWN6 SWP7 SWN7
+       SWP8 SWN8 SWP9 SWN9 SWP10 SWN10 SWP11 SWN11
+       SWP12 SWN12 SWP13 SWN13 SWP14 SWN14 SWP15 SWN15
+       SWP16 SWN16 SWP17 SWN17 SWP18 SWN18  current_array

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Flip-flop to driver, driver to the switch-gate pins on the array's edge,
* and the clock spine. Wires inside current_array come from its extraction.
cq0   Q0   AVSS 2f
cqb0   QB0   AVSS 2f
cswp0   SWP0   AVSS 4f
cswn0   SWN0   AVSS 4f
cq1   Q1   AVSS 2f
cqb1   QB1   AVSS 2f
cswp1   SWP1   AVSS 4f
cswn1   SWN1   AVSS 4f
cq2   Q2   AVSS 2f
cqb2   QB2   AVSS 2f
cswp2   SWP2   AVSS 4f
cswn2   SWN2   AVSS 4f
cq3   Q3   AVSS 2f
cqb3   QB3   AVSS 2f
cswp3   SWP3   AVSS 4f
cswn3   SWN3   AVSS 4f
cq4   Q4   AVSS 2f
cqb4   QB4   AVSS 2f
cswp4   SWP4   AVSS 4f
cswn4   SWN4   AVSS 4f
cq5   Q5   AVSS 2f
cqb5   QB5   AVSS 2f
cswp5   SWP5   AVSS 4f
cswn5   SWN5   AVSS 4f
cq6   Q6   AVSS 2f
cqb6   QB6   AVSS 2f
cswp6   SWP6   AVSS 4f
cswn6   SWN6   AVSS 4f
cq7   Q7   AVSS 2f
cqb7   QB7   AVSS 2f
cswp7   SWP7   AVSS 4f
cswn7   SWN7   AVSS 4f
cq8   Q8   AVSS 2f
cqb8   QB8   AVSS 2f
cswp8   SWP8   AVSS 4f
cswn8   SWN8   AVSS 4f
cq9   Q9   AVSS 2f
cqb9   QB9   AVSS 2f
cswp9   SWP9   AVSS 4f
cswn9   SWN9   AVSS 4f
cq10  Q10  AVSS 2f
cqb10  QB10  AVSS 2f
cswp10  SWP10  AVSS 4f
cswn10  SWN10  AVSS 4f
cq11  Q11  AVSS 2f
cqb11  QB11  AVSS 2f
cswp11  SWP11  AVSS 4f
cswn11  SWN11  AVSS 4f
cq12  Q12  AVSS 2f
cqb12  QB12  AVSS 2f
cswp12  SWP12  AVSS 4f
cswn12  SWN12  AVSS 4f
cq13  Q13  AVSS 2f
cqb13  QB13  AVSS 2f
cswp13  SWP13  AVSS 4f
cswn13  SWN13  AVSS 4f
cq14  Q14  AVSS 2f
cqb14  QB14  AVSS 2f
cswp14  SWP14  AVSS 4f
cswn14  SWN14  AVSS 4f
cq15  Q15  AVSS 2f
cqb15  QB15  AVSS 2f
cswp15  SWP15  AVSS 4f
cswn15  SWN15  AVSS 4f
cq16  Q16  AVSS 2f
cqb16  QB16  AVSS 2f
cswp16  SWP16  AVSS 4f
cswn16  SWN16  AVSS 4f
cq17  Q17  AVSS 2f
cqb17  QB17  AVSS 2f
cswp17  SWP17  AVSS 4f
cswn17  SWN17  AVSS 4f
cq18  Q18  AVSS 2f
cqb18  QB18  AVSS 2f
cswp18  SWP18  AVSS 4f
cswn18  SWN18  AVSS 4f
cck     CK    AVSS 60f

.ends cell_array
