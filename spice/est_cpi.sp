* est_cpi
.subckt est_cpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss

* x_i scales with the fins of Nup1, Nup2 and Nupsw; keep Npd/Ndn and Npdsw/Ndnsw at 50 over those fins
* up sink
* The sink gates sit behind their own rc, because the switch edges couple through their gate
* capacitance into vbn, whose kicks made the divide-by-2 on vbn miscount in the closed loop.
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Nupsw upsrc up vss vss nmos_slvt l=20n nfin=5 $ source switch, one fin a fin of the sink like the reference
Nup1 upa vbnf upsrc vss nmos_lvt l=80n nfin=5 $ tail length, two-stack sets x_i
Nup2 vctrl vbnf upa vss nmos_lvt l=80n nfin=5 $ stacked for output resistance

* trimmed reference, 50 + t fins
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
xref vbn t0 t1 t2 t3 t4b pg vdd vss est_trimref

* dn mirror, 10:1 so the nominal dn equals up
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=20 $ replica of the dn switch, two fins a diode fin for a small drop
Npd pg pg pda vdd pmos_slvt l=80n nfin=10 $ ring load density, so pg sits at vctrl
Ndnsw dnsrc dnb vdd vdd pmos_slvt l=20n nfin=2 $ source switch, two fins a source fin like the replica
Ndn vctrl pg dnsrc vdd pmos_slvt l=80n nfin=1 $ copy of the diode, same drain voltage when the output is at vctrl

cw_upsrc upsrc vss {cwire}
cw_vbnf vbnf vss {cwire}
cw_upa upa vss {cwire}
cw_t4b t4b vss {cwire}
cw_pg pg vss {cwire}
cw_pda pda vss {cwire}
cw_dnsrc dnsrc vss {cwire}
.ends est_cpi
