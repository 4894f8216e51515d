* est_div678
.subckt est_div678 clk s0 s1 out vdd vss

* prescaler bit 1, next state nor(q2, q1 and m3)
Np1a p1a q2 vdd vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Np1b p1b q1 p1a vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Np1c p1b m3 p1a vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Np1d x1 clk p1b vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Nn1a x1 q2 vss vss nmos_slvt l=20n nfin=1 $ single device against the 3-high pmos stack
Nn1b x1 q1 n1b vss nmos_slvt l=20n nfin=1 $ single device against the 3-high pmos stack
Nn1c n1b m3 vss vss nmos_slvt l=20n nfin=1 $ single device against the 3-high pmos stack
Np1e y1 clk vdd vdd pmos_slvt l=20n nfin=1 $ precharge
Nn1d y1 x1 n1d vss nmos_slvt l=20n nfin=2 $ fast evaluate limits the output dip
Nn1e n1d clk vss vss nmos_slvt l=20n nfin=2 $ fast evaluate limits the output dip
Np1f q1 y1 vdd vdd pmos_slvt l=20n nfin=2 $ fanout 4
Nn1f q1 clk n1f vss nmos_slvt l=20n nfin=1 $ weak, limits the output dip
Nn1g n1f y1 vss vss nmos_slvt l=20n nfin=1 $ weak, limits the output dip

* prescaler bit 2
Np2a p2a q1 vdd vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Np2b x2 clk p2a vdd pmos_slvt l=20n nfin=2 $ critical loop at 6 ghz
Nn2a x2 q1 vss vss nmos_slvt l=20n nfin=1 $ critical loop at 6 ghz
Np2c y2 clk vdd vdd pmos_slvt l=20n nfin=1 $ precharge
Nn2b y2 x2 n2b vss nmos_slvt l=20n nfin=2 $ fast evaluate limits the output dip
Nn2c n2b clk vss vss nmos_slvt l=20n nfin=2 $ fast evaluate limits the output dip
Np2d q2b y2 vdd vdd pmos_slvt l=20n nfin=2 $ fanout 2
Nn2d q2b clk n2d vss nmos_slvt l=20n nfin=1 $ weak, limits the output dip
Nn2e n2d y2 vss vss nmos_slvt l=20n nfin=1 $ weak, limits the output dip
Np2e q2 q2b vdd vdd pmos_slvt l=20n nfin=2 $ fanout 4
Nn2f q2 q2b vss vss nmos_slvt l=20n nfin=2 $ fanout 4

* output toggle, clocked by q2
Np3a p3a tq vdd vdd pmos_lvt l=20n nfin=1 $ lvt holds the dynamic nodes at 400 mhz
Np3b x3 q2 p3a vdd pmos_lvt l=20n nfin=1 $ lvt holds the dynamic nodes at 400 mhz
Nn3a x3 tq vss vss nmos_lvt l=20n nfin=1 $ lvt holds the dynamic nodes at 400 mhz
Np3c y3 q2 vdd vdd pmos_lvt l=20n nfin=1 $ lvt holds the dynamic nodes at 400 mhz
Nn3b y3 x3 n3b vss nmos_lvt l=20n nfin=2 $ lvt holds the dynamic nodes at 400 mhz
Nn3c n3b q2 vss vss nmos_lvt l=20n nfin=2 $ lvt holds the dynamic nodes at 400 mhz
Np3d tq y3 vdd vdd pmos_lvt l=20n nfin=2 $ fanout 3
Nn3d tq q2 n3d vss nmos_lvt l=20n nfin=2 $ fanout 3
Nn3e n3d y3 vss vss nmos_lvt l=20n nfin=2 $ fanout 3

* modulus, m3 high divides the prescaler by 3
Npma pma s1 vdd vdd pmos_lvt l=20n nfin=1 $ settles within 3 clocks
Npmb m3 s0 pma vdd pmos_lvt l=20n nfin=1 $ settles within 3 clocks
Npmc m3 tq pma vdd pmos_lvt l=20n nfin=1 $ settles within 3 clocks
Nnma m3 s0 nma vss nmos_lvt l=20n nfin=1 $ settles within 3 clocks
Nnmb nma tq vss vss nmos_lvt l=20n nfin=1 $ settles within 3 clocks
Nnmc m3 s1 vss vss nmos_lvt l=20n nfin=1 $ settles within 3 clocks

* output buffer
Npo1 outb tq vdd vdd pmos_lvt l=20n nfin=2 $ fanout 4
Nno1 outb tq vss vss nmos_lvt l=20n nfin=2 $ fanout 4
Npo2 out outb vdd vdd pmos_slvt l=20n nfin=6 $ two flip-flop clocks and a few inverters
Nno2 out outb vss vss nmos_slvt l=20n nfin=6 $ two flip-flop clocks and a few inverters

cw_p1a p1a vss {cwire}
cw_p1b p1b vss {cwire}
cw_x1 x1 vss {cwire}
cw_n1b n1b vss {cwire}
cw_y1 y1 vss {cwire}
cw_n1d n1d vss {cwire}
cw_q1 q1 vss {cwire}
cw_n1f n1f vss {cwire}
cw_p2a p2a vss {cwire}
cw_x2 x2 vss {cwire}
cw_y2 y2 vss {cwire}
cw_n2b n2b vss {cwire}
cw_q2b q2b vss {cwire}
cw_n2d n2d vss {cwire}
cw_q2 q2 vss {cwire}
cw_p3a p3a vss {cwire}
cw_x3 x3 vss {cwire}
cw_y3 y3 vss {cwire}
cw_n3b n3b vss {cwire}
cw_tq tq vss {cwire}
cw_n3d n3d vss {cwire}
cw_pma pma vss {cwire}
cw_m3 m3 vss {cwire}
cw_nma nma vss {cwire}
cw_outb outb vss {cwire}
.ends est_div678
