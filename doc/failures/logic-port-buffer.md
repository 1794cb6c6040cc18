# Delay cell as the output port buffer

In the first flow run the port buffering step placed sky130_fd_sc_hd__clkdlybuf4s15_1 on all nineteen outputs and nine inputs, the smallest buffer it found. The delay cell added 0.65 ns to every line at ss_n40C_1v60, and the greatest clock-to-output became 1.94 ns against 1.60 ns with a buf_4 (scratch flow run in the run folder, and the flow bench on aeb8b00). The flow now names sky130_fd_sc_hd__buf_4 as the port buffer (BUFFER_PORTS_ARGS in flow/config.mk), the cell that synthesis already uses as its least buffer.
