* est_refbuf
.subckt est_refbuf in out vdd vss
xin vss vdd in mid INVx1_ASAP7_75t_R $ small load on the pad
xout vss vdd mid out INVx2_ASAP7_75t_R $ sharp edges into pfd and monitor
cw_mid mid vss {cwire}
.ends est_refbuf
