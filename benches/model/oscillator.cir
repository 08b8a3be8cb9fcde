* WHOLE OSCILLATOR
* The transistor oscillator that the model is held to, from a 0.5 us supply ramp. The run
* checks that its last periods no longer drift.
vsupply vdd 0 pwl(0 0 0.5u {supply})
x1 vdd 0 clk 0 0 cedro

* CLOCK LOAD
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
cload clk 0 50f

.control
set num_threads=1
option klu
save v(vdd) v(clk)
* Looser truncation control or a longer step let ngspice step across latch
* transitions and lose toggles.
option trtol=1
tran 50p {stop} 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata oscillator.data v(vdd) v(clk)
.endc
