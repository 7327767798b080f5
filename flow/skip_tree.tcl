# Leave CLK without a clock tree

# CLK drives nine registers and amp_gate. The tree builder would move amp_gate
# behind a tree buffer, which its dont_touch forbids, and nine sinks at 1 MHz
# need no tree, so the net is routed as it stands.
set_cts_config -skip_nets CLK
