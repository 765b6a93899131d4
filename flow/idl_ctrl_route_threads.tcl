# Global and detailed routing on every core of the machine. Sourced by ORFS at the start of both
# stages (PRE_GLOBAL_ROUTE_TCL, PRE_DETAIL_ROUTE_TCL); every other stage keeps the flow's one
# thread.
#
# Why: the flow's stages form one chain that CI's benches reset and flow wait for, and on one
# thread that chain reached CI's 120 minutes (the note "CI: the run did not end inside its 120
# minutes"): detailed routing was 59 minutes of it, and global routing, most of it pin access, 8.
# On eight threads both gave the figures of one thread (The logic's stock flow, section Routing on
# every core). On a loaded machine the extra threads cost CPU (detailed routing 1.3 to 1.7 times
# its CPU on one thread), the price of the shorter chain.
set_thread_count [cpu_count]
