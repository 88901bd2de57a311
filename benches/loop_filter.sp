* Loop filter of the frequency-sync loop
.subckt loop_filter top vss
xr1 top mid vss sky130_fd_pr__res_high_po_0p35 l=4.06   $ 5 kOhm
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=499.85 l=499.85   $ 500 pF
xc2 top vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158   $ 50 pF
.ends loop_filter

* Scaled filter of the rising-edge mode, twice R1 and half of C1 and C2
.subckt loop_filter_rising top vss
xr1 top mid vss sky130_fd_pr__res_high_po_0p35 l=9.09   $ 10 kOhm
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=353.4 l=353.4   $ 250 pF
xc2 top vss sky130_fd_pr__cap_mim_m3_1 w=111.67 l=111.67   $ 25 pF
.ends loop_filter_rising
