// amrift_factor_sync: the factor write port. factor[2:0] is an asynchronous bus held by the writer;
// a write puts the new code on the bus and then toggles factor_req (either edge is a write; writes
// at least one tick apart). The toggle passes a two-flop synchroniser; ev is high for the one tick
// in which the synchronised toggle differs from its last value. The bus is sampled into fbus on
// every tick: by the tick that ev is seen, the bus has been steady for at least one tick, so fbus
// holds a resolved code and the decode that follows (straight off the synchroniser, design review
// DR-14) gives a one-hot sel even when writes come every tick.
module amrift_factor_sync (
  input  logic       clk,         // clk_tick
  input  logic       rst_n,
  input  logic [2:0] factor,      // asynchronous held bus
  input  logic       factor_req,  // asynchronous toggle
  output logic       ev,          // a write seen: one tick
  output logic [2:0] fbus         // the bus, sampled each tick
);
  logic req_s, req_d;
  amrift_sync2 #(.W(1)) u_req (.clk(clk), .rst_n(rst_n), .d(factor_req), .q(req_s));
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_d <= 1'b0;
      fbus  <= 3'd0;
    end else begin
      req_d <= req_s;
      fbus  <= factor;
    end
  end
  assign ev = req_s ^ req_d;
endmodule
