.subckt cedro_vref vdd vss vref vlow

* DIVIDER
* Five 90 kOhm units, wide and long so their ratio holds to about 0.2% sigma.
xr1 vdd top1 vss sky130_fd_pr__res_high_po w=1 l=282
xr2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=282
xr3 top2 vref vss sky130_fd_pr__res_high_po w=1 l=282
xr4 vref vlow vss sky130_fd_pr__res_high_po w=1 l=282
xr5 vlow vss vss sky130_fd_pr__res_high_po w=1 l=282

* DECOUPLING
* 1 pF against the 108 kOhm tap resistance absorbs the chopper's kick on the OTA gate
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclow vlow vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends cedro_vref
