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
// The reference domain works the present band's two offsets out at the hop thresholds
// (k_dn = q_dn*(c0 + 972), k_up = q_up*(c0 + 51), 10.6) and holds them for this block with the
// shares and the band they belong to (pair_*, valid while pair_in is high), after every hop and
// every write of the table. A hop waits until the pair of its band is there, and while a rewrite
// is being handed over: about 50 reference cycles after a hop, about 150 after a rewrite. The offset is then short by
// q*(c - threshold), under 0.5 code for a code 10 codes past it. Hysteresis: after a hop the
// next one waits until the code is back inside [102, 921] (10% from each end). A hop also waits
// while the lock detector's last window counted wrong (hop_ok low), and for good once the code
// has pinned at the end of the end band (oor_slow, oor_fast) until the loop is started again: a
// ring out of range slips, and its code then runs to the other end, where a hop would go the
// wrong way before a window could count the slip.
//
// Rewrite after a hop: 512 div edges after the hop the mean code is taken over 512 edges (mA),
// then over the next 512 (mB); the code the loop would have settled to at the hop is
// mA - 1.5*(mB - mA) (the slope removes a drift of the ring during the 1,536 edges). The sums,
// the code before the hop, the boundary and the direction are handed to the reference domain
// under a toggle (wr_tgl, answered by wr_ack), which works out q_dn and q_up and writes them; the
// data hold, and hops wait, until the answer. A second hop before the measurement ends drops it,
// and so does an override held at any time in its span (the code the filter sees is not the
// ring's, so the pair would be learnt from an open loop; doc/notes/rtl-override-rewrite.md).
// With the rate path on, so does a change of the drift inside the span (the turn of a
// temperature ramp bends the code's line and the slope's extrapolation misses): with r carrying
// the drift, the Ki path moves by its dither alone in each of the two blocks (at most 2 codes in
// the logic bench's steady drifts), so more than M_TOL = 4 codes in either means the drift
// changed, or r is still learning it, and the share is left as it was
// (doc/notes/rtl-rewrite-drift-turn.md). With rate_en low there is no such check.
//
// Overrides (hold, from the reference domain's OVR register): while any is set there is no hop
// and no rewrite, and r is 0. With the code held (hold[1]) the accumulator follows code_hold, and
// with the band held (hold[0]) the band follows band_hold, so that at the release the loop goes
// on from what was held.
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
// ring current), by a shift-and-add over the 13 div edges after the hop. A block is not used after reset, after a hop (it holds the hop's correction),
// while an override is held (rate_hold: the loop is open or changed; r is then 0), when the
// code was clamped at either end, or when the TDC's bit held one value for 64 edges in a row
// (saturated: the loop is slewing after a start or a step, and that motion is no drift; learnt,
// it kept the model's loop in a cycle of +-240 ps at N = 24 after a cold start,
// doc/notes/rtl-rate-acquisition.md). The rate loop's error halves each block, a time constant of
// about 740 reference cycles (3 us), some 50 times the phase loop's (about 14 cycles: zeta 1.14,
// wn 0.062 rad a cycle at tt), so the phase loop's transfer near its bandwidth is unchanged
// (from the loop's equations; not simulated in ngspice). acc carries 10 finer fraction bits (acc_f) that
// only r fills.
//
// With hop_en, gear_en and rate_en low the block is the first cut's integral filter, bit for
// bit (the band output holds band_init; wr_tgl never moves; acc_f and r stay 0), as long as
// hold is 0.
//
// Reset: rst_n is asynchronous and active low. While it is low, the code is init_code with
// fraction 0 and the band is band_init, and the first div edge after its release steps from
// init_code. Every flop resets to a constant: the kit's flops have asynchronous set and reset,
// not an asynchronous load of a data input, so the preset enters through the `fresh` flag and a
// mux instead. The reset also clears wr_tgl; the reference side clears its answer while the
// loop is off, so the two agree when it runs again.
//
// Every input from the reference domain comes through a synchroniser (the enables, hop_ok) or a
// handshake (k, init_code, band_init and the hold words, loaded while this block is in reset or
// through the configuration's toggle; the pair through its own); none is read while it moves.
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
    input  logic        hop_ok,     // the lock detector's last window counted right
    input  logic [2:0]  hold,       // OVR: [0] band held, [1] code held, [2] pen held low
    input  logic [4:0]  band_hold,
    input  logic [9:0]  code_hold,
    input  logic [4:0]  band_init,  // band the loop starts in
    output logic [4:0]  band,       // band code to the ring (b4..b0)
    output logic        oor_slow,   // code 1023 in band 0: the ring is too slow for the range
    output logic        oor_fast,   // code 0 in band 31: too fast
    // the present band's pair, from the reference domain
    input  logic        pair_in,    // the pair holds still (the handshake's valid, through two flops)
    input  logic [4:0]  pair_band,
    input  logic [12:0] pair_q_dn,  // share of boundary band-1|band, 2^-16
    input  logic [12:0] pair_q_up,  // share of boundary band|band+1
    input  logic [15:0] pair_k_dn,  // offset of a hop to band-1 at code 972, 10.6
    input  logic [15:0] pair_k_up,  // offset of a hop to band+1 at code 51, 10.6
    // the measurement after a hop, handed over under wr_tgl
    output logic        wr_tgl,
    input  logic        wr_ack,     // the reference side's answer, through two flops on div
    output logic [4:0]  wr_bnd,     // boundary b (between bands b and b+1)
    output logic        wr_dir,     // the hop went to the slower band
    output logic [15:0] wr_c_pre,   // the code before the hop, 10.6
    output logic [24:0] wr_sum_a,   // sums of 512 codes, 10.6: 16 + 9 bits
    output logic [24:0] wr_sum_b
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
    logic        held;     // an override holds band, code or pen

    // ---- the drift-rate path (rate_en high)
    localparam int RF = 10;                        // rate's fraction bits below acc's LSB
    localparam logic signed [17:0] R_MAX = 18'sd65535;   // |r| < 1 code a div edge
    logic signed [17:0] rate;      // r: codes a div edge, 2^-16 units
    logic               rate_on;
    logic [8:0]         t_blk;     // div edge within the 512-edge block
    logic signed [17:0] m_blk;     // the Ki path's motion in the block, 2^-6 units
    logic signed [17:0] m_next;
    logic signed [18:0] r_sum;
    logic               blk_skip;  // this block is not used (after reset, a hop, a hold, a clamp, a run)
    logic [5:0]         run_len;   // equal bits in a row before this edge's, held at 63
    logic               bit_last;
    logic               blk_bad;   // this edge spoils the block: a clamp, or a saturated run
    logic               drift_chg; // the drift changed in the rewrite's span: no rewrite
    localparam logic signed [17:0] M_TOL = 18'sd256;   // 4 codes of Ki-path motion a block
    assign held    = hold != 3'd0;
    assign rate_on = rate_en && !held;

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
    assign blk_bad  = clamp_lo || clamp_hi || run_len == 6'd63;
    assign acc_next   = clamp_lo ? 16'd0 : (clamp_hi ? ACC_MAX : sum_x[25:RF]);
    assign acc_f_next = (clamp_lo || clamp_hi) ? '0 : sum_x[RF-1:0];

    // ---- hop decision, with the offsets the reference side worked out for this band
    logic [4:0]  band_r;
    logic        armed;
    logic        pair_ok;        // the pair loaded is this band's
    logic        wr_wait;        // a rewrite is being handed over
    logic        ended;          // the code has pinned at the end of the end band: no more hops
    logic        hop_f, hop_s;   // hop to the faster (band-1) / slower (band+1) band
    logic [16:0] acc_hop;        // the code after the hop, before its clamp
    logic [15:0] acc_hopped;

    assign pair_ok = pair_in && pair_band == band_r;
    assign wr_wait = wr_tgl != wr_ack;
    assign hop_f = hop_en && armed && !fresh && hop_ok && pair_ok && !held && !wr_wait && !ended &&
                   (acc_next[15:FRAC] >= HOP_HI) && (band_r != 5'd0);
    assign hop_s = hop_en && armed && !fresh && hop_ok && pair_ok && !held && !wr_wait && !ended &&
                   (acc_next[15:FRAC] <= HOP_LO) && (band_r != 5'd31);
    assign acc_hop = hop_f ? {1'b0, acc_next} - {1'b0, pair_k_dn}
                           : {1'b0, acc_next} + {1'b0, pair_k_up};
    assign acc_hopped = hop_f ? (acc_hop[16] ? 16'd0 : acc_hop[15:0])
                              : ((acc_hop > {1'b0, ACC_MAX}) ? ACC_MAX : acc_hop[15:0]);

    // ---- the rate estimate: r += m, m the Ki path's motion over a block of 512 edges in 2^-6
    // units (m*2^-6/512 codes an edge is what the Ki path still carries, 2*m in r's 2^-16
    // units; half of it is m), clamped to |r| <= R_MAX
    assign m_next = m_blk + (tdc_bit ? $signed({2'b00, step}) : -$signed({2'b00, step}));

    // ---- the measurement after a hop
    logic        meas;          // a measurement is running
    logic [10:0] t_meas;        // edges since the hop, 0..1535
    logic        meas_held;     // an override was held during it: no rewrite
    logic        meas_d;

    // ---- r rescaled after a hop: |r| x share by shift and add over the 13 edges after it, on
    // the measurement's adder and sums, which are idle until edge 512 (wr_sum_a holds the
    // product's upper part, wr_sum_b holds |r|). The share of the boundary crossed is kept at the
    // hop, since the reference side starts on the next band's pair within those edges.
    logic        rs_on;          // the rescale is running
    logic [12:0] rs_q;           // the share of the boundary crossed
    logic        rs_bit;         // the share's bit of this step
    logic        rs_last;
    logic signed [17:0] rs_add;  // r's change: +-|r| x share, r's sign kept
    assign rs_bit  = rs_q[t_meas[3:0]];
    assign rs_last = rs_on && t_meas == 11'd12;

    logic [24:0] sum_in;

    assign sum_in = ((t_meas[10:9] == 2'd2) ? wr_sum_b : wr_sum_a)
                  + (rs_on ? (rs_bit ? wr_sum_b : 25'd0) : {9'd0, acc_next});
    assign rs_add = (rate[17] ^ !wr_dir) ? -$signed({4'd0, sum_in[17:4]})
                                         : $signed({4'd0, sum_in[17:4]});
    assign r_sum  = 19'(rate) + (rs_last ? 19'(rs_add) : 19'(m_next));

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
            wr_sum_a  <= 25'd0;
            wr_sum_b  <= 25'd0;
            wr_c_pre  <= 16'd0;
            wr_dir    <= 1'b0;
            wr_bnd    <= 5'd0;
            meas_held <= 1'b0;
        end else begin
            fresh <= 1'b0;
            if (fresh) band_r <= band_init;
            acc_f <= acc_f_next;
            if (hop_f || hop_s) begin
                acc    <= acc_hopped;
                gear   <= gear_en ? 9'd256 : 9'd0;
                band_r <= hop_f ? band_r - 5'd1 : band_r + 5'd1;
                armed  <= 1'b0;
                meas   <= 1'b1;      // a running measurement is dropped and restarted
                t_meas <= 11'd0;
                wr_sum_a  <= 25'd0;
                wr_sum_b  <= (rate_on && rate != 18'sd0) ? {7'd0, rate[17] ? 18'(-rate) : rate} : 25'd0;
                wr_c_pre  <= acc_next;
                wr_dir    <= hop_s;
                wr_bnd    <= hop_f ? (band_r - 5'd1) : band_r;
                meas_held <= 1'b0;
            end else begin
                acc <= acc_next;
                if (gear != 9'd0) gear <= gear - 9'd1;
                if (acc_next[15:FRAC] >= ARM_LO && acc_next[15:FRAC] <= ARM_HI) armed <= 1'b1;
                if (meas) begin
                    t_meas <= t_meas + 11'd1;
                    if (held) meas_held <= 1'b1;
                    if (rs_on) wr_sum_a <= {1'b0, sum_in[24:1]};
                    if (t_meas == 11'd12) begin
                        wr_sum_a <= 25'd0;
                        wr_sum_b <= 25'd0;
                    end
                    if (t_meas[10:9] == 2'd1) wr_sum_a <= sum_in;
                    if (t_meas[10:9] == 2'd2) wr_sum_b <= sum_in;
                    if (t_meas == 11'd1535) meas <= 1'b0;   // the hand-over below starts
                end
                // an override: the filter follows what is held
                if (hold[1] && !fresh) begin
                    acc   <= {code_hold, {FRAC{1'b0}}};
                    acc_f <= '0;
                end
                if (hold[0] && !fresh) band_r <= band_hold;
            end
        end
    end

    // the rate path's block counter and estimate, and r's rescale after a hop
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            rate      <= 18'sd0;
            t_blk     <= 9'd0;
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
            rs_on     <= 1'b0;
            rs_q      <= 13'd0;
            run_len   <= 6'd0;
            bit_last  <= 1'b0;
        end else if (!rate_on) begin
            rate      <= 18'sd0;
            t_blk     <= 9'd0;
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
            rs_on     <= 1'b0;
            run_len   <= 6'd0;
        end else if (hop_f || hop_s) begin
            t_blk     <= 9'd0;         // the block after a hop holds its correction: not used
            m_blk     <= 18'sd0;
            blk_skip  <= 1'b1;
            drift_chg <= 1'b0;
            rs_on     <= rate != 18'sd0;
            rs_q      <= hop_s ? pair_q_up : pair_q_dn;
        end else begin
            t_blk    <= t_blk + 9'd1;
            bit_last <= tdc_bit;
            run_len  <= (tdc_bit != bit_last) ? 6'd0 : ((run_len == 6'd63) ? 6'd63 : run_len + 6'd1);
            // |r| x q / 2^16 is the last step's sum above its 4 low bits (13 steps, 16 - 13 = 3
            // bits below the upper part, and the step's own shift)
            if (rs_last) begin
                rs_on <= 1'b0;
                rate  <= (r_sum > 19'(R_MAX))  ? R_MAX
                       : (r_sum < -19'(R_MAX)) ? -R_MAX : r_sum[17:0];
            end
            if (t_blk == 9'd511) begin
                if (!blk_skip && !blk_bad)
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
                if (blk_bad) blk_skip <= 1'b1;
            end
        end
    end

    assign dac  = base[15:FRAC];
    assign sat  = (dac == 10'd0) || (dac == 10'd1023);
    assign band = fresh ? band_init : band_r;

    // ---- the hand-over of a finished measurement, and the range's ends
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            meas_d   <= 1'b0;
            wr_tgl   <= 1'b0;
            oor_slow <= 1'b0;
            oor_fast <= 1'b0;
            ended    <= 1'b0;
        end else begin
            if (oor_slow || oor_fast) ended <= 1'b1;
            meas_d <= meas;
            if (meas_d && !meas && !drift_chg && !meas_held && !hop_f && !hop_s)
                wr_tgl <= ~wr_tgl;
            oor_slow <= !fresh && band == 5'd0 && dac == 10'd1023;
            oor_fast <= !fresh && band == 5'd31 && dac == 10'd0;
        end
    end

endmodule
