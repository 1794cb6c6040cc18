* ============================================================================
* lsb_cell.spice        binary-weighted LSB cells of 8, 4, 2 and 1 units
* ============================================================================

* Every LSB cell has the MSB cell's flip-flop, driver and switch pair, so the
* nineteen cells switch with one delay. The same switch pair carries less
* current here, so its on overdrive is small, and in the 1-unit cell the
* crossing lies only about 2 mV above switch turn-on at ss_1v62_m40.

* ----------------------------------------------------------------------------
* 8-unit cell
* ----------------------------------------------------------------------------
.subckt lsb_cell8 AVDD AVSS CK D VBN VBC OUTP OUTN
xflop   AVDD AVSS CK D Q QB            cell_flop
xdrv    AVDD AVSS Q QB SWP SWN         switch_driver
xsw     OUTP OUTN SWP SWN CS AVSS      switch_pair

xsrc0  ds0  VBN AVSS          unit_source
xcas0  CS   VBC ds0  AVSS     unit_cascode
cds0   ds0  AVSS 1f
xsrc1  ds1  VBN AVSS          unit_source
xcas1  CS   VBC ds1  AVSS     unit_cascode
cds1   ds1  AVSS 1f
xsrc2  ds2  VBN AVSS          unit_source
xcas2  CS   VBC ds2  AVSS     unit_cascode
cds2   ds2  AVSS 1f
xsrc3  ds3  VBN AVSS          unit_source
xcas3  CS   VBC ds3  AVSS     unit_cascode
cds3   ds3  AVSS 1f
xsrc4  ds4  VBN AVSS          unit_source
xcas4  CS   VBC ds4  AVSS     unit_cascode
cds4   ds4  AVSS 1f
xsrc5  ds5  VBN AVSS          unit_source
xcas5  CS   VBC ds5  AVSS     unit_cascode
cds5   ds5  AVSS 1f
xsrc6  ds6  VBN AVSS          unit_source
xcas6  CS   VBC ds6  AVSS     unit_cascode
cds6   ds6  AVSS 1f
xsrc7  ds7  VBN AVSS          unit_source
xcas7  CS   VBC ds7  AVSS     unit_cascode
cds7   ds7  AVSS 1f

cq      Q    AVSS 2f
cqb     QB   AVSS 2f
cswp    SWP  AVSS 4f
cswn    SWN  AVSS 4f
ccs     CS   AVSS 5.2f
coutp   OUTP AVSS 6f
coutn   OUTN AVSS 6f
.ends lsb_cell8

* ----------------------------------------------------------------------------
* 4-unit cell
* ----------------------------------------------------------------------------
.subckt lsb_cell4 AVDD AVSS CK D VBN VBC OUTP OUTN
xflop   AVDD AVSS CK D Q QB            cell_flop
xdrv    AVDD AVSS Q QB SWP SWN         switch_driver
xsw     OUTP OUTN SWP SWN CS AVSS      switch_pair

xsrc0  ds0  VBN AVSS          unit_source
xcas0  CS   VBC ds0  AVSS     unit_cascode
cds0   ds0  AVSS 1f
xsrc1  ds1  VBN AVSS          unit_source
xcas1  CS   VBC ds1  AVSS     unit_cascode
cds1   ds1  AVSS 1f
xsrc2  ds2  VBN AVSS          unit_source
xcas2  CS   VBC ds2  AVSS     unit_cascode
cds2   ds2  AVSS 1f
xsrc3  ds3  VBN AVSS          unit_source
xcas3  CS   VBC ds3  AVSS     unit_cascode
cds3   ds3  AVSS 1f

cq      Q    AVSS 2f
cqb     QB   AVSS 2f
cswp    SWP  AVSS 4f
cswn    SWN  AVSS 4f
ccs     CS   AVSS 3.6f
coutp   OUTP AVSS 6f
coutn   OUTN AVSS 6f
.ends lsb_cell4

* ----------------------------------------------------------------------------
* 2-unit cell
* ----------------------------------------------------------------------------
.subckt lsb_cell2 AVDD AVSS CK D VBN VBC OUTP OUTN
xflop   AVDD AVSS CK D Q QB            cell_flop
xdrv    AVDD AVSS Q QB SWP SWN         switch_driver
xsw     OUTP OUTN SWP SWN CS AVSS      switch_pair

xsrc0  ds0  VBN AVSS          unit_source
xcas0  CS   VBC ds0  AVSS     unit_cascode
cds0   ds0  AVSS 1f
xsrc1  ds1  VBN AVSS          unit_source
xcas1  CS   VBC ds1  AVSS     unit_cascode
cds1   ds1  AVSS 1f

cq      Q    AVSS 2f
cqb     QB   AVSS 2f
cswp    SWP  AVSS 4f
cswn    SWN  AVSS 4f
ccs     CS   AVSS 2.8f
coutp   OUTP AVSS 6f
coutn   OUTN AVSS 6f
.ends lsb_cell2

* ----------------------------------------------------------------------------
* 1-unit cell
* ----------------------------------------------------------------------------
.subckt lsb_cell1 AVDD AVSS CK D VBN VBC OUTP OUTN
xflop   AVDD AVSS CK D Q QB            cell_flop
xdrv    AVDD AVSS Q QB SWP SWN         switch_driver
xsw     OUTP OUTN SWP SWN CS AVSS      switch_pair

xsrc0  ds0  VBN AVSS          unit_source
xcas0  CS   VBC ds0  AVSS     unit_cascode
cds0   ds0  AVSS 1f

cq      Q    AVSS 2f
cqb     QB   AVSS 2f
cswp    SWP  AVSS 4f
cswn    SWN  AVSS 4f
ccs     CS   AVSS 2.4f
coutp   OUTP AVSS 6f
coutn   OUTN AVSS 6f
.ends lsb_cell1
