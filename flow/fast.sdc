# FAST CORNER
# Both figures come from the port's own runs.
set clk_period 0.944     ;# 0.6 of 1.573 ns, an earlier store's fault-free period at ff, 1.32 V, 125 C (detect bench); 0.44 of the present one
set decoder_setup 0.214  ;# A and RE before the rising edge (decoder bench at ff_1p32V_125C)

source [file join $::env(NOWMASK_FLOW) replay_ctrl.sdc]
