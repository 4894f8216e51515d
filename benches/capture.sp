capture: est_monitor code against reference-to-feedback skew at 400 MHz
.param period=2.5n t0=0.3n
.option method=trap

vdd vdd 0 {vdd}

* reference and feedback drivers
vrefs refs 0 pulse(0 {vdd} {t0} 20p 20p {period/2-20p} {period})
* feedback skew by cycle: 0, then -60 -30 0 30 60 ps twice
vfbs fbs 0 pwl(0 0 0.300n 0 0.320n {vdd} 1.550n {vdd} 1.570n 0
+ 2.740n 0 2.760n {vdd} 3.990n {vdd} 4.010n 0
+ 5.270n 0 5.290n {vdd} 6.520n {vdd} 6.540n 0
+ 7.800n 0 7.820n {vdd} 9.050n {vdd} 9.070n 0
+ 10.330n 0 10.350n {vdd} 11.580n {vdd} 11.600n 0
+ 12.860n 0 12.880n {vdd} 14.110n {vdd} 14.130n 0
+ 15.240n 0 15.260n {vdd} 16.490n {vdd} 16.510n 0
+ 17.770n 0 17.790n {vdd} 19.020n {vdd} 19.040n 0
+ 20.300n 0 20.320n {vdd} 21.550n {vdd} 21.570n 0
+ 22.830n 0 22.850n {vdd} 24.080n {vdd} 24.100n 0
+ 25.360n 0 25.380n {vdd} 26.610n {vdd} 26.630n 0
+)
xdr1 0 vdd refs refi INVx1_ASAP7_75t_R
xdr2 0 vdd refi ref INVx2_ASAP7_75t_R
xdf1 0 vdd fbs fbi INVx1_ASAP7_75t_R
xdf2 0 vdd fbi fb INVx2_ASAP7_75t_R

xmon ref fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd 0 est_monitor

* logic inputs, one x1 gate on every bit
.subckt load in vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=3
Np out in vdd vdd pmos_rvt l=20n nfin=3
cw out vss {cwire}
.ends load
xl0 m0 vdd 0 load
xl1 m1 vdd 0 load
xl2 m2 vdd 0 load
xl3 m3 vdd 0 load
xl4 m4 vdd 0 load
xl5 m5 vdd 0 load
xl6 m6 vdd 0 load
xl7 m7 vdd 0 load
xl8 m8 vdd 0 load
xl9 m9 vdd 0 load
xl10 m10 vdd 0 load
xl11 m11 vdd 0 load
xl12 m12 vdd 0 load
xl13 m13 vdd 0 load
xl14 m14 vdd 0 load
xl15 m15 vdd 0 load
xl16 m16 vdd 0 load
xl17 m17 vdd 0 load
xl18 m18 vdd 0 load
xl19 m19 vdd 0 load

.control
set num_threads=1
* At ss and 0 C the dc point fails, because the kit models leave the monitor's dynamic nodes
* with almost no leakage, so the run starts from zero and settles in the first reference cycle,
* before any figure is read.
tran 1p 27.8n 0 1p uic
let half = 0.5*v(vdd)[0]
let code = (v(m0) gt half) + (v(m1) gt half) + (v(m2) gt half) + (v(m3) gt half) + (v(m4) gt half) + (v(m5) gt half) + (v(m6) gt half) + (v(m7) gt half) + (v(m8) gt half) + (v(m9) gt half) + (v(m10) gt half) + (v(m11) gt half) + (v(m12) gt half) + (v(m13) gt half) + (v(m14) gt half) + (v(m15) gt half) + (v(m16) gt half) + (v(m17) gt half) + (v(m18) gt half) + (v(m19) gt half)

* codes captured in cycles 1 to 10, read 30 ps before the next reference edge
meas tran read1 find code at=5.27n
meas tran read2 find code at=7.77n
meas tran read3 find code at=10.27n
meas tran read4 find code at=12.77n
meas tran read5 find code at=15.27n
meas tran read6 find code at=17.77n
meas tran read7 find code at=20.27n
meas tran read8 find code at=22.77n
meas tran read9 find code at=25.27n
meas tran read10 find code at=27.77n

* tap delay of both lines in cycle 1
meas tran tr1 when v(xmon.r1)=half rise=1 td=2.5n
meas tran tr9 when v(xmon.r9)=half rise=1 td=2.5n
meas tran tf1 when v(xmon.f1)=half rise=1 td=2.5n
meas tran tf10 when v(xmon.f10)=half rise=1 td=2.5n

let code_m60 = read6
let code_m30 = read7
let code_0 = read8
let code_p30 = read9
let code_p60 = read10
let tau_ps = 1e12*((tr9 - tr1) + (tf10 - tf1))/17
let steady = (read1 eq read6) and (read2 eq read7) and (read3 eq read8) and (read4 eq read9) and (read5 eq read10)
let rising = (read7 gt read6) and (read8 gt read7) and (read9 gt read8) and (read10 gt read9)
let capture_ok = steady and rising
echo "code_m60 = $&code_m60"
echo "code_m30 = $&code_m30"
echo "code_0 = $&code_0"
echo "code_p30 = $&code_p30"
echo "code_p60 = $&code_p60"
echo "tau_ps = $&tau_ps"
echo "capture_ok = $&capture_ok"
rusage
.endc
.end
