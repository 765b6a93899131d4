# CI: the run did not end inside its 120 minutes (the flow's routing on one thread)

**Seen.** The project's CI run of 91715e4 (2026-12-23) was stopped at its 7,200 s. The sign-off run
had printed its lock, spec and goals groups; the faults group and `.ci/run`'s own CPU summary never
came. The CI run of 2783e13 on this machine, 8 cores, had taken 118 min 8 s (doc/runs/ci.md): the
same work, 2 minutes inside the limit.

**Cause.** The logic's flow ran every stage on one thread (NUM_CORES = 1, chosen when CI shared two
cores among the flow and three benches: The logic's stock flow, section Cost). Its stages form one
chain beside the sign-off run, and the benches reset and flow, and after them the faults group,
wait for its end. In the run of 2783e13 that chain was about 102 minutes: detailed routing 59
(3,514 s of CPU), the kit's DRC 25, global routing 8 (on one thread in run 15 below, 294 s of
its 369 were pin access). On a machine that gives less work per CPU second than the one
where the single thread was chosen (each bench 1.5 to 2.2 times its CPU there), the chain alone
reached the limit.

**Fix.** Global and detailed routing take every core of the machine (flow/idl_ctrl_route_threads.tcl,
sourced before each by ORFS's PRE_GLOBAL_ROUTE_TCL and PRE_DETAIL_ROUTE_TCL); every other stage
keeps one thread. Global routing wrote the same database on one thread and on eight (ORFS's
checksum of 5_1_grt.odb); detailed routing on eight threads wrote the same database in two runs,
and bench flow read every figure of the one-thread CI runs from it (cells, 5,083 items of the
kit's DRC, both corners' slacks; The logic's stock flow, section Routing on every core). On eight
threads beside a second flow, global routing took 2 min 33 s
(6 min 9 s on one) and detailed routing 12 min 49 s to 14 min 50 s, for 4,575 to 5,745 s of CPU
against 3,514 s on one thread in CI: on this machine a loaded core does less work a second, so the
wall time falls and the summed CPU rises (open item ci-cpu-budget). The kit's DRC, one thread in
flat mode (doc/notes/flow-drc-flat.md), is now the chain's largest step: 28 minutes in the same
run.

**After the fix.** The CI run of 2260f3a (doc/runs/ci.md) ended after 76 min 5 s, with every
figure as before: the flow's chain was 63 minutes (detailed routing 22 beside the loop benches,
the DRC 24 alone at the end), and the faults group came after it. Its summed bench CPU rose from
16,548 s to 21,332 s: the routing's threads and the benches beside them cost more CPU on the
loaded machine (open item ci-cpu-budget).
