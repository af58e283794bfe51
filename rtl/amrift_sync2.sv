// amrift_sync2: two-flop synchroniser into the tick domain, W independent bits, reset to 0.
module amrift_sync2 #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,     // asynchronous
  output logic [W-1:0] q      // d two ticks later, each bit resolved
);
  logic [W-1:0] m;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m <= '0;
      q <= '0;
    end else begin
      m <= d;
      q <= m;
    end
  end
endmodule
