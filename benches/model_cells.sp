* model_cells: cell currents into each output, output conductance and unit gm/I

* ============================================================================
* model_cells.sp        DC block runs of the real-number model
* ============================================================================

* Run by benches/model.py. The static bench's trim search and twenty-state
* sweep give each cell's current into IOUTP and into IOUTN (cells_p.dat and
* cells_n.dat). A short sweep of the IOUTP load source with every line high
* then lowers the pin by up to 0.2 V, which gives the output conductance of
* the whole array and the unit source's gm/I.
.control
set static_sweeps = ( 20 )
.endc

.include $ROOT/benches/static_sweep.inc
.include $ROOT/benches/static_transfer.inc

* ----------------------------------------------------------------------------
* Unit source probe
* ----------------------------------------------------------------------------
* A bench copy of the unit source sees the gate and drain of unit r8c4
* through unity buffers, as in the crossing bench, so that no device inside
* the extracted array is named.
esd     p_ds    0 xdut.xarray.xcurrent.m_r8c4 0 1
evbn    p_vbn   0 xdut.vbn  0 1
xpsrc   p_ds    p_vbn  0    unit_source

.save @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[gm]
.save @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[id]

* ----------------------------------------------------------------------------
* Output conductance
* ----------------------------------------------------------------------------
* Every line high holds the trim code from slot 0 at the last point of
* block 0, so the load source is the only thing that moves.
.control
set num_threads=1
reset
if $dc_gmin_first = 1
  option gminsteps=1
end
alter vtrim dc = $trim_code
alter vmode dc = 2
alter vslot0 dc = $trim_code
let read_point = sweep_points - 1
alter vsweep dc = $&read_point
dc vloadp 0 0.2 0.1

let low_gate = 0.1 * sweep_supply
let high_gate = 0.9 * sweep_supply
let bad = 0 * i(vloadp)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let gate_p = v(xdut.xarray.swp$cell)
  let gate_n = v(xdut.xarray.swn$cell)
  let bad = bad + (gate_p lt gate_n)
  let bad = bad + (gate_p gt low_gate) * (gate_p lt high_gate)
  let bad = bad + (gate_n gt low_gate) * (gate_n lt high_gate)
end
let bad_count = mean(bad) * length(bad)
let points = length(bad)
if bad_count gt 0 | points ne 3
  echo "error: output conductance sweep: $&points points, $&bad_count wrong cells or midrail switch gates"
  quit 1
end

* pin voltage below AVDD across the load resistor and the load source
let pin_current = i(vloadp)
let load_source = 0.1 * vector(3)
let pin_voltage = sweep_supply - load_source - 50 * pin_current
let array_current_a = pin_current[0]
let array_conductance_s = (pin_current[0] - pin_current[2]) / (pin_voltage[0] - pin_voltage[2])
let gm = @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xpsrc.xm1.msky130_fd_pr__nfet_01v8[id]
let unit_gm_over_id = gm[0] / id[0]
echo "array_current_a = $&array_current_a"
echo "array_conductance_s = $&array_conductance_s"
echo "unit_gm_over_id = $&unit_gm_over_id"
.endc

.end
