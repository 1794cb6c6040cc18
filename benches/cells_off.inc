* ============================================================================
* cells_off.inc         cell flip-flops held off before a transient
* ============================================================================

* While CLK is low every slave latch holds, and the operating point before a
* transient can leave it balanced, with both switches half on and the cascode
* nodes starved. Once it resolves, the recharge kicks VBC up by about 0.3 V
* through the cascode gates. The slaves are therefore held off (current to
* IOUTN) during that operating point and released at time zero. The deck
* instantiates the macro as xdut, so the array sits at xdut.xcore.xarray.
.ic v(xdut.xcore.xarray.xmsb_r2c2.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r2c2.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r1c2.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r1c2.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r2c1.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r2c1.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r0c0.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r0c0.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r3c3.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r3c3.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r0c3.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r0c3.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r3c0.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r3c0.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r1c0.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r1c0.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r2c3.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r2c3.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r1c3.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r1c3.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r2c0.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r2c0.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r0c1.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r0c1.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r3c2.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r3c2.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r0c2.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r0c2.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xmsb_r3c1.xflop.s)=0 v(xdut.xcore.xarray.xmsb_r3c1.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xlsb1.xflop.s)=0 v(xdut.xcore.xarray.xlsb1.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xlsb2.xflop.s)=0 v(xdut.xcore.xarray.xlsb2.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xlsb4.xflop.s)=0 v(xdut.xcore.xarray.xlsb4.xflop.sb)={vdd}
.ic v(xdut.xcore.xarray.xlsb8.xflop.s)=0 v(xdut.xcore.xarray.xlsb8.xflop.sb)={vdd}
