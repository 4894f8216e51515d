* est_cpi
.subckt est_cpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss

* x_i scales with the fins of Nup1, Nup2 and Nupsw; the dn mirror must give the same 5 units
* Both halves run all the time and are steered between vctrl and a dump node that a buffer holds
* at vctrl. The sources' drains then never move, so no charge is drawn from vctrl to recharge
* them after a pulse, and each steering pair sees the same edges on its out and dump sides.

* up sink
* The sink gates sit behind their own rc, because the switch edges couple through their gate
* capacitance into vbn, whose kicks made the divide-by-2 on vbn miscount in the closed loop.
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Nupsw upsrc vdd vss vss nmos_slvt l=20n nfin=5 $ always-on copy of the reference's unit switches
Nup1 upa vbnf upsrc vss nmos_lvt l=80n nfin=5 $ tail length, two-stack sets x_i
Nup2 ups vbnf upa vss nmos_lvt l=80n nfin=5 $ stacked for output resistance
Nupo vctrl up ups vss nmos_slvt l=20n nfin=4 $ steering, small for the charge that its channel moves
Nupd dump upb ups vss nmos_slvt l=20n nfin=4 $ steering, as Nupo

* gate loads that give up, upb, dn and dnb the load of est_cpp's 16-fin pairs
* With 16-fin pairs here as well, est_cpi's net charge read -0.060 fC at tt.
Nyu1 vss up vss vss nmos_slvt l=20n nfin=12 $ with Nupo, 16 nmos fins on up
Nyu2 vss upb vss vss nmos_slvt l=20n nfin=12 $ with Nupd, 16 nmos fins on upb
Nyd1 vdd dn vdd vdd pmos_slvt l=20n nfin=10 $ with Ndnd, 16 pmos fins on dn
Nyd2 vdd dnb vdd vdd pmos_slvt l=20n nfin=10 $ with Ndno, 16 pmos fins on dnb

* trimmed reference, 48 + t units
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
xref vbn t0 t1 t2 t3 t4b pg vdd vss est_trimref

* dn mirror, 29:3, so 48 units give 4.97 against the sink's 5
* The diode's density holds pg within 15 mV of vctrl over the window, so the reference and the
* mirror work at nearly the output's drain voltage, and the two-stacks halve the error left.
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=19 $ always-on, the mirror's switch fins per source fin
Npd1 pdb pg pda vdd pmos_slvt l=80n nfin=29 $ diode of the reference
Npd2 pg pg pdb vdd pmos_slvt l=80n nfin=29 $ stacked for output resistance
Ndnsw dnsrc vss vdd vdd pmos_slvt l=20n nfin=2 $ always-on, as the diode's
Ndn1 dna pg dnsrc vdd pmos_slvt l=80n nfin=3 $ 3/29 of the diode
Ndn2 dns pg dna vdd pmos_slvt l=80n nfin=3 $ stacked like the diode; a three-stack's inner nodes lag a 40 ps pulse
Ndno vctrl dnb dns vdd pmos_slvt l=20n nfin=6 $ steering, small for the charge that its channel moves
Ndnd dump dn dns vdd pmos_slvt l=20n nfin=6 $ steering, as Ndno

* dump buffer, two stages, as in est_cpp
* The source takes 10 units at code 0 from pg, so 6.7 at code -16, above the up half's 5.
Nbt1 bta pg vdd vdd pmos_slvt l=80n nfin=6 $ about 10 units from the dn diode
Nbt2 bts pg bta vdd pmos_slvt l=80n nfin=6 $ stacked like the diode
Nbi1 bm dump bts vdd pmos_slvt l=20n nfin=32 $ wide pair for a low offset
Nbi2 bo vctrl bts vdd pmos_slvt l=20n nfin=32 $ wide pair for a low offset
Nbm1 bm bm vss vss nmos_lvt l=80n nfin=16 $ long mirror for gain
Nbm2 bo bm vss vss nmos_lvt l=80n nfin=16 $ long mirror for gain
Nbo dump bo vss vss nmos_lvt l=80n nfin=32 $ at the mirror's density, so bo sits at bm when idle
Nbp1 bpa pg vdd vdd pmos_slvt l=80n nfin=6 $ 10 units
Nbp2 dump pg bpa vdd pmos_slvt l=80n nfin=6 $ stacked like the diode
ccomp bo dump {100f*cscale} $ miller, splits the poles of bo and the dump
cdump dump vss {20f*cscale} $ holds the dump through a one-sided pulse

cw_upsrc upsrc vss {cwire}
cw_vbnf vbnf vss {cwire}
cw_upa upa vss {cwire}
cw_ups ups vss {cwire}
cw_t4b t4b vss {cwire}
cw_pg pg vss {cwire}
cw_pda pda vss {cwire}
cw_pdb pdb vss {cwire}
cw_dnsrc dnsrc vss {cwire}
cw_dna dna vss {cwire}
cw_dns dns vss {cwire}
cw_bta bta vss {cwire}
cw_bts bts vss {cwire}
cw_bm bm vss {cwire}
cw_bo bo vss {cwire}
cw_bpa bpa vss {cwire}
.ends est_cpi
