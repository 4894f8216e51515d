* est_ring
.subckt est_ring vbp vtail b0 b1 b2 op on vdd vss

* delay cells, stage three drives op on
xc1 vbp vtail op on p1 n1 s1 s2 s3 s4 s5 s6 s7 vdd vss est_ring_cell
xc2 vbp vtail p1 n1 p2 n2 s1 s2 s3 s4 s5 s6 s7 vdd vss est_ring_cell
xc3 vbp vtail p2 n2 on op s1 s2 s3 s4 s5 s6 s7 vdd vss est_ring_cell
cw_p1 p1 vss {cwire}
cw_n1 n1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_n2 n2 vss {cwire}

* band code to seven thermometer segments
xd1 vss vdd b0 b1 b2 s1 NAND3xp33_ASAP7_75t_R
xd2 vss vdd b1 b2 s2 NAND2xp33_ASAP7_75t_R
xd3 b0 vss vdd b1 b2 s3 OAI21xp33_ASAP7_75t_R
xd4 vss vdd b2 s4 INVxp33_ASAP7_75t_R
xd5 vss vdd b0 b1 b2 s5 AOI21xp33_ASAP7_75t_R
xd6 vss vdd b1 b2 s6 NOR2xp33_ASAP7_75t_R
xd7 vss vdd b0 b1 b2 s7 NOR3xp33_ASAP7_75t_R
cw_s1 s1 vss {cwire}
cw_s2 s2 vss {cwire}
cw_s3 s3 vss {cwire}
cw_s4 s4 vss {cwire}
cw_s5 s5 vss {cwire}
cw_s6 s6 vss {cwire}
cw_s7 s7 vss {cwire}
.ends

.subckt est_ring_cell vbp vtail ip in op on s1 s2 s3 s4 s5 s6 s7 vdd vss

* symmetric loads
Nlp1 op op vdd vdd pmos_slvt l=80n nfin=8 $ 4x length for flicker, sets i_d at vdd-vctrl
Nlp2 op vbp vdd vdd pmos_slvt l=80n nfin=8 $ matches the diode half of the load
Nln1 on on vdd vdd pmos_slvt l=80n nfin=8 $ 4x length for flicker, sets i_d at vdd-vctrl
Nln2 on vbp vdd vdd pmos_slvt l=80n nfin=8 $ matches the diode half of the load

* pair and tail
Npp on ip tail vss nmos_slvt l=80n nfin=32 $ gain above one at the slow end, gate cap sets the band
Npn op in tail vss nmos_slvt l=80n nfin=32 $ gain above one at the slow end, gate cap sets the band
Nt tail vtail vss vss nmos_lvt l=80n nfin=48 $ 1.5x the replica tail, keeps the outputs clear of the diode turn-on
cw_tail tail vss {cwire}

* fixed and band capacitors, one band segment per thermometer bit
cfp op vss {1.25f*cscale} $ sets the top of band 7, about 12 ghz at tt
cfn on vss {1.25f*cscale} $ sets the top of band 7, about 12 ghz at tt
cb1p op k1p {1.61f*cscale} $ segment 1, equal ratio band step
cb1n on k1n {1.61f*cscale} $ segment 1, equal ratio band step
Nb1 k1p s1 k1n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb1p k1p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb1n k1n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k1p k1p vss {cwire}
cw_k1n k1n vss {cwire}
cb2p op k2p {1.69f*cscale} $ segment 2, equal ratio band step
cb2n on k2n {1.69f*cscale} $ segment 2, equal ratio band step
Nb2 k2p s2 k2n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb2p k2p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb2n k2n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k2p k2p vss {cwire}
cw_k2n k2n vss {cwire}
cb3p op k3p {1.79f*cscale} $ segment 3, equal ratio band step
cb3n on k3n {1.79f*cscale} $ segment 3, equal ratio band step
Nb3 k3p s3 k3n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb3p k3p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb3n k3n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k3p k3p vss {cwire}
cw_k3n k3n vss {cwire}
cb4p op k4p {1.77f*cscale} $ segment 4, equal ratio band step
cb4n on k4n {1.77f*cscale} $ segment 4, equal ratio band step
Nb4 k4p s4 k4n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb4p k4p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb4n k4n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k4p k4p vss {cwire}
cw_k4n k4n vss {cwire}
cb5p op k5p {1.91f*cscale} $ segment 5, equal ratio band step
cb5n on k5n {1.91f*cscale} $ segment 5, equal ratio band step
Nb5 k5p s5 k5n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb5p k5p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb5n k5n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k5p k5p vss {cwire}
cw_k5n k5n vss {cwire}
cb6p op k6p {2.07f*cscale} $ segment 6, equal ratio band step
cb6n on k6n {2.07f*cscale} $ segment 6, equal ratio band step
Nb6 k6p s6 k6n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb6p k6p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb6n k6n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k6p k6p vss {cwire}
cw_k6n k6n vss {cwire}
cb7p op k7p {2.23f*cscale} $ segment 7, equal ratio band step
cb7n on k7n {2.23f*cscale} $ segment 7, equal ratio band step
Nb7 k7p s7 k7n vss nmos_lvt l=20n nfin=2 $ differential switch, ron well below the caps at 9 ghz
rb7p k7p vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
rb7n k7n vss {200k*rscale} $ holds the open plate at vss, far above the cap at 9 ghz
cw_k7p k7p vss {cwire}
cw_k7n k7n vss {cwire}
.ends
