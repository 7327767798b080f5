# Leave CLK without a clock tree

# CLK drives clock_gate and amp_gate, both dont_touch. The tree builder would move
# them behind a tree buffer, which dont_touch forbids, and the twelve registers
# behind clock_gate need no tree at 1 MHz, so the net is routed as it stands.
set_cts_config -skip_nets CLK
