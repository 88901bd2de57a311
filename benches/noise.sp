* sissyncpump output current noise bench
.include macro_cells.sp

* supplies: the macro's, and the bench buffers'
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* standby with both test steerings on
vzero zero 0 0
vhigh high 0 {vdd}
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 high 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2
xbhold high 0 0 vio vio hold sky130_fd_sc_hd__buf_2
xbactive zero 0 0 vio vio active sky130_fd_sc_hd__buf_2
xbtu high 0 0 vio vio test_up sky130_fd_sc_hd__buf_2
xbtd high 0 0 vio vio test_dn sky130_fd_sc_hd__buf_2
xbref zero 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb zero 0 0 vio vio fb sky130_fd_sc_hd__buf_2
xdut ref fb active hold low low low low low trim4 test_up test_dn iref out vdd 0 sissyncpump

* OUT held at mid-rail; the noiseless 1 ohm turns the output current noise into volts
rsense out held 1 noisy=0
vheld held 0 {vdd/2}

* input for the noise analysis only
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

.control
noise v(out, held) vinput lin 1 100k 100k 1
setplot noise1
let noise_pa = 1e12 * onoise_spectrum
print noise_pa
echo device shares at 100 kHz, A/rtHz through 1 ohm
print all
.endc
.end
