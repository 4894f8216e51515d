* estlock
.subckt estlock ref clk_out fb bias_en vctrl_hold pump_en b0 b1 b2 t0 t1 t2 t3 t4 s0 s1
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss

* reference path and phase detector
xrefbuf ref refin vdd vss est_refbuf
xpfd pump_en refin fb up upb dn dnb vdd vss est_pfd

* pumps and loop filter
xcpi vbn vbp up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss est_cpi
xcpp vbn vbp up upb dn dnb t0 t1 t2 t3 t4 vdd vss est_cpp
c1 vctrl vss {5p*cscale} $ integral capacitor, omega_n = 2 pi 6.6 MHz with x_i = 1/16
c2 vbp vss {0.3p*cscale} $ pole with the 1.55 kohm bias output at 2 pi 340 MHz, 10 omega_c
xhold vctrl_hold vctrl vdd vss est_hold

* bias and oscillator
xbias bias_en vctrl vbp vbn vdd vss est_bias
xring vbp vbn b0 b1 b2 op on vdd vss est_ring
xclkbuf op on clk_out vdd vss est_d2c

* feedback divider
xdiv2 vbn op on half_p half_n vdd vss est_div2
xhalfbuf half_p half_n half vdd vss est_d2c
xdiv678 half s0 s1 fb vdd vss est_div678

* phase-error monitor
xmonitor refin fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss est_monitor

cw_refin refin vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_op op vss {cwire}
cw_on on vss {cwire}
cw_half_p half_p vss {cwire}
cw_half_n half_n vss {cwire}
cw_half half vss {cwire}
.ends estlock
