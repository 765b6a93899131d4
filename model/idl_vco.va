// InuDriftLock: the ring oscillator, its buffer and the divider in the phase domain (model).
//
// InuDriftLock: architecture and budgets, section Model. Continuous time only (OpenVAF): idt, ddt
// and smooth functions; no cross, timer, transition, idtmod or absdelay.
//
// The ring's two laws, fitted per corner from the tuning bench's own transistor runs
// (model/idl_loopmodel.py) at two temperatures ta and tb, or at four ta < tb < tc < td for the
// ramps, each parameter piecewise linear in temperature between them (tc and td far above 105 C
// where only two are fitted, so that only the a-b piece is used):
//
//   load on vr:     vr = v1 * (I/iref)^beta                 the ring's supply node against its current
//                   (the same in every band: the tuning runs give one vr for one current whatever
//                    the band, since a stage's current is set by its drive at vr, not by its load)
//   frequency:      f  = (I/iref)^alpha(band) / r(band)      r(band) = r0 + r1*band + r2*band^2
//                   alpha(band) = al0 + al1*band             (1/f is close to linear in the band's
//                                                             capacitance; r2 takes what is not)
//   gain:           Kc = df/dI = alpha*f/I                   (design review R8: no ideal ICO)
//
// band = sum 2^j * b_j, each bit a smooth step at vdd/2, so a band hop is continuous.
// The temperature is an input node (volts = degrees C), so a ramp is a waveform.
//
// Phase: ph = idt(f - fc) in ring cycles (the deviation from fc = nn*fref keeps the state small),
// counted from tstart on (a smooth step), so the deck's digital start does not move the phase;
// the divided clock's phase in reference cycles is x = fref*t + ph/nn - phi0. div is a smooth
// clock of x with its rising edge at integer x and a high time of duty cycles, driven through rout:
//   div = vdd/2 * (1 + tanh(ks*(sin(2*pi*(x + xs)) - s0))),  s0 = sin(pi*(0.5 - duty)),
//   xs = (0.5 - duty)/2 puts the rising crossing (sin = s0) at integer x.
// ks sets the edge: 10-90% in about 2.2/(2*pi*ks*fref*cos(2*pi*xs)) (ks = 300: about 5 ps).
// eph is the divided clock's phase error against a clean reference, e = t(div) - t(ref), in ps
// (1 V a ps) and unwrapped, so a cycle slip is a step of one reference period: it is what the
// detector sees at a ref edge, within the second-order kick of the pulse under way (bp*e^2/2T).

`include "disciplines.vams"
`include "constants.vams"

module idl_vco(vr, div, b0, b1, b2, b3, b4, temp, eph, vss);
    inout vr, div, eph, vss;
    input b0, b1, b2, b3, b4, temp;
    electrical vr, div, b0, b1, b2, b3, b4, temp, eph, vss;
    electrical ph;

    // fitted at ta (a), tb (b), tc (c) and td (d), degrees C
    parameter real ta = 0;
    parameter real tb = 105;
    parameter real tc = 1e3;
    parameter real td = 1e4;
    parameter real iref = 1e-3;          // A, the current the laws are written about
    parameter real r0a = 2e-10 from (0:inf);
    parameter real r1a = 0;
    parameter real r2a = 0;
    parameter real al0a = 0.75 from (0:2);
    parameter real al1a = 0;
    parameter real v1a = 0.35 from (0:inf);
    parameter real betaa = 0.25 from (0:1);
    parameter real r0b = 2e-10 from (0:inf);
    parameter real r1b = 0;
    parameter real r2b = 0;
    parameter real al0b = 0.75 from (0:2);
    parameter real al1b = 0;
    parameter real v1b = 0.35 from (0:inf);
    parameter real betab = 0.25 from (0:1);
    parameter real r0c = 2e-10 from (0:inf);
    parameter real r1c = 0;
    parameter real r2c = 0;
    parameter real al0c = 0.75 from (0:2);
    parameter real al1c = 0;
    parameter real v1c = 0.35 from (0:inf);
    parameter real betac = 0.25 from (0:1);
    parameter real r0d = 2e-10 from (0:inf);
    parameter real r1d = 0;
    parameter real r2d = 0;
    parameter real al0d = 0.75 from (0:2);
    parameter real al1d = 0;
    parameter real v1d = 0.35 from (0:inf);
    parameter real betad = 0.25 from (0:1);
    // the divider and the clock it emits
    parameter real nn = 20 from [1:inf);
    parameter real fref = 250e6 from (0:inf);
    parameter real phi0 = 0;             // reference cycles: the divided clock's phase at t = 0
    parameter real duty = 0.5 from (0.05:0.95);
    parameter real vdd = 0.7 from (0:inf);
    parameter real ks = 300 from (0:inf);
    parameter real rout = 1e3 from (0:inf);    // ohm, the divider's output drive
    parameter real cvr = 500e-15 from [0:inf);  // F, the ring's capacitance on vr
    parameter real vbit = 0.02 from (0:inf);    // V, the band bits' smoothing
    parameter real tstart = 200e-12 from (0:inf); // s, the phase counts from here on

    real tk, w, r0, r1, r2, al0, al1, v1, beta, band, al, v, i, f, fc, x, xs, s0;

    analog begin
        // the piece of temperature that holds tk, and the weight along it
        tk = V(temp, vss);
        if (tk <= tb) begin
            w = (tk - ta) / (tb - ta);
            r0 = r0a + w * (r0b - r0a);
            r1 = r1a + w * (r1b - r1a);
            r2 = r2a + w * (r2b - r2a);
            al0 = al0a + w * (al0b - al0a);
            al1 = al1a + w * (al1b - al1a);
            v1 = v1a + w * (v1b - v1a);
            beta = betaa + w * (betab - betaa);
        end else if (tk <= tc) begin
            w = (tk - tb) / (tc - tb);
            r0 = r0b + w * (r0c - r0b);
            r1 = r1b + w * (r1c - r1b);
            r2 = r2b + w * (r2c - r2b);
            al0 = al0b + w * (al0c - al0b);
            al1 = al1b + w * (al1c - al1b);
            v1 = v1b + w * (v1c - v1b);
            beta = betab + w * (betac - betab);
        end else begin
            w = (tk - tc) / (td - tc);
            r0 = r0c + w * (r0d - r0c);
            r1 = r1c + w * (r1d - r1c);
            r2 = r2c + w * (r2d - r2c);
            al0 = al0c + w * (al0d - al0c);
            al1 = al1c + w * (al1d - al1c);
            v1 = v1c + w * (v1d - v1c);
            beta = betac + w * (betad - betac);
        end

        band = 0.5 * (1 + tanh((V(b0, vss) - vdd / 2) / vbit))
             + 1.0 * (1 + tanh((V(b1, vss) - vdd / 2) / vbit))
             + 2.0 * (1 + tanh((V(b2, vss) - vdd / 2) / vbit))
             + 4.0 * (1 + tanh((V(b3, vss) - vdd / 2) / vbit))
             + 8.0 * (1 + tanh((V(b4, vss) - vdd / 2) / vbit));

        // the ring's load on vr, and its capacitance there
        v = max(V(vr, vss), 1e-3);
        i = iref * pow(v / v1, 1 / beta);
        // 1 nS beside it (0.4 nA, 1/500 of a DAC step) keeps vr defined where v is clipped
        I(vr, vss) <+ i + 1e-9 * V(vr, vss) + ddt(cvr * V(vr, vss));

        // its frequency
        al = al0 + al1 * band;
        f = pow(i / iref, al) / (r0 + r1 * band + r2 * band * band);

        // phase deviation in ring cycles, 0 at the operating point; it counts from tstart on,
        // once the deck's digital outputs (the DAC's code) have reached their first values
        fc = nn * fref;
        V(ph, vss) <+ idt((f - fc) * 0.5 * (1 + tanh(($abstime - tstart) / (0.1 * tstart))), 0);

        // the divided clock through its output resistance
        x = fref * $abstime + V(ph, vss) / nn - phi0;
        xs = (0.5 - duty) / 2;
        s0 = sin(`M_PI * (0.5 - duty));
        I(div, vss) <+ (V(div, vss) - vdd / 2 * (1 + tanh(ks * (sin(2 * `M_PI * (x + xs)) - s0)))) / rout;

        // the phase error, ps
        V(eph, vss) <+ 1e12 * (phi0 - 0.5 - V(ph, vss) / nn) / fref;
    end
endmodule
