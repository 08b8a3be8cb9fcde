Bias operating point and supply sensitivity
vsupply vdd 0 {vdd}
xbias vdd 0 pbias cedro_bias
xload out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense out 0 0.6

* start the operating point search from the zero-current state
.nodeset v(xbias.nbias)=0 v(xbias.source)=0 v(xbias.pgate)={vdd} v(pbias)={vdd} v(xbias.mirror)={vdd}
.control
set num_threads=1
op
let iout = i(vsense)*1e6
let iblock = -i(vsupply)*1e6 - iout
print iout iblock v(pbias) v(xbias.nbias) v(xbias.pgate) v(xbias.kick) v(xbias.source)
dc vsupply 1.5 2.0 0.01
meas dc i162 find i(vsense) at=1.62
meas dc i180 find i(vsense) at=1.80
meas dc i198 find i(vsense) at=1.98
meas dc s162 find v(xbias.source) at=1.62
meas dc s198 find v(xbias.source) at=1.98
let low_pct = 100*(i162/i180-1)
let high_pct = 100*(i198/i180-1)
print low_pct high_pct
.endc
.end
