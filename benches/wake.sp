* Supplies, reference current and a wake for the charge benches
* The macro's supply carries IREF; the bench buffers have their own.
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* ACTIVE at 100 ns, HOLD released at 300 ns, static pins low but TRIM4, all through kit buffers
vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})
vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)
xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2
vzero zero 0 0
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 vio 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2
