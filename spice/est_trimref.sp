* est_trimref
.subckt est_trimref vbn k0 k1 k2 k3 k4 pg vdd vss

* fixed part and binary units, one fin of the two-stack is one unit
* The fixed part is 32 units, so a code steps the pumps' 48 + t units by 2.1%. The nominal
* -33% to +31% leaves room for the mirrors' compression at the ends of the code.
Nfixsw fixs vdd vss vss nmos_slvt l=20n nfin=32 $ always-on copy of a unit switch, one fin a unit
Nfix1 fixa vbn fixs vss nmos_lvt l=80n nfin=32 $ 32 units
Nfix2 pg vbn fixa vss nmos_lvt l=80n nfin=32 $ stacked like the pump sinks
Nu4sw u4s k4 vss vss nmos_slvt l=20n nfin=16 $ unit switch, one fin a unit
Nu41 u4a vbn u4s vss nmos_lvt l=80n nfin=16 $ 16 units
Nu42 pg vbn u4a vss nmos_lvt l=80n nfin=16 $ stacked like the pump sinks
Nu3sw u3s k3 vss vss nmos_slvt l=20n nfin=8 $ unit switch, one fin a unit
Nu31 u3a vbn u3s vss nmos_lvt l=80n nfin=8 $ 8 units
Nu32 pg vbn u3a vss nmos_lvt l=80n nfin=8 $ stacked like the pump sinks
Nu2sw u2s k2 vss vss nmos_slvt l=20n nfin=4 $ unit switch, one fin a unit
Nu21 u2a vbn u2s vss nmos_lvt l=80n nfin=4 $ 4 units
Nu22 pg vbn u2a vss nmos_lvt l=80n nfin=4 $ stacked like the pump sinks
Nu1sw u1s k1 vss vss nmos_slvt l=20n nfin=2 $ unit switch, one fin a unit
Nu11 u1a vbn u1s vss nmos_lvt l=80n nfin=2 $ 2 units
Nu12 pg vbn u1a vss nmos_lvt l=80n nfin=2 $ stacked like the pump sinks
Nu0sw u0s k0 vss vss nmos_slvt l=20n nfin=1 $ unit switch, one fin a unit
Nu01 u0a vbn u0s vss nmos_lvt l=80n nfin=1 $ 1 unit
Nu02 pg vbn u0a vss nmos_lvt l=80n nfin=1 $ stacked like the pump sinks

cw_fixs fixs vss {cwire}
cw_fixa fixa vss {cwire}
cw_u4s u4s vss {cwire}
cw_u4a u4a vss {cwire}
cw_u3s u3s vss {cwire}
cw_u3a u3a vss {cwire}
cw_u2s u2s vss {cwire}
cw_u2a u2a vss {cwire}
cw_u1s u1s vss {cwire}
cw_u1a u1a vss {cwire}
cw_u0s u0s vss {cwire}
cw_u0a u0a vss {cwire}
.ends est_trimref
