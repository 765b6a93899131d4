// InuDriftLock: integral filter and band hop.
//
// The integral path of "InuDriftLock: architecture and budgets", section Loop:
//     c[n+1] = c[n] + Ki*(2*b[n] - 1),   Ki = 2^-k
// c is an accumulator of 10 integer and 6 fraction bits, clocked by div (the divided clock, one
// rising edge a reference cycle). Its integer part drives the 10-bit current DAC (larger code,
// more DAC current, faster ring). It saturates at 0 and at 1023.0 and never wraps.
//
// Band hop (hop_en high; section Logic and design review R6). A larger band code is a slower
// ring. When the code reaches the top 5% of its span (>= 972) the ring needs more speed than the
// band gives: the band steps down by one (faster) and, on the same div edge, the code drops by the
// recorded offset; at the bottom 5% (<= 51) the band steps up (slower) and the code rises by it.
// Offsets are kept as a share of the ring current I = I0 + code*Ilsb (c0 = I0/Ilsb, in LSBs):
//     boundary b (band b faster, band b+1 slower), same frequency on both sides:
//     q_dn[b] = (I_slow - I_fast)/I_slow   removed on a hop b+1 -> b: dc = -q_dn*(c0 + c)
//     q_up[b] = (I_slow - I_fast)/I_fast   added   on a hop b -> b+1: dc = +q_up*(c0 + c)
// so each hop rescales the offset to the present ring current. Shares are 16-bit fractions
// (2^-16). Hysteresis: after a hop the next one waits until the code is back inside
// [102, 921] (10% from each end).
//
// Rewrite after a hop: 512 div edges after the hop the mean code is taken over 512 edges (mA),
// then over the next 512 (mB); the code the loop would have settled to at the hop is
// mA - 1.5*(mB - mA) (the slope removes a drift of the ring during the 1,536 edges), and the true
// step D = |that - code before the hop| gives q_dn = D/I_slow and q_up = D/I_fast, handed to the
// reference domain with a toggle (wr_tgl) and held data. A second hop before the measurement
// ends drops it, and so does an override held at any time in its span (rate_hold: the code the
// filter sees is not the ring's, so the pair would be learnt from an open loop;
// doc/notes/rtl-override-rewrite.md). With the rate path on, so does a change of the drift
// inside the span (the turn of a temperature ramp bends the code's line and the slope's
// extrapolation misses): with r carrying the drift, the Ki path moves by its dither alone in
// each of the two blocks (at most 2 codes in the logic bench's steady drifts), so more than
// M_TOL = 4 codes in either means the drift changed, or r is still learning it, and the share
// is left as it was (doc/notes/rtl-rewrite-drift-turn.md). With rate_en low there is no such
// check.
//
// Gear after a hop (gear_en high): for the 256 div edges after a hop the step is 2*Ki. The
// hop's residual step (the share's error times the ring current) is corrected by the integral
// path alone; the doubled gain halves the bits it takes, so the phase excursion and the mean
// phase error over the lock detector's window shrink (logic bench, shares 5% off, the RTL
// around the loop model, rate path off: worst |e| 39.65 ps without, 36.48 ps with, tau
// 38.3 ps; doc/notes/rtl-hop-stale-share.md). zeta falls to about 0.8 for those 256 cycles
// (bi doubles); the loop's steady state is unchanged.
//
// Drift-rate path (rate_en high; doc/notes/rtl-hop-drift-density.md). A ring drifting with
// temperature needs its code to move at a steady rate. Without help the Ki path carries that
// rate, at a TDC density of 1/2 + rate/(2 Ki): at 4 ppm of f a cycle that is 114 of the lock
// detector's 112..144 ones a window, and a hop's correction on top clears lock. A rate r
// (codes a div edge, 2^-16 units, |r| < 1) is added on every edge,
//     c[n+1] = c[n] + Ki*(2*b[n] - 1) + r,
// and learnt in blocks of 512 div edges from what the Ki path still carried in the block, M
// codes:
//     r <- r + M/(2*512)          (half the rest a block; M = 0 when r matches the drift)
// so in a steady drift the density returns to 1/2 and the window's whole margin is left to the
// hop. At a hop r is rescaled as the offset is (r x (1 + q_up) to the slower band, r x
// (1 - q_dn) to the faster one: the code's rate for a given drift of f is proportional to the
// ring current). A block is not used after reset, after a hop (it holds the hop's correction),
// while an override is held (rate_hold: the loop is open or changed; r is then 0) or when the
// code was clamped at either end. The rate loop's error halves each block, a time constant of
// about 740 reference cycles (3 us), some 50 times the phase loop's (about 14 cycles: zeta 1.14,
// wn 0.062 rad a cycle at tt), so the phase loop's transfer near its bandwidth is unchanged
// (from the loop's equations; not simulated in ngspice). acc carries 10 finer fraction bits (acc_f) that
// only r fills.
//
// With hop_en, gear_en and rate_en low the block is the first cut's integral filter, bit for
// bit (the band output holds band_init; wr_tgl never moves; acc_f and r stay 0).
//
// Reset: rst_n is asynchronous and active low. While it is low, the code is init_code with
// fraction 0 and the band is band_init, and the first div edge after its release steps from
// init_code. Every flop resets to a constant: the kit's flops have asynchronous set and reset,
// not an asynchronous load of a data input, so the preset enters through the `fresh` flag and a
// mux instead (same behaviour at the ports, no flop that loads data asynchronously). The reset
// also clears wr_tgl, wr_bnd and the held pair, which the reference side sees as a toggle when
// wr_tgl was 1; idl_ctrl takes a rewrite only while the loop runs, so that toggle is never
// written to the share table.
//
// Inputs from the reference domain (k, init_code, band_init, c0, q_dn_in, q_up_in) are
// quasi-static: they change only while this block is held in reset or between hops (the share
// table is read at the present band, whose entries change only on a calibration or a rewrite).
// hop_en, gear_en, rate_en and rate_hold come through two-flop synchronisers on div (idl_ctrl).
//
// k[2:0]: Ki = 2^-k for k = 0..6 (one step is 2^(6-k) fraction LSBs); k = 7 is taken as 6.

module idl_integral (
    input  logic        div,        // divided clock: one rising edge a reference cycle
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        tdc_bit,    // delta-sigma TDC bit: 1 asks for a faster ring
    input  logic [2:0]  k,          // Ki = 2^-k
    input  logic [9:0]  init_code,  // preset code the loop starts from
    output logic [9:0]  dac,        // integral code to the DAC (d9..d0)
    output logic        sat,        // the code sits at 0 or at 1023
    // band hop (tie hop_en low for the first cut's behaviour)
    input  logic        hop_en,
    input  logic        gear_en,    // step 2*Ki for 256 div edges after a hop
    input  logic        rate_en,    // the drift-rate path (tie low for the first cut's behaviour)
    input  logic        rate_hold,  // an override holds band, code or pen: r is 0, nothing learnt
    input  logic [4:0]  band_init,  // band the loop starts in
    input  logic [15:0] c0,         // I0 in DAC LSBs
    input  logic [15:0] q_dn_in,    // share of boundary band-1|band (hop to band-1)
    input  logic [15:0] q_up_in,    // share of boundary band|band+1 (hop to band+1)
    output logic [4:0]  band,       // band code to the ring (b4..b0)
    output logic        wr_tgl,     // toggles when a rewritten share pair is ready
    output logic [4:0]  wr_bnd,     // its boundary b (between bands b and b+1)
    output logic [15:0] wr_q_dn,
    output logic [15:0] wr_q_up
);

    localparam int FRAC = 6;
    localparam logic [15:0] ACC_MAX = {10'd1023, 6'd0};  // 1023.0: the top end, no wrap
    localparam logic [9:0]  HOP_HI  = 10'd972;           // 95% of 1023
    localparam logic [9:0]  HOP_LO  = 10'd51;            // 5% of 1023
    localparam logic [9:0]  ARM_HI  = 10'd921;           // 90%: re-arm below
    localparam logic [9:0]  ARM_LO  = 10'd102;           // 10%: re-arm above

    logic [15:0] acc;      // 10.6 fixed point; meaningful once fresh is low
    logic        fresh;    // high from reset until the first div edge: the code is init_code
    logic [15:0] base;     // the accumulator value the next edge steps from
    logic [15:0] step;     // Ki in fraction LSBs
    logic [15:0] acc_next;

    // ---- the drift-rate path (rate_en high)
    localparam int RF = 10;                        // rate's fraction bits below acc's LSB
    localparam logic signed [17:0] R_MAX = 18'sd65535;   // |r| < 1 code a div edge
    logic signed [17:0] rate;      // r: codes a div edge, 2^-16 units
    logic               rate_on;
    logic [8:0]         t_blk;     // div edge within the 512-edge block
    logic signed [17:0] m_blk;     // the Ki path's motion in the block, 2^-6 units
    logic signed [17:0] m_next;
    logic signed [18:0] r_sum;
    logic               blk_skip;  // this block is not used (after reset, a hop, a hold, a clamp)
    logic               drift_chg; // the drift changed in the rewrite's span: no rewrite
    localparam logic signed [17:0] M_TOL = 18'sd256;   // 4 codes of Ki-path motion a block
    assign rate_on = rate_en && !rate_hold;

    assign base = fresh ? {init_code, {FRAC{1'b0}}} : acc;
    logic [8:0]  gear;     // div edges of doubled step left after a hop
    assign step = ((k >= 3'd6) ? 16'd1 : (16'd1 << (3'd6 - k))) << ((gear != 9'd0) ? 1 : 0);

    // b = 1: up by Ki, b = 0: down by Ki, plus the drift rate r; held at 0 and at 1023.0.
    // The sum is taken in 10.16 (acc and its 10 finer fraction bits acc_f, which only the rate
    // path fills); with rate_on low acc_f stays 0 and this is the first cut's 10.6 step.
    logic [RF-1:0]      acc_f;      // fraction bits below acc's LSB: 2^-7 .. 2^-16 of a code
    logic [RF-1:0]      base_f;
    logic signed [27:0] sum_x;      // base + (2b - 1)*step + r, 10.16 with sign and carry bits
    logic               clamp_lo, clamp_hi;
    logic [RF-1:0]      acc_f_next;
    logic signed [17:0] rate_add;
    assign base_f   = fresh ? '0 : acc_f;
    assign rate_add = rate_on ? rate : 18'sd0;
    assign sum_x    = $signed({2'b00, base, base_f})
                    + (tdc_bit ?  $signed({2'b00, step, {RF{1'b0}}})
                               : -$signed({2'b00, step, {RF{1'b0}}}))
                    + 28'(rate_add);
    assign clamp_lo = sum_x < 28'sd0;
    assign clamp_hi = sum_x > $signed({2'b00, ACC_MAX, {RF{1'b0}}});
    assign acc_next   = clamp_lo ? 16'd0 : (clamp_hi ? ACC_MAX : sum_x[25:RF]);
    assign acc_f_next = (clamp_lo || clamp_hi) ? '0 : sum_x[RF-1:0];

    // ---- hop decision and the rescaled offset (combinational, on acc_next)
    logic [4:0]  band_r;
    logic        armed;
    logic [21:0] i_fx;       // ring current c0 + code, 16.6
    /* verilator lint_off UNUSEDSIGNAL */
    logic [37:0] p_dn, p_up; // share x current (its 16 low bits are below the 10.6 LSB)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [21:0] dq_dn, dq_up;
    logic        hop_f, hop_s;  // hop to the faster (band-1) / slower (band+1) band
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] acc_hop_f, acc_hop_s;   // bit 16 is zero by construction (clamped)
    /* verilator lint_on UNUSEDSIGNAL */

    assign i_fx  = {c0, 6'd0} + {6'd0, acc_next};
    assign p_dn  = q_dn_in * i_fx;
    assign p_up  = q_up_in * i_fx;
    assign dq_dn = p_dn[37:16];
    assign dq_up = p_up[37:16];
    assign hop_f = hop_en && armed && !fresh && (acc_next[15:FRAC] >= HOP_HI) && (band_r != 5'd0);
    assign hop_s = hop_en && armed && !fresh && (acc_next[15:FRAC] <= HOP_LO) && (band_r != 5'd31);
    assign acc_hop_f = (dq_dn > {6'd0, acc_next}) ? 17'd0 : ({1'b0, acc_next} - dq_dn[16:0]);
    assign acc_hop_s = ({1'b0, acc_next} + {1'b0, dq_up[15:0]} > {1'b0, ACC_MAX} || dq_up[21:16] != 6'd0)
                       ? {1'b0, ACC_MAX} : ({1'b0, acc_next} + {1'b0, dq_up[15:0]});

    // ---- the rate estimate: r += m, m the Ki path's motion over a block of 512 edges in 2^-6
    // units (m*2^-6/512 codes an edge is what the Ki path still carries, 2*m in r's 2^-16
    // units; half of it is m), clamped to |r| <= R_MAX
    assign m_next = m_blk + (tdc_bit ? $signed({2'b00, step}) : -$signed({2'b00, step}));
    assign r_sum  = 19'(rate) + 19'(m_next);

    // ---- at a hop r is rescaled as the offset is: a drift of f moves the code at a rate
    // proportional to the ring current, which the hop changes by the share (I x (1 + q_up) on a
    // hop to the slower band, I x (1 - q_dn) to the faster one)
    logic signed [34:0] r_q;        // r x share, 2^-32 units
    logic signed [19:0] r_hop_x;
    logic signed [17:0] r_hop;
    assign r_q     = rate * $signed({1'b0, hop_s ? q_up_in : q_dn_in});
    assign r_hop_x = hop_s ? (20'(rate) + 20'(r_q >>> 16)) : (20'(rate) - 20'(r_q >>> 16));
    assign r_hop   = (r_hop_x > 20'(R_MAX))  ? R_MAX
                   : (r_hop_x < -20'(R_MAX)) ? -R_MAX : r_hop_x[17:0];

    // ---- the measurement after a hop
    logic        meas;          // a measurement is running
    logic [10:0] t_meas;        // edges since the hop, 0..1535
    logic [24:0] sum_a, sum_b;  // sums of 512 accumulator values (10.6)
    logic [15:0] c_pre;         // accumulator just before the hop (10.6)
    logic        dir_s;         // the hop went to the slower band
    logic [4:0]  bnd_m;         // its boundary
    logic        meas_held;     // an override was held during it: no rewrite

    // tdc_bit is sampled directly on div's rising edge, with no synchroniser: the TDC's
    // comparator decides the bit inside div's own cycle (its clock is near mid-cycle), so the
    // bit is settled well before div rises again; it does not cross a clock domain.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc    <= 16'd0;
            acc_f  <= '0;
            fresh  <= 1'b1;
            gear   <= 9'd0;
            band_r <= 5'd0;
            armed  <= 1'b1;
            meas   <= 1'b0;
            t_meas <= 11'd0;
            sum_a  <= 25'd0;
            sum_b  <= 25'd0;
            c_pre  <= 16'd0;
            dir_s  <= 1'b0;
            bnd_m  <= 5'd0;
            meas_held <= 1'b0;
        end else begin
            fresh <= 1'b0;
            if (fresh) band_r <= band_init;
            acc_f <= acc_f_next;
            if (hop_f || hop_s) begin
                acc    <= hop_f ? acc_hop_f[15:0] : acc_hop_s[15:0];
                gear   <= gear_en ? 9'd256 : 9'd0;
                band_r <= hop_f ? ((fresh ? band_init : band_r) - 5'd1)
                                : ((fresh ? band_init : band_r) + 5'd1);
                armed  <= 1'b0;
                meas   <= 1'b1;      // a running measurement is dropped and restarted
                t_meas <= 11'd0;
                sum_a  <= 25'd0;
                sum_b  <= 25'd0;
                c_pre  <= acc_next;
                dir_s  <= hop_s;
                bnd_m  <= hop_f ? (band_r - 5'd1) : band_r;
                meas_held <= rate_hold;
            end else begin
                acc <= acc_next;
                if (gear != 9'd0) gear <= gear - 9'd1;
                if (acc_next[15:FRAC] >= ARM_LO && acc_next[15:FRAC] <= ARM_HI) armed <= 1'b1;
                if (meas) begin
                    t_meas <= t_meas + 11'd1;
                    if (rate_hold) meas_held <= 1'b1;
                    if (t_meas[10:9] == 2'd1) sum_a <= sum_a + {9'd0, acc_next};
                    if (t_meas[10:9] == 2'd2) sum_b <= sum_b + {9'd0, acc_next};
                    if (t_meas == 11'd1535) meas <= 1'b0;   // the rewrite below starts
                end
            end
        end
    end

    // the rate path's block counter and estimate
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            rate      <= 18'sd0;
            t_blk     <= 9'd0;
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
        end else if (!rate_on) begin
            rate      <= 18'sd0;
            t_blk     <= 9'd0;
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
        end else if (hop_f || hop_s) begin
            rate      <= r_hop;        // the drift's code rate scales with the ring current
            t_blk     <= 9'd0;         // the block after a hop holds its correction: not used
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
        end else begin
            t_blk <= t_blk + 9'd1;
            if (t_blk == 9'd511) begin
                if (!blk_skip && !clamp_lo && !clamp_hi)
                    rate <= (r_sum > 19'(R_MAX))  ? R_MAX
                          : (r_sum < -19'(R_MAX)) ? -R_MAX : r_sum[17:0];
                // the rewrite's two blocks (edges 513..1536 after a hop; the blocks restart
                // at the hop, as the measurement does): with r carrying the drift the Ki path
                // moves by the dither alone, so more than M_TOL means the drift changed
                if (meas && (t_meas == 11'd1023 || t_meas == 11'd1535) &&
                    (m_next > M_TOL || m_next < -M_TOL || blk_skip))
                    drift_chg <= 1'b1;
                m_blk    <= 18'sd0;
                blk_skip <= 1'b0;
            end else begin
                m_blk <= m_next;
                if (clamp_lo || clamp_hi) blk_skip <= 1'b1;
            end
        end
    end

    assign dac  = base[15:FRAC];
    assign sat  = (dac == 10'd0) || (dac == 10'd1023);
    assign band = fresh ? band_init : band_r;

    // ---- the rewrite: D, then two divisions, then the toggle
    // settled code at the hop, 10.6 with 9 more fraction bits from the sums:
    //     c_eq = 2.5*mA - 1.5*mB, mA = sum_a/512, mB = sum_b/512
    logic signed [28:0] c_eq_x;    // c_eq * 512 * 2 (10.6 units x 1024)
    logic signed [28:0] c_pre_x;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [28:0] d_x;       // its 10 low bits are below the 10.6 LSB
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0]        d_fx;      // |c_eq - c_pre|, 10.6
    logic [21:0]        c_eq_fx;
    logic [21:0]        i_pre, i_eq, i_slow, i_fast;

    assign c_eq_x  = 29'(5 * {4'd0, sum_a}) - 29'(3 * {4'd0, sum_b});  // (2.5 mA - 1.5 mB)*1024
    assign c_pre_x = {3'd0, c_pre, 10'd0};
    assign d_x     = (c_eq_x > c_pre_x) ? (c_eq_x - c_pre_x) : (c_pre_x - c_eq_x);
    assign d_fx    = (d_x[28:10] > 19'd65535) ? 16'hFFFF : d_x[25:10];
    assign c_eq_fx = c_eq_x[28] ? 22'd0 : {3'd0, c_eq_x[28:10]};
    assign i_pre   = {c0, 6'd0} + {6'd0, c_pre};
    assign i_eq    = {c0, 6'd0} + c_eq_fx;
    assign i_slow  = dir_s ? i_eq : i_pre;
    assign i_fast  = dir_s ? i_pre : i_eq;

    typedef enum logic [1:0] {RW_IDLE, RW_DN, RW_UP} rw_t;
    rw_t         rw;
    logic        dv_start, dv_done;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        dv_busy;          // the sequence waits on done alone
    /* verilator lint_on UNUSEDSIGNAL */
    logic [31:0] dv_quo;
    logic [21:0] dv_den;
    logic        meas_d;

    assign dv_den = (rw == RW_DN) ? i_slow : i_fast;

    idl_udiv #(.NW(32), .DW(22)) u_div (
        .clk(div), .rst_n(rst_n), .start(dv_start), .num({d_fx, 16'd0}), .den(dv_den),
        .busy(dv_busy), .done(dv_done), .quo(dv_quo)
    );

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            rw       <= RW_IDLE;
            dv_start <= 1'b0;
            meas_d   <= 1'b0;
            wr_tgl   <= 1'b0;
            wr_bnd   <= 5'd0;
            wr_q_dn  <= 16'd0;
            wr_q_up  <= 16'd0;
        end else begin
            meas_d   <= meas;
            dv_start <= 1'b0;
            if (hop_f || hop_s) begin
                rw <= RW_IDLE;                       // a new hop drops a rewrite in progress
            end else begin
                case (rw)
                    RW_IDLE: if (meas_d && !meas && !drift_chg && !meas_held) begin
                                 rw <= RW_DN;
                                 dv_start <= 1'b1;
                             end
                    RW_DN:   if (dv_done) begin
                                 wr_q_dn  <= (dv_quo[31:16] != 16'd0) ? 16'hFFFF : dv_quo[15:0];
                                 rw       <= RW_UP;
                                 dv_start <= 1'b1;
                             end
                    RW_UP:   if (dv_done) begin
                                 wr_q_up <= (dv_quo[31:16] != 16'd0) ? 16'hFFFF : dv_quo[15:0];
                                 wr_bnd  <= bnd_m;
                                 wr_tgl  <= ~wr_tgl;
                                 rw      <= RW_IDLE;
                             end
                    default: rw <= RW_IDLE;
                endcase
            end
        end
    end

endmodule
