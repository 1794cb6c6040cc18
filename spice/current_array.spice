* ============================================================================
* current_array.spice   drawn current-cell array, the LVS reference
* ============================================================================

* Written by layout/floorplan.py from its floor plan; edit that
* script and run it again rather than editing this file. Positions
* count from the dummy ring, so r1c1 is the first unit of the grid.
* Cell k is switched by data line Lk: cells 0..14 are thermometer steps
* 1..15, cells 15..18 the LSB cells of 1, 2, 4 and 8 units.

.subckt current_array AVSS VBN VBC IOUTP IOUTN
+ SWP0 SWN0 SWP1 SWN1 SWP2 SWN2 SWP3 SWN3 SWP4 SWN4 SWP5 SWN5 SWP6 SWN6 SWP7 SWN7 SWP8 SWN8 SWP9 SWN9 SWP10 SWN10 SWP11 SWN11 SWP12 SWN12 SWP13 SWN13 SWP14 SWN14 SWP15 SWN15 SWP16 SWN16 SWP17 SWN17 SWP18 SWN18

* ----------------------------------------------------------------------------
* Switch pairs along the output edge
* ----------------------------------------------------------------------------
xsw0   IOUTP IOUTN SWP0 SWN0 CS0 AVSS  switch_pair
xsw1   IOUTP IOUTN SWP1 SWN1 CS1 AVSS  switch_pair
xsw2   IOUTP IOUTN SWP2 SWN2 CS2 AVSS  switch_pair
xsw3   IOUTP IOUTN SWP3 SWN3 CS3 AVSS  switch_pair
xsw4   IOUTP IOUTN SWP4 SWN4 CS4 AVSS  switch_pair
xsw5   IOUTP IOUTN SWP5 SWN5 CS5 AVSS  switch_pair
xsw6   IOUTP IOUTN SWP6 SWN6 CS6 AVSS  switch_pair
xsw7   IOUTP IOUTN SWP7 SWN7 CS7 AVSS  switch_pair
xsw8   IOUTP IOUTN SWP8 SWN8 CS8 AVSS  switch_pair
xsw9   IOUTP IOUTN SWP9 SWN9 CS9 AVSS  switch_pair
xsw10  IOUTP IOUTN SWP10 SWN10 CS10 AVSS  switch_pair
xsw11  IOUTP IOUTN SWP11 SWN11 CS11 AVSS  switch_pair
xsw12  IOUTP IOUTN SWP12 SWN12 CS12 AVSS  switch_pair
xsw13  IOUTP IOUTN SWP13 SWN13 CS13 AVSS  switch_pair
xsw14  IOUTP IOUTN SWP14 SWN14 CS14 AVSS  switch_pair
xsw15  IOUTP IOUTN SWP15 SWN15 CS15 AVSS  switch_pair_lsb1
xsw16  IOUTP IOUTN SWP16 SWN16 CS16 AVSS  switch_pair_lsb2
xsw17  IOUTP IOUTN SWP17 SWN17 CS17 AVSS  switch_pair_lsb4
xsw18  IOUTP IOUTN SWP18 SWN18 CS18 AVSS  switch_pair_lsb8

* ----------------------------------------------------------------------------
* Unit sources and cascodes
* ----------------------------------------------------------------------------
* Each unit is its own instance, so each draws its own mismatch.
xsrc_r1c1 m_r1c1 VBN AVSS unit_source
xcas_r1c1 CS9 VBC m_r1c1 AVSS unit_cascode
xsrc_r1c2 m_r1c2 VBN AVSS unit_source
xcas_r1c2 CS9 VBC m_r1c2 AVSS unit_cascode
xsrc_r1c3 m_r1c3 VBN AVSS unit_source
xcas_r1c3 CS1 VBC m_r1c3 AVSS unit_cascode
xsrc_r1c4 m_r1c4 VBN AVSS unit_source
xcas_r1c4 CS1 VBC m_r1c4 AVSS unit_cascode
xsrc_r1c5 m_r1c5 VBN AVSS unit_source
xcas_r1c5 CS3 VBC m_r1c5 AVSS unit_cascode
xsrc_r1c6 m_r1c6 VBN AVSS unit_source
xcas_r1c6 CS3 VBC m_r1c6 AVSS unit_cascode
xsrc_r1c7 m_r1c7 VBN AVSS unit_source
xcas_r1c7 CS12 VBC m_r1c7 AVSS unit_cascode
xsrc_r1c8 m_r1c8 VBN AVSS unit_source
xcas_r1c8 CS12 VBC m_r1c8 AVSS unit_cascode
xsrc_r1c9 m_r1c9 VBN AVSS unit_source
xcas_r1c9 CS12 VBC m_r1c9 AVSS unit_cascode
xsrc_r1c10 m_r1c10 VBN AVSS unit_source
xcas_r1c10 CS12 VBC m_r1c10 AVSS unit_cascode
xsrc_r1c11 m_r1c11 VBN AVSS unit_source
xcas_r1c11 CS3 VBC m_r1c11 AVSS unit_cascode
xsrc_r1c12 m_r1c12 VBN AVSS unit_source
xcas_r1c12 CS3 VBC m_r1c12 AVSS unit_cascode
xsrc_r1c13 m_r1c13 VBN AVSS unit_source
xcas_r1c13 CS1 VBC m_r1c13 AVSS unit_cascode
xsrc_r1c14 m_r1c14 VBN AVSS unit_source
xcas_r1c14 CS1 VBC m_r1c14 AVSS unit_cascode
xsrc_r1c15 m_r1c15 VBN AVSS unit_source
xcas_r1c15 CS9 VBC m_r1c15 AVSS unit_cascode
xsrc_r1c16 m_r1c16 VBN AVSS unit_source
xcas_r1c16 CS9 VBC m_r1c16 AVSS unit_cascode
xsrc_r2c1 m_r2c1 VBN AVSS unit_source
xcas_r2c1 CS9 VBC m_r2c1 AVSS unit_cascode
xsrc_r2c2 m_r2c2 VBN AVSS unit_source
xcas_r2c2 CS9 VBC m_r2c2 AVSS unit_cascode
xsrc_r2c3 m_r2c3 VBN AVSS unit_source
xcas_r2c3 CS1 VBC m_r2c3 AVSS unit_cascode
xsrc_r2c4 m_r2c4 VBN AVSS unit_source
xcas_r2c4 CS1 VBC m_r2c4 AVSS unit_cascode
xsrc_r2c5 m_r2c5 VBN AVSS unit_source
xcas_r2c5 CS3 VBC m_r2c5 AVSS unit_cascode
xsrc_r2c6 m_r2c6 VBN AVSS unit_source
xcas_r2c6 CS3 VBC m_r2c6 AVSS unit_cascode
xsrc_r2c7 m_r2c7 VBN AVSS unit_source
xcas_r2c7 CS12 VBC m_r2c7 AVSS unit_cascode
xsrc_r2c8 m_r2c8 VBN AVSS unit_source
xcas_r2c8 CS12 VBC m_r2c8 AVSS unit_cascode
xsrc_r2c9 m_r2c9 VBN AVSS unit_source
xcas_r2c9 CS12 VBC m_r2c9 AVSS unit_cascode
xsrc_r2c10 m_r2c10 VBN AVSS unit_source
xcas_r2c10 CS12 VBC m_r2c10 AVSS unit_cascode
xsrc_r2c11 m_r2c11 VBN AVSS unit_source
xcas_r2c11 CS3 VBC m_r2c11 AVSS unit_cascode
xsrc_r2c12 m_r2c12 VBN AVSS unit_source
xcas_r2c12 CS3 VBC m_r2c12 AVSS unit_cascode
xsrc_r2c13 m_r2c13 VBN AVSS unit_source
xcas_r2c13 CS1 VBC m_r2c13 AVSS unit_cascode
xsrc_r2c14 m_r2c14 VBN AVSS unit_source
xcas_r2c14 CS1 VBC m_r2c14 AVSS unit_cascode
xsrc_r2c15 m_r2c15 VBN AVSS unit_source
xcas_r2c15 CS9 VBC m_r2c15 AVSS unit_cascode
xsrc_r2c16 m_r2c16 VBN AVSS unit_source
xcas_r2c16 CS9 VBC m_r2c16 AVSS unit_cascode
xsrc_r3c1 m_r3c1 VBN AVSS unit_source
xcas_r3c1 CS7 VBC m_r3c1 AVSS unit_cascode
xsrc_r3c2 m_r3c2 VBN AVSS unit_source
xcas_r3c2 CS7 VBC m_r3c2 AVSS unit_cascode
xsrc_r3c3 m_r3c3 VBN AVSS unit_source
xcas_r3c3 CS6 VBC m_r3c3 AVSS unit_cascode
xsrc_r3c4 m_r3c4 VBN AVSS unit_source
xcas_r3c4 CS6 VBC m_r3c4 AVSS unit_cascode
xsrc_r3c5 m_r3c5 VBN AVSS unit_source
xcas_r3c5 CS18 VBC m_r3c5 AVSS unit_cascode
xsrc_r3c6 m_r3c6 VBN AVSS unit_source
xcas_r3c6 CS17 VBC m_r3c6 AVSS unit_cascode
xsrc_r3c7 m_r3c7 VBN AVSS unit_source
xcas_r3c7 CS13 VBC m_r3c7 AVSS unit_cascode
xsrc_r3c8 m_r3c8 VBN AVSS unit_source
xcas_r3c8 CS13 VBC m_r3c8 AVSS unit_cascode
xsrc_r3c9 m_r3c9 VBN AVSS unit_source
xcas_r3c9 CS13 VBC m_r3c9 AVSS unit_cascode
xsrc_r3c10 m_r3c10 VBN AVSS unit_source
xcas_r3c10 CS13 VBC m_r3c10 AVSS unit_cascode
xsrc_r3c11 m_r3c11 VBN AVSS unit_source
xcas_r3c11 CS17 VBC m_r3c11 AVSS unit_cascode
xsrc_r3c12 m_r3c12 VBN AVSS unit_source
xcas_r3c12 CS18 VBC m_r3c12 AVSS unit_cascode
xsrc_r3c13 m_r3c13 VBN AVSS unit_source
xcas_r3c13 CS6 VBC m_r3c13 AVSS unit_cascode
xsrc_r3c14 m_r3c14 VBN AVSS unit_source
xcas_r3c14 CS6 VBC m_r3c14 AVSS unit_cascode
xsrc_r3c15 m_r3c15 VBN AVSS unit_source
xcas_r3c15 CS7 VBC m_r3c15 AVSS unit_cascode
xsrc_r3c16 m_r3c16 VBN AVSS unit_source
xcas_r3c16 CS7 VBC m_r3c16 AVSS unit_cascode
xsrc_r4c1 m_r4c1 VBN AVSS unit_source
xcas_r4c1 CS7 VBC m_r4c1 AVSS unit_cascode
xsrc_r4c2 m_r4c2 VBN AVSS unit_source
xcas_r4c2 CS7 VBC m_r4c2 AVSS unit_cascode
xsrc_r4c3 m_r4c3 VBN AVSS unit_source
xcas_r4c3 CS6 VBC m_r4c3 AVSS unit_cascode
xsrc_r4c4 m_r4c4 VBN AVSS unit_source
xcas_r4c4 CS6 VBC m_r4c4 AVSS unit_cascode
xsrc_r4c5 m_r4c5 VBN AVSS unit_source
xcas_r4c5 CS18 VBC m_r4c5 AVSS unit_cascode
xsrc_r4c6 m_r4c6 VBN AVSS unit_source
xcas_r4c6 CS16 VBC m_r4c6 AVSS unit_cascode
xsrc_r4c7 m_r4c7 VBN AVSS unit_source
xcas_r4c7 CS13 VBC m_r4c7 AVSS unit_cascode
xsrc_r4c8 m_r4c8 VBN AVSS unit_source
xcas_r4c8 CS13 VBC m_r4c8 AVSS unit_cascode
xsrc_r4c9 m_r4c9 VBN AVSS unit_source
xcas_r4c9 CS13 VBC m_r4c9 AVSS unit_cascode
xsrc_r4c10 m_r4c10 VBN AVSS unit_source
xcas_r4c10 CS13 VBC m_r4c10 AVSS unit_cascode
xsrc_r4c11 m_r4c11 VBN AVSS unit_source
xcas_r4c11 CS15 VBC m_r4c11 AVSS unit_cascode
xsrc_r4c12 m_r4c12 VBN AVSS unit_source
xcas_r4c12 CS18 VBC m_r4c12 AVSS unit_cascode
xsrc_r4c13 m_r4c13 VBN AVSS unit_source
xcas_r4c13 CS6 VBC m_r4c13 AVSS unit_cascode
xsrc_r4c14 m_r4c14 VBN AVSS unit_source
xcas_r4c14 CS6 VBC m_r4c14 AVSS unit_cascode
xsrc_r4c15 m_r4c15 VBN AVSS unit_source
xcas_r4c15 CS7 VBC m_r4c15 AVSS unit_cascode
xsrc_r4c16 m_r4c16 VBN AVSS unit_source
xcas_r4c16 CS7 VBC m_r4c16 AVSS unit_cascode
xsrc_r5c1 m_r5c1 VBN AVSS unit_source
xcas_r5c1 CS5 VBC m_r5c1 AVSS unit_cascode
xsrc_r5c2 m_r5c2 VBN AVSS unit_source
xcas_r5c2 CS5 VBC m_r5c2 AVSS unit_cascode
xsrc_r5c3 m_r5c3 VBN AVSS unit_source
xcas_r5c3 CS14 VBC m_r5c3 AVSS unit_cascode
xsrc_r5c4 m_r5c4 VBN AVSS unit_source
xcas_r5c4 CS14 VBC m_r5c4 AVSS unit_cascode
xsrc_r5c5 m_r5c5 VBN AVSS unit_source
xcas_r5c5 CS10 VBC m_r5c5 AVSS unit_cascode
xsrc_r5c6 m_r5c6 VBN AVSS unit_source
xcas_r5c6 CS10 VBC m_r5c6 AVSS unit_cascode
xsrc_r5c7 m_r5c7 VBN AVSS unit_source
xcas_r5c7 CS8 VBC m_r5c7 AVSS unit_cascode
xsrc_r5c8 m_r5c8 VBN AVSS unit_source
xcas_r5c8 CS8 VBC m_r5c8 AVSS unit_cascode
xsrc_r5c9 m_r5c9 VBN AVSS unit_source
xcas_r5c9 CS8 VBC m_r5c9 AVSS unit_cascode
xsrc_r5c10 m_r5c10 VBN AVSS unit_source
xcas_r5c10 CS8 VBC m_r5c10 AVSS unit_cascode
xsrc_r5c11 m_r5c11 VBN AVSS unit_source
xcas_r5c11 CS10 VBC m_r5c11 AVSS unit_cascode
xsrc_r5c12 m_r5c12 VBN AVSS unit_source
xcas_r5c12 CS10 VBC m_r5c12 AVSS unit_cascode
xsrc_r5c13 m_r5c13 VBN AVSS unit_source
xcas_r5c13 CS14 VBC m_r5c13 AVSS unit_cascode
xsrc_r5c14 m_r5c14 VBN AVSS unit_source
xcas_r5c14 CS14 VBC m_r5c14 AVSS unit_cascode
xsrc_r5c15 m_r5c15 VBN AVSS unit_source
xcas_r5c15 CS5 VBC m_r5c15 AVSS unit_cascode
xsrc_r5c16 m_r5c16 VBN AVSS unit_source
xcas_r5c16 CS5 VBC m_r5c16 AVSS unit_cascode
xsrc_r6c1 m_r6c1 VBN AVSS unit_source
xcas_r6c1 CS5 VBC m_r6c1 AVSS unit_cascode
xsrc_r6c2 m_r6c2 VBN AVSS unit_source
xcas_r6c2 CS5 VBC m_r6c2 AVSS unit_cascode
xsrc_r6c3 m_r6c3 VBN AVSS unit_source
xcas_r6c3 CS14 VBC m_r6c3 AVSS unit_cascode
xsrc_r6c4 m_r6c4 VBN AVSS unit_source
xcas_r6c4 CS14 VBC m_r6c4 AVSS unit_cascode
xsrc_r6c5 m_r6c5 VBN AVSS unit_source
xcas_r6c5 CS10 VBC m_r6c5 AVSS unit_cascode
xsrc_r6c6 m_r6c6 VBN AVSS unit_source
xcas_r6c6 CS10 VBC m_r6c6 AVSS unit_cascode
xsrc_r6c7 m_r6c7 VBN AVSS unit_source
xcas_r6c7 CS8 VBC m_r6c7 AVSS unit_cascode
xsrc_r6c8 m_r6c8 VBN AVSS unit_source
xcas_r6c8 CS8 VBC m_r6c8 AVSS unit_cascode
xsrc_r6c9 m_r6c9 VBN AVSS unit_source
xcas_r6c9 CS8 VBC m_r6c9 AVSS unit_cascode
xsrc_r6c10 m_r6c10 VBN AVSS unit_source
xcas_r6c10 CS8 VBC m_r6c10 AVSS unit_cascode
xsrc_r6c11 m_r6c11 VBN AVSS unit_source
xcas_r6c11 CS10 VBC m_r6c11 AVSS unit_cascode
xsrc_r6c12 m_r6c12 VBN AVSS unit_source
xcas_r6c12 CS10 VBC m_r6c12 AVSS unit_cascode
xsrc_r6c13 m_r6c13 VBN AVSS unit_source
xcas_r6c13 CS14 VBC m_r6c13 AVSS unit_cascode
xsrc_r6c14 m_r6c14 VBN AVSS unit_source
xcas_r6c14 CS14 VBC m_r6c14 AVSS unit_cascode
xsrc_r6c15 m_r6c15 VBN AVSS unit_source
xcas_r6c15 CS5 VBC m_r6c15 AVSS unit_cascode
xsrc_r6c16 m_r6c16 VBN AVSS unit_source
xcas_r6c16 CS5 VBC m_r6c16 AVSS unit_cascode
xsrc_r7c1 m_r7c1 VBN AVSS unit_source
xcas_r7c1 CS11 VBC m_r7c1 AVSS unit_cascode
xsrc_r7c2 m_r7c2 VBN AVSS unit_source
xcas_r7c2 CS11 VBC m_r7c2 AVSS unit_cascode
xsrc_r7c3 m_r7c3 VBN AVSS unit_source
xcas_r7c3 CS0 VBC m_r7c3 AVSS unit_cascode
xsrc_r7c4 m_r7c4 VBN AVSS unit_source
xcas_r7c4 CS0 VBC m_r7c4 AVSS unit_cascode
xsrc_r7c5 m_r7c5 VBN AVSS unit_source
xcas_r7c5 CS2 VBC m_r7c5 AVSS unit_cascode
xsrc_r7c6 m_r7c6 VBN AVSS unit_source
xcas_r7c6 CS2 VBC m_r7c6 AVSS unit_cascode
xsrc_r7c7 m_r7c7 VBN AVSS unit_source
xcas_r7c7 CS4 VBC m_r7c7 AVSS unit_cascode
xsrc_r7c8 m_r7c8 VBN AVSS unit_source
xcas_r7c8 CS4 VBC m_r7c8 AVSS unit_cascode
xsrc_r7c9 m_r7c9 VBN AVSS unit_source
xcas_r7c9 CS4 VBC m_r7c9 AVSS unit_cascode
xsrc_r7c10 m_r7c10 VBN AVSS unit_source
xcas_r7c10 CS4 VBC m_r7c10 AVSS unit_cascode
xsrc_r7c11 m_r7c11 VBN AVSS unit_source
xcas_r7c11 CS2 VBC m_r7c11 AVSS unit_cascode
xsrc_r7c12 m_r7c12 VBN AVSS unit_source
xcas_r7c12 CS2 VBC m_r7c12 AVSS unit_cascode
xsrc_r7c13 m_r7c13 VBN AVSS unit_source
xcas_r7c13 CS0 VBC m_r7c13 AVSS unit_cascode
xsrc_r7c14 m_r7c14 VBN AVSS unit_source
xcas_r7c14 CS0 VBC m_r7c14 AVSS unit_cascode
xsrc_r7c15 m_r7c15 VBN AVSS unit_source
xcas_r7c15 CS11 VBC m_r7c15 AVSS unit_cascode
xsrc_r7c16 m_r7c16 VBN AVSS unit_source
xcas_r7c16 CS11 VBC m_r7c16 AVSS unit_cascode
xsrc_r8c1 m_r8c1 VBN AVSS unit_source
xcas_r8c1 CS11 VBC m_r8c1 AVSS unit_cascode
xsrc_r8c2 m_r8c2 VBN AVSS unit_source
xcas_r8c2 CS11 VBC m_r8c2 AVSS unit_cascode
xsrc_r8c3 m_r8c3 VBN AVSS unit_source
xcas_r8c3 CS0 VBC m_r8c3 AVSS unit_cascode
xsrc_r8c4 m_r8c4 VBN AVSS unit_source
xcas_r8c4 CS0 VBC m_r8c4 AVSS unit_cascode
xsrc_r8c5 m_r8c5 VBN AVSS unit_source
xcas_r8c5 CS2 VBC m_r8c5 AVSS unit_cascode
xsrc_r8c6 m_r8c6 VBN AVSS unit_source
xcas_r8c6 CS2 VBC m_r8c6 AVSS unit_cascode
xsrc_r8c7 m_r8c7 VBN AVSS unit_source
xcas_r8c7 CS4 VBC m_r8c7 AVSS unit_cascode
xsrc_r8c8 m_r8c8 VBN AVSS unit_source
xcas_r8c8 CS4 VBC m_r8c8 AVSS unit_cascode
xsrc_r8c9 m_r8c9 VBN AVSS unit_source
xcas_r8c9 CS4 VBC m_r8c9 AVSS unit_cascode
xsrc_r8c10 m_r8c10 VBN AVSS unit_source
xcas_r8c10 CS4 VBC m_r8c10 AVSS unit_cascode
xsrc_r8c11 m_r8c11 VBN AVSS unit_source
xcas_r8c11 CS2 VBC m_r8c11 AVSS unit_cascode
xsrc_r8c12 m_r8c12 VBN AVSS unit_source
xcas_r8c12 CS2 VBC m_r8c12 AVSS unit_cascode
xsrc_r8c13 m_r8c13 VBN AVSS unit_source
xcas_r8c13 CS0 VBC m_r8c13 AVSS unit_cascode
xsrc_r8c14 m_r8c14 VBN AVSS unit_source
xcas_r8c14 CS0 VBC m_r8c14 AVSS unit_cascode
xsrc_r8c15 m_r8c15 VBN AVSS unit_source
xcas_r8c15 CS11 VBC m_r8c15 AVSS unit_cascode
xsrc_r8c16 m_r8c16 VBN AVSS unit_source
xcas_r8c16 CS11 VBC m_r8c16 AVSS unit_cascode
xsrc_r9c1 m_r9c1 VBN AVSS unit_source
xcas_r9c1 CS11 VBC m_r9c1 AVSS unit_cascode
xsrc_r9c2 m_r9c2 VBN AVSS unit_source
xcas_r9c2 CS11 VBC m_r9c2 AVSS unit_cascode
xsrc_r9c3 m_r9c3 VBN AVSS unit_source
xcas_r9c3 CS0 VBC m_r9c3 AVSS unit_cascode
xsrc_r9c4 m_r9c4 VBN AVSS unit_source
xcas_r9c4 CS0 VBC m_r9c4 AVSS unit_cascode
xsrc_r9c5 m_r9c5 VBN AVSS unit_source
xcas_r9c5 CS2 VBC m_r9c5 AVSS unit_cascode
xsrc_r9c6 m_r9c6 VBN AVSS unit_source
xcas_r9c6 CS2 VBC m_r9c6 AVSS unit_cascode
xsrc_r9c7 m_r9c7 VBN AVSS unit_source
xcas_r9c7 CS4 VBC m_r9c7 AVSS unit_cascode
xsrc_r9c8 m_r9c8 VBN AVSS unit_source
xcas_r9c8 CS4 VBC m_r9c8 AVSS unit_cascode
xsrc_r9c9 m_r9c9 VBN AVSS unit_source
xcas_r9c9 CS4 VBC m_r9c9 AVSS unit_cascode
xsrc_r9c10 m_r9c10 VBN AVSS unit_source
xcas_r9c10 CS4 VBC m_r9c10 AVSS unit_cascode
xsrc_r9c11 m_r9c11 VBN AVSS unit_source
xcas_r9c11 CS2 VBC m_r9c11 AVSS unit_cascode
xsrc_r9c12 m_r9c12 VBN AVSS unit_source
xcas_r9c12 CS2 VBC m_r9c12 AVSS unit_cascode
xsrc_r9c13 m_r9c13 VBN AVSS unit_source
xcas_r9c13 CS0 VBC m_r9c13 AVSS unit_cascode
xsrc_r9c14 m_r9c14 VBN AVSS unit_source
xcas_r9c14 CS0 VBC m_r9c14 AVSS unit_cascode
xsrc_r9c15 m_r9c15 VBN AVSS unit_source
xcas_r9c15 CS11 VBC m_r9c15 AVSS unit_cascode
xsrc_r9c16 m_r9c16 VBN AVSS unit_source
xcas_r9c16 CS11 VBC m_r9c16 AVSS unit_cascode
xsrc_r10c1 m_r10c1 VBN AVSS unit_source
xcas_r10c1 CS11 VBC m_r10c1 AVSS unit_cascode
xsrc_r10c2 m_r10c2 VBN AVSS unit_source
xcas_r10c2 CS11 VBC m_r10c2 AVSS unit_cascode
xsrc_r10c3 m_r10c3 VBN AVSS unit_source
xcas_r10c3 CS0 VBC m_r10c3 AVSS unit_cascode
xsrc_r10c4 m_r10c4 VBN AVSS unit_source
xcas_r10c4 CS0 VBC m_r10c4 AVSS unit_cascode
xsrc_r10c5 m_r10c5 VBN AVSS unit_source
xcas_r10c5 CS2 VBC m_r10c5 AVSS unit_cascode
xsrc_r10c6 m_r10c6 VBN AVSS unit_source
xcas_r10c6 CS2 VBC m_r10c6 AVSS unit_cascode
xsrc_r10c7 m_r10c7 VBN AVSS unit_source
xcas_r10c7 CS4 VBC m_r10c7 AVSS unit_cascode
xsrc_r10c8 m_r10c8 VBN AVSS unit_source
xcas_r10c8 CS4 VBC m_r10c8 AVSS unit_cascode
xsrc_r10c9 m_r10c9 VBN AVSS unit_source
xcas_r10c9 CS4 VBC m_r10c9 AVSS unit_cascode
xsrc_r10c10 m_r10c10 VBN AVSS unit_source
xcas_r10c10 CS4 VBC m_r10c10 AVSS unit_cascode
xsrc_r10c11 m_r10c11 VBN AVSS unit_source
xcas_r10c11 CS2 VBC m_r10c11 AVSS unit_cascode
xsrc_r10c12 m_r10c12 VBN AVSS unit_source
xcas_r10c12 CS2 VBC m_r10c12 AVSS unit_cascode
xsrc_r10c13 m_r10c13 VBN AVSS unit_source
xcas_r10c13 CS0 VBC m_r10c13 AVSS unit_cascode
xsrc_r10c14 m_r10c14 VBN AVSS unit_source
xcas_r10c14 CS0 VBC m_r10c14 AVSS unit_cascode
xsrc_r10c15 m_r10c15 VBN AVSS unit_source
xcas_r10c15 CS11 VBC m_r10c15 AVSS unit_cascode
xsrc_r10c16 m_r10c16 VBN AVSS unit_source
xcas_r10c16 CS11 VBC m_r10c16 AVSS unit_cascode
xsrc_r11c1 m_r11c1 VBN AVSS unit_source
xcas_r11c1 CS5 VBC m_r11c1 AVSS unit_cascode
xsrc_r11c2 m_r11c2 VBN AVSS unit_source
xcas_r11c2 CS5 VBC m_r11c2 AVSS unit_cascode
xsrc_r11c3 m_r11c3 VBN AVSS unit_source
xcas_r11c3 CS14 VBC m_r11c3 AVSS unit_cascode
xsrc_r11c4 m_r11c4 VBN AVSS unit_source
xcas_r11c4 CS14 VBC m_r11c4 AVSS unit_cascode
xsrc_r11c5 m_r11c5 VBN AVSS unit_source
xcas_r11c5 CS10 VBC m_r11c5 AVSS unit_cascode
xsrc_r11c6 m_r11c6 VBN AVSS unit_source
xcas_r11c6 CS10 VBC m_r11c6 AVSS unit_cascode
xsrc_r11c7 m_r11c7 VBN AVSS unit_source
xcas_r11c7 CS8 VBC m_r11c7 AVSS unit_cascode
xsrc_r11c8 m_r11c8 VBN AVSS unit_source
xcas_r11c8 CS8 VBC m_r11c8 AVSS unit_cascode
xsrc_r11c9 m_r11c9 VBN AVSS unit_source
xcas_r11c9 CS8 VBC m_r11c9 AVSS unit_cascode
xsrc_r11c10 m_r11c10 VBN AVSS unit_source
xcas_r11c10 CS8 VBC m_r11c10 AVSS unit_cascode
xsrc_r11c11 m_r11c11 VBN AVSS unit_source
xcas_r11c11 CS10 VBC m_r11c11 AVSS unit_cascode
xsrc_r11c12 m_r11c12 VBN AVSS unit_source
xcas_r11c12 CS10 VBC m_r11c12 AVSS unit_cascode
xsrc_r11c13 m_r11c13 VBN AVSS unit_source
xcas_r11c13 CS14 VBC m_r11c13 AVSS unit_cascode
xsrc_r11c14 m_r11c14 VBN AVSS unit_source
xcas_r11c14 CS14 VBC m_r11c14 AVSS unit_cascode
xsrc_r11c15 m_r11c15 VBN AVSS unit_source
xcas_r11c15 CS5 VBC m_r11c15 AVSS unit_cascode
xsrc_r11c16 m_r11c16 VBN AVSS unit_source
xcas_r11c16 CS5 VBC m_r11c16 AVSS unit_cascode
xsrc_r12c1 m_r12c1 VBN AVSS unit_source
xcas_r12c1 CS5 VBC m_r12c1 AVSS unit_cascode
xsrc_r12c2 m_r12c2 VBN AVSS unit_source
xcas_r12c2 CS5 VBC m_r12c2 AVSS unit_cascode
xsrc_r12c3 m_r12c3 VBN AVSS unit_source
xcas_r12c3 CS14 VBC m_r12c3 AVSS unit_cascode
xsrc_r12c4 m_r12c4 VBN AVSS unit_source
xcas_r12c4 CS14 VBC m_r12c4 AVSS unit_cascode
xsrc_r12c5 m_r12c5 VBN AVSS unit_source
xcas_r12c5 CS10 VBC m_r12c5 AVSS unit_cascode
xsrc_r12c6 m_r12c6 VBN AVSS unit_source
xcas_r12c6 CS10 VBC m_r12c6 AVSS unit_cascode
xsrc_r12c7 m_r12c7 VBN AVSS unit_source
xcas_r12c7 CS8 VBC m_r12c7 AVSS unit_cascode
xsrc_r12c8 m_r12c8 VBN AVSS unit_source
xcas_r12c8 CS8 VBC m_r12c8 AVSS unit_cascode
xsrc_r12c9 m_r12c9 VBN AVSS unit_source
xcas_r12c9 CS8 VBC m_r12c9 AVSS unit_cascode
xsrc_r12c10 m_r12c10 VBN AVSS unit_source
xcas_r12c10 CS8 VBC m_r12c10 AVSS unit_cascode
xsrc_r12c11 m_r12c11 VBN AVSS unit_source
xcas_r12c11 CS10 VBC m_r12c11 AVSS unit_cascode
xsrc_r12c12 m_r12c12 VBN AVSS unit_source
xcas_r12c12 CS10 VBC m_r12c12 AVSS unit_cascode
xsrc_r12c13 m_r12c13 VBN AVSS unit_source
xcas_r12c13 CS14 VBC m_r12c13 AVSS unit_cascode
xsrc_r12c14 m_r12c14 VBN AVSS unit_source
xcas_r12c14 CS14 VBC m_r12c14 AVSS unit_cascode
xsrc_r12c15 m_r12c15 VBN AVSS unit_source
xcas_r12c15 CS5 VBC m_r12c15 AVSS unit_cascode
xsrc_r12c16 m_r12c16 VBN AVSS unit_source
xcas_r12c16 CS5 VBC m_r12c16 AVSS unit_cascode
xsrc_r13c1 m_r13c1 VBN AVSS unit_source
xcas_r13c1 CS7 VBC m_r13c1 AVSS unit_cascode
xsrc_r13c2 m_r13c2 VBN AVSS unit_source
xcas_r13c2 CS7 VBC m_r13c2 AVSS unit_cascode
xsrc_r13c3 m_r13c3 VBN AVSS unit_source
xcas_r13c3 CS6 VBC m_r13c3 AVSS unit_cascode
xsrc_r13c4 m_r13c4 VBN AVSS unit_source
xcas_r13c4 CS6 VBC m_r13c4 AVSS unit_cascode
xsrc_r13c5 m_r13c5 VBN AVSS unit_source
xcas_r13c5 CS18 VBC m_r13c5 AVSS unit_cascode
xsrc_r13c6 m_r13c6 VBN AVSS unit_source
xcas_r13c6 CS16 VBC m_r13c6 AVSS unit_cascode
xsrc_r13c7 m_r13c7 VBN AVSS unit_source
xcas_r13c7 CS13 VBC m_r13c7 AVSS unit_cascode
xsrc_r13c8 m_r13c8 VBN AVSS unit_source
xcas_r13c8 CS13 VBC m_r13c8 AVSS unit_cascode
xsrc_r13c9 m_r13c9 VBN AVSS unit_source
xcas_r13c9 CS13 VBC m_r13c9 AVSS unit_cascode
xsrc_r13c10 m_r13c10 VBN AVSS unit_source
xcas_r13c10 CS13 VBC m_r13c10 AVSS unit_cascode
xsrc_r13c11 AVSS AVSS AVSS unit_source
xcas_r13c11 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r13c12 m_r13c12 VBN AVSS unit_source
xcas_r13c12 CS18 VBC m_r13c12 AVSS unit_cascode
xsrc_r13c13 m_r13c13 VBN AVSS unit_source
xcas_r13c13 CS6 VBC m_r13c13 AVSS unit_cascode
xsrc_r13c14 m_r13c14 VBN AVSS unit_source
xcas_r13c14 CS6 VBC m_r13c14 AVSS unit_cascode
xsrc_r13c15 m_r13c15 VBN AVSS unit_source
xcas_r13c15 CS7 VBC m_r13c15 AVSS unit_cascode
xsrc_r13c16 m_r13c16 VBN AVSS unit_source
xcas_r13c16 CS7 VBC m_r13c16 AVSS unit_cascode
xsrc_r14c1 m_r14c1 VBN AVSS unit_source
xcas_r14c1 CS7 VBC m_r14c1 AVSS unit_cascode
xsrc_r14c2 m_r14c2 VBN AVSS unit_source
xcas_r14c2 CS7 VBC m_r14c2 AVSS unit_cascode
xsrc_r14c3 m_r14c3 VBN AVSS unit_source
xcas_r14c3 CS6 VBC m_r14c3 AVSS unit_cascode
xsrc_r14c4 m_r14c4 VBN AVSS unit_source
xcas_r14c4 CS6 VBC m_r14c4 AVSS unit_cascode
xsrc_r14c5 m_r14c5 VBN AVSS unit_source
xcas_r14c5 CS18 VBC m_r14c5 AVSS unit_cascode
xsrc_r14c6 m_r14c6 VBN AVSS unit_source
xcas_r14c6 CS17 VBC m_r14c6 AVSS unit_cascode
xsrc_r14c7 m_r14c7 VBN AVSS unit_source
xcas_r14c7 CS13 VBC m_r14c7 AVSS unit_cascode
xsrc_r14c8 m_r14c8 VBN AVSS unit_source
xcas_r14c8 CS13 VBC m_r14c8 AVSS unit_cascode
xsrc_r14c9 m_r14c9 VBN AVSS unit_source
xcas_r14c9 CS13 VBC m_r14c9 AVSS unit_cascode
xsrc_r14c10 m_r14c10 VBN AVSS unit_source
xcas_r14c10 CS13 VBC m_r14c10 AVSS unit_cascode
xsrc_r14c11 m_r14c11 VBN AVSS unit_source
xcas_r14c11 CS17 VBC m_r14c11 AVSS unit_cascode
xsrc_r14c12 m_r14c12 VBN AVSS unit_source
xcas_r14c12 CS18 VBC m_r14c12 AVSS unit_cascode
xsrc_r14c13 m_r14c13 VBN AVSS unit_source
xcas_r14c13 CS6 VBC m_r14c13 AVSS unit_cascode
xsrc_r14c14 m_r14c14 VBN AVSS unit_source
xcas_r14c14 CS6 VBC m_r14c14 AVSS unit_cascode
xsrc_r14c15 m_r14c15 VBN AVSS unit_source
xcas_r14c15 CS7 VBC m_r14c15 AVSS unit_cascode
xsrc_r14c16 m_r14c16 VBN AVSS unit_source
xcas_r14c16 CS7 VBC m_r14c16 AVSS unit_cascode
xsrc_r15c1 m_r15c1 VBN AVSS unit_source
xcas_r15c1 CS9 VBC m_r15c1 AVSS unit_cascode
xsrc_r15c2 m_r15c2 VBN AVSS unit_source
xcas_r15c2 CS9 VBC m_r15c2 AVSS unit_cascode
xsrc_r15c3 m_r15c3 VBN AVSS unit_source
xcas_r15c3 CS1 VBC m_r15c3 AVSS unit_cascode
xsrc_r15c4 m_r15c4 VBN AVSS unit_source
xcas_r15c4 CS1 VBC m_r15c4 AVSS unit_cascode
xsrc_r15c5 m_r15c5 VBN AVSS unit_source
xcas_r15c5 CS3 VBC m_r15c5 AVSS unit_cascode
xsrc_r15c6 m_r15c6 VBN AVSS unit_source
xcas_r15c6 CS3 VBC m_r15c6 AVSS unit_cascode
xsrc_r15c7 m_r15c7 VBN AVSS unit_source
xcas_r15c7 CS12 VBC m_r15c7 AVSS unit_cascode
xsrc_r15c8 m_r15c8 VBN AVSS unit_source
xcas_r15c8 CS12 VBC m_r15c8 AVSS unit_cascode
xsrc_r15c9 m_r15c9 VBN AVSS unit_source
xcas_r15c9 CS12 VBC m_r15c9 AVSS unit_cascode
xsrc_r15c10 m_r15c10 VBN AVSS unit_source
xcas_r15c10 CS12 VBC m_r15c10 AVSS unit_cascode
xsrc_r15c11 m_r15c11 VBN AVSS unit_source
xcas_r15c11 CS3 VBC m_r15c11 AVSS unit_cascode
xsrc_r15c12 m_r15c12 VBN AVSS unit_source
xcas_r15c12 CS3 VBC m_r15c12 AVSS unit_cascode
xsrc_r15c13 m_r15c13 VBN AVSS unit_source
xcas_r15c13 CS1 VBC m_r15c13 AVSS unit_cascode
xsrc_r15c14 m_r15c14 VBN AVSS unit_source
xcas_r15c14 CS1 VBC m_r15c14 AVSS unit_cascode
xsrc_r15c15 m_r15c15 VBN AVSS unit_source
xcas_r15c15 CS9 VBC m_r15c15 AVSS unit_cascode
xsrc_r15c16 m_r15c16 VBN AVSS unit_source
xcas_r15c16 CS9 VBC m_r15c16 AVSS unit_cascode
xsrc_r16c1 m_r16c1 VBN AVSS unit_source
xcas_r16c1 CS9 VBC m_r16c1 AVSS unit_cascode
xsrc_r16c2 m_r16c2 VBN AVSS unit_source
xcas_r16c2 CS9 VBC m_r16c2 AVSS unit_cascode
xsrc_r16c3 m_r16c3 VBN AVSS unit_source
xcas_r16c3 CS1 VBC m_r16c3 AVSS unit_cascode
xsrc_r16c4 m_r16c4 VBN AVSS unit_source
xcas_r16c4 CS1 VBC m_r16c4 AVSS unit_cascode
xsrc_r16c5 m_r16c5 VBN AVSS unit_source
xcas_r16c5 CS3 VBC m_r16c5 AVSS unit_cascode
xsrc_r16c6 m_r16c6 VBN AVSS unit_source
xcas_r16c6 CS3 VBC m_r16c6 AVSS unit_cascode
xsrc_r16c7 m_r16c7 VBN AVSS unit_source
xcas_r16c7 CS12 VBC m_r16c7 AVSS unit_cascode
xsrc_r16c8 m_r16c8 VBN AVSS unit_source
xcas_r16c8 CS12 VBC m_r16c8 AVSS unit_cascode
xsrc_r16c9 m_r16c9 VBN AVSS unit_source
xcas_r16c9 CS12 VBC m_r16c9 AVSS unit_cascode
xsrc_r16c10 m_r16c10 VBN AVSS unit_source
xcas_r16c10 CS12 VBC m_r16c10 AVSS unit_cascode
xsrc_r16c11 m_r16c11 VBN AVSS unit_source
xcas_r16c11 CS3 VBC m_r16c11 AVSS unit_cascode
xsrc_r16c12 m_r16c12 VBN AVSS unit_source
xcas_r16c12 CS3 VBC m_r16c12 AVSS unit_cascode
xsrc_r16c13 m_r16c13 VBN AVSS unit_source
xcas_r16c13 CS1 VBC m_r16c13 AVSS unit_cascode
xsrc_r16c14 m_r16c14 VBN AVSS unit_source
xcas_r16c14 CS1 VBC m_r16c14 AVSS unit_cascode
xsrc_r16c15 m_r16c15 VBN AVSS unit_source
xcas_r16c15 CS9 VBC m_r16c15 AVSS unit_cascode
xsrc_r16c16 m_r16c16 VBN AVSS unit_source
xcas_r16c16 CS9 VBC m_r16c16 AVSS unit_cascode

* ----------------------------------------------------------------------------
* Dummy ring
* ----------------------------------------------------------------------------
* Gates and middle diffusions sit at AVSS, so LVS drops them as
* shorted dummies.
xsrc_r0c0 AVSS AVSS AVSS unit_source
xcas_r0c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c1 AVSS AVSS AVSS unit_source
xcas_r0c1 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c2 AVSS AVSS AVSS unit_source
xcas_r0c2 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c3 AVSS AVSS AVSS unit_source
xcas_r0c3 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c4 AVSS AVSS AVSS unit_source
xcas_r0c4 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c5 AVSS AVSS AVSS unit_source
xcas_r0c5 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c6 AVSS AVSS AVSS unit_source
xcas_r0c6 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c7 AVSS AVSS AVSS unit_source
xcas_r0c7 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c8 AVSS AVSS AVSS unit_source
xcas_r0c8 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c9 AVSS AVSS AVSS unit_source
xcas_r0c9 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c10 AVSS AVSS AVSS unit_source
xcas_r0c10 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c11 AVSS AVSS AVSS unit_source
xcas_r0c11 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c12 AVSS AVSS AVSS unit_source
xcas_r0c12 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c13 AVSS AVSS AVSS unit_source
xcas_r0c13 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c14 AVSS AVSS AVSS unit_source
xcas_r0c14 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c15 AVSS AVSS AVSS unit_source
xcas_r0c15 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c16 AVSS AVSS AVSS unit_source
xcas_r0c16 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r0c17 AVSS AVSS AVSS unit_source
xcas_r0c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r1c0 AVSS AVSS AVSS unit_source
xcas_r1c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r1c17 AVSS AVSS AVSS unit_source
xcas_r1c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r2c0 AVSS AVSS AVSS unit_source
xcas_r2c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r2c17 AVSS AVSS AVSS unit_source
xcas_r2c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r3c0 AVSS AVSS AVSS unit_source
xcas_r3c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r3c17 AVSS AVSS AVSS unit_source
xcas_r3c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r4c0 AVSS AVSS AVSS unit_source
xcas_r4c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r4c17 AVSS AVSS AVSS unit_source
xcas_r4c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r5c0 AVSS AVSS AVSS unit_source
xcas_r5c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r5c17 AVSS AVSS AVSS unit_source
xcas_r5c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r6c0 AVSS AVSS AVSS unit_source
xcas_r6c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r6c17 AVSS AVSS AVSS unit_source
xcas_r6c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r7c0 AVSS AVSS AVSS unit_source
xcas_r7c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r7c17 AVSS AVSS AVSS unit_source
xcas_r7c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r8c0 AVSS AVSS AVSS unit_source
xcas_r8c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r8c17 AVSS AVSS AVSS unit_source
xcas_r8c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r9c0 AVSS AVSS AVSS unit_source
xcas_r9c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r9c17 AVSS AVSS AVSS unit_source
xcas_r9c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r10c0 AVSS AVSS AVSS unit_source
xcas_r10c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r10c17 AVSS AVSS AVSS unit_source
xcas_r10c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r11c0 AVSS AVSS AVSS unit_source
xcas_r11c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r11c17 AVSS AVSS AVSS unit_source
xcas_r11c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r12c0 AVSS AVSS AVSS unit_source
xcas_r12c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r12c17 AVSS AVSS AVSS unit_source
xcas_r12c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r13c0 AVSS AVSS AVSS unit_source
xcas_r13c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r13c17 AVSS AVSS AVSS unit_source
xcas_r13c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r14c0 AVSS AVSS AVSS unit_source
xcas_r14c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r14c17 AVSS AVSS AVSS unit_source
xcas_r14c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r15c0 AVSS AVSS AVSS unit_source
xcas_r15c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r15c17 AVSS AVSS AVSS unit_source
xcas_r15c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r16c0 AVSS AVSS AVSS unit_source
xcas_r16c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r16c17 AVSS AVSS AVSS unit_source
xcas_r16c17 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c0 AVSS AVSS AVSS unit_source
xcas_r17c0 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c1 AVSS AVSS AVSS unit_source
xcas_r17c1 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c2 AVSS AVSS AVSS unit_source
xcas_r17c2 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c3 AVSS AVSS AVSS unit_source
xcas_r17c3 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c4 AVSS AVSS AVSS unit_source
xcas_r17c4 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c5 AVSS AVSS AVSS unit_source
xcas_r17c5 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c6 AVSS AVSS AVSS unit_source
xcas_r17c6 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c7 AVSS AVSS AVSS unit_source
xcas_r17c7 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c8 AVSS AVSS AVSS unit_source
xcas_r17c8 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c9 AVSS AVSS AVSS unit_source
xcas_r17c9 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c10 AVSS AVSS AVSS unit_source
xcas_r17c10 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c11 AVSS AVSS AVSS unit_source
xcas_r17c11 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c12 AVSS AVSS AVSS unit_source
xcas_r17c12 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c13 AVSS AVSS AVSS unit_source
xcas_r17c13 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c14 AVSS AVSS AVSS unit_source
xcas_r17c14 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c15 AVSS AVSS AVSS unit_source
xcas_r17c15 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c16 AVSS AVSS AVSS unit_source
xcas_r17c16 AVSS AVSS AVSS AVSS unit_cascode
xsrc_r17c17 AVSS AVSS AVSS unit_source
xcas_r17c17 AVSS AVSS AVSS AVSS unit_cascode

.ends current_array
