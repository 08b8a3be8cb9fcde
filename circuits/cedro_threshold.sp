.subckt cedro_threshold vdd vss vint vtst vth

* DIVIDER
* Every resistor is a series string of one 36 kOhm unit, so R1:R2:R3 = 15:10:9 holds by matching.
xr1a vdd r1a vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1d r1c r1d vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1e r1d r1e vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1f r1e r1f vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1g r1f r1g vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1h r1g r1h vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1i r1h r1i vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1j r1i r1j vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1k r1j r1k vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1l r1k r1l vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1m r1l r1m vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1n r1m r1n vss sky130_fd_pr__res_high_po w=0.69 l=77
xr1o r1n vth vss sky130_fd_pr__res_high_po w=0.69 l=77

xr2a vth r2a vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2d r2c r2d vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2e r2d r2e vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2f r2e r2f vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2g r2f r2g vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2h r2g r2h vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2i r2h r2i vss sky130_fd_pr__res_high_po w=0.69 l=77
xr2j r2i vtst vss sky130_fd_pr__res_high_po w=0.69 l=77

xr3a vint r3a vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3c r3b r3c vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3d r3c r3d vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3e r3d r3e vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3f r3e r3f vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3g r3f r3g vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3h r3g r3h vss sky130_fd_pr__res_high_po w=0.69 l=77
xr3i r3h vth vss sky130_fd_pr__res_high_po w=0.69 l=77

* FILTER
* 280 fF keeps kT/C on vth near 0.12 mV rms, and with the 130 kOhm node resistance gives 36 ns, inside a half period.
xcfilter vth vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
.ends cedro_threshold
