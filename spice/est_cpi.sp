* est_cpi
.subckt est_cpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss

* x_i scales with the fins of Nup1, Nup2 and Nupsw; the dn mirror must give the same 5 units
* up sink
* The sink gates sit behind their own rc, because the switch edges couple through their gate
* capacitance into vbn, whose kicks made the divide-by-2 on vbn miscount in the closed loop.
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Nupsw upsrc up vss vss nmos_slvt l=20n nfin=5 $ source switch, one fin a fin of the sink like the reference
Nup1 upa vbnf upsrc vss nmos_lvt l=80n nfin=5 $ tail length, two-stack sets x_i
Nup2 vctrl vbnf upa vss nmos_lvt l=80n nfin=5 $ stacked for output resistance

* trimmed reference, 48 + t units
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
xref vbn t0 t1 t2 t3 t4b pg vdd vss est_trimref

* dn mirror, 29:3, so 48 units give 4.97 against the sink's 5
* The diode's density holds pg within 15 mV of vctrl over the window, so the reference and the
* mirror work at nearly the output's drain voltage, and the two-stacks halve the error left.
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=19 $ replica of the dn switch at its fins per source fin
Npd1 pdb pg pda vdd pmos_slvt l=80n nfin=29 $ diode of the reference
Npd2 pg pg pdb vdd pmos_slvt l=80n nfin=29 $ stacked for output resistance
Ndnsw dnsrc dnb vdd vdd pmos_slvt l=20n nfin=2 $ source switch
Ndn1 dna pg dnsrc vdd pmos_slvt l=80n nfin=3 $ 3/29 of the diode
Ndn2 vctrl pg dna vdd pmos_slvt l=80n nfin=3 $ stacked like the diode; a three-stack's inner nodes lag a 40 ps pulse

cw_upsrc upsrc vss {cwire}
cw_vbnf vbnf vss {cwire}
cw_upa upa vss {cwire}
cw_t4b t4b vss {cwire}
cw_pg pg vss {cwire}
cw_pda pda vss {cwire}
cw_pdb pdb vss {cwire}
cw_dnsrc dnsrc vss {cwire}
cw_dna dna vss {cwire}
.ends est_cpi
