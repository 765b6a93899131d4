// InuDriftLock: register block, on the reference clock.
//
// A simple synchronous bus: on a ref edge with we high, wdata is written to addr; rdata holds,
// from the next ref edge on, the register at the addr of the previous edge.
//
// Configuration (N, Ki, window, c0, the start wait) is taken only while the loop is stopped (state IDLE or
// CALFAIL); a write while it runs, or a value out of range, is refused: the register keeps its
// value and bad_write is set (status bit 3, cleared by writing 1). A refused write starts
// nothing.
//
//   addr  name     bits  reset  meaning
//   0x00  CTRL     3:0   0b1110 [0] run (writing 1 while stopped starts a calibration; 0 stops),
//                               [1] hop_en, [2] gear_en (2*Ki for 256 div edges after a hop),
//                               [3] rate_en (the integral filter's drift-rate path)
//   0x01  N        4:0   20     division ratio, 16..24; p = N - 16
//   0x02  KI       6:0   32     Ki x 64, a power of two from 1 to 64 (Ki = 2^-k, k = 0..6);
//                               0 (no integral path) and other values are refused
//   0x03  KP       1:0   1      pump current select
//   0x04  OVR      2:0   0      [0] band from BAND_OVR, [1] code from DAC_OVR, [2] pen held low
//   0x05  BAND_OVR 4:0   16
//   0x06  DAC_OVR  9:0   512
//   0x07  WEXP     3:0   13     count window W = 2^WEXP reference cycles, 13 or 14
//                               (W >= 6,000 at N = 24: design review R6)
//   0x08  C0       15:0  9000   I0 / Ilsb (base ring current in DAC LSBs), not 0
//   0x09  STATUS   r/w1c        [0] lock, [1] lol (sticky, w1c), [2] cal_fail, [3] bad_write
//                               (sticky, w1c), [6:4] sequencer state (5: WAIT)
//   0x0A  BAND     r            band code at the ring
//   0x0B  DAC      r            integral code at the DAC
//   0x0C  BSEL     r            band chosen by the last search
//   0x0D  CSTART   r            start code of the last search
//   0x0E  COUNT    r            the last count of the band search
//   0x0F  LDCOUNT  r            the lock detector's last window count
//   0x10-0x1F      reserved for the capture control (idl_capture): reads 0, writes ignored
//   0x20+b Q_DN[b] 15:0         share table, boundary b|b+1, 2^-16: removed on a hop b+1 -> b
//   0x40+b Q_UP[b] 15:0         share table: added on a hop b -> b+1
//   0x60   TWAIT   15:0  16384  reference cycles after reset's release before a calibration may
//                               start counting (a start sooner waits in state WAIT): the bias's
//                               gate filters settle after power-up. 16,384 cycles (65.5 us) is
//                               1.8 times the slowest start in the bias's start-up run record
//                               (35.9 us to within one DAC step, ss 0 C). 0 is no wait.
// The share table is written by the bus, by the band search and by the integral filter's
// rewrite after a hop (in that order of precedence, last wins). Its reset values are those of a
// band step of 3% with alpha = 0.7 (q_dn = 1 - 0.97^(1/0.7), q_up = q_dn/(1 - q_dn)), and only
// rst_n restores them: rw_en is masked while the loop is off (idl_ctrl).
//
// Band and code read back from the integral filter cross from div's domain as quasi-static
// words (they change at most once a reference cycle, by a hop or a code step); a read is a
// status value only.

module idl_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    // bus
    input  logic        we,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // configuration out
    output logic        run,
    output logic        start,      // pulse: run written 1 while stopped
    output logic        hop_en,
    output logic        gear_en,
    output logic        rate_en,
    output logic [4:0]  n,
    output logic [2:0]  k,
    output logic [1:0]  kp,
    output logic [2:0]  ovr,
    output logic [4:0]  band_ovr,
    output logic [9:0]  dac_ovr,
    output logic [3:0]  wexp,
    output logic [15:0] c0,
    output logic [15:0] twait,      // start wait, reference cycles after reset's release
    output logic        lol,        // sticky
    output logic        bad_write,  // sticky
    // status in
    input  logic [2:0]  state,
    input  logic        stopped,    // state IDLE or CALFAIL
    input  logic        lock,
    input  logic        lol_set,
    input  logic        cal_fail,
    input  logic [4:0]  band,
    input  logic [9:0]  dac,
    input  logic [4:0]  b_sel,
    input  logic [9:0]  c_start,
    input  logic [15:0] bs_count,
    input  logic [15:0] ld_count,
    // share table writes from the band search
    input  logic        tw_en,
    input  logic [4:0]  tw_bnd,
    input  logic [15:0] tw_q_dn,
    input  logic [15:0] tw_q_up,
    // share table writes from the integral filter (already through the toggle synchroniser)
    input  logic        rw_en,
    input  logic [4:0]  rw_bnd,
    input  logic [15:0] rw_q_dn,
    input  logic [15:0] rw_q_up,
    // share table reads for the integral filter, at its present band
    input  logic [4:0]  rd_band,
    output logic [15:0] q_dn_rd,    // boundary rd_band-1 | rd_band
    output logic [15:0] q_up_rd     // boundary rd_band | rd_band+1
);

    localparam logic [15:0] Q_DN_RST = 16'd2794;   // 0.04263 x 2^16
    localparam logic [15:0] Q_UP_RST = 16'd2918;   // 0.04453 x 2^16
    localparam logic [15:0] TWAIT_RST = 16'd16384; // 65.5 us at 250 MHz (see the table above)

    logic [15:0] q_dn [32];
    logic [15:0] q_up [32];
    logic [6:0]  ki_x64;

    // Ki x 64 -> k; valid only for a power of two 1..64
    function automatic logic ki_ok(input logic [15:0] v);
        return (v == 16'd1) || (v == 16'd2) || (v == 16'd4) || (v == 16'd8) ||
               (v == 16'd16) || (v == 16'd32) || (v == 16'd64);
    endfunction

    always_comb begin
        case (ki_x64)
            7'd64:   k = 3'd0;
            7'd32:   k = 3'd1;
            7'd16:   k = 3'd2;
            7'd8:    k = 3'd3;
            7'd4:    k = 3'd4;
            7'd2:    k = 3'd5;
            default: k = 3'd6;
        endcase
    end


    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run       <= 1'b0;
            start     <= 1'b0;
            hop_en    <= 1'b1;
            gear_en   <= 1'b1;
            rate_en   <= 1'b1;
            n         <= 5'd20;
            ki_x64    <= 7'd32;
            kp        <= 2'd1;
            ovr       <= 3'd0;
            band_ovr  <= 5'd16;
            dac_ovr   <= 10'd512;
            wexp      <= 4'd13;
            c0        <= 16'd9000;
            twait     <= TWAIT_RST;
            lol       <= 1'b0;
            bad_write <= 1'b0;
            for (int i = 0; i < 32; i++) begin
                q_dn[i] <= Q_DN_RST;
                q_up[i] <= Q_UP_RST;
            end
        end else begin
            start <= 1'b0;
            if (lol_set) lol <= 1'b1;
            if (we) begin
                case (addr)
                    8'h00: begin
                        run    <= wdata[0];
                        hop_en  <= wdata[1];
                        gear_en <= wdata[2];
                        rate_en <= wdata[3];
                        if (wdata[0] && stopped) start <= 1'b1;
                    end
                    8'h01: if (stopped && wdata >= 16'd16 && wdata <= 16'd24) n <= wdata[4:0];
                           else bad_write <= 1'b1;
                    8'h02: if (stopped && ki_ok(wdata)) ki_x64 <= wdata[6:0];
                           else bad_write <= 1'b1;
                    8'h03: kp <= wdata[1:0];
                    8'h04: ovr <= wdata[2:0];
                    8'h05: band_ovr <= wdata[4:0];
                    8'h06: dac_ovr <= wdata[9:0];
                    8'h07: if (stopped && (wdata == 16'd13 || wdata == 16'd14)) wexp <= wdata[3:0];
                           else bad_write <= 1'b1;
                    8'h08: if (stopped && wdata != 16'd0) c0 <= wdata;
                           else bad_write <= 1'b1;
                    8'h60: if (stopped) twait <= wdata;
                           else bad_write <= 1'b1;
                    8'h09: begin
                        if (wdata[1] && !lol_set) lol <= 1'b0;
                        if (wdata[3]) bad_write <= 1'b0;
                    end
                    default: ;
                endcase
            end
            // share table: bus, then the band search, then the rewrite (last wins)
            if (we && addr[7:5] == 3'b001) q_dn[addr[4:0]] <= wdata;
            if (we && addr[7:5] == 3'b010) q_up[addr[4:0]] <= wdata;
            if (tw_en) begin
                q_dn[tw_bnd] <= tw_q_dn;
                q_up[tw_bnd] <= tw_q_up;
            end
            if (rw_en) begin
                q_dn[rw_bnd] <= rw_q_dn;
                q_up[rw_bnd] <= rw_q_up;
            end
        end
    end

    assign q_dn_rd = q_dn[rd_band - 5'd1];
    assign q_up_rd = q_up[rd_band];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                8'h00: rdata <= {12'd0, rate_en, gear_en, hop_en, run};
                8'h01: rdata <= {11'd0, n};
                8'h02: rdata <= {9'd0, ki_x64};
                8'h03: rdata <= {14'd0, kp};
                8'h04: rdata <= {13'd0, ovr};
                8'h05: rdata <= {11'd0, band_ovr};
                8'h06: rdata <= {6'd0, dac_ovr};
                8'h07: rdata <= {12'd0, wexp};
                8'h08: rdata <= c0;
                8'h09: rdata <= {9'd0, state, bad_write, cal_fail, lol, lock};
                8'h0A: rdata <= {11'd0, band};
                8'h0B: rdata <= {6'd0, dac};
                8'h0C: rdata <= {11'd0, b_sel};
                8'h0D: rdata <= {6'd0, c_start};
                8'h0E: rdata <= bs_count;
                8'h0F: rdata <= ld_count;
                8'h60: rdata <= twait;
                default: begin
                    if (addr[7:5] == 3'b001)      rdata <= q_dn[addr[4:0]];
                    else if (addr[7:5] == 3'b010) rdata <= q_up[addr[4:0]];
                    else                          rdata <= 16'd0;
                end
            endcase
        end
    end

endmodule
