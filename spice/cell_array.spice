* ============================================================================
* cell_array.spice      current-cell array with switching order and dummies
* ============================================================================

* ----------------------------------------------------------------------------
* Switching order
* ----------------------------------------------------------------------------
* The 255 units sit in a 16 x 16 grid of 4 x 4 unit blocks, one block per
* cell, inside a ring of dummy units. Thermometer step k switches the block
* below. Steps alternate between diagonal quadrants and, inside a quadrant,
* start at the block nearest the centre, so linear and quadratic gradients
* cancel at two levels. LS is the block of the four LSB cells and one spare
* dummy unit.
*
*            col 0  col 1  col 2  col 3
*   row 0     4     12     14      6
*   row 1     8     LS      2     10
*   row 2    11      3      1      9
*   row 3     7     15     13      5
*
*   step  line  block
*      1  L0    r2c2
*      2  L1    r1c2
*      3  L2    r2c1
*      4  L3    r0c0
*      5  L4    r3c3
*      6  L5    r0c3
*      7  L6    r3c0
*      8  L7    r1c0
*      9  L8    r2c3
*     10  L9    r1c3
*     11  L10   r2c0
*     12  L11   r0c1
*     13  L12   r3c2
*     14  L13   r0c2
*     15  L14   r3c1
*   LSB   L15..L18  r1c1

.subckt cell_array AVDD AVSS CK L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18 VBN VBC IOUTP IOUTN

* ----------------------------------------------------------------------------
* MSB cells
* ----------------------------------------------------------------------------
xmsb_r2c2  AVDD AVSS CK L0   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r1c2  AVDD AVSS CK L1   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r2c1  AVDD AVSS CK L2   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r0c0  AVDD AVSS CK L3   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r3c3  AVDD AVSS CK L4   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r0c3  AVDD AVSS CK L5   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r3c0  AVDD AVSS CK L6   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r1c0  AVDD AVSS CK L7   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r2c3  AVDD AVSS CK L8   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r1c3  AVDD AVSS CK L9   VBN VBC IOUTP IOUTN  msb_cell
xmsb_r2c0  AVDD AVSS CK L10  VBN VBC IOUTP IOUTN  msb_cell
xmsb_r0c1  AVDD AVSS CK L11  VBN VBC IOUTP IOUTN  msb_cell
xmsb_r3c2  AVDD AVSS CK L12  VBN VBC IOUTP IOUTN  msb_cell
xmsb_r0c2  AVDD AVSS CK L13  VBN VBC IOUTP IOUTN  msb_cell
xmsb_r3c1  AVDD AVSS CK L14  VBN VBC IOUTP IOUTN  msb_cell

* ----------------------------------------------------------------------------
* LSB cells
* ----------------------------------------------------------------------------
xlsb1      AVDD AVSS CK L15  VBN VBC IOUTP IOUTN  lsb_cell1
xlsb2      AVDD AVSS CK L16  VBN VBC IOUTP IOUTN  lsb_cell2
xlsb4      AVDD AVSS CK L17  VBN VBC IOUTP IOUTN  lsb_cell4
xlsb8      AVDD AVSS CK L18  VBN VBC IOUTP IOUTN  lsb_cell8

* ----------------------------------------------------------------------------
* Dummy units
* ----------------------------------------------------------------------------
* The ring around the 16 x 16 grid holds 68 units and the LSB block one more.
* Their gates sit at AVSS, so they carry no current and load no bias line.
xdsrc0   AVSS AVSS AVSS       unit_source
xdcas0   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc1   AVSS AVSS AVSS       unit_source
xdcas1   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc2   AVSS AVSS AVSS       unit_source
xdcas2   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc3   AVSS AVSS AVSS       unit_source
xdcas3   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc4   AVSS AVSS AVSS       unit_source
xdcas4   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc5   AVSS AVSS AVSS       unit_source
xdcas5   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc6   AVSS AVSS AVSS       unit_source
xdcas6   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc7   AVSS AVSS AVSS       unit_source
xdcas7   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc8   AVSS AVSS AVSS       unit_source
xdcas8   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc9   AVSS AVSS AVSS       unit_source
xdcas9   AVSS AVSS AVSS AVSS  unit_cascode
xdsrc10  AVSS AVSS AVSS       unit_source
xdcas10  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc11  AVSS AVSS AVSS       unit_source
xdcas11  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc12  AVSS AVSS AVSS       unit_source
xdcas12  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc13  AVSS AVSS AVSS       unit_source
xdcas13  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc14  AVSS AVSS AVSS       unit_source
xdcas14  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc15  AVSS AVSS AVSS       unit_source
xdcas15  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc16  AVSS AVSS AVSS       unit_source
xdcas16  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc17  AVSS AVSS AVSS       unit_source
xdcas17  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc18  AVSS AVSS AVSS       unit_source
xdcas18  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc19  AVSS AVSS AVSS       unit_source
xdcas19  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc20  AVSS AVSS AVSS       unit_source
xdcas20  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc21  AVSS AVSS AVSS       unit_source
xdcas21  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc22  AVSS AVSS AVSS       unit_source
xdcas22  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc23  AVSS AVSS AVSS       unit_source
xdcas23  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc24  AVSS AVSS AVSS       unit_source
xdcas24  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc25  AVSS AVSS AVSS       unit_source
xdcas25  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc26  AVSS AVSS AVSS       unit_source
xdcas26  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc27  AVSS AVSS AVSS       unit_source
xdcas27  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc28  AVSS AVSS AVSS       unit_source
xdcas28  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc29  AVSS AVSS AVSS       unit_source
xdcas29  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc30  AVSS AVSS AVSS       unit_source
xdcas30  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc31  AVSS AVSS AVSS       unit_source
xdcas31  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc32  AVSS AVSS AVSS       unit_source
xdcas32  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc33  AVSS AVSS AVSS       unit_source
xdcas33  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc34  AVSS AVSS AVSS       unit_source
xdcas34  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc35  AVSS AVSS AVSS       unit_source
xdcas35  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc36  AVSS AVSS AVSS       unit_source
xdcas36  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc37  AVSS AVSS AVSS       unit_source
xdcas37  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc38  AVSS AVSS AVSS       unit_source
xdcas38  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc39  AVSS AVSS AVSS       unit_source
xdcas39  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc40  AVSS AVSS AVSS       unit_source
xdcas40  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc41  AVSS AVSS AVSS       unit_source
xdcas41  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc42  AVSS AVSS AVSS       unit_source
xdcas42  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc43  AVSS AVSS AVSS       unit_source
xdcas43  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc44  AVSS AVSS AVSS       unit_source
xdcas44  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc45  AVSS AVSS AVSS       unit_source
xdcas45  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc46  AVSS AVSS AVSS       unit_source
xdcas46  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc47  AVSS AVSS AVSS       unit_source
xdcas47  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc48  AVSS AVSS AVSS       unit_source
xdcas48  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc49  AVSS AVSS AVSS       unit_source
xdcas49  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc50  AVSS AVSS AVSS       unit_source
xdcas50  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc51  AVSS AVSS AVSS       unit_source
xdcas51  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc52  AVSS AVSS AVSS       unit_source
xdcas52  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc53  AVSS AVSS AVSS       unit_source
xdcas53  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc54  AVSS AVSS AVSS       unit_source
xdcas54  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc55  AVSS AVSS AVSS       unit_source
xdcas55  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc56  AVSS AVSS AVSS       unit_source
xdcas56  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc57  AVSS AVSS AVSS       unit_source
xdcas57  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc58  AVSS AVSS AVSS       unit_source
xdcas58  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc59  AVSS AVSS AVSS       unit_source
xdcas59  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc60  AVSS AVSS AVSS       unit_source
xdcas60  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc61  AVSS AVSS AVSS       unit_source
xdcas61  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc62  AVSS AVSS AVSS       unit_source
xdcas62  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc63  AVSS AVSS AVSS       unit_source
xdcas63  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc64  AVSS AVSS AVSS       unit_source
xdcas64  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc65  AVSS AVSS AVSS       unit_source
xdcas65  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc66  AVSS AVSS AVSS       unit_source
xdcas66  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc67  AVSS AVSS AVSS       unit_source
xdcas67  AVSS AVSS AVSS AVSS  unit_cascode
xdsrc68  AVSS AVSS AVSS       unit_source
xdcas68  AVSS AVSS AVSS AVSS  unit_cascode

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Output trunks take the rest of the 0.3 pF budget per output above the
* nineteen cells' own 6 fF taps and the switch drains.
ctrunkp  IOUTP AVSS 150f
ctrunkn  IOUTN AVSS 150f
cck      CK    AVSS 60f
cvbn     VBN   AVSS 80f
cvbc     VBC   AVSS 80f

.ends cell_array
