// amrift_fdec: factor code to stage count and enabled taps (Amrift architecture, "Factor patterns").
// factor = 0.5 x (code + 1). n is the stage count less 5 (0: N = 5 ... 3: N = 8), the index of the
// one-hot sel bit (sel[n] = s(n+5)) and of the stored band code. en[k-1] = e_k.
module amrift_fdec (
  input  logic [2:0] code,
  output logic [1:0] n,
  output logic [7:0] en
);
  always_comb begin
    unique case (code)
      3'd0: begin n = 2'd3; en = 8'b1000_0000; end  // 0.5: N 8, tap 8
      3'd1: begin n = 2'd3; en = 8'b1000_1000; end  // 1.0: N 8, taps 4 8
      3'd2: begin n = 2'd1; en = 8'b0010_1010; end  // 1.5: N 6, taps 2 4 6
      3'd3: begin n = 2'd3; en = 8'b1010_1010; end  // 2.0: N 8, taps 2 4 6 8
      3'd4: begin n = 2'd0; en = 8'b0001_1111; end  // 2.5: N 5, taps 1 to 5
      3'd5: begin n = 2'd1; en = 8'b0011_1111; end  // 3.0: N 6, taps 1 to 6
      3'd6: begin n = 2'd2; en = 8'b0111_1111; end  // 3.5: N 7, taps 1 to 7
      3'd7: begin n = 2'd3; en = 8'b1111_1111; end  // 4.0: N 8, taps 1 to 8
    endcase
  end
endmodule
