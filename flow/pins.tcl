# housnap control pin sides
# Every pin goes on the top or bottom edge. The left and right margins hold a via stack at each row, where the
# power rails meet the ring, and a pin beside one kept the router busy for 30 iterations.
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n start cell_mask[*] bank_cell[*] code[*] code_cell[*]
  code_valid busy over under bank_code[*] bank_over bank_under bank_valid}
set_io_pin_constraint -region top:* -pin_names {sel[*] bus_rst ramp_rst comp}
