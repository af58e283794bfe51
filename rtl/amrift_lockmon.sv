// amrift_lockmon: lock monitor (Amrift architecture, Logic: lock monitor; second design review,
// case 2). restart (one tick, the tick after a switch's set-up: the sw_req edge) clears it and opens
// a wait: from the next tick, consecutive in-window ticks are counted and the ticks since the
// request too. LOCK_TICKS in-window ticks in a row raise locked; window exits are masked until then
// (an out-of-window tick only clears the count). If locked has not risen TIMEOUT_TICKS ticks after
// the request, to_ev is high for one tick and the monitor stops. While locked, an out-of-window tick
// drops locked, gives exit_ev for that tick, and stops the monitor. off holds it stopped.
module amrift_lockmon #(
  parameter int unsigned LOCK_TICKS    = 8,
  parameter int unsigned TIMEOUT_TICKS = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic off,       // not running (start-up, search)
  input  logic restart,   // a switch that moves band or sel was requested
  input  logic in_win,    // synchronised window: inside (001 or 011)
  output logic locked,
  output logic active,    // waiting or locked
  output logic to_ev,     // time-out: one tick
  output logic exit_ev    // window exit while locked: one tick
);
  typedef enum logic [1:0] {M_OFF, M_WAIT, M_LOCK} mstate_t;
  mstate_t st;
  logic [3:0] cnt;   // consecutive in-window ticks, up to LOCK_TICKS - 1
  logic [5:0] to;    // ticks since the request, up to TIMEOUT_TICKS - 1

  logic lock_now;
  assign lock_now = (st == M_WAIT) && in_win && (cnt == 4'(LOCK_TICKS - 1));
  assign to_ev    = !off && !restart && (st == M_WAIT) && !lock_now
                    && (to == 6'(TIMEOUT_TICKS - 1));
  assign exit_ev  = !off && !restart && (st == M_LOCK) && !in_win;
  assign active   = (st != M_OFF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st     <= M_OFF;
      cnt    <= 4'd0;
      to     <= 6'd0;
      locked <= 1'b0;
    end else if (off) begin
      st     <= M_OFF;
      locked <= 1'b0;
    end else if (restart) begin
      st     <= M_WAIT;
      cnt    <= 4'd0;
      to     <= 6'd0;
      locked <= 1'b0;
    end else begin
      unique case (st)
        M_WAIT: begin
          to  <= to + 6'd1;
          cnt <= in_win ? cnt + 4'd1 : 4'd0;
          if (lock_now) begin
            st     <= M_LOCK;
            locked <= 1'b1;
          end else if (to_ev) begin
            st <= M_OFF;
          end
        end
        M_LOCK: begin
          if (exit_ev) begin
            st     <= M_OFF;
            locked <= 1'b0;
          end
        end
        default: ;
      endcase
    end
  end
endmodule
