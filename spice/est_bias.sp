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
* Twice the replica, because its offset moves vbp against vtail and the ring's current at a
* given vtail follows vbp.
Nbl1 vbp vbp vdd vdd pmos_slvt l=80n nfin=16 $ two ring load halves
Nbl2 vbp vbp vdd vdd pmos_slvt l=80n nfin=16 $ two ring load halves
Nbi vbp vdd btail vss nmos_slvt l=80n nfin=64 $ pair device fully on, twice the replica's
Nbt btail vamp vss vss nmos_lvt l=80n nfin=64 $ twice the replica tail
cw_btail btail vss {cwire}

* tail buffer and its copy
* The ring's tails and both pumps hang on vtail, so an offset of the replicas moves their
* currents together. The diode's 1/gm is the loop resistor. It is a four-stack, which halves the
* move of g that its offset causes.
* The diode is rvt while the pump mirrors are lvt, so it sits nearer threshold than they do. Its
* 1/gm then grows against the pump current where the devices are slow and shrinks where they are
* fast, which takes out part of the ring's gain against vtail falling at ss.
* vtail has no servo of its own. A copy of the buffer on vtr is servoed onto vamp, and nvx takes
* its gate from that servo, so vtail settles as fast as the copy and the loop sees the diode alone
* at every frequency.
Nvs vtail vbp vdd vdd pmos_slvt l=80n nfin=28 $ 2.8 times the diode's current at tt, nvx sinks the rest
Nvd1 vtail vtail vd1 vss nmos_rvt l=80n nfin=316 $ four-stack, 1/gm near 0.86 k at tt
Nvd2 vd1 vtail vd2 vss nmos_rvt l=80n nfin=316 $ four-stack, 1/gm near 0.86 k at tt
Nvd3 vd2 vtail vd3 vss nmos_rvt l=80n nfin=316 $ four-stack, 1/gm near 0.86 k at tt
Nvd4 vd3 vtail vss vss nmos_rvt l=80n nfin=316 $ four-stack, 1/gm near 0.86 k at tt
Nvx1 vtail vx vxm vss nmos_lvt l=80n nfin=32 $ sink under the servo, stacked so its conductance stays small
Nvx2 vxm vx vxn vss nmos_lvt l=80n nfin=32 $ sink under the servo, stacked so its conductance stays small
Nvx3 vxn vx vss vss nmos_lvt l=80n nfin=32 $ sink under the servo, stacked so its conductance stays small
Nws vtr vbp vdd vdd pmos_slvt l=80n nfin=28 $ copy of nvs
Nwd1 vtr vtr wd1 vss nmos_rvt l=80n nfin=316 $ copy of the diode
Nwd2 wd1 vtr wd2 vss nmos_rvt l=80n nfin=316 $ copy of the diode
Nwd3 wd2 vtr wd3 vss nmos_rvt l=80n nfin=316 $ copy of the diode
Nwd4 wd3 vtr vss vss nmos_rvt l=80n nfin=316 $ copy of the diode
Nwx1 vtr vx wxm vss nmos_lvt l=80n nfin=32 $ copy of nvx
Nwx2 wxm vx wxn vss nmos_lvt l=80n nfin=32 $ copy of nvx
Nwx3 wxn vx vss vss nmos_lvt l=80n nfin=32 $ copy of nvx
cw_vd1 vd1 vss {cwire}
cw_vd2 vd2 vss {cwire}
cw_vd3 vd3 vss {cwire}
cw_vxm vxm vss {cwire}
cw_vxn vxn vss {cwire}
cw_vtr vtr vss {cwire}
cw_wd1 wd1 vss {cwire}
cw_wd2 wd2 vss {cwire}
cw_wd3 wd3 vss {cwire}
cw_wxm wxm vss {cwire}
cw_wxn wxn vss {cwire}

* servo of vtr on vamp
* The servo is outside the loop's path, so it can be fast and needs no start-up state.
Nsa vsm vtr ssrc vss nmos_lvt l=80n nfin=128 $ 2.7 mv sigma; lvt keeps ssrc low, so vx can sit near vtr
Nsb vx vamp ssrc vss nmos_lvt l=80n nfin=128 $ matches nsa
Nsm1 vsm vsm sma vdd pmos_lvt l=80n nfin=64 $ mirror load, stacked for gain, 3.8 mv sigma
Nsm2 sma vsm vdd vdd pmos_lvt l=80n nfin=64 $ mirror load, stacked for gain, 3.8 mv sigma
Nsm3 vx vsm smb vdd pmos_lvt l=80n nfin=64 $ mirror load, stacked for gain, 3.8 mv sigma
Nsm4 smb vsm vdd vdd pmos_lvt l=80n nfin=64 $ mirror load, stacked for gain, 3.8 mv sigma
rs ssrc vss {7k*rscale} $ about 20 ua, unity gain near 75 mhz with cx at tt
cx vx vss {120f*cscale} $ dominant pole of the servo
cw_vsm vsm vss {cwire}
cw_sma sma vss {cwire}
cw_smb smb vss {cwire}
cw_vx vx vss {cwire}
cw_ssrc ssrc vss {cwire}

* start window for the rf bypass, about 7 ns after the enable rises at tt
rd en ed {1meg*rscale} $ with cd, 10 ns
cd ed vss {10f*cscale} $ with rd, 10 ns
Nen edb ed vss vss nmos_lvt l=20n nfin=1 $ static inverter, minimum
Nep2 edb ed vdd vdd pmos_lvt l=20n nfin=1 $ static inverter, minimum
cw_ed ed vss {cwire}
cw_edb edb vss {cwire}

* pump and divider bias, a quiet copy of vtail
* The pumps' and the divider's gates sit behind rf, because their switching edges would
* otherwise kick the ring's tails. rf is bypassed during the start window, so vbn has
* settled when the window closes.
rf vtail vbn {10k*rscale} $ 8 mhz with cf
cf vbn vss {0.2p*cscale} $ holds the mirror gates through a pump edge
Nfn vtail edb vbn vss nmos_slvt l=20n nfin=16 $ start bypass of rf, slvt and wide for drive at mid-rail
Nfp vtail ed vbn vdd pmos_slvt l=20n nfin=16 $ start bypass of rf, slvt and wide for drive at mid-rail

* off state
Nva vamp enb vss vss nmos_lvt l=20n nfin=2 $ holds vamp at vss while disabled
Nvn vbn enb vss vss nmos_lvt l=20n nfin=2 $ holds vbn at vss while disabled
Nvt vtail enb vss vss nmos_lvt l=20n nfin=2 $ holds vtail at vss while disabled
Nvr vtr enb vss vss nmos_lvt l=20n nfin=2 $ holds vtr at vss while disabled
Nvo vx enb vss vss nmos_lvt l=20n nfin=1 $ servo sink off while disabled
Nvp vbp en vdd vdd pmos_lvt l=20n nfin=2 $ lifts vbp to vdd while disabled
.ends
