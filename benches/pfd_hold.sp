* pfd charge hold: 1 MHz at zero skew for 5 us after a short wake
.include ../cells/pfd.spice
.include ../cells/detff.spice
.param edge_mode=0
.include pfd_hold_common.sp
.end
