* est_d2c
.subckt est_d2c ip in out vdd vss

* coupling, self-biased at the trip point
cca ip a {8f*cscale} $ about 25x the inverter input
ccb in b {8f*cscale} $ about 25x the inverter input
rfa ax a {300k*rscale} $ bias corner near 0.4 ghz with the inverter gain
rfb bx b {300k*rscale} $ bias corner near 0.4 ghz with the inverter gain

* input inverters
Npa1 ax a vdd vdd pmos_slvt l=20n nfin=2 $ gain at the trip point
Nna1 ax a vss vss nmos_slvt l=20n nfin=2 $ gain at the trip point
Npb1 bx b vdd vdd pmos_slvt l=20n nfin=2 $ gain at the trip point
Nnb1 bx b vss vss nmos_slvt l=20n nfin=2 $ gain at the trip point

* cross-coupled pair holds the phases apart
Npx1 bx ax vdd vdd pmos_slvt l=20n nfin=1 $ weak, duty correction only
Nnx1 bx ax vss vss nmos_slvt l=20n nfin=1 $ weak, duty correction only
Npx2 ax bx vdd vdd pmos_slvt l=20n nfin=1 $ weak, duty correction only
Nnx2 ax bx vss vss nmos_slvt l=20n nfin=1 $ weak, duty correction only

* second stage
Npa2 ay ax vdd vdd pmos_slvt l=20n nfin=3 $ balances the b side
Nna2 ay ax vss vss nmos_slvt l=20n nfin=3 $ balances the b side
Npb2 by bx vdd vdd pmos_slvt l=20n nfin=3 $ fanout 3
Nnb2 by bx vss vss nmos_slvt l=20n nfin=3 $ fanout 3

* output driver
Npo out by vdd vdd pmos_slvt l=20n nfin=6 $ drives the divider clock
Nno out by vss vss nmos_slvt l=20n nfin=6 $ drives the divider clock

cw_a a vss {cwire}
cw_b b vss {cwire}
cw_ax ax vss {cwire}
cw_bx bx vss {cwire}
cw_ay ay vss {cwire}
cw_by by vss {cwire}
.ends est_d2c
