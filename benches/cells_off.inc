* ============================================================================
* cells_off.inc         cell flip-flops held off before a transient
* ============================================================================

* While CLK is low every slave latch holds, and the operating point before a
* transient can leave it balanced, with both switches half on and the cascode
* nodes starved. Once it resolves, the recharge kicks VBC up by about 0.3 V
* through the cascode gates. The slaves are therefore held off (current to
* IOUTN) during that operating point and released at time zero. The deck
* instantiates the macro as xdut, so the array sits at xdut.xcore.xarray.
.ic v(xdut.xcore.xarray.xflop0.s)=0 v(xdut.xcore.xarray.xflop0.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop1.s)=0 v(xdut.xcore.xarray.xflop1.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop2.s)=0 v(xdut.xcore.xarray.xflop2.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop3.s)=0 v(xdut.xcore.xarray.xflop3.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop4.s)=0 v(xdut.xcore.xarray.xflop4.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop5.s)=0 v(xdut.xcore.xarray.xflop5.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop6.s)=0 v(xdut.xcore.xarray.xflop6.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop7.s)=0 v(xdut.xcore.xarray.xflop7.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop8.s)=0 v(xdut.xcore.xarray.xflop8.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop9.s)=0 v(xdut.xcore.xarray.xflop9.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop10.s)=0 v(xdut.xcore.xarray.xflop10.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop11.s)=0 v(xdut.xcore.xarray.xflop11.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop12.s)=0 v(xdut.xcore.xarray.xflop12.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop13.s)=0 v(xdut.xcore.xarray.xflop13.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop14.s)=0 v(xdut.xcore.xarray.xflop14.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop15.s)=0 v(xdut.xcore.xarray.xflop15.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop16.s)=0 v(xdut.xcore.xarray.xflop16.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop17.s)=0 v(xdut.xcore.xarray.xflop17.sb)={vdd}
.ic v(xdut.xcore.xarray.xflop18.s)=0 v(xdut.xcore.xarray.xflop18.sb)={vdd}
