# Set flop on the output register

With an asynchronous reset to code 128 on the output register, Yosys mapped the eight lines that reset high to sky130_fd_sc_hd__dfstp_1. Its rising clock-to-output is 1.30 ns at ss_n40C_1v60 against 0.75 ns for dfxtp_1, and a path estimate from the Liberty tables (two clkbuf_4 levels, the flop and a buf_4) gave a greatest clock-to-output of 2.22 ns (2.33 ns with the 5% derate), leaving almost nothing of the 2.5 ns period to the cell flip-flops. The output register now takes the synchronised reset synchronously and maps to dfxtp_1, which brings the greatest delay to 1.66 ns (1.75 ns derated). The input register keeps its asynchronous reset.
