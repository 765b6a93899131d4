* idl_vcodiv_beh: the ring, its buffer and the divider as one behavioural block (the two-run form's
* "behavioural oscillator and dividers", fitted at the corner by the loop script).
*   ring's load on vr:  I = i0 + (v(vr) - vr0)/rr          (fitted vr against current)
*   ring frequency:     f = f0 + kc*(I - i0)               (kc: the measured Kc at the band)
*   phase deviation:    ph = integral of (f - nn*fref) dt   (cycles of the ring; stays small)
*   divided clock:      rises where fref*t + ph/nn - phi0 crosses an integer; 50% duty
* The phase integrator starts at 0: its input is 0 at the operating point (time = 0) and ramps in over 10 ps.
* phi0 sets the initial phase error in reference cycles. cvr is the ring's capacitance on vr.
.subckt idl_vcodiv_beh VDD VSS vr div f0=5e9 i0=2m vr0=0.5 rr=100 kc=1.75e12 nn=20 fref=250e6 phi0=0 cvr=200f
Bring vr VSS I = {i0} + (v(vr)-{vr0})/{rr}
Cvr vr VSS {cvr}
Bph 0 ph I = ({f0} + {kc}*(v(vr)-{vr0})/{rr} - {nn*fref})*min(time*1e11, 1)
Cph ph 0 1
Rph ph 0 1e12
Bdiv div VSS V = {vdd/2}*(1+tanh(30*sin(2*3.14159265358979*({fref}*time + v(ph)/{nn} - {phi0}))))
.ends idl_vcodiv_beh
