// amrift_seq: start-up sequencer, band search, stored codes, switch sequencer and the lock
// monitor's answers (Amrift architecture, Logic and Switch sequence; design review DR-4, DR-11,
// DR-12, DR-14; second design review, cases 1 and 2). One tick is one period of clk_tick (50 MHz).
//
// Switch engine: a set-up tick loads band, sel and en; sw_req rises one tick later and falls one
// tick after that; the next set-up waits until 4 ticks after the last one, so requests are at least
// 4 ticks apart and band, sel, en stay put from one tick before sw_req rises until two ticks after it
// falls (the retime captures bank A on the first reference rise after a reference fall that sees
// sw_req, and bank B on a t4 rise at most 1.3 T after that).
// Start-up: bias_pd falls; BIAS_TICKS of bias settling; retime_rn rises (band, sel, en are then at
// the retime's own reset values: band 8, sel 8, en 0); PRE_TICKS more of vctrl precharge (vctrl_rst
// is high from reset to here); band search for N = 8, 7, 6, 5; first lock with the enables low; the
// enables.
// Band search (one N): from code 15, one code slower a step; each step a set-up, its request, and
// SETTLE_TICKS of closed-loop settling from the request; then the synchronised window is read. The
// first step whose mid is high ends it (vctrl crossed vmid: that code's lock point is above vmid and
// the previous one's below). Stored: the previous, faster code (lock point just below vmid), unless
// the previous step ended below the window and this one inside it, then this code; 15 if the first
// step is already above vmid (search_fail if it is above the window). Code 0 with mid still low
// stores 0 and fails.
// Run: a factor write loads the new N's stored code, sel and en (en 0 while the enables are held);
// a write while the engine is busy waits, and the bus is read when it is served (last wins). A
// time-out after a switch hops that N's code one step toward the centre (the way mid says); a second
// time-out (after a hop) raises lol and searches that N again with the enables low. A window exit
// while locked hops the code the same way and shifts the other stored codes alike. No code left to
// hop to: lol and search again. lol falls when locked rises.
module amrift_seq #(
  parameter int unsigned BIAS_TICKS   = 32,  // bias start-up: its output filter's pole is ~5 MHz (32 ns); 640 ns
  parameter int unsigned PRE_TICKS    = 8,   // vctrl precharge to vmid after the bias is up: 160 ns
  parameter int unsigned SETTLE_TICKS = 16   // search step: 64 reference cycles; less the synchroniser's 2 ticks, 16 loop time constants at 10 MHz
) (
  input  logic        clk,          // clk_tick
  input  logic        rst_n,
  // factor port (synchronised)
  input  logic        fac_ev,       // a write seen this tick
  input  logic [1:0]  fbus_n,       // decode of the sampled bus: stage count less 5
  input  logic [7:0]  fbus_en,      // and its enable pattern
  // window (synchronised, decoded)
  input  logic        w_in_hi,
  input  logic        w_mid,
  input  logic        w_below,
  input  logic        w_above,
  // lock monitor
  input  logic        locked,
  input  logic        mon_active,
  input  logic        to_ev,
  input  logic        exit_ev,
  output logic        mon_restart,  // one tick, the request tick of a switch that moves band or sel
  output logic        mon_off,
  // outputs
  output logic [3:0]  band,
  output logic [3:0]  sel,          // one-hot, sel[n] = s(n+5)
  output logic [7:0]  en,
  output logic        sw_req,
  output logic        retime_rn,
  output logic        vctrl_rst,
  output logic        bias_pd,
  output logic        lol,
  output logic        search_fail,
  output logic        busy
);
  typedef enum logic [1:0] {ST_BIAS, ST_PRE, ST_SRCH, ST_RUN} state_t;
  typedef enum logic [2:0] {A_NONE, A_STEP, A_FAC, A_EN, A_HOP_TO, A_HOP_EXIT, A_LOL} act_t;

  state_t     st;
  logic [1:0] sp;          // switch engine: 1 request next, 2 request high, 3 spacing, 0 free
  logic [5:0] tcnt;        // start-up and settle timer
  logic       pend;        // a factor write waits
  logic       en_hold;     // enables held low until lock (start-up, after lol)
  logic       hopped;      // the last switch that moved band or sel was a hop
  logic       hop_pend;    // an exit seen while the engine was busy
  logic       to_pend;     // a time-out seen while the engine was busy
  logic [7:0] en_pat;      // the current factor's enable pattern
  logic [1:0] ncur;        // the N now on the line, less 5
  logic       srch_all;    // searching every N (start-up) or one (after lol)
  logic       srch_wait;   // settling
  logic       srch_first;  // at code 15
  logic       prev_below;  // the previous step ended below the window
  logic [1:0] srch_n;
  logic [3:0] srch_code;
  logic [15:0] codes;      // stored band codes, codes[4n +: 4] for N = n + 5
  logic [3:0]  fail_n;     // the last search of N = n + 5 failed

  logic free;
  assign free = (sp == 2'd0);

  // ---- decisions of this tick ----
  logic       hop_want, to_want, runout, up;
  logic [3:0] ccur, chop;
  assign hop_want = hop_pend | exit_ev;
  assign to_want  = to_pend | to_ev;
  assign up       = w_mid;                   // vctrl above vmid: the lock point falls with a faster code
  assign ccur     = codes[4*ncur +: 4];
  assign runout   = up ? (ccur == 4'd15) : (ccur == 4'd0);
  assign chop     = up ? ccur + 4'd1 : ccur - 4'd1;

  act_t       act;
  logic       su, su_dist;
  logic [3:0] su_band, su_sel;
  logic [7:0] su_en;
  logic [3:0] fac_band, fac_sel;
  assign fac_band = codes[4*fbus_n +: 4];
  assign fac_sel  = 4'b0001 << fbus_n;

  always_comb begin
    act     = A_NONE;
    su      = 1'b0;
    su_dist = 1'b0;
    su_band = band;
    su_sel  = sel;
    su_en   = en;
    unique case (st)
      ST_SRCH: if (!srch_wait && free) begin
        act     = A_STEP;
        su      = 1'b1;
        su_band = srch_code;
        su_sel  = 4'b0001 << srch_n;
        su_en   = 8'd0;
      end
      ST_RUN: if (free) begin
        if (hop_want || to_want) begin
          if (runout || (!hop_want && hopped)) begin
            act = A_LOL;
          end else begin
            if (hop_want) act = A_HOP_EXIT;
            else          act = A_HOP_TO;
            su      = 1'b1;
            su_dist = 1'b1;
            su_band = chop;
          end
        end else if (en_hold && locked) begin
          act   = A_EN;
          su    = 1'b1;
          su_en = en_pat;
        end else if (pend || fac_ev) begin
          act     = A_FAC;
          su      = 1'b1;
          su_band = fac_band;
          su_sel  = fac_sel;
          su_en   = en_hold ? 8'd0 : fbus_en;
          su_dist = (fac_band != band) || (fac_sel != sel) || !mon_active;
        end
      end
      default: ;
    endcase
  end

  // ---- search step result ----
  logic       srch_eval, srch_stop, srch_fail;
  logic [3:0] srch_store;
  assign srch_eval = (st == ST_SRCH) && srch_wait && (tcnt == 6'(SETTLE_TICKS));
  always_comb begin
    srch_stop  = 1'b0;
    srch_fail  = 1'b0;
    srch_store = srch_code;
    if (w_mid) begin
      srch_stop = 1'b1;
      if (srch_first) begin
        srch_store = 4'd15;
        srch_fail  = w_above;
      end else begin
        srch_store = (prev_below && w_in_hi) ? srch_code : srch_code + 4'd1;
      end
    end else if (srch_code == 4'd0) begin
      srch_stop  = 1'b1;
      srch_fail  = 1'b1;
      srch_store = 4'd0;
    end
  end

  // shift of the other stored codes on a hop while locked, clamped at 0 and 15
  function automatic logic [3:0] shift1(input logic [3:0] c, input logic u);
    if (u) shift1 = (c == 4'd15) ? c : c + 4'd1;
    else   shift1 = (c == 4'd0)  ? c : c - 4'd1;
  endfunction

  assign mon_off     = (st != ST_RUN);
  assign search_fail = |fail_n;
  assign busy        = (st != ST_RUN) || !free || pend || en_hold || hop_pend || to_pend;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= ST_BIAS;
      sp          <= 2'd0;
      tcnt        <= 6'd0;
      band        <= 4'd8;          // the retime's reset value
      sel         <= 4'b1000;       // N = 8, the retime's reset value
      en          <= 8'd0;
      sw_req      <= 1'b0;
      retime_rn   <= 1'b0;
      vctrl_rst   <= 1'b1;
      bias_pd     <= 1'b1;
      lol         <= 1'b0;
      mon_restart <= 1'b0;
      codes       <= {4{4'd8}};
      fail_n      <= 4'd0;
      pend        <= 1'b1;          // the bus is read at the first lock
      en_hold     <= 1'b1;
      hopped      <= 1'b0;
      hop_pend    <= 1'b0;
      to_pend     <= 1'b0;
      en_pat      <= 8'd0;
      ncur        <= 2'd3;
      srch_all    <= 1'b1;
      srch_wait   <= 1'b0;
      srch_first  <= 1'b1;
      prev_below  <= 1'b0;
      srch_n      <= 2'd3;
      srch_code   <= 4'd15;
    end else begin
      // switch engine
      unique case (sp)
        2'd1:    begin sw_req <= 1'b1; sp <= 2'd2; end
        2'd2:    begin sw_req <= 1'b0; sp <= 2'd3; end
        2'd3:    sp <= 2'd0;
        default: ;
      endcase
      mon_restart <= su && su_dist;
      if (su) begin
        band <= su_band;
        sel  <= su_sel;
        en   <= su_en;
        sp   <= 2'd1;
      end

      // events are kept until served
      if (fac_ev)  pend     <= 1'b1;
      if (exit_ev) hop_pend <= 1'b1;
      if (to_ev)   to_pend  <= 1'b1;
      if (locked)  lol      <= 1'b0;

      unique case (st)
        ST_BIAS: begin
          bias_pd <= 1'b0;
          tcnt    <= tcnt + 6'd1;
          if (tcnt == 6'(BIAS_TICKS - 1)) begin
            st        <= ST_PRE;
            retime_rn <= 1'b1;
            tcnt      <= 6'd0;
          end
        end
        ST_PRE: begin
          tcnt <= tcnt + 6'd1;
          if (tcnt == 6'(PRE_TICKS - 1)) begin
            st        <= ST_SRCH;
            vctrl_rst <= 1'b0;
            tcnt      <= 6'd0;
          end
        end
        ST_SRCH: begin
          if (act == A_STEP) begin
            srch_wait <= 1'b1;
            tcnt      <= 6'd0;
            ncur      <= srch_n;
          end else if (srch_wait) begin
            tcnt <= tcnt + 6'd1;
            if (srch_eval) begin
              srch_wait <= 1'b0;
              if (srch_stop) begin
                codes[4*srch_n +: 4] <= srch_store;
                fail_n[srch_n]       <= srch_fail;
                srch_first           <= 1'b1;
                srch_code            <= 4'd15;
                prev_below           <= 1'b0;
                if (srch_all && srch_n != 2'd0) begin
                  srch_n <= srch_n - 2'd1;
                end else begin
                  st   <= ST_RUN;
                  pend <= 1'b1;       // apply the factor on the bus
                end
              end else begin
                srch_first <= 1'b0;
                prev_below <= w_below;
                srch_code  <= srch_code - 4'd1;
              end
            end
          end
        end
        ST_RUN: begin
          unique case (act)
            A_FAC: begin
              pend   <= 1'b0;
              en_pat <= fbus_en;
              ncur   <= fbus_n;
              if (su_dist) begin
                hopped   <= 1'b0;
                hop_pend <= 1'b0;
                to_pend  <= 1'b0;
              end
            end
            A_EN: en_hold <= 1'b0;
            A_HOP_TO, A_HOP_EXIT: begin
              hopped   <= 1'b1;
              hop_pend <= 1'b0;
              to_pend  <= 1'b0;
              for (int i = 0; i < 4; i++) begin
                if (2'(i) == ncur)          codes[4*i +: 4] <= chop;
                else if (act == A_HOP_EXIT) codes[4*i +: 4] <= shift1(codes[4*i +: 4], up);
              end
            end
            A_LOL: begin
              lol        <= 1'b1;
              en_hold    <= 1'b1;
              hop_pend   <= 1'b0;
              to_pend    <= 1'b0;
              st         <= ST_SRCH;
              srch_all   <= 1'b0;
              srch_n     <= ncur;
              srch_code  <= 4'd15;
              srch_first <= 1'b1;
              srch_wait  <= 1'b0;
              prev_below <= 1'b0;
            end
            default: ;
          endcase
        end
        default: ;
      endcase
    end
  end
endmodule
