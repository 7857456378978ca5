// One inverter between two ports: test_table.py times it with OpenSTA to read its table lookups.
module one_inv (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
