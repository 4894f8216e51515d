* est_cpp
.subckt est_cpp vbn up upb dn dnb t0 t1 t2 t3 t4 p0 p1 p2 vtail vdd vss

* The pump drives the ring's tail bias, so up sources and dn sinks, the other way round from
* est_cpi. Each half is mirrored from a reference of its own through pmos diodes of equal
* density, so both halves carry the same mirror errors and their ratio holds over the window.
* The trimmed reference sets the dn sink with the same sense as in est_cpi (48 + t units),
* so one code moves the dn-to-up ratio of both pumps the same way and by the same steps.
* x_p scales with the fins of Nup1 to Nup3 and of Ndn1, Ndn2 and Ndnsw; keep both at 35 units
* As in est_cpi, both halves run all the time and are steered between vtail and a dump node
* that a buffer holds at vtail.

* up source, fixed 48-unit reference
xrefu vbn vss vss vss vss vdd pgu vdd vss est_trimref
Npusw pua vss vdd vdd pmos_slvt l=20n nfin=19 $ replica of the up switch at its fins per source fin
Npu1 pua1 pgu pua vdd pmos_slvt l=80n nfin=96 $ low density leaves the reference headroom at code +15
Npu2 pua2 pgu pua1 vdd pmos_slvt l=80n nfin=96 $ three-stack for output resistance
Npu3 pgu pgu pua2 vdd pmos_slvt l=80n nfin=96 $ diode of the reference
Nupsw upsrc vss vdd vdd pmos_slvt l=20n nfin=14 $ always-on, as the diode's
Nup1 upa1 pgu upsrc vdd pmos_slvt l=80n nfin=70 $ 70/96 of 48 units, 35 units
Nup2 upa2 pgu upa1 vdd pmos_slvt l=80n nfin=70 $ stacked like the diode
Nup3 ups pgu upa2 vdd pmos_slvt l=80n nfin=70 $ stacked like the diode
Nupo vtail upb ups vdd pmos_slvt l=20n nfin=16 $ steering; with 6 fins the net charge read -0.094 fC at tt
Nupd dump up ups vdd pmos_slvt l=20n nfin=16 $ steering, as Nupo

* trimmed reference, 48 + t units
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
xrefd vbn t0 t1 t2 t3 t4b pgd vdd vss est_trimref
Npdsw pda vss vdd vdd pmos_slvt l=20n nfin=19 $ as on the up side, so pgd sits at pgu
Npd1 pda1 pgd pda vdd pmos_slvt l=80n nfin=96 $ copy of the up diode
Npd2 pda2 pgd pda1 vdd pmos_slvt l=80n nfin=96 $ copy of the up diode
Npd3 pgd pgd pda2 vdd pmos_slvt l=80n nfin=96 $ copy of the up diode

* dn sink through an nmos diode
* nd runs at the reference's unit density, so it sits near vbn, which vtail follows. The sink and
* its diode then see nearly the same drain voltage, as the up source and its diode do.
Nmsw msrc vss vdd vdd pmos_slvt l=20n nfin=4 $ replica density of the diode's switch
Nm1 msa1 pgd msrc vdd pmos_slvt l=80n nfin=20 $ 20/96 of the reference, 10 units
Nm2 msa2 pgd msa1 vdd pmos_slvt l=80n nfin=20 $ stacked like the diode
Nm3 nd pgd msa2 vdd pmos_slvt l=80n nfin=20 $ stacked like the diode
Nndsw nds vdd vss vss nmos_slvt l=20n nfin=10 $ always-on copy of the dn switch, one fin a fin
Nnd1 nda nd nds vss nmos_lvt l=80n nfin=10 $ diode, one unit a fin
Nnd2 nd nd nda vss nmos_lvt l=80n nfin=10 $ stacked like the sink
rf nd ndf {10k*rscale} $ 320 mhz with cf, well above the loop bandwidth
cf ndf vss {50f*cscale} $ holds the sink gates through a switch edge
Ndnsw dnsrc vdd vss vss nmos_slvt l=20n nfin=35 $ always-on, one fin a fin of the sink
Ndn1 dna ndf dnsrc vss nmos_lvt l=80n nfin=35 $ 3.5 times the diode, 35 units
Ndn2 dns ndf dna vss nmos_lvt l=80n nfin=35 $ stacked for output resistance
Ndno vtail dn dns vss nmos_slvt l=20n nfin=16 $ steering, as the up pair so every input sees one load
Ndnd dump dnb dns vss nmos_slvt l=20n nfin=16 $ steering, as Ndno

* dump buffer, two stages
* With one side held on at dc the other half's whole current, up to 46 units at code +15, goes
* into the dump. A 56-unit source and an nmos output stage at the mirror's density take it, so
* the dump stays within a few millivolts of vtail. The output stage idles at 56 units.
Nbt1 bta1 pgu vdd vdd pmos_slvt l=80n nfin=32 $ about 16 units from the up diode
Nbt2 bta2 pgu bta1 vdd pmos_slvt l=80n nfin=32 $ stacked like the diode
Nbt3 bts pgu bta2 vdd pmos_slvt l=80n nfin=32 $ stacked like the diode
Nbi1 bm dump bts vdd pmos_slvt l=20n nfin=48 $ wide pair for a low offset
Nbi2 bo vtail bts vdd pmos_slvt l=20n nfin=48 $ wide pair for a low offset
Nbm1 bm bm vss vss nmos_lvt l=80n nfin=16 $ long mirror for gain, half a unit a fin
Nbm2 bo bm vss vss nmos_lvt l=80n nfin=16 $ long mirror for gain, half a unit a fin
Nbo dump bo vss vss nmos_lvt l=80n nfin=112 $ at the mirror's density, so bo sits at bm when idle
Nbp1 bpa1 pgu vdd vdd pmos_slvt l=80n nfin=112 $ 56 units, above the dn half's 46 at code +15
Nbp2 bpa2 pgu bpa1 vdd pmos_slvt l=80n nfin=112 $ stacked like the diode
Nbp3 dump pgu bpa2 vdd pmos_slvt l=80n nfin=112 $ stacked like the diode
ccomp bo dump {100f*cscale} $ miller, splits the poles of bo and the dump
cdump dump vss {50f*cscale} $ holds the dump through a one-sided pulse

cw_pgu pgu vss {cwire}
cw_pua pua vss {cwire}
cw_pua1 pua1 vss {cwire}
cw_pua2 pua2 vss {cwire}
cw_upsrc upsrc vss {cwire}
cw_upa1 upa1 vss {cwire}
cw_upa2 upa2 vss {cwire}
cw_t4b t4b vss {cwire}
cw_pgd pgd vss {cwire}
cw_pda pda vss {cwire}
cw_pda1 pda1 vss {cwire}
cw_pda2 pda2 vss {cwire}
cw_msrc msrc vss {cwire}
cw_msa1 msa1 vss {cwire}
cw_msa2 msa2 vss {cwire}
cw_nd nd vss {cwire}
cw_nds nds vss {cwire}
cw_nda nda vss {cwire}
cw_ndf ndf vss {cwire}
cw_dnsrc dnsrc vss {cwire}
cw_dna dna vss {cwire}
cw_ups ups vss {cwire}
cw_dns dns vss {cwire}
cw_bta1 bta1 vss {cwire}
cw_bta2 bta2 vss {cwire}
cw_bts bts vss {cwire}
cw_bm bm vss {cwire}
cw_bo bo vss {cwire}
cw_bpa1 bpa1 vss {cwire}
cw_bpa2 bpa2 vss {cwire}
.ends est_cpp
