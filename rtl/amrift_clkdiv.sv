// amrift_clkdiv: the logic's 50 MHz tick clock, clk_ref divided by 4 (a 2-bit counter; its msb is
// the clock, high for two reference periods and low for two). Every rising edge of clk_tick comes
// with a rising edge of clk_ref, so outputs of the logic change just after a reference rising edge
// and are steady over the next reference fall and rise (the retime's sampling instants).
module amrift_clkdiv (
  input  logic clk_ref,
  input  logic rst_n,     // synchronised reset: clk_tick rises two reference edges after release
  output logic clk_tick
);
  logic [1:0] cnt;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) cnt <= 2'd0;
    else        cnt <= cnt + 2'd1;
  end
  assign clk_tick = cnt[1];
endmodule
