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
Nrt rtail vbn vss vss nmos_lvt l=80n nfin=32 $ replica tail, sets i_d for 32 fins
cw_rep rep vss {cwire}
cw_rtail rtail vss {cwire}

* amplifier, rep against vctrl, drives vbn
* The pair and mirror are wide because their offset moves vbp and vtail off the ring's
* operating point one for one.
Nap1 ma rep asrc vss nmos_slvt l=80n nfin=32 $ 5 mv sigma, works down to 0.2 v input
Nap2 vbn vctrl asrc vss nmos_slvt l=80n nfin=32 $ matches nap1, only gate on vctrl
Nam1 ma ma atop vdd pmos_lvt l=80n nfin=32 $ mirror load, 5 mv sigma
Nam2 vbn ma atop vdd pmos_lvt l=80n nfin=32 $ mirror load, 5 mv sigma
ra asrc vss {10k*rscale} $ tail with no headroom need, limits current at the top of the window
Nah atop enb vdd vdd pmos_lvt l=20n nfin=8 $ enable header, small drop at full amplifier current
cw_ma ma vss {cwire}
cw_atop atop vss {cwire}
cw_asrc asrc vss {cwire}

* half-buffer replica, vbp follows vctrl
Nbl1 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nbl2 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nbi vbp vdd btail vss nmos_slvt l=80n nfin=32 $ pair device fully on
Nbt btail vbn vss vss nmos_lvt l=80n nfin=32 $ copy of the replica tail
cw_btail btail vss {cwire}

* tail buffer, vtail follows vbn
* The ring tails hang on vtail, and the proportional pump drives it, because the ring's
* frequency against vbp has a stationary point at the replica's operating point while its
* frequency against the tail bias rises with one sign. 1/gm of nvd is the loop resistor.
Nvs vtail vbp vdd vdd pmos_slvt l=80n nfin=16 $ two load halves at vbp, carries i_d
Nvd vtail vtail vss vss nmos_lvt l=80n nfin=32 $ replica tail density, so vtail sits near vbn
cw_vtail vtail vss {cwire}

* off state
Nvn vbn enb vss vss nmos_lvt l=20n nfin=2 $ holds vbn at vss while disabled
Nvt vtail enb vss vss nmos_lvt l=20n nfin=2 $ holds vtail at vss while disabled
Nvp vbp en vdd vdd pmos_lvt l=20n nfin=2 $ lifts vbp to vdd while disabled
.ends
