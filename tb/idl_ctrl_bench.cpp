// InuDriftLock: self-checking bench of the logic (idl_ctrl, Verilated), its loops closed around
// a discrete-event model of the ring, divider, PFD, pump and TDC written from the loop's
// equations ("InuDriftLock: architecture and budgets", section Loop):
//
//   ring      f = F(band) * ((I0 + code*Ilsb)/I0)^alpha * m(t) + s*Kc*Ip,   Kc = alpha*f/I
//             F(band): steps of 4% (band 0) falling to 2% (band 30), each off by up to 10% (a
//             fixed-seed draw); the DAC's span ((I0 + 1023 Ilsb)/I0)^alpha - 1 = 7.7%;
//             m(t) a disturbance (drift, step) set by a case. The bench's own figures, from fits
//             of the transistors at tt when it was written: 2.7 to 7.3 GHz, I0 1.75 mA, Ilsb
//             193 nA, Ip 369 uA at kp = 1 (the pump's slope), so bp = Kc*Ip/fv = 0.14 at 5 GHz.
//   PFD       tri-state: a ref edge moves s up, a div edge down, s in {-1, 0, +1}; s = 0 while
//             pen is low (held in reset). While s = +1 the pump's UP current Ip speeds the ring.
//             A pulse of width e moves div by bp*e: e[n+1] = e[n] - bp*e[n] - g*c[n].
//   divider   div rises every N ring cycles (the ring's phase integrated exactly between
//             events) and stays high for 8 ring cycles.
//   TDC       first-order delta-sigma on e = t(div) - t(nearest ref edge), |e| <= T/2:
//             u = clamp(e/tau, -1, 1), v <- v + u - y, y = +1 if v >= 0 (bit 1), so
//             E[2b - 1] = e/tau; the bit settles T/2 after div's edge (the comparator's clock).
//             tau = 38.3 ps (the bench's own, as the ring's figures).
//   ref       250 MHz, 50% duty.
//   bias      I0 is steady from reset in every case but bias_start, where it rises from reset's
//             release as the transistor bias's I0 does from power-up at its slowest point (ss,
//             0 C: the bias's start-up run record): nothing for BIAS_TD, then a time constant
//             BIAS_TAU.
// Every case starts from the logic's reset, and a case that fails stays in and counts. Every case
// runs with the start wait at its reset value (TWAIT, 16,384 cycles from reset's release), so
// each first search begins about 65.5 us after reset.
// Prints one line a case (no '=' in them), then failures, calfail_flagged and nothing else in
// 'name = number' form; bench/logic.py adds cpu_seconds.

#include "Vidl_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <string>
#include <vector>

namespace {

// ---------------------------------------------------------------- model constants
constexpr double T_REF = 4e-9;        // 250 MHz
constexpr double ALPHA = 0.7;         // dln f / dln I of the ring
constexpr double I0 = 1.75e-3;        // base ring current
constexpr double ILSB = 193e-9;       // DAC LSB
constexpr double IP_KP1 = 369e-6;     // pump slope at kp = 1
constexpr double KP_SCALE[4] = {0.70 / 0.85, 1.0, 1.0 / 0.85, 1.2 / 0.85};
constexpr double TAU = 38.3e-12;      // TDC delay
constexpr double F0 = 6.78e9;         // band 0 at code 0
constexpr int DIV_HIGH = 8;           // ring cycles div stays high
// I0's start from power-up, fitted to the bias's start-up run at ss, 0 C (the slowest point): its
// sum of I0 and DAC came within 1%, ten and one DAC step after 21.20, 28.16 and 35.89 us, which
// an exponential of 3.36 us (from the last two) that starts at 5.75 us gives within 0.1 us
constexpr double BIAS_TD = 5.75e-6;
constexpr double BIAS_TAU = 3.36e-6;
constexpr uint16_t TWAIT_RST = 16384; // the start wait's reset value (rtl/idl_regs.sv)

// Addresses of the register block (idl_regs)
enum : uint8_t {
    A_CTRL = 0x00, A_N = 0x01, A_KI = 0x02, A_KP = 0x03, A_STATUS = 0x09, A_BAND = 0x0A,
    A_DAC = 0x0B, A_BSEL = 0x0C, A_CSTART = 0x0D, A_C0 = 0x08, A_LDCOUNT = 0x0F, A_QDN = 0x20,
    A_QUP = 0x40, A_TWAIT = 0x60
};

// I0/Ilsb of the model's ring, written to C0 as bring-up code writes the design's value: the
// shares are then in the logic's own units of the ring current, and a share "5% off" moves the
// hop's code step by 5%
constexpr uint16_t C0_LSB = uint16_t(I0 / ILSB + 0.5);   // 9067

struct Ring {
    double fb[32];       // F(band) at code 0
    double scale = 1.0;  // a case's shift of the whole ring (short ring, a band placed)
    Ring() {
        uint32_t s = 0x1234567u;   // fixed seed: the band steps' errors
        double lnf = std::log(F0);
        for (int b = 0; b < 32; ++b) {
            fb[b] = std::exp(lnf);
            s = s * 1664525u + 1013904223u;
            double u = ((s >> 8) & 0xFFFF) / 32767.5 - 1.0;   // -1..1
            double step = (0.04 - 0.02 * std::min(b, 30) / 30.0) * (1.0 + 0.1 * u);
            lnf -= step;
        }
    }
    double current(double code) const { return I0 + code * ILSB; }
    double f(int band, double code) const {
        return scale * fb[band] * std::pow(current(code) / I0, ALPHA);
    }
    // the share q_up (added on a hop b -> b+1) and q_dn (removed on b+1 -> b) that keep f
    double q_up_true(int b) const { return std::pow(fb[b] / fb[b + 1], 1.0 / ALPHA) - 1.0; }
    double q_dn_true(int b) const { return 1.0 - std::pow(fb[b + 1] / fb[b], 1.0 / ALPHA); }
};

struct Sim {
    Vidl_ctrl* top = nullptr;
    Ring ring;
    int n_div = 20;            // the divider's ratio: p from the logic, 16 + p
    // time and events
    double t = 0.0;
    long ref_k = 0;            // index of the next ref rising edge
    bool ref_high = false;
    double phase = 0.0;        // ring cycles since the last div rise
    bool div_high = false;
    bool div_stopped = false;
    double t_bit = 1e9;        // next TDC bit update
    int bit_next = 0;
    // PFD and TDC
    int pfd = 0;
    double v_ds = 0.0;
    int y_ds = 1;
    double e_last = 0.0;       // last e (s)
    long n_div_edges = 0;
    // disturbance m(t) = m0 * (1 + drift*(cycles since drift_k0))
    double m0 = 1.0, drift = 0.0;
    long drift_k0 = 0;
    // the bias's start (case bias_start): I0 rises from reset's release
    bool bias_ramp = false;
    double t_up = 0.0;         // reset's release
    long k_up = 0;             // the ref edge count at reset's release
    // monitor
    bool watch = false;
    double max_abs_e = 0.0;
    long cycles = 0;
    std::function<void()> probe;   // a case's check after each ref edge

    double m_now() const { return m0 * (1.0 + drift * double(ref_k - drift_k0)); }

    // the divider's phase in div cycles: its edges and the part of the present cycle
    double div_phase() const { return double(n_div_edges) + phase / n_div; }

    double i0_now() const {
        double x = t - t_up - BIAS_TD;
        return (!bias_ramp) ? I0 : (x <= 0.0 ? 0.0 : I0 * (1.0 - std::exp(-x / BIAS_TAU)));
    }

    double f_ring() const {
        int band = top->band & 31;
        double code = top->dac & 1023;
        double fr, kc;
        if (!bias_ramp) {
            fr = ring.f(band, code) * m_now();
            kc = ALPHA * fr / ring.current(code);
        } else {   // the same law with the present I0
            double cur = i0_now() + code * ILSB;
            fr = ring.scale * ring.fb[band] * std::pow(cur / I0, ALPHA) * m_now();
            kc = ALPHA * fr / cur;
        }
        double ip = IP_KP1 * KP_SCALE[top->kp & 3];
        return fr + pfd * kc * ip;
    }

    void eval() { top->eval(); }

    void on_div_rise() {
        div_high = true;
        top->div = 1;
        // e against the nearest ref edge, then the delta-sigma TDC
        double tr = std::round(t / T_REF) * T_REF;
        double e = t - tr;
        e_last = e;
        n_div_edges++;
        if (watch) max_abs_e = std::max(max_abs_e, std::fabs(e));
        double u = std::clamp(e / TAU, -1.0, 1.0);
        v_ds += u - y_ds;
        y_ds = (v_ds >= 0.0) ? 1 : -1;
        bit_next = (y_ds > 0) ? 1 : 0;
        t_bit = t + T_REF / 2;
        if (top->pen) pfd = std::max(pfd - 1, -1); else pfd = 0;
        eval();
    }

    // advance to the next ref rising edge and process it (and everything before it)
    void step_ref() {
        const double t_rise = ref_k * T_REF;
        for (;;) {
            const double f = f_ring();
            double t_ev = t_rise;
            int ev = 0;   // 0 ref rise, 1 ref fall, 2 div rise, 3 div fall, 4 bit
            if (ref_high) {
                double t_fall = (ref_k - 1) * T_REF + T_REF / 2;
                if (t_fall < t_ev) { t_ev = t_fall; ev = 1; }
            }
            if (!div_stopped) {
                double target = div_high ? DIV_HIGH : n_div;
                double t_d = t + (target - phase) / f;
                if (t_d < t_ev) { t_ev = t_d; ev = div_high ? 3 : 2; }
            }
            if (t_bit < t_ev) { t_ev = t_bit; ev = 4; }
            if (!div_stopped) phase += f * (t_ev - t);
            t = t_ev;
            switch (ev) {
                case 0:
                    ref_high = true;
                    top->ref_clk = 1;
                    if (top->pen) pfd = std::min(pfd + 1, 1); else pfd = 0;
                    eval();
                    n_div = 16 + (top->p & 15);
                    ref_k++;
                    cycles++;
                    if (probe) probe();
                    return;
                case 1:
                    ref_high = false;
                    top->ref_clk = 0;
                    eval();
                    break;
                case 2:
                    phase = 0.0;
                    on_div_rise();
                    break;
                case 3:
                    div_high = false;
                    top->div = 0;
                    eval();
                    break;
                case 4:
                    top->tdc_bit = bit_next;
                    t_bit = 1e9;
                    eval();
                    break;
            }
        }
    }

    void run(long n) { for (long i = 0; i < n; ++i) step_ref(); }

    // a bus write: set up before a rising edge, held for one edge
    void write(uint8_t a, uint16_t d) {
        top->reg_we = 1; top->reg_addr = a; top->reg_wdata = d;
        step_ref();
        top->reg_we = 0;
        step_ref();
    }
    // a share is ready three edges after its address, the other registers one edge after it
    uint16_t read(uint8_t a) {
        const bool share = (a & 0xE0) == A_QDN || (a & 0xE0) == A_QUP;
        top->reg_addr = a;
        step_ref();
        step_ref();
        if (share) step_ref();
        return top->reg_rdata;
    }
    int state() { return (read(A_STATUS) >> 4) & 7; }

    // run until pred() or max cycles; returns true if pred became true
    bool run_until(const std::function<bool()>& pred, long max_cycles) {
        for (long i = 0; i < max_cycles; ++i) {
            step_ref();
            if (pred()) return true;
        }
        return false;
    }

    void reset() {
        top->ref_clk = 0; top->div = 0; top->rst_n = 1; eval();
        top->rst_n = 0; top->reg_we = 0; top->reg_addr = 0; top->reg_wdata = 0;
        top->tdc_bit = 0; eval();
        run(4);
        top->rst_n = 1; eval();
        t_up = t;
        k_up = cycles;
        run(4);
    }
};

// ---------------------------------------------------------------- checks and cases
int g_failures = 0;
bool g_calfail_flagged = false;

struct Case {
    std::string name;
    std::vector<std::string> misses;
    std::string notes;
    void check(bool ok, const std::string& what) { if (!ok) misses.push_back(what); }
    void end() {
        g_failures += int(misses.size());
        std::printf("case %-22s %s", name.c_str(), misses.empty() ? "pass" : "FAIL");
        if (!notes.empty()) std::printf(" (%s)", notes.c_str());
        for (auto& m : misses) std::printf("; miss: %s", m.c_str());
        std::printf("\n");
        std::fflush(stdout);
    }
};

std::string fmt(const char* f, ...) {
    char buf[4096];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

// the band whose mid-code frequency is nearest N*fref; tie: the two are within 3 counts
int nearest_band(const Ring& r, int n, bool* tie, int* second) {
    double tgt = n * 250e6;
    int best = 0, sec = 1;
    for (int b = 0; b < 32; ++b) {
        double d = std::fabs(r.f(b, 512) - tgt);
        if (d < std::fabs(r.f(best, 512) - tgt)) { sec = best; best = b; }
        else if (b != best && d < std::fabs(r.f(sec, 512) - tgt)) sec = b;
    }
    double d0 = std::fabs(r.f(best, 512) - tgt), d1 = std::fabs(r.f(sec, 512) - tgt);
    *tie = (d1 - d0) / tgt * 8192.0 < 3.0;
    *second = sec;
    return best;
}

// CTRL as bring-up writes it: run, hop_en, gear_en, rate_en (the register's reset value with run
// set). Study switches: IDL_NOGEAR clears gear_en, IDL_NORATE clears rate_en.
uint16_t ctrl_run() {
    uint16_t v = 0xF;
    if (std::getenv("IDL_NOGEAR")) v &= uint16_t(~4u);
    if (std::getenv("IDL_NORATE")) v &= uint16_t(~8u);
    return v;
}

constexpr long CAL_MAX = 400000;    // calibration (about 156,000 cycles) and acquisition

// start the loop at N and wait for lock; returns the cycle count or -1
long start_and_lock(Sim& s, int n, long max_cycles = CAL_MAX) {
    s.write(A_N, n);
    s.write(A_C0, C0_LSB);
    s.write(A_CTRL, ctrl_run());
    long c0 = s.cycles;
    bool ok = s.run_until([&] { return s.top->lock || s.top->cal_fail; }, max_cycles);
    return (ok && s.top->lock) ? s.cycles - c0 : -1;
}

// hold for w windows: lock kept, no lol, |e| < tau, code inside [16, 1007]
void hold_checks(Sim& s, Case& c, int windows, const char* when) {
    s.watch = true; s.max_abs_e = 0.0;
    bool lock_kept = true, code_ok = true;
    for (long i = 0; i < 256L * windows; ++i) {
        s.step_ref();
        if (!s.top->lock || s.top->lol) lock_kept = false;
        int code = s.top->dac & 1023;
        if (code < 16 || code > 1007) code_ok = false;
    }
    s.watch = false;
    c.check(lock_kept, fmt("lock not held over %d windows %s", windows, when));
    c.check(code_ok, fmt("code outside 16..1007 %s", when));
    c.check(s.max_abs_e < TAU, fmt("|e| reached %.1f ps %s (tau %.1f ps)", s.max_abs_e * 1e12,
                                   when, TAU * 1e12));
}

void case_cold(Vidl_ctrl* top, int n) {
    Case c{fmt("cold_n%d", n)};
    Sim s; s.top = top; s.reset();
    bool tie; int sec;
    int nb = nearest_band(s.ring, n, &tie, &sec);
    long tl = start_and_lock(s, n);
    c.check(tl >= 0, "no lock");
    int bsel = s.read(A_BSEL);
    c.check(bsel == nb || (tie && bsel == sec), fmt("band %d chosen, nearest %d", bsel, nb));
    c.check((s.top->p & 15) == n - 16, "p is not N - 16");
    c.check(!s.top->cal_fail, "cal_fail set");
    if (tl >= 0) hold_checks(s, c, 16, "after lock");
    c.notes = fmt("band %d, nearest %d, start code %d, locked after %ld cycles, code %d, max |e| %.1f ps",
                  bsel, nb, s.read(A_CSTART), tl, s.top->dac, s.max_abs_e * 1e12);
    c.end();
}

// R4: N*fref placed a third of a band step from a band's mid code, with neighbours inside
// bp*fv; the search runs with pen low, so the nearest band must be chosen.
void case_band_inside(Vidl_ctrl* top) {
    Case c{"band_inside_bp"};
    Sim s; s.top = top; s.reset();
    const int n = 22, b0 = 9;
    double tgt = n * 250e6;
    double step = std::log(s.ring.fb[b0] / s.ring.fb[b0 + 1]);
    // band b0's mid code a third of a step above N*fref
    s.ring.scale = tgt * std::exp(step / 3.0) / (s.ring.fb[b0] * std::pow(s.ring.current(512) / I0, ALPHA));
    bool tie; int sec;
    int nb = nearest_band(s.ring, n, &tie, &sec);
    double kc = ALPHA * tgt / s.ring.current(512);
    double bpfv = kc * IP_KP1;
    int inside = 0;
    for (int b = 0; b < 32; ++b) if (std::fabs(s.ring.f(b, 512) - tgt) < bpfv) inside++;
    long tl = start_and_lock(s, n);
    int bsel = s.read(A_BSEL);
    c.check(nb == b0, "bench: placed band is not the nearest");
    c.check(bsel == nb, fmt("band %d chosen, nearest %d", bsel, nb));
    c.check(inside >= 3, "bench: fewer than 3 bands inside bp*fv");
    c.check(tl >= 0, "no lock");
    if (tl >= 0) hold_checks(s, c, 8, "after lock");
    c.notes = fmt("N %d, %d bands within bp*fv (%.0f MHz) of N*fref, band %d chosen, nearest %d",
                  n, inside, bpfv / 1e6, bsel, nb);
    c.end();
}

// A ring short of the range by less than bp*fv: band 0 at code 1023 runs 1.5% under N*fref.
void case_short_ring(Vidl_ctrl* top) {
    Case c{"short_ring"};
    Sim s; s.top = top; s.reset();
    const int n = 24;
    double tgt = n * 250e6;
    s.ring.scale = tgt * 0.985 / (s.ring.fb[0] * std::pow(s.ring.current(1023) / I0, ALPHA));
    s.write(A_N, n);
    s.write(A_C0, C0_LSB);
    s.write(A_CTRL, ctrl_run());
    bool pen_seen = false;
    bool flagged = s.run_until([&] { pen_seen |= s.top->pen; return s.top->cal_fail; }, CAL_MAX);
    c.check(flagged, "cal_fail not set");
    s.run(4096);
    c.check(s.top->cal_fail, "cal_fail did not stay");
    c.check(!pen_seen && !s.top->pen, "pen rose");
    c.check(!s.top->lock, "lock set");
    g_calfail_flagged = flagged && s.top->cal_fail;
    c.notes = fmt("N 24, ring's top 1.5%% short, cal_fail %s after %ld cycles", flagged ? "set" : "not set", s.cycles);
    c.end();
}

// R5: a slipping loop. In lock the ring steps 20% fast, beyond the proportional path's reach
// (bp*fv is about 14% of fv); lol within two windows.
void case_slip(Vidl_ctrl* top) {
    Case c{"slip"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    s.run(1024);
    c.check(s.top->lock && !s.top->lol, "not locked before the step");
    s.m0 = 1.20;
    long k0 = s.cycles;
    long n0 = s.n_div_edges;
    bool got = s.run_until([&] { return s.top->lol; }, 2 * 256 + 8);
    long dt = s.cycles - k0;
    c.check(got, "lol not set within two windows");
    c.check(!s.top->lock, "lock still set");
    c.notes = fmt("ring 20%% fast at cycle %ld, lol after %ld cycles, %ld div edges in them", k0, dt,
                  s.n_div_edges - n0);
    c.end();
}

// R5: a stopped divider: lol within two windows.
void case_div_stop(Vidl_ctrl* top) {
    Case c{"div_stopped"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    s.run(1024);
    c.check(s.top->lock && !s.top->lol, "not locked before the stop");
    s.div_stopped = true;
    long k0 = s.cycles;
    bool got = s.run_until([&] { return s.top->lol; }, 2 * 256 + 8);
    c.check(got, "lol not set within two windows");
    c.check(!s.top->lock, "lock still set");
    c.notes = fmt("div stopped at cycle %ld, lol after %ld cycles", k0, s.cycles - k0);
    c.end();
}

// R6: a band hop while the ring drifts ppm parts per million of f a reference cycle; each hop
// case runs at 2, 3 and 4 ppm, so that the hop lands at other phases of the loop's dither. These
// rates keep the tracking error (rate x tau/Ki) inside the lock detector's density window alone
// (1/2 +- 1/16 is |mean e| <= tau/8: about 4.6 ppm a cycle at Ki = 1/2); the specification's
// ramp (0 to 105 C and back in 100 us, about 7% of f each way, so about 5.6 ppm) is past it, a
// finding of its own (doc/notes/rtl-ramp-density.md). dir +1: the ring drifts fast, the code falls
// to the bottom 5% and the band steps up (slower); dir -1: the other way.
// stale: the share is written 5% off the ring's true share before the drift starts (too much
// current added on the hop to the slower band, too little removed on the hop to the faster
// one); the hop must stay inside tau and keep lock (design review R6). Otherwise the hop uses
// the share the band search calibrated, and must stay within the architecture's hop budget
// (a residual <= 2 MHz, a phase excursion <= 20 ps; section Logic).
// Both: lock kept over the 2,048 cycles after the hop, and the share rewritten from the settled
// code within 1.5% of the true share.
void case_hop(Vidl_ctrl* top, int dir, bool stale, int ppm) {
    Case c{fmt("%s%s_%dppm", stale ? "hop5_" : "hop_", dir > 0 ? "to_slower" : "to_faster", ppm)};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    int b = s.top->band;
    int bnd = dir > 0 ? b : b - 1;                  // boundary crossed
    uint8_t a = dir > 0 ? uint8_t(A_QUP + bnd) : uint8_t(A_QDN + bnd);
    double q_true = dir > 0 ? s.ring.q_up_true(bnd) : s.ring.q_dn_true(bnd);
    uint16_t q_cal = s.read(a);
    uint16_t q_used = q_cal;
    if (stale) {
        double off = dir > 0 ? 1.05 : 0.95;
        if (const char* o = std::getenv("IDL_HOP_OFF")) off = std::atof(o);   // for studies
        q_used = uint16_t(std::lround(q_true * off * 65536.0));
        s.write(a, q_used);
        c.check(s.read(a) == q_used, "share write not read back");
    }
    s.drift = dir * ppm * 1e-6;
    s.drift_k0 = s.ref_k;
    bool hopped = s.run_until([&] { return int(s.top->band) != b; }, 60000);
    c.check(hopped, "no hop within 60,000 cycles");
    c.check(!hopped || int(s.top->band) == b + dir, "hop to the wrong band");
    const int b_after = s.top->band;
    // the residual step at the ring: the share's error times the current, through Kc
    double code = s.top->dac & 1023;
    double f_now = s.ring.f(s.top->band & 31, code) * s.m_now();
    double resid = std::fabs(q_used / 65536.0 - q_true) * s.ring.current(code) *
                   ALPHA * f_now / s.ring.current(code);
    // e is watched until lol: then the sequencer calibrates again with the loop open, and e no
    // longer belongs to the hop (a window bad only in density clears lock but the loop runs on)
    s.watch = true; s.max_abs_e = 0.0;
    bool kept = true, no_lol = true;
    int lost_at = -1, lol_at = -1;
    for (int i = 0; i < 2048; ++i) {
        s.step_ref();
        if (kept && !s.top->lock) { kept = false; lost_at = i; }
        if (no_lol && s.top->lol) { no_lol = false; lol_at = i; s.watch = false; }
        if (std::getenv("IDL_TRACE"))   // for the plot (make logic-plot)
            std::printf("trace %s %d %d %d %.3f %d\n", c.name.c_str(), i, s.top->band, s.top->dac,
                        s.e_last * 1e12, s.top->lock);
    }
    s.watch = false;
    const double lim = stale ? TAU : 20e-12;
    c.check(kept, fmt("lock cleared %d cycles after the hop", lost_at));
    c.check(no_lol, fmt("lol %d cycles after the hop", lol_at));
    c.check(s.max_abs_e < lim, fmt("|e| reached %.2f ps after the hop (limit %.2f ps)",
                                   s.max_abs_e * 1e12, lim * 1e12));
    uint16_t q_new = s.read(a);
    double err_cal = (q_cal / 65536.0 - q_true) / q_true;
    double err_used = (q_used / 65536.0 - q_true) / q_true;
    double err_new = (q_new / 65536.0 - q_true) / q_true;
    c.check(q_new != q_used, "share not rewritten after the hop");
    c.check(std::fabs(err_new) < 0.015, fmt("rewritten share %.2f%% off", err_new * 100));
    c.notes = fmt("band %d to %d, share calibrated %.2f%% off, used %.2f%% off (a %.1f MHz step), "
                  "rewritten %.2f%% off, max |e| %.2f ps",
                  b, b_after, err_cal * 100, err_used * 100, resid / 1e6, err_new * 100,
                  s.max_abs_e * 1e12);
    c.end();
}

// Bad register writes: N of 15 and 25, Ki of 0, N and TWAIT written while locked; refused with a flag,
// nothing started, nothing lost. Then a stop, a bad N while stopped (no search), a good N and a
// start: locks at the new N.
void case_bad_writes(Vidl_ctrl* top) {
    Case c{"bad_writes"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    int band0 = s.top->band;
    auto flag = [&] { return (s.read(A_STATUS) >> 3) & 1; };
    auto clear = [&] { s.write(A_STATUS, 1 << 3); };
    struct W { uint8_t a; uint16_t d; uint16_t keep; const char* what; };
    const W ws[] = {{A_N, 15, 20, "N 15"}, {A_N, 25, 20, "N 25"}, {A_KI, 0, 32, "Ki 0"},
                    {A_N, 22, 20, "N 22 while locked"},
                    {A_TWAIT, 100, TWAIT_RST, "TWAIT while locked"}};
    for (const W& w : ws) {
        s.write(w.a, w.d);
        c.check(flag() == 1, fmt("%s not flagged", w.what));
        c.check(s.read(w.a) == w.keep, fmt("%s changed the register", w.what));
        c.check(s.top->lock && !s.top->lol, fmt("%s lost lock", w.what));
        c.check(s.state() == 3, fmt("%s left the lock state", w.what));
        clear();
        c.check(flag() == 0, "bad_write not cleared");
    }
    hold_checks(s, c, 4, "after the bad writes");
    c.check(int(s.top->band) == band0, "band moved");
    // stop, then a bad N while stopped: no search
    s.write(A_CTRL, ctrl_run() & ~1);
    s.run(16);
    c.check(s.state() == 0 && !s.top->pen, "stop did not return to idle");
    s.write(A_N, 15);
    c.check(flag() == 1, "N 15 while stopped not flagged");
    bool searched = false;
    for (int i = 0; i < 2048; ++i) { s.step_ref(); if (s.top->pen) searched = true; }
    c.check(s.state() == 0 && !searched, "a bad N started something");
    c.check(s.read(A_N) == 20, "N changed");
    clear();
    long tl2 = start_and_lock(s, 22);
    c.check(s.read(A_N) == 22, "N 22 while stopped refused");
    c.check(tl2 >= 0, "no lock at N 22 after the stop");
    c.check(s.read(A_KI) == 32, "Ki lost");
    if (tl2 >= 0) hold_checks(s, c, 4, "at N 22");
    c.notes = fmt("5 bad writes while locked, 1 while stopped; relocked at N 22 after %ld cycles", tl2);
    c.end();
}

// Design review L3: a pinned code must not pass as locked. In lock, band and code are held by
// the override registers with the code 8 codes short: the loop is type I on the proportional
// path alone, counts right and sits at e = 8*g/bp (about 17 ps, density about 0.7). Lock must
// clear within two windows, with no lol (the count is right); released, the loop locks again.
void case_pinned_code(Vidl_ctrl* top) {
    Case c{"pinned_code"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    s.run(1024);
    int band = s.top->band, code = s.top->dac;
    s.write(0x05, band);
    s.write(0x06, code - 8);
    s.write(0x04, 3);            // band and code from the overrides
    long k0 = s.cycles;
    bool cleared = s.run_until([&] { return !s.top->lock; }, 2 * 256 + 8);
    long dt = s.cycles - k0;
    s.run(1024);
    double e_pinned = s.e_last;
    c.check(cleared, "lock not cleared within two windows on a pinned code");
    c.check(!s.top->lol, "lol set on a pinned code that counts right");
    c.check(!s.top->lock, "lock set again while pinned");
    s.write(0x04, 0);
    s.write(A_STATUS, 1 << 1);   // clear lol, if any
    bool relocked = s.run_until([&] { return s.top->lock != 0; }, 64 * 256);
    c.check(relocked, "no lock after the overrides were released");
    c.notes = fmt("code held 8 short at %d: lock cleared after %ld cycles, e %.1f ps while pinned, relocked %s",
                  code - 8, dt, e_pinned * 1e12, relocked ? "yes" : "no");
    c.end();
}

// Design review of the second loop, M5: no reset of the integral filter may write the share
// table. In lock at N = 20 the ring drifts 3 ppm of f a cycle until the band hops to the slower
// band and the share of the boundary crossed is rewritten. Then the loop is reset in one of four
// ways: a stop (run written 0), a loss of lock (div stopped), a loss of lock in ACQ (code pinned
// 8 short by the overrides, so lock clears with the count right, then the ring 20% fast: lock has
// been held, so the first wrong window raises lol and a new search starts, review of the third
// loop, N3), or an acquisition time-out (a stop and a start, then the ring 20% fast as soon as the
// search ends, so that the loop never locks and 64 windows count wrong in ACQ). The whole table is
// read back after lock, after the rewrite and after the reset: only the crossed boundary may
// differ from the first read, and the reset may change nothing (after the time-out, nothing may
// differ from the table read in ACQ, since the search before it calibrated its boundaries
// again). Then the ring and the registers are put back and the loop is started again; a second
// hop's rewrite must still reach the table.
struct ShareTable {
    uint16_t dn[32], up[32];
};

ShareTable read_table(Sim& s) {
    ShareTable t;
    for (int b = 0; b < 32; ++b) {
        t.dn[b] = s.read(uint8_t(A_QDN + b));
        t.up[b] = s.read(uint8_t(A_QUP + b));
    }
    return t;
}

// the boundaries whose pair differs, with both pairs
std::string table_diff(const ShareTable& a, const ShareTable& b, int except) {
    std::string d;
    for (int i = 0; i < 32; ++i)
        if (i != except && (a.dn[i] != b.dn[i] || a.up[i] != b.up[i]))
            d += fmt("%sboundary %d %u/%u to %u/%u", d.empty() ? "" : ", ", i, a.dn[i], a.up[i],
                     b.dn[i], b.up[i]);
    return d;
}

// hop to the slower band at ppm and wait for the rewrite of the boundary crossed; returns it or -1
int hop_and_rewrite(Sim& s, Case& c, int ppm, const char* when) {
    const int b = s.top->band;
    const uint16_t dn0 = s.read(uint8_t(A_QDN + b)), up0 = s.read(uint8_t(A_QUP + b));
    s.drift = ppm * 1e-6;
    s.drift_k0 = s.ref_k;
    bool hopped = s.run_until([&] { return int(s.top->band) != b; }, 60000);
    c.check(hopped && int(s.top->band) == b + 1, fmt("no hop to the slower band %s", when));
    if (!hopped) return -1;
    s.run(2048);   // the rewrite starts 1,536 div edges after the hop
    bool rewritten = s.read(uint8_t(A_QDN + b)) != dn0 || s.read(uint8_t(A_QUP + b)) != up0;
    c.check(rewritten, fmt("boundary %d not rewritten %s", b, when));
    return rewritten ? b : -1;
}

enum class LoopReset { stop, lol, lol_acq, timeout };

void case_share_reset(Vidl_ctrl* top, LoopReset how) {
    const char* what = how == LoopReset::stop    ? "stop"
                     : how == LoopReset::lol     ? "loss of lock"
                     : how == LoopReset::lol_acq ? "loss of lock in ACQ" : "acquisition time-out";
    Case c{how == LoopReset::stop    ? "share_reset_stop"
         : how == LoopReset::lol     ? "share_reset_lol"
         : how == LoopReset::lol_acq ? "share_reset_lol_acq" : "share_reset_timeout"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    if (tl < 0) { c.end(); return; }
    const ShareTable t_lock = read_table(s);
    const int bnd = hop_and_rewrite(s, c, 3, "after lock");
    if (bnd < 0) { c.end(); return; }
    const ShareTable t_rw = read_table(s);
    std::string d = table_diff(t_lock, t_rw, bnd);
    c.check(d.empty(), "the rewrite changed " + d);

    // the reset of the integral filter
    const double m_run = s.m_now();
    ShareTable t_base = t_rw;
    if (how == LoopReset::stop) {
        s.write(A_CTRL, ctrl_run() & ~1);
    } else if (how == LoopReset::lol) {
        s.div_stopped = true;
        bool got = s.run_until([&] { return s.top->lol; }, 2 * 256 + 8);
        c.check(got, "lol not set within two windows");
    } else if (how == LoopReset::lol_acq) {
        s.m0 = m_run; s.drift = 0.0;
        s.write(0x05, s.top->band);
        s.write(0x06, s.top->dac - 8);
        s.write(0x04, 3);
        bool cleared = s.run_until([&] { return !s.top->lock; }, 2 * 256 + 8);
        c.check(cleared && s.state() == 2 && !s.top->lol, "no ACQ with the count right on a pinned code");
        s.m0 = 1.20 * m_run;
        s.write(0x04, 0);
        bool searched = false;
        for (long i = 0; i < 3L * 256 && !searched; i += 2) searched = s.state() == 1;
        c.check(searched, "no new search within 3 windows of the wrong count in ACQ");
        c.check(s.top->lol, "no lol on a wrong count in ACQ after lock was held");
    } else {
        s.m0 = m_run; s.drift = 0.0;
        s.write(A_CTRL, ctrl_run() & ~1);
        s.run(16);
        s.write(A_CTRL, ctrl_run());
        bool in_acq = s.run_until([&] { return s.top->pen != 0; }, CAL_MAX);
        s.m0 = 1.20 * m_run;
        c.check(in_acq && s.state() == 2, "no ACQ after the new search");
        t_base = read_table(s);
        bool searched = false;
        for (long i = 0; i < 70L * 256 && !searched; i += 2) searched = s.state() == 1;
        c.check(searched, "no new search within 70 windows in ACQ");
        c.check(!s.top->lol, "lol set in ACQ with no lock held since the start");
    }
    s.run(64);
    c.check(!s.top->pen, "the loop still runs after the reset");
    const ShareTable t_after = read_table(s);
    if (how == LoopReset::timeout) {
        d = table_diff(t_base, t_after, -1);
        c.check(d.empty(), fmt("after the %s: ", what) + d);
    } else {
        d = table_diff(t_lock, t_after, bnd);
        c.check(d.empty(), fmt("after the %s: ", what) + d);
        c.check(t_after.dn[bnd] == t_rw.dn[bnd] && t_after.up[bnd] == t_rw.up[bnd],
                fmt("the rewritten pair of boundary %d went to %u/%u", bnd, t_after.dn[bnd],
                    t_after.up[bnd]));
    }

    // the crossing still works: a new start, lock, a second hop and its rewrite
    s.div_stopped = false;
    s.m0 = m_run; s.drift = 0.0;
    s.write(0x04, 0);
    s.write(A_CTRL, ctrl_run() & ~1);
    s.write(A_STATUS, 1 << 1);
    s.run(16);
    long tl2 = start_and_lock(s, 20);
    c.check(tl2 >= 0, "no lock after the new start");
    int bnd2 = (tl2 >= 0) ? hop_and_rewrite(s, c, 3, "after the new start") : -1;
    c.notes = fmt("hop at boundary %d, its pair %u/%u to %u/%u; boundary 0 %u/%u after lock, %u/%u "
                  "after the %s; after a new start the rewrite of boundary %d %s",
                  bnd, t_lock.dn[bnd], t_lock.up[bnd], t_rw.dn[bnd], t_rw.up[bnd], t_lock.dn[0],
                  t_lock.up[0], t_after.dn[0], t_after.up[0], what, bnd2,
                  bnd2 >= 0 ? "reached the table" : "did not reach the table");
    c.end();
}

// An override held in lock: band and code pinned by the override registers, the code 8 short (as
// in pinned_code), for 32 windows. With the code 8 short the bit's density is about 0.7, so a
// filter left running behind the overrides climbs to the top of its code and hops. While held, no
// share may be rewritten (the table read back at the release must equal the one read at lock) and
// no hop may happen: the filter's band, read as BAND through the hold and taken from the band port
// at the release, must stay the band held. At the release the loop resumes from the band and code
// held, so it must lock again in that band within the lock detector's two windows after the
// release, plus the partial window in which the release falls.
void case_share_override(Vidl_ctrl* top) {
    Case c{"share_override"};
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    c.check(tl >= 0, "no lock");
    if (tl < 0) { c.end(); return; }
    const ShareTable t_lock = read_table(s);
    const int band = s.top->band, code = s.top->dac;
    s.write(0x05, band);
    s.write(0x06, code - 8);
    s.write(0x04, 3);

    // the hold, with BAND on the bus
    s.top->reg_addr = A_BAND;
    int band_moved = -1;
    long k_moved = -1;
    for (long i = 0; i < 32L * 256; ++i) {
        s.step_ref();
        const int b_read = s.top->reg_rdata & 31;
        if (i >= 2 && k_moved < 0 && b_read != band) { k_moved = i; band_moved = b_read; }
    }

    // the release, then the first lock after it
    long k_relock = -1;
    int band_relock = -1;
    s.probe = [&] {
        if (k_relock < 0 && s.top->lock) { k_relock = s.cycles; band_relock = s.top->band; }
    };
    const long k_release = s.cycles + 1;
    s.write(0x04, 0);
    const int band_rel = s.top->band;
    const ShareTable t_rel = read_table(s);
    std::string d = table_diff(t_lock, t_rel, -1);
    c.check(d.empty(), "changed while the overrides were held: " + d);
    c.check(k_moved < 0, fmt("BAND read %d while band %d was held, %ld cycles into the hold",
                             band_moved, band, k_moved));
    c.check(band_rel == band, fmt("band %d at the release, band %d held", band_rel, band));
    s.write(A_STATUS, 1 << 1);
    bool relocked = s.run_until([&] { return s.top->lock != 0; }, CAL_MAX);
    s.probe = nullptr;
    c.check(relocked, "no lock after the overrides were released");
    const long relock_after = k_relock >= 0 ? k_relock - k_release : -1;
    c.check(relock_after >= 0 && relock_after <= 3 * 256 + 8,
            fmt("lock again %ld cycles after the release, later than 3 x 256 + 8", relock_after));
    c.check(k_relock < 0 || band_relock == band,
            fmt("lock again in band %d, band %d held", band_relock, band));
    c.notes = fmt("band %d and code %d held for 32 windows, band %d at the release; table %s; "
                  "lol %d, lock again %ld cycles after the release, in band %d",
                  band, code - 8, band_rel, d.empty() ? "unchanged" : "changed", int(s.top->lol),
                  relock_after, band_relock);
    c.end();
}

// A stop in the middle of a search, a new N and a start: the old search is dropped and the
// loop locks at the new N in its nearest band.
void case_stop_in_search(Vidl_ctrl* top) {
    Case c{"stop_in_search"};
    Sim s; s.top = top; s.reset();
    s.write(A_N, 20);
    s.write(A_C0, C0_LSB);
    s.write(A_CTRL, ctrl_run());
    s.run(50000);
    c.check(s.state() == 1, "not searching 50,000 cycles after the start");
    s.write(A_CTRL, ctrl_run() & ~1);
    s.run(16);
    c.check(s.state() == 0, "stop did not return to idle");
    bool tie; int sec;
    int nb = nearest_band(s.ring, 24, &tie, &sec);
    long tl = start_and_lock(s, 24);
    int bsel = s.read(A_BSEL);
    c.check(tl >= 0, "no lock at N 24");
    c.check(bsel == nb || (tie && bsel == sec), fmt("band %d chosen, nearest %d", bsel, nb));
    if (tl >= 0) hold_checks(s, c, 4, "at N 24");
    c.notes = fmt("stopped 50,000 cycles into the search at N 20; at N 24 band %d, nearest %d, locked after %ld cycles",
                  bsel, nb, tl);
    c.end();
}

// The bias's start after power-up (signoff/pending, bias-start): I0 rises from reset's release as
// the transistor bias's does at ss, 0 C, and the start is written at once. The search must not
// begin before TWAIT cycles after reset (state WAIT until then, read in STATUS every two cycles)
// and must begin when they end; its first count (32 cycles later) must see I0 within one DAC step
// of its final value; the loop must lock in the nearest band. The ring is placed (as in
// band_inside_bp) with band 20's mid code a third of a band step above N*fref at N = 20, four
// bands slower than band 16, the binary search's first count: counted while I0 rises (from 0 for
// 5.75 us, then 3.36 us), band 16 reads about a fifth slow, below N*fref, and the search goes to
// the faster half; the second pass (b*, b*+1) can mend one band, not four. The same start with
// TWAIT written 0 is the case's control: it must go wrong (another band chosen, or cal_fail), or
// the ring's start would not bear on the search.
void case_bias_start(Vidl_ctrl* top) {
    Case c{"bias_start"};
    const int n = 20, b0 = 20;
    auto place = [&](Sim& s) {
        double tgt = n * 250e6;
        double step = std::log(s.ring.fb[b0] / s.ring.fb[b0 + 1]);
        s.ring.scale = tgt * std::exp(step / 3.0) /
                       (s.ring.fb[b0] * std::pow(s.ring.current(512) / I0, ALPHA));
    };
    int band_nowait = -1;
    bool fail_nowait = false;
    {
        Sim s; s.top = top; s.bias_ramp = true; place(s); s.reset();
        s.write(A_TWAIT, 0);
        c.check(s.read(A_TWAIT) == 0, "bench: TWAIT 0 not taken while stopped");
        start_and_lock(s, n);
        fail_nowait = s.top->cal_fail;
        band_nowait = s.read(A_BSEL);
    }
    Sim s; s.top = top; s.bias_ramp = true; place(s); s.reset();
    bool tie; int sec;
    int nb = nearest_band(s.ring, n, &tie, &sec);
    c.check(nb == b0, "bench: placed band is not the nearest");
    const uint16_t tw = s.read(A_TWAIT);
    c.check(tw == TWAIT_RST, fmt("TWAIT reads %u, not its reset value %u", tw, TWAIT_RST));
    s.write(A_N, n);
    s.write(A_C0, C0_LSB);
    s.write(A_CTRL, ctrl_run());
    const long k_start = s.cycles - s.k_up;
    long k_search = -1;
    bool wait_seen = false, other_seen = false;
    while (s.cycles - s.k_up < long(tw) + 4096) {
        int st = s.state();
        if (st == 5) wait_seen = true;
        else if (st == 1) { k_search = s.cycles - s.k_up; break; }
        else other_seen = true;
    }
    const double i0_short = (I0 - s.i0_now()) / ILSB;   // at the first sight of SEARCH
    c.check(wait_seen && !other_seen, "the state between the start and the search was not WAIT alone");
    c.check(k_search >= long(tw), fmt("the search began %ld cycles after reset, before TWAIT (%u)",
                                      k_search, tw));
    c.check(k_search >= 0 && k_search <= long(tw) + 8,
            fmt("the search began %ld cycles after reset, not at the end of TWAIT (%u)", k_search, tw));
    c.check(i0_short < 1.0, fmt("I0 %.2f DAC steps short of its final value when the search began",
                                i0_short));
    long k0 = s.cycles;
    bool done = s.run_until([&] { return s.top->lock || s.top->cal_fail; }, CAL_MAX);
    long tl = (done && s.top->lock) ? s.cycles - k0 : -1;
    int bsel = s.read(A_BSEL);
    c.check(tl >= 0, "no lock");
    c.check(!s.top->cal_fail, "cal_fail set");
    c.check(bsel == nb || (tie && bsel == sec), fmt("band %d chosen, nearest %d", bsel, nb));
    if (tl >= 0) hold_checks(s, c, 4, "after lock");
    c.check(fail_nowait || band_nowait != nb,
            "bench: with TWAIT 0 the search still chose the nearest band (the control shows nothing)");
    c.notes = fmt("start %ld cycles after reset, search from cycle %ld (TWAIT %u), I0 %.3f steps short "
                  "then; band %d, nearest %d, locked %ld cycles later; with TWAIT 0: %s band %d",
                  k_start, k_search, tw, i0_short, bsel, nb, tl,
                  fail_nowait ? "cal_fail," : "locked in", band_nowait);
    c.end();
}

// Design review of the third loop, N3: a ring that leaves the range while the loop runs. The ring
// is placed with band b_place's mid code at N*fref, four bands from the end band, and after lock
// it drifts 4 ppm of f a cycle (the specification's ramp rate) toward that end: slower at N = 24
// (toward band 0, top code 1023), faster at N = 16 (toward band 31, code 0). The loop hops toward
// the end band, its code pins at the end code there, and the proportional path holds it until the
// ring is out of its reach too; then it slips. The first slip is taken from the model: the div
// edges fall a whole cycle behind the ref edges (or run one ahead) of where they stood at lock.
// STATUS and LDCOUNT are read in turn every four cycles. Checks: no hop away from the end band
// while the loop runs, up to the new search; out of range (STATUS bit 7) set no later than the
// first wrong count seen in LDCOUNT and not before the pin; lol within two windows of the first
// slip and not before it; cal_fail from the new search; the share table read at lock and at the
// end differs only at boundaries crossed by a hop, each changed word within 5% of the ring's true
// share. The ramp stops when the time given to lol has run out, so the new search counts a ring
// that stays out of range.
void case_band_edge(Vidl_ctrl* top, bool slow) {
    Case c{slow ? "band_edge_slow" : "band_edge_fast"};
    const int n = slow ? 24 : 16;
    const int b_place = slow ? 4 : 27;
    const int b_end = slow ? 0 : 31;
    const int code_end = slow ? 1023 : 0;
    const int toward = slow ? -1 : 1;          // band code step of a hop toward the end band
    constexpr long RAMP_MAX = 150000;          // to the first slip (about 58,000 here)
    constexpr long LOL_MAX = 2 * 256 + 8;
    constexpr long SEARCH_MAX = 200000;        // the new search (19 counts, 156,000 cycles)
    Sim s; s.top = top;
    s.ring.scale = n * 250e6 / s.ring.f(b_place, 512);
    s.reset();
    bool tie; int sec;
    const int nb = nearest_band(s.ring, n, &tie, &sec);
    c.check(nb == b_place && !tie, "bench: placed band is not the nearest");
    long tl = start_and_lock(s, n);
    c.check(tl >= 0, "no lock");
    if (tl < 0) { c.end(); return; }
    const int b_lock = s.top->band, code_lock = s.top->dac;
    c.check(b_lock == nb, fmt("band %d at lock, nearest %d", b_lock, nb));
    const ShareTable t_lock = read_table(s);

    // the ramp
    s.drift = (slow ? -4 : 4) * 1e-6;
    s.drift_k0 = s.ref_k;
    const long k0 = s.cycles;
    const double lag0 = double(s.ref_k) - s.div_phase();
    long k_pin = -1, k_flag = -1, k_wrong = -1, k_slip = -1, k_lol = -1, k_search = -1;
    long k_calfail = -1;
    uint16_t count_wrong = 0;
    int band = b_lock;
    bool running = true;
    bool crossed[32] = {};
    std::string hops, wrong_way;
    int n_hops = 0, n_wrong = 0;
    for (long i = 0;; ++i) {
        if (i % 4 == 0) s.top->reg_addr = A_STATUS;
        if (i % 4 == 2) s.top->reg_addr = A_LDCOUNT;
        s.step_ref();
        const long k = s.cycles - k0;
        const uint16_t rd = s.top->reg_rdata;
        if (i % 4 == 1 && k_flag < 0 && ((rd >> 7) & 1)) k_flag = k;
        if (i % 4 == 3 && running && k_wrong < 0 && (rd < 255 || rd > 257)) {
            k_wrong = k;
            count_wrong = rd;
        }
        if (running && !s.top->pen) { running = false; k_search = k; }
        if (running) {
            const int b_now = s.top->band;
            if (b_now != band) {
                if (++n_hops <= 8) hops += fmt("%s%d>%d@%ld", hops.empty() ? "" : " ", band, b_now, k);
                if ((b_now - band) * toward < 0 && ++n_wrong <= 4)
                    wrong_way += fmt("%s%d to %d at cycle %ld", wrong_way.empty() ? "" : ", ",
                                     band, b_now, k);
                crossed[std::min(band, b_now)] = true;
                band = b_now;
            }
            // the code dithers at its end and is sampled once a reference cycle, so the pin is
            // taken from the first sample within one code of the end
            if (k_pin < 0 && b_now == b_end && std::abs(int(s.top->dac) - code_end) <= 1) k_pin = k;
        }
        const double lag = (double(s.ref_k) - s.div_phase() - lag0) * (slow ? 1.0 : -1.0);
        if (k_slip < 0 && lag >= 1.0) k_slip = k;
        if (k_lol < 0 && s.top->lol) k_lol = k;
        if (s.top->cal_fail) { k_calfail = k; break; }
        if (k_slip >= 0 && k == k_slip + LOL_MAX) {   // the ramp ends: the ring stays out of range
            s.m0 = s.m_now();
            s.drift = 0.0;
            s.drift_k0 = s.ref_k;
        }
        if (k_slip < 0 && k >= RAMP_MAX) break;
        if (k_slip >= 0 && k >= k_slip + SEARCH_MAX) break;
    }
    s.top->reg_addr = 0;
    const ShareTable t_end = read_table(s);

    c.check(k_pin >= 0, fmt("bench: the code never pinned at %d in band %d", code_end, b_end));
    c.check(k_slip >= 0, fmt("bench: no slip within %ld cycles of the ramp's start", RAMP_MAX));
    c.check(n_wrong == 0, fmt("%d hops away from the end band: %s%s", n_wrong, wrong_way.c_str(),
                              n_wrong > 4 ? ", ..." : ""));
    c.check(k_flag >= 0 && (k_wrong < 0 || k_flag <= k_wrong + 2),
            fmt("out of range seen at cycle %ld, the first wrong count (%u) at cycle %ld", k_flag,
                count_wrong, k_wrong));
    c.check(k_flag < 0 || k_pin < 0 || k_flag >= k_pin,
            fmt("out of range at cycle %ld, before the code pinned (cycle %ld)", k_flag, k_pin));
    c.check(k_slip >= 0 && k_lol >= 0 && k_lol <= k_slip + LOL_MAX,
            fmt("lol at cycle %ld, not within two windows of the first slip (cycle %ld)", k_lol,
                k_slip));
    c.check(k_lol < 0 || k_slip < 0 || k_lol >= k_slip,
            fmt("lol at cycle %ld, before the first slip (cycle %ld)", k_lol, k_slip));
    c.check(k_calfail >= 0, fmt("no cal_fail within %ld cycles of the first slip", SEARCH_MAX));
    std::string changed, lost;
    for (int b = 0; b < 32; ++b) {
        if (t_end.dn[b] == t_lock.dn[b] && t_end.up[b] == t_lock.up[b]) continue;
        const double dn_true = b < 31 ? s.ring.q_dn_true(b) * 65536.0 : 0.0;
        const double up_true = b < 31 ? s.ring.q_up_true(b) * 65536.0 : 0.0;
        const std::string entry = fmt("boundary %d %u/%u to %u/%u (true %.0f/%.0f)", b, t_lock.dn[b],
                                      t_lock.up[b], t_end.dn[b], t_end.up[b], dn_true, up_true);
        changed += (changed.empty() ? "" : ", ") + entry;
        auto near_true = [](uint16_t q, double q_true) {
            return std::fabs(q - q_true) <= 0.05 * q_true;
        };
        const bool ok = crossed[b] &&
                        (t_end.dn[b] == t_lock.dn[b] || near_true(t_end.dn[b], dn_true)) &&
                        (t_end.up[b] == t_lock.up[b] || near_true(t_end.up[b], up_true));
        if (!ok) lost += (lost.empty() ? "" : ", ") + entry;
    }
    c.check(lost.empty(), "shares lost: " + lost);
    c.notes = fmt("N %d, band %d code %d at lock, 4 ppm a cycle; hops %s; code pinned at %d in "
                  "band %d at cycle %ld; out of range %ld; first slip %ld; first wrong count %ld; "
                  "lol %ld; search %ld; cal_fail %ld; shares %s",
                  n, b_lock, code_lock,
                  n_hops == 0 ? "none" : (hops + (n_hops > 8 ? fmt(" ... (%d)", n_hops) : "")).c_str(),
                  code_end, b_end,
                  k_pin, k_flag, k_slip, k_wrong, k_lol, k_search, k_calfail,
                  changed.empty() ? "unchanged" : ("changed: " + changed).c_str());
    c.end();
}

// Design review of the third loop, N3, the end band chosen again: a search after the code has
// pinned at 1023 in band 0 while the loop ran, which chooses band 0 again with its bracket check
// passing, must end in CALFAIL. The ring is placed and ramped as in band_edge_slow until lol rises
// and the new search begins; then the drift stops and the ring steps up so that band 0 runs at
// N*fref at code 1000, so band 0 brackets N*fref near the top of its span. The counts at codes
// 128 and 896 that follow a passing bracket check are seen on the code port.
// Checks: out of range (STATUS bit 7) and lol by the new search; band 0 chosen (BSEL) and its
// bracket passed, or the case does not test the rule; cal_fail and STATUS[6:4] = 4 within the
// search's length and a margin; pen low from the search's start to 4,096 cycles after cal_fail.
// The control is a fresh start on the final ring: it must lock in band 0 without cal_fail, or
// the pin would not bear on the outcome.
void case_band_end_again(Vidl_ctrl* top) {
    Case c{"band_end_again"};
    const int n = 24, b_place = 4;
    const double tgt = n * 250e6;
    constexpr long RAMP_MAX = 150000;          // to the new search (about 58,000 here)
    constexpr long SEARCH_MAX = 200000;        // the new search (15 counts here, 19 at most)
    constexpr long HOLD = 4096;
    auto place = [&](Sim& s) { s.ring.scale = tgt / s.ring.f(b_place, 512); };
    auto band0_top = [&](Sim& s) {
        s.m0 = tgt / s.ring.f(0, 1000);
        s.drift = 0.0;
        s.drift_k0 = s.ref_k;
    };

    // the control: a fresh start on the final ring
    long tl_fresh;
    int band_fresh, code_fresh, bsel_fresh;
    bool fail_fresh;
    {
        Sim s; s.top = top; place(s); band0_top(s); s.reset();
        tl_fresh = start_and_lock(s, n);
        fail_fresh = s.top->cal_fail;
        band_fresh = s.top->band;
        code_fresh = s.top->dac;
        bsel_fresh = s.read(A_BSEL);
    }
    c.check(tl_fresh >= 0 && band_fresh == 0 && bsel_fresh == 0 && !fail_fresh,
            fmt("bench: a fresh start on the final ring did not lock in band 0 (%s, band %d chosen, "
                "band %d at the end): the control shows nothing",
                fail_fresh ? "cal_fail" : tl_fresh >= 0 ? "locked" : "no lock", bsel_fresh, band_fresh));

    Sim s; s.top = top; place(s); s.reset();
    bool tie; int sec;
    const int nb = nearest_band(s.ring, n, &tie, &sec);
    c.check(nb == b_place && !tie, "bench: placed band is not the nearest");
    long tl = start_and_lock(s, n);
    c.check(tl >= 0, "no lock");
    if (tl < 0) { c.end(); return; }
    const int b_lock = s.top->band;

    // the ramp to the new search
    const long k0 = s.cycles;
    long k_pin = -1, k_lol = -1, k_search = -1, k_calfail = -1, k_pen = -1;
    int band_pen = -1, code_pen = -1;
    bool offsets_counted = false;
    s.probe = [&] {
        const long k = s.cycles - k0;
        const int band = s.top->band, code = s.top->dac;
        if (k_lol < 0 && s.top->lol) k_lol = k;
        if (k_search < 0) {
            if (k_pin < 0 && band == 0 && code == 1023) k_pin = k;
            return;
        }
        if (k_calfail < 0 && s.top->cal_fail) k_calfail = k;
        if (k_calfail < 0 && k_pen < 0 && (code == 128 || code == 896)) offsets_counted = true;
        if (k_pen < 0 && s.top->pen) { k_pen = k; band_pen = band; code_pen = code; }
    };
    s.drift = -4e-6;
    s.drift_k0 = s.ref_k;
    const bool searched = s.run_until([&] { return !s.top->pen; }, RAMP_MAX);
    c.check(searched, fmt("no new search within %ld cycles of the ramp's start", RAMP_MAX));
    if (searched) {
        k_search = s.cycles - k0;
        band0_top(s);
    }
    const uint16_t status = s.read(A_STATUS);
    c.check(k_pin >= 0, "bench: the code never pinned at 1023 in band 0");
    c.check((status >> 7) & 1, "out of range (STATUS bit 7) not set by the new search");
    c.check(k_lol >= 0, "lol not set by the new search");

    // the new search and what follows it
    int bsel = -1, cstart = -1, state_end = -1, band_end = -1, code_end = -1;
    if (searched) {
        s.run_until([&] { return s.top->cal_fail || s.top->pen; }, SEARCH_MAX);
        bsel = s.read(A_BSEL);
        cstart = s.read(A_CSTART);
        s.run(HOLD);
        band_end = s.top->band;
        code_end = s.top->dac;
        state_end = s.state();
        c.check(bsel == 0, fmt("band %d chosen by the new search, not band 0: the case does not "
                               "test the rule", bsel));
        c.check(bsel != 0 || offsets_counted,
                "band 0's bracket check failed in the new search (no counts at codes 128 and 896): "
                "the case does not test the rule");
        c.check(k_calfail >= 0 && k_calfail - k_search <= SEARCH_MAX,
                fmt("no cal_fail within %ld cycles of the new search (cycle %ld), cal_fail at %ld; "
                    "band %d, code %d, state %d at the end",
                    SEARCH_MAX, k_search, k_calfail, band_end, code_end, state_end));
        c.check(k_pen < 0, fmt("the loop re-entered acquisition at cycle %ld, %ld after the new "
                               "search began, at band %d, code %d",
                               k_pen, k_pen - k_search, band_pen, code_pen));
        c.check(k_calfail < 0 || (s.top->cal_fail && state_end == 4),
                fmt("cal_fail %d and state %d %ld cycles after cal_fail, not 1 and 4",
                    int(s.top->cal_fail), state_end, HOLD));
    }
    s.probe = nullptr;
    c.notes = fmt("N %d, band %d at lock, 4 ppm a cycle; code pinned at 1023 in band 0 at cycle "
                  "%ld; lol %ld; search %ld, the ring then stepped to N*fref at band 0's code 1000; "
                  "band %d chosen, start code %d; cal_fail %ld, state %d; the control: band %d "
                  "chosen, locked after %ld cycles at code %d",
                  n, b_lock, k_pin, k_lol, k_search, bsel, cstart, k_calfail, state_end,
                  bsel_fresh, tl_fresh, code_fresh);
    c.end();
}

// Design review of the third loop, N2: the rewrite of boundary b landing next to a hop back across
// b, which takes its step from that boundary's q_dn. In lock at N = 20 (band b = 9) the ring drifts
// 2 ppm of f a cycle fast until the band hops to b+1; at that hop the drift turns, so that the
// ring slows at a steady rate and the code climbs back to the top hop threshold. The rewrite's
// measurement ends 1,536 div edges after the hop, so the hop back must come about 1,600 cycles
// after it. With the model's band steps (2 to 4.4%) the code after a hop to the slower band sits
// 340 to 660 codes under the top threshold, more than the Ki path can climb in 1,600 cycles with
// lock kept (its density window allows about 16 codes a window). So this case's ring has a wide
// step at boundary b, one that takes code 51 in band b to code 905 in band b+1 (6.5%, with 16% of
// a band's span still shared with the next). The rate path is off (CTRL bit 3 clear): with it on,
// the rewrite is dropped when the Ki path moves more than 4 codes in either block of its span,
// which it does unless the drift after the hop is the one before it, and with that drift the
// code falls after the hop and cannot reach the top threshold by the rewrite's arrival. With the
// drift steady from the hop on, the rewrite's straight line holds and its share is right.
// A trial is one run from reset at one slope of the drift after the turn. It records each change
// of boundary b's pair (Q_DN[b] and Q_UP[b] read in turn, two cycles each), its hop back, and
// lock, lol and e from 256 cycles before the hop back to 2,048 after.
struct HopBackTrial {
    double ppm = 0.0;          // the drift after the turn, ppm of f a cycle (ring slower)
    int band = -1;             // b
    bool hopped = false;       // the hop b -> b+1
    long back = -1;            // the hop back, cycles after the hop
    std::vector<long> lands;   // table changes of boundary b, cycles after the hop
    bool lock_kept = true, no_lol = true;
    double max_e = 0.0;
    std::string other_hop;     // a hop other than the two
    std::string other_shares;  // shares changed other than boundary b's
    long nearest_land() const {
        long best = -1;
        for (long l : lands)
            if (best < 0 || std::labs(l - back) < std::labs(best - back)) best = l;
        return best;
    }
};

HopBackTrial hop_back_trial(Vidl_ctrl* top, double ppm) {
    HopBackTrial r;
    r.ppm = ppm;
    Sim s; s.top = top;
    const int b = 9;
    const double step = std::pow(s.ring.current(905) / s.ring.current(51), ALPHA);
    const double widen = s.ring.fb[b] / step / s.ring.fb[b + 1];
    for (int j = b + 1; j < 32; ++j) s.ring.fb[j] *= widen;
    s.reset();
    s.write(A_N, 20);
    s.write(A_C0, C0_LSB);
    s.write(A_CTRL, ctrl_run() & ~8);
    bool locked = s.run_until([&] { return s.top->lock || s.top->cal_fail; }, CAL_MAX) && s.top->lock;
    if (!locked) return r;
    r.band = s.top->band;
    if (r.band != b) return r;
    const ShareTable t_lock = read_table(s);

    // the drift to the hop, then the turn
    s.drift = 2e-6;
    s.drift_k0 = s.ref_k;
    r.hopped = s.run_until([&] { return int(s.top->band) != r.band; }, 60000) &&
               int(s.top->band) == r.band + 1;
    if (!r.hopped) return r;
    s.m0 = s.m_now();
    s.drift = -ppm * 1e-6;
    s.drift_k0 = s.ref_k;

    constexpr long SPAN = 8000;
    std::vector<char> lock(SPAN), lol(SPAN);
    std::vector<double> e(SPAN);
    uint16_t pair[2] = {t_lock.dn[r.band], t_lock.up[r.band]};
    int band = r.band + 1;
    long k = 0;
    for (; k < SPAN && (r.back < 0 || k < r.back + 2048); ++k) {
        if (k % 2 == 0) s.top->reg_addr = uint8_t((k % 4 == 0 ? A_QDN : A_QUP) + r.band);
        s.step_ref();
        if (k % 2 == 1) {
            uint16_t& q = pair[(k % 4) / 2];
            if (s.top->reg_rdata != q) { q = s.top->reg_rdata; r.lands.push_back(k); }
        }
        lock[k] = s.top->lock;
        lol[k] = s.top->lol;
        e[k] = s.e_last;
        const int b_now = s.top->band;
        if (b_now != band) {
            if (r.back < 0 && b_now == r.band) r.back = k;
            else r.other_hop += fmt("%s%d to %d at %ld", r.other_hop.empty() ? "" : ", ", band,
                                    b_now, k);
            band = b_now;
        }
    }
    s.top->reg_addr = 0;
    if (r.back >= 0) {
        for (long i = std::max(0L, r.back - 256); i < k; ++i) {
            if (!lock[i]) r.lock_kept = false;
            if (lol[i]) r.no_lol = false;
            r.max_e = std::max(r.max_e, std::fabs(e[i]));
        }
    }
    const ShareTable t_end = read_table(s);
    r.other_shares = table_diff(t_lock, t_end, r.band);
    return r;
}

// Two trials at 2 and 2.5 ppm give the rewrite's arrival and the hop back's time as a + g/ppm. The
// arrival is taken from the slower trial, before its hop back: the first change of boundary b and
// the changes that follow it within 64 cycles, since the table's one write port may take the
// pair's two words some cycles apart. Then five trials aim the hop back at 32 and 8 cycles before
// the pair is complete, at it, and 8 and 32 cycles after it. Every trial
// must keep lock, raise no lol and keep |e| under tau from 256 cycles before its hop back to 2,048
// after, hop nowhere else and change no share but boundary b's; and at least one trial must have a
// change of boundary b within 64 cycles of its hop back.
void case_rewrite_hop_back(Vidl_ctrl* top) {
    Case c{"rewrite_hop_back"};
    std::vector<HopBackTrial> trials;
    trials.push_back(hop_back_trial(top, 2.0));
    trials.push_back(hop_back_trial(top, 2.5));
    const HopBackTrial t0 = trials[0], t1 = trials[1];
    const long land_first = t0.lands.empty() ? -1 : t0.lands.front();
    long land = land_first;
    for (long x : t0.lands)
        if (x > land && x - land <= 64) land = x;
    const bool fit = t0.back > 0 && t1.back > 0 && t0.back != t1.back && land > 0 && land < t0.back;
    c.check(fit, "bench: no arrival of the rewrite before the hop back at 2 ppm, or no hop back");
    if (fit) {
        const double g = double(t0.back - t1.back) / (1.0 / 2.0 - 1.0 / 2.5);
        const double a = t0.back - g / 2.0;
        for (long aim : {-32L, -8L, 0L, 8L, 32L}) {
            const double ppm = std::clamp(g / (land + aim - a), 1.5, 4.0);
            trials.push_back(hop_back_trial(top, ppm));
        }
    }

    bool landed_near = false;
    std::string lines;
    for (const HopBackTrial& t : trials) {
        const std::string at = fmt("at %.3f ppm", t.ppm);
        c.check(t.band >= 0, "no lock " + at);
        c.check(t.band < 0 || t.band == 9, fmt("band %d at lock %s, band 9 widened", t.band, at.c_str()));
        c.check(t.band != 9 || t.hopped, "bench: no hop to the slower band " + at);
        if (!t.hopped) continue;
        c.check(t.back >= 0, "bench: no hop back " + at);
        c.check(t.other_hop.empty(), "hop other than the hop back " + at + ": " + t.other_hop);
        c.check(t.other_shares.empty(), "shares changed " + at + ": " + t.other_shares);
        if (t.back < 0) continue;
        c.check(t.lock_kept, "lock lost over the hop back " + at);
        c.check(t.no_lol, "lol over the hop back " + at);
        c.check(t.max_e < TAU, fmt("|e| reached %.1f ps over the hop back %s (tau %.1f ps)",
                                   t.max_e * 1e12, at.c_str(), TAU * 1e12));
        const long l = t.nearest_land();
        if (l >= 0 && std::labs(t.back - l) <= 64) landed_near = true;
        lines += fmt("%s%.3f ppm: %ld, %s, %.1f ps", lines.empty() ? "" : "; ", t.ppm, t.back,
                     l >= 0 ? fmt("%+ld", t.back - l).c_str() : "none", t.max_e * 1e12);
    }
    c.check(landed_near, "no rewrite of the boundary within 64 cycles of a hop back");
    c.notes = fmt("band %d to %d, boundary %d's pair rewritten in the table from %ld to %ld cycles "
                  "after the hop; by the drift after the turn, the hop back's cycle after the hop, "
                  "its distance from the nearest change of boundary %d and max |e| around it: %s",
                  t0.band, t0.band + 1, t0.band, land_first, land, t0.band, lines.c_str());
    c.end();
}

// Study, not a case (IDL_RAMP=ppm[,half], run alone, no figures): the ring drifts as a
// triangle, ppm of f a cycle up for `half` cycles, then down, for two periods (the
// specification's ramp, 0 to 105 C and back in 100 us, is about 5.6 ppm with half = 12,500; its
// stretch, 10 us, about 56 ppm with half = 1,250). Prints the cycles with lock low, lol, the hops
// and max |e|, and each stretch of lock low (IDL_RAMP_TRACE: band, code, e and lock every 32
// cycles as `ramp_trace` lines).
void study_ramp(Vidl_ctrl* top, double ppm, long half) {
    Sim s; s.top = top; s.reset();
    long tl = start_and_lock(s, 20);
    std::printf("study ramp %.1f ppm, half period %ld cycles: %s\n", ppm, half,
                tl >= 0 ? "locked at the start" : "NO LOCK at the start");
    if (tl < 0) return;
    s.run(1024);
    s.watch = true; s.max_abs_e = 0.0;
    long low = 0, hops = 0, low_from = -1;
    int band = s.top->band;
    s.drift = ppm * 1e-6; s.drift_k0 = s.ref_k;
    for (long i = 0; i < 4 * half; ++i) {
        if (i > 0 && i % half == 0) {          // turn: continue from the present m
            s.m0 = s.m_now(); s.drift = -s.drift; s.drift_k0 = s.ref_k;
        }
        s.step_ref();
        if (std::getenv("IDL_RAMP_TRACE") && i % 32 == 0)
            std::printf("ramp_trace %ld %d %d %.2f %d\n", i, int(s.top->band), int(s.top->dac),
                        s.e_last * 1e12, int(s.top->lock));
        if (int(s.top->band) != band) {
            hops++;
            std::printf("study ramp: hop %d to %d at cycle %ld, max |e| before it %.2f ps\n", band,
                        int(s.top->band), i, s.max_abs_e * 1e12);
            band = s.top->band;
        }
        if (!s.top->lock) { low++; if (low_from < 0) low_from = i; }
        else if (low_from >= 0) {
            std::printf("study ramp: lock low from cycle %ld to %ld\n", low_from, i);
            low_from = -1;
        }
    }
    if (low_from >= 0) std::printf("study ramp: lock low from cycle %ld to the end\n", low_from);
    std::printf("study ramp: %ld cycles, lock low %ld, lol %d, %ld hops, max |e| %.2f ps\n",
                4 * half, low, int(s.top->lol), hops, s.max_abs_e * 1e12);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    auto* ctx = new VerilatedContext;
    auto* top = new Vidl_ctrl{ctx};
    top->ref_clk = 0; top->div = 0; top->rst_n = 1; top->tdc_bit = 0;
    top->reg_we = 0; top->reg_addr = 0; top->reg_wdata = 0;
    top->eval();

    if (const char* r = std::getenv("IDL_RAMP")) {   // a study alone, no figures
        double ppm = std::atof(r);
        const char* c = std::strchr(r, ',');
        study_ramp(top, ppm, c ? std::atol(c + 1) : 12500);
        top->final();
        delete top;
        delete ctx;
        return 0;
    }
    std::printf("logic bench: idl_ctrl (Verilator) around the loop model, fixed seeds\n");
    case_cold(top, 16);
    case_cold(top, 20);
    case_cold(top, 24);
    case_band_inside(top);
    case_short_ring(top);
    case_slip(top);
    case_div_stop(top);
    // drift rates of the hop cases (IDL_PPM overrides with one rate, for studies)
    std::vector<int> ppms = {2, 3, 4};
    if (const char* p = std::getenv("IDL_PPM")) ppms = {std::atoi(p)};
    for (bool stale : {false, true})
        for (int dir : {+1, -1})
            for (int ppm : ppms) case_hop(top, dir, stale, ppm);
    case_pinned_code(top);
    case_bad_writes(top);
    for (LoopReset how : {LoopReset::stop, LoopReset::lol, LoopReset::lol_acq, LoopReset::timeout})
        case_share_reset(top, how);
    case_share_override(top);
    case_stop_in_search(top);
    case_bias_start(top);
    case_band_edge(top, true);
    case_band_edge(top, false);
    case_band_end_again(top);
    case_rewrite_hop_back(top);
    std::printf("logic bench: end of cases reached\n");
    std::printf("failures = %d\n", g_failures);
    std::printf("calfail_flagged = %d\n", g_calfail_flagged ? 1 : 0);
    top->final();
    delete top;
    delete ctx;
    return 0;
}
