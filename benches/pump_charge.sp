pump charge bench: both pumps driven by est_pfd, net charge per event

* a 10 gohm shunt on every node lets the dc solver settle the source nodes of the off switches
.option method=trap rshunt=1e10

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* static codes through 1k, trim 0
ven ens 0 {vdd}
ren ens en 1k
vb0 b0s 0 {vdd}
rb0 b0s b0 1k
vb1 b1s 0 {vdd}
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* bias generator loaded by the ring, vctrl held at 0.30 V, the centre of the loop's control window
vc vctrl 0 0.3
xbias en vctrl vbp vbn vtail vdd 0 est_bias
xring vbp vtail b0 b1 b2 op on vddr 0 est_ring
cop op 0 1f
con on 0 1f

* ref and fb leave copies of one driver, so zero skew at the sources is zero at the pins. Each
* 2.5 ns period holds one event: the first after the release at zero skew, zero skew again,
* ref 20 ps early, ref 20 ps late, ref 5 ps early, ref 5 ps late.
vpen pens 0 pwl(0 0 0.5n 0 0.525n {vdd})
rpen pens pen 1k
vrefq refq 0 pwl(0 0 1n 0 1.02n {vdd} 2.25n {vdd} 2.27n 0 3.5n 0 3.52n {vdd} 4.75n {vdd} 4.77n 0
+ 6n 0 6.02n {vdd} 7.25n {vdd} 7.27n 0 8.5n 0 8.52n {vdd} 9.75n {vdd} 9.77n 0
+ 11n 0 11.02n {vdd} 12.25n {vdd} 12.27n 0 13.5n 0 13.52n {vdd} 14.75n {vdd} 14.77n 0)
vfbq fbq 0 pwl(0 0 1n 0 1.02n {vdd} 2.25n {vdd} 2.27n 0 3.5n 0 3.52n {vdd} 4.75n {vdd} 4.77n 0
+ 6.02n 0 6.04n {vdd} 7.25n {vdd} 7.27n 0 8.48n 0 8.5n {vdd} 9.75n {vdd} 9.77n 0
+ 11.005n 0 11.025n {vdd} 12.25n {vdd} 12.27n 0 13.495n 0 13.515n {vdd} 14.75n {vdd} 14.77n 0)
rrefq refq refs 50
rfbq fbq fbs 50
xrefq refs refp vdd 0 est_refbuf
xfbq fbs fbp vdd 0 est_refbuf
xpfd pen refp fbp up upb dn dnb vdd 0 est_pfd
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}

* est_cpi held at vctrl, est_cpp at vtail's rest, each through an ammeter
vq vqs 0 0.3
vmq vqs mq 0
rq mq vcq 10
vtq vtqs 0 0.3
vmtq vtqs mtq 0
rtq mtq vtpq 10
xcpi vbn up upb dn dnb t0 t1 t2 t3 t4 vcq vdd 0 est_cpi
* range code 4, the reference range
xcpp vbn up upb dn dnb t0 t1 t2 t3 t4 0 0 vdd vtpq vdd 0 est_cpp

.control
* est_cpp's output is held at the tail bias that the generator gives at this vctrl
op
set plop = $curplot
let vtrest = v(vtail)
alter vtq dc=$&vtrest

* Each output current is integrated over one reference period, less the idle current before
* the release over the same time. Charges count in the direction of each pump's own up current.
tran 1p 15.5n
meas tran iqi avg vmq#branch from=0.1n to=0.45n
meas tran iqp avg vmtq#branch from=0.1n to=0.45n
meas tran qfi integ vmq#branch from=0.5n to=3n
meas tran qzi integ vmq#branch from=3n to=5.5n
meas tran qei integ vmq#branch from=5.5n to=8n
meas tran qli integ vmq#branch from=8n to=10.5n
meas tran qfp integ vmtq#branch from=0.5n to=3n
meas tran qzp integ vmtq#branch from=3n to=5.5n
meas tran qep integ vmtq#branch from=5.5n to=8n
meas tran qlp integ vmtq#branch from=8n to=10.5n
meas tran qe5i integ vmq#branch from=10.5n to=13n
meas tran ql5i integ vmq#branch from=13n to=15.5n
meas tran qe5p integ vmtq#branch from=10.5n to=13n
meas tran ql5p integ vmtq#branch from=13n to=15.5n
let tref = 2.5e-9
let cpi_net_first_fc = 1e15*(qfi - tref*iqi)
let cpi_net_fc = 1e15*(qzi - tref*iqi)
let cpi_net_early20_fc = 1e15*(qei - tref*iqi)
let cpi_net_late20_fc = 1e15*(qli - tref*iqi)
let cpp_net_first_fc = -1e15*(qfp - tref*iqp)
let cpp_net_fc = -1e15*(qzp - tref*iqp)
let cpp_net_early20_fc = -1e15*(qep - tref*iqp)
let cpp_net_late20_fc = -1e15*(qlp - tref*iqp)
let cpi_net_early5_fc = 1e15*(qe5i - tref*iqi)
let cpi_net_late5_fc = 1e15*(ql5i - tref*iqi)
let cpp_net_early5_fc = -1e15*(qe5p - tref*iqp)
let cpp_net_late5_fc = -1e15*(ql5p - tref*iqp)
let cpi_idle_na = 1e9*iqi
let cpp_idle_na = -1e9*iqp
let vtail_rest_v = {$plop}.v(vtail)
echo "vtail_rest_v = $&vtail_rest_v"
echo "cpi_net_fc = $&cpi_net_fc"
echo "cpp_net_fc = $&cpp_net_fc"
echo "cpi_net_first_fc = $&cpi_net_first_fc"
echo "cpp_net_first_fc = $&cpp_net_first_fc"
echo "cpi_net_early20_fc = $&cpi_net_early20_fc"
echo "cpp_net_early20_fc = $&cpp_net_early20_fc"
echo "cpi_net_late20_fc = $&cpi_net_late20_fc"
echo "cpp_net_late20_fc = $&cpp_net_late20_fc"
echo "cpi_net_early5_fc = $&cpi_net_early5_fc"
echo "cpp_net_early5_fc = $&cpp_net_early5_fc"
echo "cpi_net_late5_fc = $&cpi_net_late5_fc"
echo "cpp_net_late5_fc = $&cpp_net_late5_fc"
echo "cpi_idle_na = $&cpi_idle_na"
echo "cpp_idle_na = $&cpp_idle_na"
.endc
.end
