// amrift_ctrl: the Amrift control logic (Amrift architecture, Logic). clk_ref is the receiver's
// clkl copy of the 200 MHz reference; the logic runs on clk_ref / 4 (50 MHz, one tick = 20 ns).
// Ports, codes and the tick timing of the switch sequence: doc/logic.md.
module amrift_ctrl (
  input  logic       clk_ref,      // 200 MHz reference (clkl)
  input  logic       rst_n,        // asynchronous, active low
  input  logic [2:0] factor,       // factor = 0.5 x (factor + 1); asynchronous bus held by the writer
  input  logic       factor_req,   // a toggle (either edge) is a write
  input  logic       win_hi,       // window comparator, asynchronous thermometer:
  input  logic       win_mid,      //   lo above 0.39 VDD, mid above 0.50, hi above 0.61
  input  logic       win_lo,
  output logic [3:0] band,         // to the retime: band code, higher is faster
  output logic [3:0] sel,          // one-hot: sel[0] = s5, sel[1] = s6, sel[2] = s7, sel[3] = s8
  output logic [7:0] en,           // en[k-1] = e_k
  output logic       sw_req,       // switch request, one tick high, at least 4 ticks apart
  output logic       retime_rn,    // retime reset, low until band, sel, en are defined
  output logic       vctrl_rst,    // pump precharges vctrl to vmid
  output logic       bias_pd,      // bias power-down
  output logic       locked,
  output logic       lol,          // loss of lock: high from the failed hop to the next lock
  output logic       search_fail,  // the last band search of some N found no code
  output logic       busy          // start-up, search, a switch in progress, a write waiting, enables held
);
  logic clk_tick, rst_sn;
  amrift_rstsync u_rst (.clk(clk_ref), .rst_n(rst_n), .rst_sn(rst_sn));
  amrift_clkdiv  u_div (.clk_ref(clk_ref), .rst_n(rst_sn), .clk_tick(clk_tick));

  // factor write port
  logic       fac_ev;
  logic [2:0] fbus;
  logic [1:0] fbus_n;
  logic [7:0] fbus_en;
  amrift_factor_sync u_fac (.clk(clk_tick), .rst_n(rst_sn), .factor(factor),
                            .factor_req(factor_req), .ev(fac_ev), .fbus(fbus));
  amrift_fdec u_fdec (.code(fbus), .n(fbus_n), .en(fbus_en));

  // window comparator
  logic [2:0] win_s;
  logic       w_inside, w_in_hi, w_below, w_above;
  amrift_sync2 #(.W(3)) u_win (.clk(clk_tick), .rst_n(rst_sn),
                               .d({win_hi, win_mid, win_lo}), .q(win_s));
  amrift_window u_wdec (.hi(win_s[2]), .mid(win_s[1]), .lo(win_s[0]),
                        .in_win(w_inside), .in_hi(w_in_hi), .below(w_below), .above(w_above));

  // lock monitor and sequencer
  logic        mon_off, mon_restart, mon_active, to_ev, exit_ev;
  amrift_lockmon u_mon (.clk(clk_tick), .rst_n(rst_sn), .off(mon_off), .restart(mon_restart),
                        .in_win(w_inside), .locked(locked), .active(mon_active),
                        .to_ev(to_ev), .exit_ev(exit_ev));
  amrift_seq u_seq (
    .clk(clk_tick), .rst_n(rst_sn),
    .fac_ev(fac_ev), .fbus_n(fbus_n), .fbus_en(fbus_en),
    .w_in_hi(w_in_hi), .w_mid(win_s[1]), .w_below(w_below), .w_above(w_above),
    .locked(locked), .mon_active(mon_active), .to_ev(to_ev), .exit_ev(exit_ev),
    .mon_restart(mon_restart), .mon_off(mon_off),
    .band(band), .sel(sel), .en(en), .sw_req(sw_req), .retime_rn(retime_rn),
    .vctrl_rst(vctrl_rst), .bias_pd(bias_pd), .lol(lol), .search_fail(search_fail), .busy(busy));
endmodule
