* sissyncpump function bench
.include macro_cells.sp
.include loop_filter.sp
.include function_stim.sp

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 10u

* REF and FB through kit buffers
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* control logic clock, reset and enable through kit buffers
vclk_src clk_src 0 pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n 50n)
vrst_src rst_src 0 pwl(0 0 59.95n 0 60.05n {vdd})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbedge_mode edge_mode_src 0 0 vdd vdd edge_mode sky130_fd_sc_hd__buf_2
vzero zero 0 0

* syncpump_ctrl by co-simulation in Icarus
* One threshold: a band between in_low and in_high gives X, and Icarus takes 0-X-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_cosim.vvp"]
ain [clk rst_n en zero zero zero zero zero zero zero zero edge_mode] [d_clk d_rst d_en d_load d_t4 d_t3 d_t2 d_t1 d_t0 d_m1 d_m0 d_edge_mode] to_logic
actrl [d_clk d_rst d_en d_load d_t4 d_t3 d_t2 d_t1 d_t0 d_m1 d_m0 d_edge_mode]
+ [d_active d_hold_b d_trim4_b d_trim3 d_trim2 d_trim1 d_trim0 d_test_up d_test_dn d_edge] ctrl
aout [d_active d_hold_b d_trim4_b d_trim3 d_trim2 d_trim1 d_trim0 d_test_up d_test_dn d_edge]
+ [l_active l_hold_b l_trim4_b l_trim3 l_trim2 l_trim1 l_trim0 l_test_up l_test_dn l_edge] to_pins

* logic outputs reach the macro through kit buffers
* HOLD and TRIM4 leave the wrapper inverted and pass kit inverters.
xbactive l_active 0 0 vdd vdd active sky130_fd_sc_hd__buf_2
xbhold l_hold_b 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2
xbt4 l_trim4_b 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_2
xbt3 l_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 l_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 l_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 l_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtu l_test_up 0 0 vdd vdd test_up sky130_fd_sc_hd__buf_2
xbtd l_test_dn 0 0 vdd vdd test_dn sky130_fd_sc_hd__buf_2
xbedge l_edge 0 0 vdd vdd edge sky130_fd_sc_hd__buf_2

* macro
xdut ref fb active hold edge trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump

* loop filter behind the charge sense
vsense out filt 0
xfilter filt 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

* A 2 ns maximum step gave the charge ratios of a 0.5 ns one within 1e-4 at tt.
.tran 0.1n {tstop} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run

* report the static pins at the operating point
let half = v(vdd)[0] / 2
let start_active = v(active)[0] gt half
let start_hold = v(hold)[0] gt half
let start_trim_code = 16 * (v(trim4)[0] gt half) + 8 * (v(trim3)[0] gt half) + 4 * (v(trim2)[0] gt half) + 2 * (v(trim1)[0] gt half) + (v(trim0)[0] gt half)
let start_test = (v(test_up)[0] gt half) + (v(test_dn)[0] gt half)
print start_active start_hold start_trim_code start_test

wrdata function.txt v(ref) v(fb) v(hold) v(edge) i(vsense) v(out)
meas tran out_min_v min v(out) from=2u
meas tran out_max_v max v(out) from=2u
.endc
.end
