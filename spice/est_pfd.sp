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
Ndl1n rdl rstn vss vss nmos_lvt l=20n nfin=2 $ two fins take back most of the 5 ps that the larger dn and upb stages add to the overlap
Ndl1p rdl rstn vdd vdd pmos_lvt l=20n nfin=2 $ two fins take back most of the 5 ps that the larger dn and upb stages add to the overlap
Ndl2n rdd rdl vss vss nmos_lvt l=20n nfin=2 $ drives the gating pair
Ndl2p rdd rdl vdd vdd pmos_lvt l=20n nfin=2 $ drives the gating pair

* output gating, asserted high and low
* The outputs end on the delayed reset instead of on the flip-flops clearing, because the kit
* flip-flop takes about 65 ps from RESETN to QN at tt and would hold the overlap near 90 ps.
Ngatn gate rdd vss vss nmos_lvt l=20n nfin=2 $ drives two nor inputs
Ngatp gate rdd vdd vdd pmos_lvt l=20n nfin=2 $ drives two nor inputs
Ngbtn gateb vdd rdd vss nmos_lvt l=20n nfin=2 $ pass gate matches the gate inverter
Ngbtp gateb vss rdd vdd pmos_lvt l=20n nfin=2 $ pass gate matches the gate inverter

* up and upb
Nuptn upt vdd qnup vss nmos_lvt l=20n nfin=1 $ pass gate matches the upi inverter
Nuptp upt vss qnup vdd pmos_lvt l=20n nfin=1 $ pass gate matches the upi inverter
Nupin upi qnup vss vss nmos_lvt l=20n nfin=1 $ light load on qnup
Nupip upi qnup vdd vdd pmos_lvt l=20n nfin=1 $ light load on qnup
Nupn1 up upt vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nupn2 up gate vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nupp1 upm upt vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up drives switch gates
Nupp2 up gate upm vdd pmos_lvt l=20n nfin=3 $ series pull-up drives switch gates
Nupbn1 upbm upi vss vss nmos_lvt l=20n nfin=6 $ series pull-down, 6 fins for the 14-fin up switch of est_cpp
Nupbn2 upb gateb upbm vss nmos_lvt l=20n nfin=6 $ series pull-down, 6 fins for the 14-fin up switch of est_cpp
Nupbp1 upb upi vdd vdd pmos_lvt l=20n nfin=4 $ nand pull-up, 4 fins end the pulse on the 14-fin switch
Nupbp2 upb gateb vdd vdd pmos_lvt l=20n nfin=4 $ nand pull-up, 4 fins end the pulse on the 14-fin switch

* dn and dnb
Ndntn dnt vdd qndn vss nmos_lvt l=20n nfin=1 $ pass gate matches the dni inverter
Ndntp dnt vss qndn vdd pmos_lvt l=20n nfin=1 $ pass gate matches the dni inverter
Ndnin dni qndn vss vss nmos_lvt l=20n nfin=1 $ light load on qndn
Ndnip dni qndn vdd vdd pmos_lvt l=20n nfin=1 $ light load on qndn
Ndnn1 dn dnt vss vss nmos_lvt l=20n nfin=4 $ nor pull-down, 4 fins end the pulse on the 35-fin switch
Ndnn2 dn gate vss vss nmos_lvt l=20n nfin=4 $ nor pull-down, 4 fins end the pulse on the 35-fin switch
Ndnp1 dnm dnt vdd vdd pmos_lvt l=20n nfin=8 $ series pull-up; with 3 fins the shortest pulse reached 91% on the 35-fin dn switch of est_cpp at ff
Ndnp2 dn gate dnm vdd pmos_lvt l=20n nfin=8 $ series pull-up; with 3 fins the shortest pulse reached 91% on the 35-fin dn switch of est_cpp at ff
Ndnbn1 dnbm dni vss vss nmos_lvt l=20n nfin=3 $ series pull-down drives switch gates
Ndnbn2 dnb gateb dnbm vss nmos_lvt l=20n nfin=3 $ series pull-down drives switch gates
Ndnbp1 dnb dni vdd vdd pmos_lvt l=20n nfin=2 $ nand pull-up
Ndnbp2 dnb gateb vdd vdd pmos_lvt l=20n nfin=2 $ nand pull-up

cw_qnup qnup vss {cwire}
cw_qndn qndn vss {cwire}
cw_rstx rstx vss {cwire}
cw_rsts rsts vss {cwire}
cw_rstp rstp vss {cwire}
cw_rstn rstn vss {cwire}
cw_rdl rdl vss {cwire}
cw_rdd rdd vss {cwire}
cw_gate gate vss {cwire}
cw_gateb gateb vss {cwire}
cw_upt upt vss {cwire}
cw_upi upi vss {cwire}
cw_upm upm vss {cwire}
cw_upbm upbm vss {cwire}
cw_dnt dnt vss {cwire}
cw_dni dni vss {cwire}
cw_dnm dnm vss {cwire}
cw_dnbm dnbm vss {cwire}
.ends est_pfd
