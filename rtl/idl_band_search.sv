// InuDriftLock: band search and hop-offset calibration, on the reference clock
// ("InuDriftLock: architecture and budgets", section Logic; design review R4, R6).
//
// Runs with the proportional path off (pen low, held by the sequencer), so the ring runs free
// at the band and code set here and each count measures the ring itself (R4).
//
// A count: set band and code, wait 32 cycles (the synchronisers and the ring's settling), then
// count div edges over W = 2^wexp reference cycles. The ring is at N*fref exactly when the count
// is W, whatever N; one count is N*fref/W at the ring (W = 8192: 0.73 MHz at N = 24).
//   1. Binary search at the mid code 512: 5 counts give b*, the slowest band still at or above
//      N*fref (a larger band code is a slower ring).
//   2. b* and b*+1 are counted again at 512 and the one whose count is nearer W is chosen
//      (the nearest band).
//   3. The chosen band is counted at codes 0 and 1023; unless it brackets N*fref
//      (count(0) <= W <= count(1023)) no band does, and the search ends with fail (cal_fail).
//   4. Each band within reach (the chosen one +- 2) is counted at codes cA = 128 and cB = 896.
//   5. The start code: where the chosen band's line through its two counts meets W.
//      For each boundary b (band b faster, b+1 slower), from the two lines:
//        the code c' in band b where it runs as band b+1 at cB:  q_dn[b] = (cB - c')/(c0 + cB)
//        the code c'' in band b+1 where it runs as band b at cA: q_up[b] = (c'' - cA)/(c0 + cA)
//      (shares of the ring current I0 + code*Ilsb, c0 = I0/Ilsb; 2^-16 units), written to the
//      share table. A boundary whose lines are not usable (a count that does not rise with the
//      code, an offset that is not positive) is left as it was.
// 19 counts in all: about 19 x 8,224 = 156,000 reference cycles (0.62 ms) at W = 8192.

module idl_band_search (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,      // one-cycle pulse
    input  logic        abort,      // the sequencer is not searching: back to idle at once
    input  logic [3:0]  wexp,       // W = 2^wexp (13 or 14; checked by the register block)
    input  logic [15:0] c0,         // I0 in DAC LSBs
    input  logic [15:0] cnt,        // div edge count, binary, in ref's domain
    output logic [4:0]  band_o,     // band and code the ring runs at during the search
    output logic [9:0]  code_o,
    output logic        busy,
    output logic        done,       // one-cycle pulse at the end, with fail valid
    output logic        fail,       // no band brackets N*fref (held until the next start)
    output logic [4:0]  b_sel,
    output logic [9:0]  c_start,
    output logic [15:0] last_cnt,
    output logic        tw_en,      // share table write, boundary tw_bnd
    output logic [4:0]  tw_bnd,
    output logic [15:0] tw_q_dn,
    output logic [15:0] tw_q_up
);

    localparam logic [9:0]  CA = 10'd128;
    localparam logic [9:0]  CB = 10'd896;
    localparam logic [9:0]  CMID = 10'd512;
    localparam int          SETTLE = 32;

    typedef enum logic [3:0] {
        S_IDLE, S_WAIT, S_COUNT, S_BIN, S_NEAR, S_BR, S_OFF,
        S_CSTART, S_X, S_QDN, S_Y, S_QUP, S_NEXT, S_END
    } st_t;
    st_t st, st_ret;

    logic [14:0] tmr;
    logic [15:0] s0;
    logic [15:0] w_tgt;
    logic [15:0] n_now;
    logic [2:0]  bitpos;       // binary search: 4..0, then 7 when finished
    logic [4:0]  b_acc;
    logic [15:0] n_near0;
    logic        near_i;       // which of b*, b*+1 is being counted
    logic        br_i;         // bracket: code 0, then 1023
    logic [15:0] n_br0;
    logic [4:0]  lo, hi;
    logic [2:0]  j;            // band index within reach, 0..4
    logic        off_b;        // counting at cA (0) or cB (1)
    logic [15:0] nA [5];
    logic [15:0] nB [5];

    // the divider and the arithmetic around it
    logic        dv_start, dv_busy, dv_done;
    logic [31:0] dv_num, dv_quo;
    logic [15:0] dv_den;
    logic        x_neg;        // sign of the numerator's difference
    logic signed [22:0] delta; // offset in codes, 10.6, signed
    logic        skip;

    idl_udiv #(.NW(32), .DW(16)) u_div (
        .clk(ref_clk), .rst_n(rst_n), .start(dv_start), .num(dv_num), .den(dv_den),
        .busy(dv_busy), .done(dv_done), .quo(dv_quo)
    );

    assign w_tgt = 16'd1 << wexp;
    assign n_now = cnt - s0;

    // m * 768 * 64 = m * 49152
    function automatic logic [31:0] times_768_64(input logic [15:0] m);
        return ({16'd0, m} << 15) + ({16'd0, m} << 14);
    endfunction

    logic [2:0] jsel;
    assign jsel = 3'(b_sel - lo);

    // combinational helpers of the sequence below
    logic [4:0]  b_new;          // binary search: the band kept after this count
    logic [15:0] d0, d1;         // |count - W| of b* and b*+1
    logic [4:0]  bs;             // the nearer of the two
    logic signed [33:0] c_lin;   // start code from the chosen band's line
    logic signed [22:0] d_dn;    // cB - c' = 768 - X, 10.6
    assign b_new = (last_cnt >= w_tgt) ? band_o : b_acc;
    assign d0    = (n_near0 >= w_tgt) ? n_near0 - w_tgt : w_tgt - n_near0;
    assign d1    = (last_cnt >= w_tgt) ? last_cnt - w_tgt : w_tgt - last_cnt;
    assign bs    = (d1 < d0) ? b_acc + 5'd1 : b_acc;
    assign c_lin = x_neg ? 34'(CA) - $signed({2'b0, dv_quo}) : 34'(CA) + $signed({2'b0, dv_quo});
    assign d_dn  = x_neg ? 23'sd49152 + $signed({1'b0, dv_quo[21:0]})
                         : 23'sd49152 - $signed({1'b0, dv_quo[21:0]});

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; st_ret <= S_IDLE;
            tmr <= '0; s0 <= '0;
            band_o <= 5'd16; code_o <= CMID;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0;
            b_sel <= 5'd16; c_start <= CMID; last_cnt <= '0;
            tw_en <= 1'b0; tw_bnd <= '0; tw_q_dn <= '0; tw_q_up <= '0;
            bitpos <= 3'd4; b_acc <= '0; n_near0 <= '0;
            near_i <= 1'b0; br_i <= 1'b0; n_br0 <= '0; lo <= '0; hi <= '0; j <= '0; off_b <= 1'b0;
            for (int i = 0; i < 5; i++) begin nA[i] <= '0; nB[i] <= '0; end
            dv_start <= 1'b0; dv_num <= '0; dv_den <= '0;
            x_neg <= 1'b0; delta <= '0; skip <= 1'b0;
        end else begin
            done     <= 1'b0;
            tw_en    <= 1'b0;
            dv_start <= 1'b0;
            if (abort && st != S_IDLE) begin
                // a stop (run written 0) during the search: drop it, so a new start never
                // collects an old search's result; the share table keeps what was written
                st   <= S_IDLE;
                busy <= 1'b0;
                skip <= 1'b0;
            end else case (st)
                S_IDLE: if (start) begin
                    busy   <= 1'b1;
                    fail   <= 1'b0;
                    b_acc  <= 5'd0;
                    bitpos <= 3'd4;
                    band_o <= 5'd16;           // first try: b_acc | 16
                    code_o <= CMID;
                    tmr    <= 15'(SETTLE);
                    st     <= S_WAIT;
                    st_ret <= S_BIN;
                end
                // ---- one count: settle, then W cycles
                S_WAIT: begin
                    tmr <= tmr - 15'd1;
                    if (tmr == 15'd1) begin
                        s0  <= cnt;
                        tmr <= w_tgt[14:0] - 15'd1;
                        st  <= S_COUNT;
                    end
                end
                S_COUNT: begin
                    tmr <= tmr - 15'd1;
                    if (tmr == 15'd0) begin        // W cycles after s0
                        last_cnt <= n_now;
                        st       <= st_ret;
                    end
                end
                // ---- 1. binary search
                S_BIN: begin
                    b_acc <= b_new;
                    if (bitpos == 3'd0) begin
                        near_i <= 1'b0;
                        band_o <= b_new;
                        tmr    <= 15'(SETTLE);
                        st     <= S_WAIT;
                        st_ret <= S_NEAR;
                    end else begin
                        bitpos <= bitpos - 3'd1;
                        band_o <= b_new | (5'd1 << (bitpos - 3'd1));
                        tmr    <= 15'(SETTLE);
                        st     <= S_WAIT;
                    end
                end
                // ---- 2. the nearest of b* and b*+1
                S_NEAR: begin
                    if (!near_i) begin
                        n_near0 <= last_cnt;
                        if (b_acc == 5'd31) begin
                            b_sel <= b_acc;
                            br_i  <= 1'b0; band_o <= b_acc; code_o <= 10'd0;
                            tmr <= 15'(SETTLE); st <= S_WAIT; st_ret <= S_BR;
                        end else begin
                            near_i <= 1'b1; band_o <= b_acc + 5'd1;
                            tmr <= 15'(SETTLE); st <= S_WAIT;
                        end
                    end else begin
                        b_sel   <= bs;
                        br_i <= 1'b0; band_o <= bs; code_o <= 10'd0;
                        tmr <= 15'(SETTLE); st <= S_WAIT; st_ret <= S_BR;
                    end
                end
                // ---- 3. does the chosen band bracket N*fref?
                S_BR: begin
                    if (!br_i) begin
                        n_br0 <= last_cnt;
                        br_i <= 1'b1; code_o <= 10'd1023;
                        tmr <= 15'(SETTLE); st <= S_WAIT;
                    end else if (n_br0 > w_tgt || last_cnt < w_tgt) begin
                        fail <= 1'b1;
                        st   <= S_END;
                    end else begin
                        lo    <= (b_sel < 5'd2) ? 5'd0 : b_sel - 5'd2;
                        hi    <= (b_sel > 5'd29) ? 5'd31 : b_sel + 5'd2;
                        j     <= 3'd0;
                        off_b <= 1'b0;
                        band_o <= (b_sel < 5'd2) ? 5'd0 : b_sel - 5'd2;
                        code_o <= CA;
                        tmr <= 15'(SETTLE); st <= S_WAIT; st_ret <= S_OFF;
                    end
                end
                // ---- 4. each band within reach at cA and cB
                S_OFF: begin
                    if (!off_b) begin
                        nA[j] <= last_cnt;
                        off_b <= 1'b1; code_o <= CB;
                        tmr <= 15'(SETTLE); st <= S_WAIT;
                    end else begin
                        nB[j] <= last_cnt;
                        off_b <= 1'b0;
                        if (lo + 5'(j) == hi) begin
                            st <= S_CSTART;
                        end else begin
                            j <= j + 3'd1; band_o <= band_o + 5'd1; code_o <= CA;
                            tmr <= 15'(SETTLE); st <= S_WAIT;
                        end
                    end
                end
                // ---- 5. start code: cA + (W - nA)*768/(nB - nA), then the shares
                S_CSTART: begin
                    if (!dv_busy && !dv_start && !skip) begin
                        if (nB[jsel] <= nA[jsel]) begin
                            c_start <= CMID;       // lines not usable: start mid code
                            j <= 3'd0; st <= S_X;
                        end else begin
                            x_neg  <= (w_tgt < nA[jsel]);
                            dv_num <= {16'd0, (w_tgt >= nA[jsel]) ? (w_tgt - nA[jsel])
                                                                  : (nA[jsel] - w_tgt)} * 32'd768;
                            dv_den <= nB[jsel] - nA[jsel];
                            dv_start <= 1'b1;
                            skip <= 1'b1;          // here: waiting for this division
                        end
                    end else if (dv_done) begin
                        c_start <= (c_lin < 34'sd102) ? 10'd102 : (c_lin > 34'sd921) ? 10'd921 : c_lin[9:0];
                        skip <= 1'b0;
                        j <= 3'd0;
                        st <= S_X;
                    end
                end
                // boundary lo+j | lo+j+1: X = (nB[j+1] - nA[j])*768/(nB[j] - nA[j]), 10.6
                S_X: begin
                    if (lo + 5'(j) >= hi) begin
                        st <= S_END;
                    end else if (!dv_busy && !dv_start && !skip) begin
                        if (nB[j] <= nA[j] || nB[j+1] <= nA[j+1]) begin
                            st <= S_NEXT;
                        end else begin
                            x_neg  <= (nB[j+1] < nA[j]);
                            dv_num <= times_768_64((nB[j+1] >= nA[j]) ? nB[j+1] - nA[j] : nA[j] - nB[j+1]);
                            dv_den <= nB[j] - nA[j];
                            dv_start <= 1'b1;
                            skip <= 1'b1;
                        end
                    end else if (dv_done) begin
                        // cB - c' = 768 - X (codes, 10.6)
                        delta <= d_dn;
                        skip  <= 1'b0;
                        st    <= S_QDN;
                    end
                end
                S_QDN: begin
                    if (!dv_busy && !dv_start && !skip) begin
                        if (delta <= 0 || delta > 23'sd65535 || dv_quo[31:22] != 10'd0) begin
                            st <= S_NEXT;
                        end else begin
                            dv_num <= {6'd0, delta[15:0], 10'd0};   // x 1024: 2^-16 units
                            dv_den <= c0 + {6'd0, CB};
                            dv_start <= 1'b1;
                            skip <= 1'b1;
                        end
                    end else if (dv_done) begin
                        tw_q_dn <= (dv_quo[31:16] != 16'd0) ? 16'hFFFF : dv_quo[15:0];
                        skip <= 1'b0;
                        st   <= S_Y;
                    end
                end
                // Y = (nA[j] - nA[j+1])*768/(nB[j+1] - nA[j+1]) = c'' - cA
                S_Y: begin
                    if (!dv_busy && !dv_start && !skip) begin
                        if (nA[j] <= nA[j+1]) begin
                            st <= S_NEXT;
                        end else begin
                            dv_num <= times_768_64(nA[j] - nA[j+1]);
                            dv_den <= nB[j+1] - nA[j+1];
                            dv_start <= 1'b1;
                            skip <= 1'b1;
                        end
                    end else if (dv_done) begin
                        delta <= (dv_quo[31:16] != 16'd0) ? 23'sd0 : $signed({7'd0, dv_quo[15:0]});
                        skip  <= 1'b0;
                        st    <= S_QUP;
                    end
                end
                S_QUP: begin
                    if (!dv_busy && !dv_start && !skip) begin
                        if (delta <= 0) begin
                            st <= S_NEXT;
                        end else begin
                            dv_num <= {6'd0, delta[15:0], 10'd0};
                            dv_den <= c0 + {6'd0, CA};
                            dv_start <= 1'b1;
                            skip <= 1'b1;
                        end
                    end else if (dv_done) begin
                        tw_q_up <= (dv_quo[31:16] != 16'd0) ? 16'hFFFF : dv_quo[15:0];
                        tw_bnd  <= lo + 5'(j);
                        tw_en   <= 1'b1;
                        skip <= 1'b0;
                        st   <= S_NEXT;
                    end
                end
                S_NEXT: begin
                    j  <= j + 3'd1;
                    st <= S_X;
                end
                S_END: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    band_o <= b_sel;
                    code_o <= CMID;
                    st <= S_IDLE;
                end
                default: st <= S_IDLE;
            endcase
        end
    end

endmodule
