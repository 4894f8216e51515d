* est_div2
.subckt est_div2 vbn ip in op on vdd vss

* clock coupling
cca ip cka {20f*cscale} $ about 9x the clock gate load
ccb in ckb {20f*cscale} $ about 9x the clock gate load
rba vbn cka {40k*rscale} $ bias corner near 200 mhz with cca
rbb vbn ckb {40k*rscale} $ bias corner near 200 mhz with ccb

* master latch, tracks while cka is high
Ncm1 tm cka vss vss nmos_lvt l=40n nfin=12 $ ring tail flavour at half length, a quarter of its gate load
Ncm2 hm ckb vss vss nmos_lvt l=40n nfin=12 $ ring tail flavour at half length, a quarter of its gate load
Ntm1 mn on tm vss nmos_slvt l=20n nfin=4 $ input pair, weaker than the hold pair
Ntm2 mp op tm vss nmos_slvt l=20n nfin=4 $ input pair, weaker than the hold pair
Nhm1 mn mp hm vss nmos_slvt l=20n nfin=12 $ 3x the input pair, holds at 3 ghz
Nhm2 mp mn hm vss nmos_slvt l=20n nfin=12 $ 3x the input pair, holds at 3 ghz
Nlm1 mp vss vdd vdd pmos_slvt l=20n nfin=2 $ triode load, swing above 0.3 v
Nlm2 mn vss vdd vdd pmos_slvt l=20n nfin=2 $ triode load, swing above 0.3 v

* slave latch, tracks while ckb is high
Ncs1 ts ckb vss vss nmos_lvt l=40n nfin=12 $ ring tail flavour at half length, a quarter of its gate load
Ncs2 hs cka vss vss nmos_lvt l=40n nfin=12 $ ring tail flavour at half length, a quarter of its gate load
Nts1 on mp ts vss nmos_slvt l=20n nfin=4 $ input pair, weaker than the hold pair
Nts2 op mn ts vss nmos_slvt l=20n nfin=4 $ input pair, weaker than the hold pair
Nhs1 on op hs vss nmos_slvt l=20n nfin=12 $ 3x the input pair, holds at 3 ghz
Nhs2 op on hs vss nmos_slvt l=20n nfin=12 $ 3x the input pair, holds at 3 ghz
Nls1 op vss vdd vdd pmos_slvt l=20n nfin=2 $ triode load, swing above 0.3 v
Nls2 on vss vdd vdd pmos_slvt l=20n nfin=2 $ triode load, swing above 0.3 v

* start-up offset
* The divider is exactly symmetric, so a simulation can sit at the balanced point for ever.
* A small leak on mn tips it over within the first clock cycles.
rkick mn vss {200k*rscale} $ 3 ua, a few mv of offset

cw_cka cka vss {cwire}
cw_ckb ckb vss {cwire}
cw_tm tm vss {cwire}
cw_hm hm vss {cwire}
cw_ts ts vss {cwire}
cw_hs hs vss {cwire}
cw_mp mp vss {cwire}
cw_mn mn vss {cwire}
.ends est_div2
