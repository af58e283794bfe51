// amrift_window: the window comparator's synchronised thermometer (hi, mid, lo) decoded. Valid
// codes: 000 below the window, 001 inside below vmid, 011 inside above vmid, 111 above. The four
// codes a thermometer cannot give (010, 100, 101, 110) are never inside the window, so they block
// a lock and, while locked, count as an exit; a hop then goes the way mid says (mid high: vctrl above
// vmid, a faster code).
module amrift_window (
  input  logic hi,
  input  logic mid,
  input  logic lo,
  output logic in_win,   // 001 or 011
  output logic in_hi,    // 011: inside, above vmid
  output logic below,    // 000
  output logic above     // 111
);
  assign in_win = ~hi & lo;           // 001, 011
  assign in_hi  = ~hi &  mid &  lo;
  assign below  = ~hi & ~mid & ~lo;
  assign above  =  hi &  mid &  lo;
endmodule
