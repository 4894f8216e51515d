pfd bench: est_refbuf and est_pfd with their loop loads

vdd vdd 0 {vdd}

* reference from a 50 ohm source
* Cycles are 1 ns long instead of 2.5 ns to save run time, since the detector is idle 200 ps after an edge.
vref src 0 pulse(0 {vdd} 487.5p 25p 25p 475p 1n)
rsrc src refin 50
xrefbuf refin refp vdd 0 est_refbuf

* feedback through a copy of the divider output stage
* Its edges are 0.3 ps behind the reference source, because coincident breakpoints of two sources stall the time step.
vfb fbsrc 0 pwl(
+ 0 0 537.8p 0 562.8p {vdd} 1037.8p {vdd}
+ 1062.8p 0 1437.8p 0 1462.8p {vdd} 1937.8p {vdd}
+ 1962.8p 0 2507.8p 0 2532.8p {vdd} 3007.8p {vdd}
+ 3032.8p 0 3487.8p 0 3512.8p {vdd} 3987.8p {vdd}
+ 4012.8p 0 4487.8p 0 4512.8p {vdd} 4987.8p {vdd}
+ 5012.8p 0 5537.8p 0 5562.8p {vdd} 6037.8p {vdd}
+ 6062.8p 0 6437.8p 0 6462.8p {vdd} 6937.8p {vdd}
+ 6962.8p 0 7507.8p 0 7532.8p {vdd} 8007.8p {vdd}
+ 8032.8p 0 8467.8p 0 8492.8p {vdd} 8967.8p {vdd}
+ 8992.8p 0 9492.8p 0 9517.8p {vdd} 9992.8p {vdd}
+ 10017.8p 0 10482.8p 0 10507.8p {vdd} 10982.8p {vdd}
+ 11007.8p 0 11497.8p 0 11522.8p {vdd} 11997.8p {vdd}
+ 12022.8p 0 12477.8p 0 12502.8p {vdd} 12977.8p {vdd}
+ 13002.8p 0)
rfb fbsrc fbin 50
xfb1 0 vdd fbin fbmid INVx1_ASAP7_75t_R
xfb2 0 vdd fbmid fbp INVx2_ASAP7_75t_R

* enable from a logic cell, released at 3.2 ns
ven ensrc 0 pwl(0 0 3.2n 0 3.225n {vdd})
xen1 0 vdd ensrc enmid INVx1_ASAP7_75t_R
xen2 0 vdd enmid en INVx1_ASAP7_75t_R

* copy of the monitor input gates on ref and fb
Nmrn 0 refp 0 0 nmos_lvt l=20n nfin=3
Nmrp vdd refp vdd vdd pmos_lvt l=20n nfin=3
Nmfn 0 fbp 0 0 nmos_lvt l=20n nfin=3
Nmfp vdd fbp vdd vdd pmos_lvt l=20n nfin=3

xpfd en refp fbp up upb dn dnb vdd 0 est_pfd

* copies of the steering switches in est_cpi and est_cpp, at the loop window's centre
* Every output drives one nmos and one pmos pair member of the same sizes. The pumps themselves
* are left out, because their operating point does not converge at ff in this deck.
vmid mid 0 0.3
Nlupn mid up mid 0 nmos_slvt l=20n nfin=16
Nlupp mid up mid vdd pmos_slvt l=20n nfin=16
Nlupbn mid upb mid 0 nmos_slvt l=20n nfin=16
Nlupbp mid upb mid vdd pmos_slvt l=20n nfin=16
Nldnn mid dn mid 0 nmos_slvt l=20n nfin=16
Nldnp mid dn mid vdd pmos_slvt l=20n nfin=16
Nldnbn mid dnb mid 0 nmos_slvt l=20n nfin=16
Nldnbp mid dnb mid vdd pmos_slvt l=20n nfin=16
cup up 0 {cwire}
cupb upb 0 {cwire}
cdn dn 0 {cwire}
cdnb dnb 0 {cwire}

.option method=trap
.tran 1p 13.2n 0 1p

* At ss and 0 C every dc method of ngspice runs into NaN, and so does its last resort, a
* transient op, at its default 100 ns steps. With 1 ps steps for 2 ns the transient op settles
* the driven nodes with en low. Where a dc method succeeds, the transient op never runs.
.control
optran 1 1 1 1p 2n 0
.endc

* en low
.meas tran up_off_max max v(up) from=0.2n to=3.2n
.meas tran dn_off_max max v(dn) from=0.2n to=3.2n
.meas tran en_blocks param='(up_off_max < 0.5*vdd) * (dn_off_max < 0.5*vdd)'

* first cycle after release
.meas tran up_first trig v(up) val='0.5*vdd' td=3.2n rise=1 targ v(up) val='0.5*vdd' td=3.2n fall=1
.meas tran dn_first trig v(dn) val='0.5*vdd' td=3.2n rise=1 targ v(dn) val='0.5*vdd' td=3.2n fall=1
.meas tran release_max max v(up) from=3.2n to=3.45n

* zero skew
.meas tran skew_0 trig v(refp) val='0.5*vdd' td=4.2n rise=1 targ v(fbp) val='0.5*vdd' td=4.2n rise=1
.meas tran up_0 trig v(up) val='0.5*vdd' td=4.2n rise=1 targ v(up) val='0.5*vdd' td=4.2n fall=1
.meas tran dn_0 trig v(dn) val='0.5*vdd' td=4.2n rise=1 targ v(dn) val='0.5*vdd' td=4.2n fall=1
.meas tran refbuf_delay trig v(refin) val='0.5*vdd' td=4.2n rise=1 targ v(refp) val='0.5*vdd' td=4.2n rise=1
.meas tran upb_lag trig v(up) val='0.5*vdd' td=4.2n rise=1 targ v(upb) val='0.5*vdd' td=4.2n fall=1
.meas tran dnb_lag trig v(dn) val='0.5*vdd' td=4.2n rise=1 targ v(dnb) val='0.5*vdd' td=4.2n fall=1
.meas tran up_dnb_lag trig v(up) val='0.5*vdd' td=4.2n rise=1 targ v(dnb) val='0.5*vdd' td=4.2n fall=1
.meas tran up_dnb_end_lag trig v(up) val='0.5*vdd' td=4.2n fall=1 targ v(dnb) val='0.5*vdd' td=4.2n rise=1

* swing of the shortest pulses, the first after release and the one at zero skew
.meas tran up_first_max max v(up) from=3.4n to=4.2n
.meas tran dn_first_max max v(dn) from=3.4n to=4.2n
.meas tran upb_first_min min v(upb) from=3.4n to=4.2n
.meas tran dnb_first_min min v(dnb) from=3.4n to=4.2n
.meas tran up_0_max max v(up) from=4.3n to=5.2n
.meas tran dn_0_max max v(dn) from=4.3n to=5.2n
.meas tran upb_0_min min v(upb) from=4.3n to=5.2n
.meas tran dnb_0_min min v(dnb) from=4.3n to=5.2n
.meas tran upb_0 trig v(upb) val='0.5*vdd' td=4.2n fall=1 targ v(upb) val='0.5*vdd' td=4.2n rise=1
.meas tran dnb_0 trig v(dnb) val='0.5*vdd' td=4.2n fall=1 targ v(dnb) val='0.5*vdd' td=4.2n rise=1

* ref 50 ps early
.meas tran skew_p50 trig v(refp) val='0.5*vdd' td=5.2n rise=1 targ v(fbp) val='0.5*vdd' td=5.2n rise=1
.meas tran up_p50 trig v(up) val='0.5*vdd' td=5.2n rise=1 targ v(up) val='0.5*vdd' td=5.2n fall=1
.meas tran dn_p50 trig v(dn) val='0.5*vdd' td=5.2n rise=1 targ v(dn) val='0.5*vdd' td=5.2n fall=1

* ref 50 ps late
.meas tran skew_m50 trig v(refp) val='0.5*vdd' td=6.2n rise=1 targ v(fbp) val='0.5*vdd' td=6.2n rise=1
.meas tran up_m50 trig v(up) val='0.5*vdd' td=6.2n rise=1 targ v(up) val='0.5*vdd' td=6.2n fall=1
.meas tran dn_m50 trig v(dn) val='0.5*vdd' td=6.2n rise=1 targ v(dn) val='0.5*vdd' td=6.2n fall=1

* ref 20 ps early
.meas tran skew_p20 trig v(refp) val='0.5*vdd' td=7.2n rise=1 targ v(fbp) val='0.5*vdd' td=7.2n rise=1
.meas tran up_p20 trig v(up) val='0.5*vdd' td=7.2n rise=1 targ v(up) val='0.5*vdd' td=7.2n fall=1
.meas tran dn_p20 trig v(dn) val='0.5*vdd' td=7.2n rise=1 targ v(dn) val='0.5*vdd' td=7.2n fall=1

* ref 20 ps late
.meas tran skew_m20 trig v(refp) val='0.5*vdd' td=8.2n rise=1 targ v(fbp) val='0.5*vdd' td=8.2n rise=1
.meas tran up_m20 trig v(up) val='0.5*vdd' td=8.2n rise=1 targ v(up) val='0.5*vdd' td=8.2n fall=1
.meas tran dn_m20 trig v(dn) val='0.5*vdd' td=8.2n rise=1 targ v(dn) val='0.5*vdd' td=8.2n fall=1

* ref 5 ps early
.meas tran skew_p5 trig v(refp) val='0.5*vdd' td=9.2n rise=1 targ v(fbp) val='0.5*vdd' td=9.2n rise=1
.meas tran up_p5 trig v(up) val='0.5*vdd' td=9.2n rise=1 targ v(up) val='0.5*vdd' td=9.2n fall=1
.meas tran dn_p5 trig v(dn) val='0.5*vdd' td=9.2n rise=1 targ v(dn) val='0.5*vdd' td=9.2n fall=1

* ref 5 ps late
.meas tran skew_m5 trig v(refp) val='0.5*vdd' td=10.2n rise=1 targ v(fbp) val='0.5*vdd' td=10.2n rise=1
.meas tran up_m5 trig v(up) val='0.5*vdd' td=10.2n rise=1 targ v(up) val='0.5*vdd' td=10.2n fall=1
.meas tran dn_m5 trig v(dn) val='0.5*vdd' td=10.2n rise=1 targ v(dn) val='0.5*vdd' td=10.2n fall=1

* ref 10 ps early
.meas tran skew_p10 trig v(refp) val='0.5*vdd' td=11.2n rise=1 targ v(fbp) val='0.5*vdd' td=11.2n rise=1
.meas tran up_p10 trig v(up) val='0.5*vdd' td=11.2n rise=1 targ v(up) val='0.5*vdd' td=11.2n fall=1
.meas tran dn_p10 trig v(dn) val='0.5*vdd' td=11.2n rise=1 targ v(dn) val='0.5*vdd' td=11.2n fall=1

* ref 10 ps late
.meas tran skew_m10 trig v(refp) val='0.5*vdd' td=12.2n rise=1 targ v(fbp) val='0.5*vdd' td=12.2n rise=1
.meas tran up_m10 trig v(up) val='0.5*vdd' td=12.2n rise=1 targ v(up) val='0.5*vdd' td=12.2n fall=1
.meas tran dn_m10 trig v(dn) val='0.5*vdd' td=12.2n rise=1 targ v(dn) val='0.5*vdd' td=12.2n fall=1

* figures
.meas tran overlap_ps param='0.5e12 * (up_0 + dn_0)'
.meas tran up_ps_at_p50 param='1e12 * up_p50'
.meas tran dn_ps_at_p50 param='1e12 * dn_p50'
.meas tran overlap_first_ps param='0.5e12 * (up_first + dn_first)'
.meas tran upb_0_ps param='1e12 * upb_0'
.meas tran dnb_0_ps param='1e12 * dnb_0'
.meas tran up_swing_pct param='100 * min(up_first_max, up_0_max) / vdd'
.meas tran dn_swing_pct param='100 * min(dn_first_max, dn_0_max) / vdd'
.meas tran upb_swing_pct param='100 * (1 - max(upb_first_min, upb_0_min) / vdd)'
.meas tran dnb_swing_pct param='100 * (1 - max(dnb_first_min, dnb_0_min) / vdd)'
.meas tran swing_min_pct param='min(min(up_swing_pct, dn_swing_pct), min(upb_swing_pct, dnb_swing_pct))'
.meas tran refbuf_delay_ps param='1e12 * refbuf_delay'
.meas tran upb_lag_ps param='1e12 * upb_lag'
.meas tran dnb_lag_ps param='1e12 * dnb_lag'
.meas tran up_dnb_lag_ps param='1e12 * up_dnb_lag'
.meas tran up_dnb_end_lag_ps param='1e12 * up_dnb_end_lag'
.meas tran error_p50 param='abs(up_p50 - dn_p50 - skew_p50) / abs(skew_p50)'
.meas tran error_m50 param='abs(up_m50 - dn_m50 - skew_m50) / abs(skew_m50)'
.meas tran error_p20 param='abs(up_p20 - dn_p20 - skew_p20) / abs(skew_p20)'
.meas tran error_m20 param='abs(up_m20 - dn_m20 - skew_m20) / abs(skew_m20)'
.meas tran error_50 param='0.5 * (error_p50 + error_m50 + abs(error_p50 - error_m50))'
.meas tran error_20 param='0.5 * (error_p20 + error_m20 + abs(error_p20 - error_m20))'
* each pump's switch pair: up against dnb for est_cpi, dn against upb for est_cpp
* The pins' residual skew (fb's edge minus ref's) lengthens one side by itself, so it is taken out.
.meas tran up_dnb_width_ps param='1e12 * (up_0 - dnb_0 - skew_0)'
.meas tran dn_upb_width_ps param='1e12 * (dn_0 - upb_0 + skew_0)'
.meas tran gain_error_pct param='50 * (error_50 + error_20 + abs(error_50 - error_20))'

* width difference up - dn against the skew at the pins, in ps
.meas tran diff_0_ps param='1e12 * (up_0 - dn_0)'
.meas tran diff_p5_ps param='1e12 * (up_p5 - dn_p5)'
.meas tran diff_m5_ps param='1e12 * (up_m5 - dn_m5)'
.meas tran diff_p10_ps param='1e12 * (up_p10 - dn_p10)'
.meas tran diff_m10_ps param='1e12 * (up_m10 - dn_m10)'
.meas tran diff_p20_ps param='1e12 * (up_p20 - dn_p20)'
.meas tran diff_m20_ps param='1e12 * (up_m20 - dn_m20)'
.meas tran diff_p50_ps param='1e12 * (up_p50 - dn_p50)'
.meas tran diff_m50_ps param='1e12 * (up_m50 - dn_m50)'
.meas tran skew_0_ps param='1e12 * skew_0'
.meas tran skew_p5_ps param='1e12 * skew_p5'
.meas tran skew_m5_ps param='1e12 * skew_m5'
.meas tran skew_p10_ps param='1e12 * skew_p10'
.meas tran skew_m10_ps param='1e12 * skew_m10'

* gain near lock against the gain at 50 ps, each sign, with the zero-skew point as origin
* The zero-skew difference is taken out, so a residual skew at the pins or an offset of the
* detector does not read as a gain change.
.meas tran gain_p5 param='(up_p5 - dn_p5 - up_0 + dn_0) / (skew_p5 - skew_0)'
.meas tran gain_m5 param='(up_m5 - dn_m5 - up_0 + dn_0) / (skew_m5 - skew_0)'
.meas tran gain_p10 param='(up_p10 - dn_p10 - up_0 + dn_0) / (skew_p10 - skew_0)'
.meas tran gain_m10 param='(up_m10 - dn_m10 - up_0 + dn_0) / (skew_m10 - skew_0)'
.meas tran gain_p50 param='(up_p50 - dn_p50 - up_0 + dn_0) / (skew_p50 - skew_0)'
.meas tran gain_m50 param='(up_m50 - dn_m50 - up_0 + dn_0) / (skew_m50 - skew_0)'
.meas tran gain_p5_pct param='100 * (gain_p5 / gain_p50 - 1)'
.meas tran gain_m5_pct param='100 * (gain_m5 / gain_m50 - 1)'
.meas tran gain_p10_pct param='100 * (gain_p10 / gain_p50 - 1)'
.meas tran gain_m10_pct param='100 * (gain_m10 / gain_m50 - 1)'
.meas tran gain_near_lock_pct param='max(max(abs(gain_p5_pct), abs(gain_m5_pct)), max(abs(gain_p10_pct), abs(gain_m10_pct)))'

.end
