// InuDriftLock: the logic's top ("InuDriftLock: architecture and budgets", section Logic).
//
// Clock domains: ref_clk (the 250 MHz reference; the port is the reference input `ref` of the
// block diagram, renamed because `ref` is a reserved word of SystemVerilog) and div (the divided
// clock, one edge a reference cycle in lock). Everything runs on ref except the integral filter
// and the div edge counter. Crossings:
//   div edge count -> ref: Gray code through two flops (idl_divcount, idl_sync)
//   tdc_bit -> ref:        two flops (the lock detector's density and run); the integral filter
//                          takes the bit on div directly (it is decided inside div's cycle)
//   integral rewrite -> ref: a toggle through two flops, data held (q_dn, q_up, boundary),
//                          taken only while the loop runs (the filter's reset clears the toggle)
//   CTRL's enables (hop, gear, rate) and "an override is set" -> div: two flops each
//   ref -> div:            the integral filter's reset releases through idl_rstsync on div; its
//                          configuration is quasi-static (written only while the loop is stopped)
//
// Outputs to the analog IP: band[4:0] (larger, slower ring), dac[9:0] (larger, faster ring),
// p[3:0] = N - 16 (divider), kp[1:0] (pump), pen (PFD enable: low during the band search, so the
// proportional path can't pull the counts; design review R4). Status: lock, lol (sticky until
// written 1 in STATUS), cal_fail. Register bus: see idl_regs.

module idl_ctrl (
    input  logic        ref_clk,    // `ref`
    input  logic        div,
    input  logic        rst_n,      // asynchronous, active low
    input  logic        tdc_bit,    // 1 asks for a faster ring
    input  logic        reg_we,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [9:0]  dac,
    output logic [3:0]  p,
    output logic [1:0]  kp,
    output logic        pen,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    // ---- resets
    logic rst_n_ref, rst_n_div, int_rst_n;
    logic loop_on;

    idl_rstsync u_rs_ref (.clk(ref_clk), .rst_n_in(rst_n), .rst_n_out(rst_n_ref));
    idl_rstsync u_rs_div (.clk(div),     .rst_n_in(rst_n), .rst_n_out(rst_n_div));

    // the integral filter's reset comes from a flop (loop_on is a decode of the sequencer's
    // state, which could glitch as two state bits change), one reference cycle after the outputs
    // switch to the integral filter; it asserts at once and releases on div (idl_rstsync)
    logic loop_on_q, int_rst_src;
    always_ff @(posedge ref_clk or negedge rst_n_ref) begin
        if (!rst_n_ref) loop_on_q <= 1'b0;
        else            loop_on_q <= loop_on;
    end
    assign int_rst_src = rst_n & loop_on_q;
    idl_rstsync u_rs_int (.clk(div), .rst_n_in(int_rst_src), .rst_n_out(int_rst_n));

    // ---- div edge count, Gray, into ref
    logic [15:0] gray_div, gray_ref, cnt;
    idl_divcount u_cnt (.div(div), .rst_n(rst_n_div), .gray(gray_div));
    idl_sync #(.W(16)) u_sync_cnt (.clk(ref_clk), .rst_n(rst_n_ref), .d(gray_div), .q(gray_ref));
    function automatic logic [15:0] gray2bin(input logic [15:0] g);
        logic [15:0] b;
        b[15] = g[15];
        for (int i = 14; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction
    assign cnt = gray2bin(gray_ref);

    // ---- tdc_bit into ref
    logic bit_ref;
    idl_sync u_sync_bit (.clk(ref_clk), .rst_n(rst_n_ref), .d(tdc_bit), .q(bit_ref));

    // ---- registers
    logic        run, start, hop_en, gear_en, rate_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        bad_write;      // read in STATUS; no port of its own
    logic        bs_busy;        // the sequencer waits on done
    logic        int_sat;        // the hop keeps the code off its ends; sat is for the first cut
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  n;
    logic [2:0]  k;
    logic [2:0]  ovr;
    logic [4:0]  band_ovr;
    logic [9:0]  dac_ovr;
    logic [3:0]  wexp;
    logic [15:0] c0;
    logic [15:0] twait;
    logic [2:0]  state;
    logic        stopped, seq_lock, lol_set;
    logic        bs_start, bs_done, bs_fail;
    logic [4:0]  bs_band, b_sel;
    logic [9:0]  bs_code, c_start;
    logic [15:0] bs_count, ld_count;
    logic        tw_en;
    logic [4:0]  tw_bnd;
    logic [15:0] tw_q_dn, tw_q_up;
    logic        rw_en;
    logic [4:0]  rw_bnd;
    logic [15:0] rw_q_dn, rw_q_up;
    logic [4:0]  int_band;
    logic [9:0]  int_dac;
    logic [15:0] q_dn_rd, q_up_rd;
    logic        ld_lock, ld_lol, ld_win_end, ld_cnt_ok;

    idl_regs u_regs (
        .ref_clk(ref_clk), .rst_n(rst_n_ref),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .run(run), .start(start), .hop_en(hop_en), .gear_en(gear_en), .rate_en(rate_en), .n(n), .k(k), .kp(kp), .ovr(ovr),
        .band_ovr(band_ovr), .dac_ovr(dac_ovr), .wexp(wexp), .c0(c0), .twait(twait),
        .lol(lol), .bad_write(bad_write),
        .state(state), .stopped(stopped), .lock(seq_lock), .lol_set(lol_set),
        .cal_fail(cal_fail), .band(band), .dac(dac), .b_sel(b_sel), .c_start(c_start),
        .bs_count(bs_count), .ld_count(ld_count),
        .tw_en(tw_en), .tw_bnd(tw_bnd), .tw_q_dn(tw_q_dn), .tw_q_up(tw_q_up),
        .rw_en(rw_en), .rw_bnd(rw_bnd), .rw_q_dn(rw_q_dn), .rw_q_up(rw_q_up),
        .rd_band(int_band), .q_dn_rd(q_dn_rd), .q_up_rd(q_up_rd)
    );

    // ---- sequencer, band search, lock detector
    idl_seq u_seq (
        .ref_clk(ref_clk), .rst_n(rst_n_ref), .run(run), .start(start), .twait(twait),
        .bs_done(bs_done), .bs_fail(bs_fail), .ld_lock(ld_lock), .ld_lol(ld_lol),
        .ld_win_end(ld_win_end), .ld_cnt_ok(ld_cnt_ok), .state(state), .stopped(stopped), .bs_start(bs_start),
        .loop_on(loop_on), .lock(seq_lock), .lol_set(lol_set), .cal_fail(cal_fail)
    );

    idl_band_search u_bs (
        .ref_clk(ref_clk), .rst_n(rst_n_ref), .start(bs_start), .abort(state != 3'd1),
        .wexp(wexp), .c0(c0),
        .cnt(cnt), .band_o(bs_band), .code_o(bs_code), .busy(bs_busy), .done(bs_done),
        .fail(bs_fail), .b_sel(b_sel), .c_start(c_start), .last_cnt(bs_count),
        .tw_en(tw_en), .tw_bnd(tw_bnd), .tw_q_dn(tw_q_dn), .tw_q_up(tw_q_up)
    );

    idl_lockdet u_ld (
        .ref_clk(ref_clk), .rst_n(rst_n_ref), .en(loop_on), .cnt(cnt), .bit_s(bit_ref),
        .lock(ld_lock), .lol_pulse(ld_lol), .win_end(ld_win_end), .win_cnt_ok(ld_cnt_ok),
        .last_cnt(ld_count)
    );

    // ---- integral filter and band hop, on div
    logic wr_tgl, wr_tgl_ref, wr_tgl_d;
    logic hop_en_div, gear_en_div, rate_en_div, hold_div;

    // CTRL's enables and the overrides can be written while the loop runs: each crosses into
    // div's domain through two flops (single bits, each used on its own). An override (band,
    // code or pen) changes the loop the rate path would learn from: r is held at 0 while any is
    // set (rate_hold).
    idl_sync #(.W(4)) u_sync_en (.clk(div), .rst_n(int_rst_n),
        .d({hop_en, gear_en, rate_en, ovr != 3'd0}),
        .q({hop_en_div, gear_en_div, rate_en_div, hold_div}));

    idl_integral u_int (
        .div(div), .rst_n(int_rst_n), .tdc_bit(tdc_bit), .k(k), .init_code(c_start),
        .dac(int_dac), .sat(int_sat),
        .hop_en(hop_en_div), .gear_en(gear_en_div), .rate_en(rate_en_div), .rate_hold(hold_div),
        .band_init(b_sel), .c0(c0), .q_dn_in(q_dn_rd), .q_up_in(q_up_rd),
        .band(int_band), .wr_tgl(wr_tgl), .wr_bnd(rw_bnd), .wr_q_dn(rw_q_dn), .wr_q_up(rw_q_up)
    );

    // The rewrite's toggle is taken only while loop_on_q is high. The integral filter's reset
    // (a stop, a loss of lock, an acquisition time-out) clears wr_tgl and the held pair while
    // this side's two flops keep theirs, which would read as a pair of zeros for boundary 0. That
    // reset asserts only after loop_on_q falls, so the reset toggle and the cleared data always
    // arrive masked. The synchroniser still follows wr_tgl, so both sides agree again long before
    // the loop next runs (a whole search comes first).
    idl_sync u_sync_wr (.clk(ref_clk), .rst_n(rst_n_ref), .d(wr_tgl), .q(wr_tgl_ref));
    always_ff @(posedge ref_clk or negedge rst_n_ref) begin
        if (!rst_n_ref) wr_tgl_d <= 1'b0;
        else            wr_tgl_d <= wr_tgl_ref;
    end
    assign rw_en = (wr_tgl_ref ^ wr_tgl_d) && loop_on_q;

    // ---- outputs
    assign band = ovr[0] ? band_ovr : (loop_on ? int_band : bs_band);
    assign dac  = ovr[1] ? dac_ovr  : (loop_on ? int_dac  : bs_code);
    assign pen  = loop_on && !ovr[2];
    assign p    = 4'(n - 5'd16);
    assign lock = seq_lock;

endmodule
