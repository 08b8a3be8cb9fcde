cedro_window delay from an RC ramp and a short crossing

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias pbias 0 5u
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VLOW 0.2 VDD
r1 vdd vlow 80k
r2 vlow 0 20k
cf vlow 0 1p

* RAMP SWITCHES
* the long case crosses vlow near 37 ns and resets at 60 ns; the short case resets 12 ns after its crossing
.model sw sw vt=0.5 vh=0.1 ron=500 roff=1e12
vrl rstl 0 pwl(0 1 10n 1 10.2n 0 60n 0 60.2n 1 63n 1 63.2n 0)
vrs rsts 0 pwl(0 1 10n 1 10.2n 0 49.3n 0 49.5n 1)

* LONG CROSSING
vml vdd vddl 0
rrl vdd rampl 120k
crl rampl 0 1.02p
srl rampl 0 rstl 0 sw
ril rampl inpl 1k
xl vddl vss inpl vlow outl pbias cedro_window
cll outl 0 10f

* SHORT CROSSING
rrs vdd ramps 120k
crs ramps 0 1.02p
srs ramps 0 rsts 0 sw
ris ramps sense 1k
vsn sense inps 0
xs vdd vss inps vlow outs pbias cedro_window
cls outs 0 10f

* START ABOVE ZERO
* When a held sample is shared onto a capacitor at its ramp start, the multiplexer output steps
* down from 0.4 vdd to about 0.1 vdd only and passes vlow some 14 ns later. The case here
* passes vlow after 12 ns, for margin.
vstart startx 0 pwl(0 {0.4*vdd} 70n {0.4*vdd} 70.3n {0.1*vdd} 82.3n {0.2*vdd} 106.3n {0.4*vdd})
rstart startx inpx 1k
xx vdd vss inpx vlow outx pbias cedro_window
clx outx 0 10f

.control
set num_threads=1
tran 20p 110n
let half = vdd/2
meas tran tcl when v(rampl)=v(vlow) rise=1
meas tran tol when v(outl)=half rise=1
meas tran tfl when v(outl)=half fall=1
meas tran tcl2 when v(rampl)=v(vlow) rise=2
meas tran tol2 when v(outl)=half rise=2
meas tran tcs when v(ramps)=v(vlow) rise=1
meas tran tds when v(ramps)=v(vlow) fall=1
meas tran omax max v(outs) from=tcs to=100n
meas tran ivdd avg i(vml) from=45n to=58n
meas tran iidle avg i(vml) from=15n to=30n
meas tran vd find v(vdd) at=30n
meas tran vl find v(vlow) at=30n
meas tran qin integ i(vsn) from=10.2n to=tcs
let delay_ns = (tol - tcl)*1e9
let delay2_ns = (tol2 - tcl2)*1e9
let recover_ns = (tfl - 60n)*1e9
let pulse_ns = (tds - tcs)*1e9
meas tran xmin min v(outx) from=70.3n to=82.3n
meas tran xend find v(outx) at=110n
if xmin < vd/2 & xend > vd/2
 let start_caught = 1
else
 let start_caught = 0
end
if omax > vd/2
 let pulse_caught = 1
else
 let pulse_caught = 0
end
let idd_ua = abs(ivdd)*1e6
let idd_idle_ua = abs(iidle)*1e6
let slope_mv_ns = (vd - vl)/(120k*1.02p)*1e-6
let cin_ff = qin/vl*1e15
echo "delay_ns = $&delay_ns"
echo "delay2_ns = $&delay2_ns"
echo "recover_ns = $&recover_ns"
echo "pulse_ns = $&pulse_ns"
echo "pulse_caught = $&pulse_caught"
echo "start_caught = $&start_caught"
echo "idd_ua = $&idd_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "slope_mv_ns = $&slope_mv_ns"
echo "cin_ff = $&cin_ff"
.endc
.end
