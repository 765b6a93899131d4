# Run: PFD and proportional pump at tt

`idl_pfd` and `idl_pump` (nu = 8, its default) with the bias block `idl_bias`, bench
`bench/pfd_pump.py`. Typical corner only (tt, 0.7 V, 25 C). ngspice 45, one thread, trap, max step
1 ps. Not yet a sign-off bench (no `[[bench]]` entry); run by hand with the variables a command
bench gets from signoff.

## Command

From the project's root, with the work folder holding `.spiceinit` (`set num_threads=1`,
`set ng_nomodcheck`, `osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi`), `header.sp` (the TT model
include, `.temp 25`, `.param vdd=0.7 cwire=0.15f cscale=1 rscale=1 nratio=20`) and `netlist.sp`
(`.include` of `analog/idl_pfd.sp`, `analog/idl_pump.sp`, `analog/idl_bias.sp`, and the kit's
INVx2_ASAP7_75t_R with its two extraction subcircuits, devices renamed M to N, `W=` removed):

    SIGNOFF_DIR=/tmp/work_pfd/run_TT SIGNOFF_HEADER=/tmp/work_pfd/header.sp \
    SIGNOFF_NETLIST=/tmp/work_pfd/netlist.sp SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt \
    SPICE_USERINIT_DIR=/tmp/work_pfd python3 bench/pfd_pump.py

Exit 0; the transient reached its end time (167.6 ns, its `v_end` measure at the last point);
about 7.5 minutes on one core (430 s of transient). For sign-off the bench would list
`idl_pfd`, `idl_pump`, `idl_bias` and `INVx2_ASAP7_75t_R` in its cells.

## Set-up

- dc: the pump alone, up/dnb/kp0/kp1 each from a kit inverter, vr forced from 0.40 to 0.55 V in
  25 mV steps (the bias block's I0 into the same forced node; the pump has its own meter).
- tran: ref (20 ps ramps, 250 MHz, 50% duty) and div (20 ps ramps, 1 ns high) each through two
  kit inverters into the PFD; pen through two kit inverters; kp = 10. The pump's vr goes through a
  meter into the ring stand-in: 100 ohm to 0.30 V with 200 fF, fed I0 (about 1.8 mA) by the bias
  block, so vr sits near 0.48 V. upb and dn carry 0.5 fF each (no load in the loop). div's edge
  moves by e in pairs of cycles; the charge is the integral of the pump's vr current over the
  second cycle of each pair (-1.5 to +2.5 ns around the edge). Two last cycles at e = +50 ps with
  pen low.

## Figures (tt, 25 C)

| figure | value |
|---|---|
| Ip at vr = 0.50 V, kp = 00 / 01 / 10 / 11 (DC) | 270.0 / 327.9 / 385.8 / 443.7 uA (0.70 / 0.85 / 1.00 / 1.15) |
| Ip, kp = 10, at vr = 0.40 / 0.55 V (DC) | 413.8 / 362.6 uA |
| UP/DN mismatch, worst over kp and vr 0.40 to 0.55 V (DC) | 0.62% |
| reset pulse in lock (up and dn both above VDD/2, e = 0) | 18.2 ps (up 18.4 ps wide, dn 18.5 ps) |
| charge slope over +-10 to 50 ps | 454 uA-equivalent (fC per ns) |
| charge slope within +-3 ps | 964 uA-equivalent, 2.12 times the wide slope |
| net charge at e = 0 | +0.81 fC |
| PFD zero (charge crosses 0) | -0.81 ps |
| charge at e = -50 / +50 ps | -19.31 / +22.75 fC |
| charge with pen low, e = +50 ps | -0.006 fC |
| ref (at the PFD) to up, 50% to 50% | 26.7 ps |
| up rising to dnb falling (skew of the pump's two inputs) | 2.7 ps |
| up's high level; dnb's low level | 0.715 V; 0.003 V |
| power from VDD of PFD and pump at 250 MHz, e = 0 (includes replica and amplifier) | 43.5 uW |

Net charge per cycle against e (fC):

| e (ps) | -50 | -40 | -30 | -20 | -10 | -5 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Q | -19.31 | -16.09 | -12.84 | -9.55 | -6.14 | -3.52 | -1.97 | -1.23 | -0.19 | 0.81 |

| e (ps) | 1 | 2 | 3 | 5 | 10 | 20 | 30 | 40 | 50 |
|---|---|---|---|---|---|---|---|---|---|
| Q | 1.79 | 2.78 | 3.70 | 5.34 | 8.49 | 12.88 | 16.21 | 19.51 | 22.75 |

## Reading

- No dead zone: the charge's slope holds, and is largest, through e = 0; pen low stops the pump.
- The reset pulse (18.2 ps) meets <= 20 ps; the DC UP/DN mismatch (0.62%) meets <= 5%.
- The pump's charge is not linear in e: the slope near 0 is about 2.5 times the DC current and
  falls to 0.33 fC/ps beyond 20 ps (see the note "idl_pump: charge slope near e = 0", open). The
  loop's proportional gain in lock is the slope near 0.
- Delta budget: the PFD's zero is -0.81 ps, about 0.8 ps of the 6 ps line; the mismatch term
  (5% x 20 ps) is covered by the measured 0.62% x 18.2 ps.

## Not run

Slow and fast corners, 0 and 105 C, mismatch seeds, the doubled wire load, and the pump's transient
mismatch at vr other than the stand-in's ~0.48 V. The TSPC flops hold x low dynamically for up to
2 ns while a clock is high (leakage through the rvt precharge stack); that margin was not checked
at 105 C or ff.
