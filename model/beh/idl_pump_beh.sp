* idl_pump_beh: behavioural stand-in for idl_pump (same ports). UP sources ip*kpf into vr while up is
* high, DN sinks it while dnb is low; kpf = 0.7, 0.85, 1.0, 1.2 for kp = 0..3. ip is a parameter
* that the loop script sets from the ring's measured gain.
.subckt idl_pump_beh VDD VSS up dnb vbp vbn kp0 kp1 vr ip=400u
Bup VDD vr I = {ip}*(v(kp1)>{vdd/2} ? (v(kp0)>{vdd/2} ? 1.2 : 1.0) : (v(kp0)>{vdd/2} ? 0.85 : 0.7))*min(max(v(up)/{vdd},0),1)
Bdn vr VSS I = {ip}*(v(kp1)>{vdd/2} ? (v(kp0)>{vdd/2} ? 1.2 : 1.0) : (v(kp0)>{vdd/2} ? 0.85 : 0.7))*min(max(1-v(dnb)/{vdd},0),1)
.ends idl_pump_beh
