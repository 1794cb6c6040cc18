# Variable named cell in SystemVerilog

The first cut of rtl/csdac_model.sv declared an integer named cell in its file reader, and iverilog -g2012 stopped with "syntax error" and "Syntax error in variable list" on that line, because cell is a keyword of Verilog configurations. The variable was dropped and the cell index is read into index.
