* pfd release latch: HOLD fall across REF and FB edges, antiphase wake
.include ../cells/pfd.spice
.include ../cells/detff.spice
.param edge_mode=0
.include release_common.sp
.end
