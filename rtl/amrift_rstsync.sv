// amrift_rstsync: reset synchroniser on clk_ref. rst_n low resets at once (asynchronous assert);
// its release reaches the logic two reference edges later (synchronous release), so no flop of the
// divider or of the 50 MHz logic leaves reset near a clock edge.
module amrift_rstsync (
  input  logic clk,      // clk_ref, 200 MHz
  input  logic rst_n,    // asynchronous, active low
  output logic rst_sn    // asserted with rst_n, released on the second clk edge after it
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1     <= 1'b0;
      rst_sn <= 1'b0;
    end else begin
      s1     <= 1'b1;
      rst_sn <= s1;
    end
  end
endmodule
