* est_cpp
.subckt est_cpp vbn up upb dn dnb t0 t1 t2 t3 t4 vtail vdd vss

* The pump drives the ring's tail bias, so up sources and dn sinks, the other way round from
* est_cpi. The trim therefore sets the up source with the opposite sense (50 - t fins), which
* moves the dn-to-up ratio of both pumps the same way for one code.

* dn sink, x_p scales with the fins of Ndn1, Ndn2 and Ndnsw; keep Npd/Nup at 50 over those fins over 10
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Ndnsw dnsrc dn vss vss nmos_slvt l=20n nfin=35 $ source switch, one fin a fin of the sink like the reference
Ndn1 dna vbnf dnsrc vss nmos_lvt l=80n nfin=35 $ tail length, two-stack sets x_p
Ndn2 vtail vbnf dna vss nmos_lvt l=80n nfin=35 $ stacked for output resistance

* trimmed reference, 50 - t fins
Ninv0p t0b t0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv0n t0b t0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv1p t1b t1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv1n t1b t1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv2p t2b t2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv2n t2b t2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv3p t3b t3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv3n t3b t3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
xref vbn t0b t1b t2b t3b t4 pg vdd vss est_trimref
Nxsw xs vdd vss vss nmos_slvt l=20n nfin=1 $ always-on unit, 34 + 1 fixed fins
Nx1 xa vbn xs vss nmos_lvt l=80n nfin=1 $ always-on unit, 34 + 1 fixed fins
Nx2 pg vbn xa vss nmos_lvt l=80n nfin=1 $ always-on unit, 34 + 1 fixed fins

* up mirror, 10:7 so the nominal up equals dn
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=20 $ replica of the up switch, two fins a diode fin for a small drop
Npd pg pg pda vdd pmos_slvt l=80n nfin=10 $ diode of the reference
Nupsw upsrc upb vdd vdd pmos_slvt l=20n nfin=14 $ source switch, two fins a source fin like the replica
Nup vtail pg upsrc vdd pmos_slvt l=80n nfin=7 $ 7/10 of the reference, equals the 35-fin sink

cw_vbnf vbnf vss {cwire}
cw_dnsrc dnsrc vss {cwire}
cw_dna dna vss {cwire}
cw_t0b t0b vss {cwire}
cw_t1b t1b vss {cwire}
cw_t2b t2b vss {cwire}
cw_t3b t3b vss {cwire}
cw_xs xs vss {cwire}
cw_xa xa vss {cwire}
cw_pg pg vss {cwire}
cw_pda pda vss {cwire}
cw_upsrc upsrc vss {cwire}
.ends est_cpp
