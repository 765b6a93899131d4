* idl_vcodiv_beh: the ring, its buffer and the divider as one behavioural block (the two-run form's
* "behavioural oscillator and dividers"), fitted by the loop bench at the corner from the
* transistor idl_pll's own open-loop run (f0 and vr0 at the fitted code) and the ring's local
* slopes (kc, rr from the ring, bias and DAC at codes +-32 about it).
*   ring's load on vr:  I = i0 + (v(vr) - vr0)/rr          (i0: the current the sources deliver
*                                                           at vr0 in the deck's own surroundings)
*   ring frequency:     f = f0 + kc*(I - i0)               (kc: the measured Kc at the band)
*   phase deviation:    ph = integral of (f - nn*fref) dt   (cycles of the ring; stays small)
*   divided clock:      x = fref*t + ph/nn - phi0; rises where x crosses an integer and stays
*                       high for the fraction `high` of a cycle (the real divider: 8 input
*                       cycles at every N, high = 8/nn), then the same drivers as ref: 200 ohm
*                       and two kit INVx2, so the PFD and the TDC see real edges and impedance.
* The phase integrator starts at 0: its input is 0 at the operating point (time = 0) and ramps in
* over 10 ps. cvr is the ring's capacitance on vr.
.subckt idl_vcodiv_beh VDD VSS vr div f0=5e9 i0=2m vr0=0.5 rr=100 kc=1.75e12 nn=20 fref=250e6 phi0=0
+ high=0.4 cvr=200f
Bring vr VSS I = {i0} + (v(vr)-{vr0})/{rr}
Cvr vr VSS {cvr}
Bph 0 ph I = ({f0} + {kc}*(v(vr)-{vr0})/{rr} - {nn*fref})*min(time*1e11, 1)
Cph ph 0 1
Rph ph 0 1e12
* high while cos(2 pi (x - high/2)) > cos(pi high): from x = 0 to x = high (mod 1); the gain 60
* makes a source edge of about 1/(60 pi sin(pi high)) of a cycle, which the drivers sharpen
Bdiv divs VSS V = {vdd/2}*(1+tanh(60*(cos(2*3.14159265358979*({fref}*time + v(ph)/{nn} - {phi0} - {high}/2))
+ - cos(3.14159265358979*{high}))))
Rdiv divs divr 200
Xda VSS VDD divr divn INVx2_ASAP7_75t_R
Xdb VSS VDD divn div INVx2_ASAP7_75t_R
Cw_divr divr VSS {cwire*cscale*wires}
Cw_divn divn VSS {cwire*cscale*wires}
.ends idl_vcodiv_beh
