* est_hold
.subckt est_hold hold vctrl vdd vss

* divider, current only while held
r1 vdd mid {1.0k*rscale} $ with r2 sets the window centre, low thevenin for 17 pf in 100 ns
r2 mid foot {0.58k*rscale} $ footer resistance completes the lower leg
Nf foot hold vss vss nmos_slvt l=20n nfin=32 $ about 170 ohm, cuts the divider current when released
cw_mid mid vss {cwire}
cw_foot foot vss {cwire}

* switch onto vctrl
Ns mid hold vctrl vss nmos_slvt l=20n nfin=48 $ a few hundred ohm at 0.4 v overdrive, off with mid at vdd
.ends
