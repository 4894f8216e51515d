monitor mismatch: every tap draws its own threshold offsets
.include models.spice
.include seed.spice
.param vdd=0.7 cwire=0.15f
.include cells_mismatch.spice

vdd vdd 0 {vdd}
vref ref 0 0
vfb fb 0 0
xmon ref fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd 0 est_monitor

.control
tran 1p 2p uic
print @n.xmon.xtap0.nqnb[delvtrand] @n.xmon.xtap0.npnb[delvtrand] @n.xmon.xtap0.nsan[delvtrand] @n.xmon.xtap0.nwsd[delvtrand]
print @n.xmon.xtap1.nqnb[delvtrand] @n.xmon.xtap1.npnb[delvtrand] @n.xmon.xtap1.nsan[delvtrand] @n.xmon.xtap1.nwsd[delvtrand]
print @n.xmon.xtap2.nqnb[delvtrand] @n.xmon.xtap2.npnb[delvtrand] @n.xmon.xtap2.nsan[delvtrand] @n.xmon.xtap2.nwsd[delvtrand]
print @n.xmon.xtap3.nqnb[delvtrand] @n.xmon.xtap3.npnb[delvtrand] @n.xmon.xtap3.nsan[delvtrand] @n.xmon.xtap3.nwsd[delvtrand]
print @n.xmon.xtap4.nqnb[delvtrand] @n.xmon.xtap4.npnb[delvtrand] @n.xmon.xtap4.nsan[delvtrand] @n.xmon.xtap4.nwsd[delvtrand]
print @n.xmon.xtap5.nqnb[delvtrand] @n.xmon.xtap5.npnb[delvtrand] @n.xmon.xtap5.nsan[delvtrand] @n.xmon.xtap5.nwsd[delvtrand]
print @n.xmon.xtap6.nqnb[delvtrand] @n.xmon.xtap6.npnb[delvtrand] @n.xmon.xtap6.nsan[delvtrand] @n.xmon.xtap6.nwsd[delvtrand]
print @n.xmon.xtap7.nqnb[delvtrand] @n.xmon.xtap7.npnb[delvtrand] @n.xmon.xtap7.nsan[delvtrand] @n.xmon.xtap7.nwsd[delvtrand]
print @n.xmon.xtap8.nqnb[delvtrand] @n.xmon.xtap8.npnb[delvtrand] @n.xmon.xtap8.nsan[delvtrand] @n.xmon.xtap8.nwsd[delvtrand]
print @n.xmon.xtap9.nqnb[delvtrand] @n.xmon.xtap9.npnb[delvtrand] @n.xmon.xtap9.nsan[delvtrand] @n.xmon.xtap9.nwsd[delvtrand]
print @n.xmon.xtap10.nqnb[delvtrand] @n.xmon.xtap10.npnb[delvtrand] @n.xmon.xtap10.nsan[delvtrand] @n.xmon.xtap10.nwsd[delvtrand]
print @n.xmon.xtap11.nqnb[delvtrand] @n.xmon.xtap11.npnb[delvtrand] @n.xmon.xtap11.nsan[delvtrand] @n.xmon.xtap11.nwsd[delvtrand]
print @n.xmon.xtap12.nqnb[delvtrand] @n.xmon.xtap12.npnb[delvtrand] @n.xmon.xtap12.nsan[delvtrand] @n.xmon.xtap12.nwsd[delvtrand]
print @n.xmon.xtap13.nqnb[delvtrand] @n.xmon.xtap13.npnb[delvtrand] @n.xmon.xtap13.nsan[delvtrand] @n.xmon.xtap13.nwsd[delvtrand]
print @n.xmon.xtap14.nqnb[delvtrand] @n.xmon.xtap14.npnb[delvtrand] @n.xmon.xtap14.nsan[delvtrand] @n.xmon.xtap14.nwsd[delvtrand]
print @n.xmon.xtap15.nqnb[delvtrand] @n.xmon.xtap15.npnb[delvtrand] @n.xmon.xtap15.nsan[delvtrand] @n.xmon.xtap15.nwsd[delvtrand]
print @n.xmon.xtap16.nqnb[delvtrand] @n.xmon.xtap16.npnb[delvtrand] @n.xmon.xtap16.nsan[delvtrand] @n.xmon.xtap16.nwsd[delvtrand]
print @n.xmon.xtap17.nqnb[delvtrand] @n.xmon.xtap17.npnb[delvtrand] @n.xmon.xtap17.nsan[delvtrand] @n.xmon.xtap17.nwsd[delvtrand]
print @n.xmon.xtap18.nqnb[delvtrand] @n.xmon.xtap18.npnb[delvtrand] @n.xmon.xtap18.nsan[delvtrand] @n.xmon.xtap18.nwsd[delvtrand]
print @n.xmon.xtap19.nqnb[delvtrand] @n.xmon.xtap19.npnb[delvtrand] @n.xmon.xtap19.nsan[delvtrand] @n.xmon.xtap19.nwsd[delvtrand]
.endc
.end
