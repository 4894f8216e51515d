* est_cpi
.subckt est_cpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd vss

* x_i scales with the fins of Nup1 to Nup16 and Nupsw; the dn mirror must give the same 5 units
* Both halves run all the time and are steered between vctrl and a dump node that a buffer holds
* at vctrl. The sources' drains then never move, so no charge is drawn from vctrl to recharge
* them after a pulse, and each steering pair sees the same edges on its out and dump sides.

* up sink
* The mismatch rule draws one offset a device and ignores length, so the sink and both mirror
* devices are tall stacks of many fins. Each keeps the W/L of its old two-stack, and the sink's
* 77 nm length brings its current back to that of the reference's two-stack units.
* The sink gates sit behind their own rc, because the switch edges couple through their gate
* capacitance into vbn, whose kicks made the divide-by-2 on vbn miscount in the closed loop.
rf vbn vbnf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf vbnf vss {50f*cscale} $ holds the sink gates through a switch edge, small for the bias slew
Nupsw upsrc vdd vss vss nmos_slvt l=20n nfin=5 $ always-on copy of the reference's unit switches
Nup1 upa1 vbnf upsrc vss nmos_lvt l=77n nfin=40 $ 16 x 40 fins cut the sink's share of dn/up mismatch eightfold
Nup2 upa2 vbnf upa1 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup3 upa3 vbnf upa2 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup4 upa4 vbnf upa3 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup5 upa5 vbnf upa4 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup6 upa6 vbnf upa5 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup7 upa7 vbnf upa6 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup8 upa8 vbnf upa7 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup9 upa9 vbnf upa8 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup10 upa10 vbnf upa9 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup11 upa11 vbnf upa10 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup12 upa12 vbnf upa11 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup13 upa13 vbnf upa12 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup14 upa14 vbnf upa13 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup15 upa15 vbnf upa14 vss nmos_lvt l=77n nfin=40 $ as Nup1
Nup16 ups vbnf upa15 vss nmos_lvt l=77n nfin=40 $ as Nup1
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
* mirror work at nearly the output's drain voltage, and the stacks halve the error left.
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=154 $ always-on, the mirror's 2 switch fins per 3 source fins
Npd1 pdb1 pg pda vdd pmos_slvt l=80n nfin=232 $ diode of the reference, 16 x 232 keeps the two-stack's w/l
Npd2 pdb2 pg pdb1 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd3 pdb3 pg pdb2 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd4 pdb4 pg pdb3 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd5 pdb5 pg pdb4 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd6 pdb6 pg pdb5 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd7 pdb7 pg pdb6 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd8 pdb8 pg pdb7 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd9 pdb9 pg pdb8 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd10 pdb10 pg pdb9 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd11 pdb11 pg pdb10 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd12 pdb12 pg pdb11 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd13 pdb13 pg pdb12 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd14 pdb14 pg pdb13 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd15 pdb15 pg pdb14 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Npd16 pg pg pdb15 vdd pmos_slvt l=80n nfin=232 $ as Npd1
Ndnsw dnsrc vss vdd vdd pmos_slvt l=20n nfin=16 $ always-on, as the diode's
Ndn1 dna1 pg dnsrc vdd pmos_slvt l=80n nfin=24 $ 3/29 of the diode, 16 x 24 fins cut its mismatch eightfold
Ndn2 dna2 pg dna1 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn3 dna3 pg dna2 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn4 dna4 pg dna3 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn5 dna5 pg dna4 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn6 dna6 pg dna5 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn7 dna7 pg dna6 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn8 dna8 pg dna7 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn9 dna9 pg dna8 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn10 dna10 pg dna9 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn11 dna11 pg dna10 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn12 dna12 pg dna11 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn13 dna13 pg dna12 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn14 dna14 pg dna13 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn15 dna15 pg dna14 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
Ndn16 dns pg dna15 vdd pmos_slvt l=80n nfin=24 $ as Ndn1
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
cw_ups ups vss {cwire}
cw_t4b t4b vss {cwire}
cw_pg pg vss {cwire}
cw_pda pda vss {cwire}
cw_dnsrc dnsrc vss {cwire}
cw_dns dns vss {cwire}
cw_bta bta vss {cwire}
cw_bts bts vss {cwire}
cw_bm bm vss {cwire}
cw_bo bo vss {cwire}
cw_bpa bpa vss {cwire}
cw_upa1 upa1 vss {cwire}
cw_upa2 upa2 vss {cwire}
cw_upa3 upa3 vss {cwire}
cw_upa4 upa4 vss {cwire}
cw_upa5 upa5 vss {cwire}
cw_upa6 upa6 vss {cwire}
cw_upa7 upa7 vss {cwire}
cw_upa8 upa8 vss {cwire}
cw_upa9 upa9 vss {cwire}
cw_upa10 upa10 vss {cwire}
cw_upa11 upa11 vss {cwire}
cw_upa12 upa12 vss {cwire}
cw_upa13 upa13 vss {cwire}
cw_upa14 upa14 vss {cwire}
cw_upa15 upa15 vss {cwire}
cw_pdb1 pdb1 vss {cwire}
cw_pdb2 pdb2 vss {cwire}
cw_pdb3 pdb3 vss {cwire}
cw_pdb4 pdb4 vss {cwire}
cw_pdb5 pdb5 vss {cwire}
cw_pdb6 pdb6 vss {cwire}
cw_pdb7 pdb7 vss {cwire}
cw_pdb8 pdb8 vss {cwire}
cw_pdb9 pdb9 vss {cwire}
cw_pdb10 pdb10 vss {cwire}
cw_pdb11 pdb11 vss {cwire}
cw_pdb12 pdb12 vss {cwire}
cw_pdb13 pdb13 vss {cwire}
cw_pdb14 pdb14 vss {cwire}
cw_pdb15 pdb15 vss {cwire}
cw_dna1 dna1 vss {cwire}
cw_dna2 dna2 vss {cwire}
cw_dna3 dna3 vss {cwire}
cw_dna4 dna4 vss {cwire}
cw_dna5 dna5 vss {cwire}
cw_dna6 dna6 vss {cwire}
cw_dna7 dna7 vss {cwire}
cw_dna8 dna8 vss {cwire}
cw_dna9 dna9 vss {cwire}
cw_dna10 dna10 vss {cwire}
cw_dna11 dna11 vss {cwire}
cw_dna12 dna12 vss {cwire}
cw_dna13 dna13 vss {cwire}
cw_dna14 dna14 vss {cwire}
cw_dna15 dna15 vss {cwire}
.ends est_cpi
