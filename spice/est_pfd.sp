* est_pfd
.subckt est_pfd en ref fb up upb dn dnb vdd vss

* phase flip-flops
xffup vss vdd ref vdd rstn vdd qnup DFFASRHQNx1_ASAP7_75t_R
xffdn vss vdd fb vdd rstn vdd qndn DFFASRHQNx1_ASAP7_75t_R

* reset when both are set or en is low
Nrsta rstx en rsts vss nmos_lvt l=20n nfin=2 $ two fins for a fast reset edge
Nrstu rsts qnup vss vss nmos_lvt l=20n nfin=2 $ two fins for a fast reset edge
Nrstd rsts qndn vss vss nmos_lvt l=20n nfin=2 $ two fins for a fast reset edge
Nrstpe rstx en vdd vdd pmos_lvt l=20n nfin=1 $ static en path, minimum
Nrstpu rstp qnup vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up asserts the reset
Nrstpd rstx qndn rstp vdd pmos_lvt l=20n nfin=2 $ series pull-up asserts the reset
Nrstn rstn rstx vss vss nmos_lvt l=20n nfin=2 $ drives both reset pins
Nrstp rstn rstx vdd vdd pmos_lvt l=20n nfin=2 $ drives both reset pins

* reset delay sets the overlap
Ndl1n rdl rstn vss vss nmos_lvt l=20n nfin=2 $ two fins, short overlap
Ndl1p rdl rstn vdd vdd pmos_lvt l=20n nfin=2 $ two fins, short overlap
Ndl2n rdd rdl vss vss nmos_lvt l=20n nfin=2 $ drives the gating pair
Ndl2p rdd rdl vdd vdd pmos_lvt l=20n nfin=2 $ drives the gating pair

* output gating
* The pulses end on the delayed reset instead of on the flip-flops clearing, because the kit
* flip-flop takes about 65 ps from RESETN to QN at tt and would hold the overlap near 90 ps.
Ngatn gate rdd vss vss nmos_lvt l=20n nfin=2 $ drives two nor inputs
Ngatp gate rdd vdd vdd pmos_lvt l=20n nfin=2 $ drives two nor inputs

* up and upb
* up and upb leave identical inverters from a true and complement pair that the cross-coupled
* pair holds together, so both pulses have one width. est_cpi and est_cpp load every output
* with one nmos and one pmos steering switch of the same sizes, and the dn side repeats the up
* side device for device except for dn's output pull-down.
Nupn1 pu qnup vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nupn2 pu gate vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nupp1 pum qnup vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up
Nupp2 pu gate pum vdd pmos_lvt l=20n nfin=3 $ series pull-up
Nupin pui pu vss vss nmos_lvt l=20n nfin=2 $ complement of pu
Nupip pui pu vdd vdd pmos_lvt l=20n nfin=2 $ complement of pu
Nuptn put vdd pu vss nmos_lvt l=20n nfin=2 $ pass gate matches the pui inverter
Nuptp put vss pu vdd pmos_lvt l=20n nfin=2 $ pass gate matches the pui inverter
Nupxn1 put pui vss vss nmos_lvt l=20n nfin=1 $ cross-coupled, aligns put and pui
Nupxp1 put pui vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled, aligns put and pui
Nupxn2 pui put vss vss nmos_lvt l=20n nfin=1 $ cross-coupled, aligns put and pui
Nupxp2 pui put vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled, aligns put and pui
Nupon up pui vss vss nmos_lvt l=20n nfin=6 $ output, rise and fall balanced into the switch gates
Nupop up pui vdd vdd pmos_lvt l=20n nfin=5 $ output, rise and fall balanced into the switch gates
Nupbn upb put vss vss nmos_lvt l=20n nfin=6 $ output, as up
Nupbp upb put vdd vdd pmos_lvt l=20n nfin=5 $ output, as up

* dn and dnb, as up and upb
Ndnn1 pd qndn vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Ndnn2 pd gate vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Ndnp1 pdm qndn vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up
Ndnp2 pd gate pdm vdd pmos_lvt l=20n nfin=3 $ series pull-up
Ndnin pdi pd vss vss nmos_lvt l=20n nfin=2 $ complement of pd
Ndnip pdi pd vdd vdd pmos_lvt l=20n nfin=2 $ complement of pd
Ndntn pdt vdd pd vss nmos_lvt l=20n nfin=2 $ pass gate matches the pdi inverter
Ndntp pdt vss pd vdd pmos_lvt l=20n nfin=2 $ pass gate matches the pdi inverter
Ndnxn1 pdt pdi vss vss nmos_lvt l=20n nfin=1 $ cross-coupled, aligns pdt and pdi
Ndnxp1 pdt pdi vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled, aligns pdt and pdi
Ndnxn2 pdi pdt vss vss nmos_lvt l=20n nfin=1 $ cross-coupled, aligns pdt and pdi
Ndnxp2 pdi pdt vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled, aligns pdt and pdi
Ndnon dn pdi vss vss nmos_lvt l=20n nfin=7 $ one fin over up's, ends dn about 0.9 ps earlier (ff) for est_cpp's net charge
Ndnop dn pdi vdd vdd pmos_lvt l=20n nfin=5 $ output, as up
Ndnbn dnb pdt vss vss nmos_lvt l=20n nfin=6 $ output, as up
Ndnbp dnb pdt vdd vdd pmos_lvt l=20n nfin=5 $ output, as up

cw_qnup qnup vss {cwire}
cw_qndn qndn vss {cwire}
cw_rstx rstx vss {cwire}
cw_rsts rsts vss {cwire}
cw_rstp rstp vss {cwire}
cw_rstn rstn vss {cwire}
cw_rdl rdl vss {cwire}
cw_rdd rdd vss {cwire}
cw_gate gate vss {cwire}
cw_pu pu vss {cwire}
cw_pum pum vss {cwire}
cw_pui pui vss {cwire}
cw_put put vss {cwire}
cw_pd pd vss {cwire}
cw_pdm pdm vss {cwire}
cw_pdi pdi vss {cwire}
cw_pdt pdt vss {cwire}
.ends est_pfd
