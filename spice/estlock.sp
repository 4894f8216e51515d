* estlock
.subckt estlock ref clk_out fb bias_en vctrl_hold pump_en b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 s0 s1
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss

* The monitor comes last in every deck that carries the mismatch seed, because agauss draws
* follow the order of instances, and the benches run the core alone.
xcore ref clk_out fb fb bias_en vctrl_hold pump_en b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 s0 s1 refin vdd vss est_core
xmonitor refin fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss est_monitor
.ends estlock

* everything but the monitor; the divider output fbdiv and the detector input fb are one net in
* estlock and apart in the benches that drive fb themselves
.subckt est_core ref clk_out fbdiv fb bias_en vctrl_hold pump_en b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 s0 s1 refin
+ vdd vss

* bias
xbias bias_en vctrl vbp vbn vtail vdd vss est_bias

* pumps and loop filter
xhold vctrl_hold vctrl vdd vss est_hold
xcpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss est_cpi
xcpp vbn up upb dn dnb t0 t1 t2 t3 t4 p0 p1 p2 vtail vdd vss est_cpp
c1 vctrl vss {10p*cscale} $ peaking under 1.5 db at ff with n = 12, bandwidth over 15 mhz at ss with the seed
c2 vtail vss {0.5p*cscale} $ with 1/gm of the tail buffer, a pole above 10 omega_c at ss
cbp vbp vss {0.2p*cscale} $ quiets vbp, which no pump drives

* phase detector and reference path
xpfd pump_en refin fb up upb dn dnb vdd vss est_pfd
xrefbuf ref refin vdd vss est_refbuf

* oscillator and output
xring vbp vtail b0 b1 b2 op on vdd vss est_ring
xclkbuf op on clk_out vdd vss est_d2c

* feedback divider
xdiv2 vbn op on half_p half_n vdd vss est_div2
xhalfbuf half_p half_n half vdd vss est_d2c
xdiv678 half s0 s1 fbdiv vdd vss est_div678

cw_refin refin vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_vtail vtail vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_op op vss {cwire}
cw_on on vss {cwire}
cw_half_p half_p vss {cwire}
cw_half_n half_n vss {cwire}
cw_half half vss {cwire}
.ends est_core
