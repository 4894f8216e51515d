* est_bias
.subckt est_bias en vctrl vbp vbn vdd vss

* enable
Nei enb en vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Nep enb en vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
cw_enb enb vss {cwire}

* half-cell replica, output held at vctrl
Nrl1 rep rep vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nrl2 rep vctrl vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half
Nri rep vdd rtail vss nmos_slvt l=80n nfin=32 $ copy of the ring pair device, fully on
Nrt rtail vbn vss vss nmos_lvt l=80n nfin=32 $ copy of the ring tail
cw_rep rep vss {cwire}
cw_rtail rtail vss {cwire}

* amplifier, rep against vctrl, drives vbn
Nap1 ma rep asrc vss nmos_slvt l=80n nfin=4 $ works down to 0.2 v input
Nap2 vbn vctrl asrc vss nmos_slvt l=80n nfin=4 $ matches nap1, only gate on vctrl
Nam1 ma ma atop vdd pmos_lvt l=80n nfin=4 $ mirror load, long for gain
Nam2 vbn ma atop vdd pmos_lvt l=80n nfin=4 $ mirror load, long for gain
ra asrc vss {10k*rscale} $ tail with no headroom need, limits current at the top of the window
Nah atop enb vdd vdd pmos_lvt l=20n nfin=8 $ enable header, small drop at full amplifier current
cw_ma ma vss {cwire}
cw_atop atop vss {cwire}
cw_asrc asrc vss {cwire}

* half-buffer replica, vbp follows vctrl
Nbl1 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half, sets the loop resistance
Nbl2 vbp vbp vdd vdd pmos_slvt l=80n nfin=8 $ copy of one ring load half, sets the loop resistance
Nbi vbp vdd btail vss nmos_slvt l=80n nfin=32 $ copy of the ring pair device, fully on
Nbt btail vbn vss vss nmos_lvt l=80n nfin=32 $ copy of the ring tail
cw_btail btail vss {cwire}

* off state
Nvn vbn enb vss vss nmos_lvt l=20n nfin=2 $ holds vbn at vss while disabled
Nvp vbp en vdd vdd pmos_lvt l=20n nfin=2 $ lifts vbp to vdd while disabled
.ends
