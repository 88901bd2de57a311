* pfd release latch, rising-edge mode: HOLD fall across rising pairs
.include ../cells/pfd.spice
.include ../cells/detff.spice
.param edge_mode=1
.include release_common.sp
.end
