* ============================================================================
* msb_cell.spice        one unary MSB cell of sixteen units
* ============================================================================

.subckt msb_cell AVDD AVSS CK D VBN VBC OUTP OUTN

* ----------------------------------------------------------------------------
* Retiming flip-flop, driver and switches
* ----------------------------------------------------------------------------
xflop   AVDD AVSS CK D Q QB            cell_flop
xdrv    AVDD AVSS Q QB SWP SWN         switch_driver
xsw     OUTP OUTN SWP SWN CS AVSS      switch_pair

* ----------------------------------------------------------------------------
* Sixteen unit sources and cascodes
* ----------------------------------------------------------------------------
* Each unit is its own instance, so each draws its own mismatch.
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
xsrc8  ds8  VBN AVSS          unit_source
xcas8  CS   VBC ds8  AVSS     unit_cascode
cds8   ds8  AVSS 1f
xsrc9  ds9  VBN AVSS          unit_source
xcas9  CS   VBC ds9  AVSS     unit_cascode
cds9   ds9  AVSS 1f
xsrc10 ds10 VBN AVSS          unit_source
xcas10 CS   VBC ds10 AVSS     unit_cascode
cds10  ds10 AVSS 1f
xsrc11 ds11 VBN AVSS          unit_source
xcas11 CS   VBC ds11 AVSS     unit_cascode
cds11  ds11 AVSS 1f
xsrc12 ds12 VBN AVSS          unit_source
xcas12 CS   VBC ds12 AVSS     unit_cascode
cds12  ds12 AVSS 1f
xsrc13 ds13 VBN AVSS          unit_source
xcas13 CS   VBC ds13 AVSS     unit_cascode
cds13  ds13 AVSS 1f
xsrc14 ds14 VBN AVSS          unit_source
xcas14 CS   VBC ds14 AVSS     unit_cascode
cds14  ds14 AVSS 1f
xsrc15 ds15 VBN AVSS          unit_source
xcas15 CS   VBC ds15 AVSS     unit_cascode
cds15  ds15 AVSS 1f

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cq      Q    AVSS 2f
cqb     QB   AVSS 2f
cswp    SWP  AVSS 4f
cswn    SWN  AVSS 4f
ccs     CS   AVSS 8f
coutp   OUTP AVSS 6f
coutn   OUTN AVSS 6f

.ends msb_cell
