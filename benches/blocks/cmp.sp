cedro_cmp delay from an RC ramp at three thresholds

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias pbias 0 5u
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAMP SWITCH
* released at 10 ns; each case closes again after its first crossing, then releases a second ramp
.model sw sw vt=0.5 vh=0.1 ron=500 roff=1e12
vrel rel 0 pwl(0 1 10n 1 10.2n 0)
vrn rstn 0 pwl(0 1 10n 1 10.2n 0 82.5n 0 82.7n 1 85n 1 85.2n 0)
vrl rstl 0 pwl(0 1 10n 1 10.2n 0 63.6n 0 63.8n 1 66n 1 66.2n 0)

* NORMAL THRESHOLD 0.4 VDD
vmn vdd vddn 0
rrn vdd rampn 120k
crn rampn 0 1.02p
srn rampn 0 rstn 0 sw
rin rampn sensen 1k
vsn sensen inpn 0
r1n vdd innn 60k
r2n innn 0 40k
cfn innn 0 1p
xn vddn vss inpn innn outn pbias cedro_cmp
cln outn 0 10f

* LOW THRESHOLD 0.24 VDD
vml vdd vddl 0
rrl vdd rampl 120k
crl rampl 0 1.02p
srl rampl 0 rstl 0 sw
ril rampl inpl 1k
r1l vdd innl 76k
r2l innl 0 24k
cfl innl 0 1p
xl vddl vss inpl innl outl pbias cedro_cmp
cll outl 0 10f

* HIGH THRESHOLD 0.64 VDD
vmh vdd vddh 0
rrh vdd ramph 120k
crh ramph 0 1.02p
srh ramph 0 rel 0 sw
rih ramph inph 1k
r1h vdd innh 36k
r2h innh 0 64k
cfh innh 0 1p
xh vddh vss inph innh outh pbias cedro_cmp
clh outh 0 10f

.control
set num_threads=1
tran 20p 175n
let half = vdd/2
meas tran tcn when v(rampn)=v(innn) rise=1
meas tran ton when v(outn)=half rise=1
meas tran tcn2 when v(rampn)=v(innn) rise=2
meas tran ton2 when v(outn)=half rise=2
meas tran tcl when v(rampl)=v(innl) rise=1
meas tran tol when v(outl)=half rise=1
meas tran tcl2 when v(rampl)=v(innl) rise=2
meas tran tol2 when v(outl)=half rise=2
meas tran tch when v(ramph)=v(innh) rise=1
meas tran toh when v(outh)=half rise=1
meas tran tfn when v(outn)=half fall=1
meas tran iidle avg i(vmn) from=30n to=60n
meas tran ivdd avg i(vmn) from=78n to=82n
meas tran qin integ i(vsn) from=10.2n to=tcn
meas tran vthn find v(innn) at=60n
let delay_ns = (ton - tcn)*1e9
let delay2_ns = (ton2 - tcn2)*1e9
let delay_low_ns = (tol - tcl)*1e9
let delay_low2_ns = (tol2 - tcl2)*1e9
let delay_high_ns = (toh - tch)*1e9
let recover_ns = (tfn - 82.5n)*1e9
let idd_ua = abs(ivdd)*1e6
let idd_idle_ua = abs(iidle)*1e6
let cin_ff = qin/vthn*1e15
meas tran vd find v(vdd) at=30n
let slope_mv_ns = (vd - vthn)/(120k*1.02p)*1e-6
echo "delay_ns = $&delay_ns"
echo "delay2_ns = $&delay2_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "delay_low2_ns = $&delay_low2_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "recover_ns = $&recover_ns"
echo "idd_ua = $&idd_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "cin_ff = $&cin_ff"
echo "slope_mv_ns = $&slope_mv_ns"
.endc
.end
