// OpenSTA check of lib/liberty (psg/views/libcheck.py): a path through our cells and a kit cell.
// clk/clkb -> psg_fs_div2 (Q on CK fall) -> psg_c2c_diff -> sg13g2_buf_1 -> psg_ctrl_gate -> ctl
// Supplies and VBN are pg_pins in the Liberty: not connected here (OpenSTA ignores pg pins).
module liberty_top (clk, clkb, mode, ctl, ctlb);
  input clk, clkb, mode;
  output ctl, ctlb;
  wire x2, x2b, x2c, x2cb, x2buf;
  psg_fs_div2 u_div (.CK(clk), .CKB(clkb), .Q(x2), .QB(x2b));
  psg_c2c_diff u_c2c (.IN(x2), .INB(x2b), .OUT(x2c), .OUTB(x2cb));
  sg13g2_buf_1 u_buf (.A(x2c), .X(x2buf));
  psg_ctrl_gate u_gate (.A(x2buf), .MODE(mode), .CTL(ctl), .CTLB(ctlb));
endmodule
