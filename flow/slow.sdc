# SLOW CORNER
# The kit has no 0.9 V library, so the slow library (1.08 V, 125 C) stands for the port's ss, 0.9 V, -40 C.
# Both figures come from the port's own runs.
set clk_period 3.500     ;# 0.6 of 5.833 ns, an earlier store's fault-free period at ss, 0.9 V, -40 C (detect bench); 0.40 of the present one
set decoder_setup 0.800  ;# A and RE before the rising edge (decoder bench at ss_0p90V_m40C)

source [file join $::env(NOWMASK_FLOW) replay_ctrl.sdc]
