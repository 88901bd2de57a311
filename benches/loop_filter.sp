* Loop filter of the frequency-sync loop
.subckt loop_filter top vss
xr1 top mid vss sky130_fd_pr__res_high_po_0p35 l=4.06   $ 5 kOhm
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=499.85 l=499.85   $ 500 pF
xc2 top vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158   $ 50 pF
.ends loop_filter
