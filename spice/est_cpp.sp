* est_cpp
.subckt est_cpp vbn vbp up upb dn dnb t0 t1 t2 t3 t4 vdd vss

* x_p scales with the fins of Nup1, Nup2 and Nupsw; keep Npd/Ndn and Npdsw/Ndnsw at 50 over those fins
* up sink
* The sink gates sit behind their own rc, because the switch edges couple through their gate
* capacitance into vbn, whose kicks made the divide-by-2 on vbn miscount in the closed loop.
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Nupsw upsrc up vss vss nmos_slvt l=20n nfin=105 $ source switch, one fin a fin of the sink like the reference
Nup1 upa vbnf upsrc vss nmos_lvt l=80n nfin=105 $ tail length, x_p = 1.5 because the ring gains only a third of its vctrl gain from vbp alone
Nup2 vbp vbnf upa vss nmos_lvt l=80n nfin=105 $ stacked for output resistance

* trimmed reference, one fin of the two-stack is 2% of the nominal current
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nrfixsw rfixs vdd vss vss nmos_slvt l=20n nfin=34 $ always-on copy of a trim switch, one fin a unit
Nrfix1 rfixa vbn rfixs vss nmos_lvt l=80n nfin=34 $ 68% fixed part
Nrfix2 pg vbn rfixa vss nmos_lvt l=80n nfin=34 $ stacked like the up sink
Nrt4sw rt4s t4b vss vss nmos_slvt l=20n nfin=16 $ trim switch, one fin a unit
Nrt41 rt4a vbn rt4s vss nmos_lvt l=80n nfin=16 $ 32%, on while t4 is low
Nrt42 pg vbn rt4a vss nmos_lvt l=80n nfin=16 $ stacked like the up sink
Nrt3sw rt3s t3 vss vss nmos_slvt l=20n nfin=8 $ trim switch, one fin a unit
Nrt31 rt3a vbn rt3s vss nmos_lvt l=80n nfin=8 $ 16%
Nrt32 pg vbn rt3a vss nmos_lvt l=80n nfin=8 $ stacked like the up sink
Nrt2sw rt2s t2 vss vss nmos_slvt l=20n nfin=4 $ trim switch, one fin a unit
Nrt21 rt2a vbn rt2s vss nmos_lvt l=80n nfin=4 $ 8%
Nrt22 pg vbn rt2a vss nmos_lvt l=80n nfin=4 $ stacked like the up sink
Nrt1sw rt1s t1 vss vss nmos_slvt l=20n nfin=2 $ trim switch, one fin a unit
Nrt11 rt1a vbn rt1s vss nmos_lvt l=80n nfin=2 $ 4%
Nrt12 pg vbn rt1a vss nmos_lvt l=80n nfin=2 $ stacked like the up sink
Nrt0sw rt0s t0 vss vss nmos_slvt l=20n nfin=1 $ trim switch, one fin a unit
Nrt01 rt0a vbn rt0s vss nmos_lvt l=80n nfin=1 $ 2%
Nrt02 pg vbn rt0a vss nmos_lvt l=80n nfin=1 $ stacked like the up sink

* dn mirror, 10:21 so the nominal dn equals up
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=20 $ replica of the dn switch, two fins a diode fin for a small drop
Npd pg pg pda vdd pmos_slvt l=80n nfin=10 $ ring load density, so pg sits at vctrl
Ndnsw dnsrc dnb vdd vdd pmos_slvt l=20n nfin=42 $ source switch, two fins a source fin like the replica
Ndn vbp pg dnsrc vdd pmos_slvt l=80n nfin=21 $ 10:21 copy of the diode, dn equals up

cw_upsrc upsrc vss {cwire}
cw_vbnf vbnf vss {cwire}
cw_upa upa vss {cwire}
cw_t4b t4b vss {cwire}
cw_rfixs rfixs vss {cwire}
cw_rfixa rfixa vss {cwire}
cw_pg pg vss {cwire}
cw_rt4s rt4s vss {cwire}
cw_rt4a rt4a vss {cwire}
cw_rt3s rt3s vss {cwire}
cw_rt3a rt3a vss {cwire}
cw_rt2s rt2s vss {cwire}
cw_rt2a rt2a vss {cwire}
cw_rt1s rt1s vss {cwire}
cw_rt1a rt1a vss {cwire}
cw_rt0s rt0s vss {cwire}
cw_rt0a rt0a vss {cwire}
cw_pda pda vss {cwire}
cw_dnsrc dnsrc vss {cwire}
.ends est_cpp
