* est_bias
.subckt est_bias en vctrl vbp vbn vtail vdd vss

* enable
Nei enb en vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Nep enb en vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
cw_enb enb vss {cwire}

* half-cell replica, output held at vctrl
Nrl1 rep rep vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nrl2 rep vctrl vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nri rep vdd rtail vss nmos_slvt l=80n nfin=32 $ pair device fully on, i_d density of the first ring
Nrt rtail vamp vss vss nmos_lvt l=80n nfin=32 $ replica tail, sets i_d for 32 fins
cw_rep rep vss {cwire}
cw_rtail rtail vss {cwire}

* amplifier, rep against vctrl, drives vamp
* The pair and mirror are wide because their offset moves vbp and vtail off the ring's
* operating point one for one.
Nap1 ma rep asrc vss nmos_slvt l=80n nfin=32 $ 5 mv sigma, works down to 0.2 v input
Nap2 vamp vctrl asrc vss nmos_slvt l=80n nfin=32 $ matches nap1, only gate on vctrl
Nam1 ma ma atop vdd pmos_lvt l=80n nfin=32 $ mirror load, 5 mv sigma
Nam2 vamp ma atop vdd pmos_lvt l=80n nfin=32 $ mirror load, 5 mv sigma
ra asrc vss {10k*rscale} $ tail with no headroom need, limits current at the top of the window
Nah atop enb vdd vdd pmos_lvt l=20n nfin=8 $ enable header, small drop at full amplifier current
cw_ma ma vss {cwire}
cw_atop atop vss {cwire}
cw_asrc asrc vss {cwire}
cw_vamp vamp vss {cwire}

* half-buffer replica, vbp follows vctrl
Nbl1 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nbl2 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nbi vbp vdd btail vss nmos_slvt l=80n nfin=32 $ pair device fully on
Nbt btail vamp vss vss nmos_lvt l=80n nfin=32 $ copy of the replica tail
cw_btail btail vss {cwire}

* tail buffer
* The ring's tails and both pumps hang on vtail, so an offset of the replicas moves their
* currents together. The diode's 1/gm is the loop resistor; it is a two-stack of twice the fins
* of a 32-fin diode, which keeps that resistance and halves the offset that sets it.
Nvs vtail vbp vdd vdd pmos_slvt l=80n nfin=28 $ 1.75 of the diode's current, nvx sinks the rest
Nvd1 vtail vtail vdm vss nmos_lvt l=80n nfin=64 $ with nvd2 about one 32-fin diode, 1/gm near 0.9 k
Nvd2 vdm vtail vss vss nmos_lvt l=80n nfin=64 $ with nvd1 about one 32-fin diode, 1/gm near 0.9 k
Nvx vtail vx vss vss nmos_lvt l=80n nfin=4 $ servo sink, 0.75 of the diode with vx near 0.2 v above vtail
cw_vdm vdm vss {cwire}

* servo of vtail on vamp
* A slow transconductor integrates vtail - vamp on cx, so vtail follows the replica's tail bias
* at dc while the loop sees the diode alone: unity gain near 0.3 mhz, against a crossover
* near 17 mhz. It runs fast for the first few ns after the enable, so the bias settles as
* quickly as before.
Nsa vsm vtail ssrc vss nmos_lvt l=80n nfin=32 $ 5 mv sigma; lvt keeps ssrc low, so vx can sit near vtail
Nsb vx vamp ssrc vss nmos_lvt l=80n nfin=32 $ matches nsa
Nsm1 vsm vsm sma vdd pmos_lvt l=80n nfin=16 $ mirror load, stacked for gain, wide for the start current
Nsm2 sma vsm vdd vdd pmos_lvt l=80n nfin=16 $ mirror load, stacked for gain, wide for the start current
Nsm3 vx vsm smb vdd pmos_lvt l=80n nfin=16 $ mirror load, stacked for gain, wide for the start current
Nsm4 smb vsm vdd vdd pmos_lvt l=80n nfin=16 $ mirror load, stacked for gain, wide for the start current
rslow ssrc vss {5meg*rscale} $ about 50 na, sets the slow unity gain with cx
rfast ssrc sfast {2k*rscale} $ tens of ua while starting, so the servo settles within the start window
Nsf sfast edb vss vss nmos_lvt l=20n nfin=4 $ start switch
cx vx vss {30f*cscale} $ integrator of the servo
cw_vsm vsm vss {cwire}
cw_sma sma vss {cwire}
cw_smb smb vss {cwire}
cw_vx vx vss {cwire}
cw_ssrc ssrc vss {cwire}
cw_sfast sfast vss {cwire}

* start window, about 7 ns after the enable rises at tt
rd en ed {1meg*rscale} $ with cd, 10 ns
cd ed vss {10f*cscale} $ with rd, 10 ns
Nen edb ed vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Nep2 edb ed vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
cw_ed ed vss {cwire}
cw_edb edb vss {cwire}

* pump and divider bias, a quiet copy of vtail
* The pumps' and the divider's gates sit behind rf, because their switching edges would
* otherwise kick the ring's tails.
rf vtail vbn {10k*rscale} $ 8 mhz with cf, well inside the start window
cf vbn vss {0.2p*cscale} $ holds the mirror gates through a pump edge

* off state
Nva vamp enb vss vss nmos_lvt l=20n nfin=2 $ holds vamp at vss while disabled
Nvn vbn enb vss vss nmos_lvt l=20n nfin=2 $ holds vbn at vss while disabled
Nvt vtail enb vss vss nmos_lvt l=20n nfin=2 $ holds vtail at vss while disabled
Nvo vx enb vss vss nmos_lvt l=20n nfin=1 $ servo sink off while disabled
Nvp vbp en vdd vdd pmos_lvt l=20n nfin=2 $ lifts vbp to vdd while disabled
.ends
