"""Kerrow: Liberty for sky130_fd_sc_hd cells, found from their transistors and measured in ngspice."""
