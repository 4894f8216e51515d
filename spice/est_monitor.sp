* est_monitor
.subckt est_monitor ref fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss

* input hold latches
* Both inputs are held high until after capture, because fb can fall before the reference does
* when the divider runs at an odd ratio.
xholdref ref r0 hold vdd vss est_monitor_hold
xholdfb fb f0 hold vdd vss est_monitor_hold

* load matching
Nfdumn f0x f0 vss vss nmos_lvt l=20n nfin=2 $ r0 feeds one arbiter more than f0
Nfdump f0x f0 vdd vdd pmos_lvt l=20n nfin=2
Nfbdumn fbx fb vss vss nmos_lvt l=20n nfin=1 $ matches the timing chain on ref
Nfbdump fbx fb vdd vdd pmos_lvt l=20n nfin=1

* first feedback step
* f0 meets the reference taps 10 to 19 directly and reaches the feedback taps 9 to 0 through one
* to ten steps, so bit k is set when the reference leads by more than (k - 10) steps.
Nf1an f1m f0 vss vss nmos_lvt l=20n nfin=3 $ same as a tap's line step
Nf1ap f1m f0 vdd vdd pmos_lvt l=20n nfin=3
Nf1bn f1 f1m vss vss nmos_lvt l=20n nfin=3
Nf1bp f1 f1m vdd vdd pmos_lvt l=20n nfin=3

* feedback taps, line step from f(10-k) to f(11-k)
xtap0 f10 f11 r0 f10 cap m0 vdd vss est_monitor_tap
xtap1 f9 f10 r0 f9 cap m1 vdd vss est_monitor_tap
xtap2 f8 f9 r0 f8 cap m2 vdd vss est_monitor_tap
xtap3 f7 f8 r0 f7 cap m3 vdd vss est_monitor_tap
xtap4 f6 f7 r0 f6 cap m4 vdd vss est_monitor_tap
xtap5 f5 f6 r0 f5 cap m5 vdd vss est_monitor_tap
xtap6 f4 f5 r0 f4 cap m6 vdd vss est_monitor_tap
xtap7 f3 f4 r0 f3 cap m7 vdd vss est_monitor_tap
xtap8 f2 f3 r0 f2 cap m8 vdd vss est_monitor_tap
xtap9 f1 f2 r0 f1 cap m9 vdd vss est_monitor_tap

* reference taps, line step from r(k-10) to r(k-9)
xtap10 r0 r1 r0 f0 cap m10 vdd vss est_monitor_tap
xtap11 r1 r2 r1 f0 cap m11 vdd vss est_monitor_tap
xtap12 r2 r3 r2 f0 cap m12 vdd vss est_monitor_tap
xtap13 r3 r4 r3 f0 cap m13 vdd vss est_monitor_tap
xtap14 r4 r5 r4 f0 cap m14 vdd vss est_monitor_tap
xtap15 r5 r6 r5 f0 cap m15 vdd vss est_monitor_tap
xtap16 r6 r7 r6 f0 cap m16 vdd vss est_monitor_tap
xtap17 r7 r8 r7 f0 cap m17 vdd vss est_monitor_tap
xtap18 r8 r9 r8 f0 cap m18 vdd vss est_monitor_tap
xtap19 r9 r10 r9 f0 cap m19 vdd vss est_monitor_tap

* capture window and hold release
* cap is high from about 5 ps to 50 ps after the falling reference edge, and hold falls about
* 80 ps after it, so the arbiters are written before their inputs are released and cleared.
xt1 ref c1 vdd vss est_monitor_delay
xt2 c1 c2 vdd vss est_monitor_delay
xt3 c2 c3 vdd vss est_monitor_delay
xt4 c3 c4 vdd vss est_monitor_delay
xt5 c4 c5 vdd vss est_monitor_delay
xt6 c5 c6 vdd vss est_monitor_delay
xt7 c6 c7 vdd vss est_monitor_delay
xt8 c7 c8 vdd vss est_monitor_delay
xt9 c8 c9 vdd vss est_monitor_delay
xt10 c9 c10 vdd vss est_monitor_delay
xt11 c10 c11 vdd vss est_monitor_delay
xt12 c11 c12 vdd vss est_monitor_delay
xt13 c12 c13 vdd vss est_monitor_delay
xt14 c13 c14 vdd vss est_monitor_delay
xt15 c14 c15 vdd vss est_monitor_delay
xt16 c15 hold vdd vss est_monitor_delay
Ngna capn c1 g_s vss nmos_lvt l=20n nfin=2 $ capture window gate
Ngnb g_s c10 vss vss nmos_lvt l=20n nfin=2
Ngpa capn c1 vdd vdd pmos_lvt l=20n nfin=2
Ngpb capn c10 vdd vdd pmos_lvt l=20n nfin=2
Nbcn cap capn vss vss nmos_lvt l=20n nfin=4 $ drives forty write gates
Nbcp cap capn vdd vdd pmos_lvt l=20n nfin=4

* wire load
cw_r0 r0 vss {cwire}
cw_f0 f0 vss {cwire}
cw_f0x f0x vss {cwire}
cw_fbx fbx vss {cwire}
cw_f1m f1m vss {cwire}
cw_f1 f1 vss {cwire}
cw_c1 c1 vss {cwire}
cw_c2 c2 vss {cwire}
cw_c3 c3 vss {cwire}
cw_c4 c4 vss {cwire}
cw_c5 c5 vss {cwire}
cw_c6 c6 vss {cwire}
cw_c7 c7 vss {cwire}
cw_c8 c8 vss {cwire}
cw_c9 c9 vss {cwire}
cw_c10 c10 vss {cwire}
cw_c11 c11 vss {cwire}
cw_c12 c12 vss {cwire}
cw_c13 c13 vss {cwire}
cw_c14 c14 vss {cwire}
cw_c15 c15 vss {cwire}
cw_hold hold vss {cwire}
cw_g_s g_s vss {cwire}
cw_capn capn vss {cwire}
cw_cap cap vss {cwire}
.ends est_monitor

* lin feeds the line step and one side of the arbiter (ra on a reference tap, fa on a feedback tap).
* The step of the last tap on each line drives only its wire, so that every line node sees the same load.
.subckt est_monitor_tap lin lout ra fa cap m vdd vss

* line step
Nsan sm lin vss vss nmos_lvt l=20n nfin=3 $ half step, 9.6 ps a step at ss and ten steps 61 ps at ff
Nsap sm lin vdd vdd pmos_lvt l=20n nfin=3
Nsbn lout sm vss vss nmos_lvt l=20n nfin=3
Nsbp lout sm vdd vdd pmos_lvt l=20n nfin=3

* arbiter, q falls when the reference side arrives first
Nqna q p qs vss nmos_lvt l=20n nfin=2 $ two fins, the arbiter offsets set the widest code step
Nqnb qs ra vss vss nmos_lvt l=20n nfin=2
Nqpa q p vdd vdd pmos_lvt l=20n nfin=2
Nqpb q ra vdd vdd pmos_lvt l=20n nfin=2
Npna p q ps vss nmos_lvt l=20n nfin=2
Npnb ps fa vss vss nmos_lvt l=20n nfin=2
Nppa p q vdd vdd pmos_lvt l=20n nfin=2
Nppb p fa vdd vdd pmos_lvt l=20n nfin=2

* capture cell, m high when the reference side won
* The arbiter outputs drive only the gates of the write stacks, because a pass gate into the
* latch pulled the low arbiter output up and every code read 0.
Nwsd m q ws vss nmos_lvt l=20n nfin=3 $ three fins overpower the latch
Nwsc ws cap vss vss nmos_lvt l=20n nfin=3
Nwrd mb p wr vss nmos_lvt l=20n nfin=3
Nwrc wr cap vss vss nmos_lvt l=20n nfin=3
Nlan m mb vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nlap m mb vdd vdd pmos_rvt l=20n nfin=1
Nlbn mb m vss vss nmos_rvt l=20n nfin=1
Nlbp mb m vdd vdd pmos_rvt l=20n nfin=1

cw_sm sm vss {cwire}
cw_lout lout vss {cwire}
cw_q q vss {cwire}
cw_qs qs vss {cwire}
cw_p p vss {cwire}
cw_ps ps vss {cwire}
cw_ws ws vss {cwire}
cw_wr wr vss {cwire}
cw_mb mb vss {cwire}
.ends est_monitor_tap

* input latch: out = in, or held high while hold is high
.subckt est_monitor_hold in out hold vdd vss
Nnd inb in vss vss nmos_lvt l=20n nfin=2 $ light load on ref and fb
Nnq inb out ns vss nmos_lvt l=20n nfin=2
Nnh ns hold vss vss nmos_lvt l=20n nfin=2
Npd pt in vdd vdd pmos_lvt l=20n nfin=2
Npq inb out pt vdd pmos_lvt l=20n nfin=2
Nph inb hold pt vdd pmos_lvt l=20n nfin=2
Non out inb vss vss nmos_lvt l=20n nfin=12 $ eleven arbiters and a step; a slow edge here widens their offsets
Nop out inb vdd vdd pmos_lvt l=20n nfin=12
cw_inb inb vss {cwire}
cw_ns ns vss {cwire}
cw_pt pt vss {cwire}
.ends est_monitor_hold

.subckt est_monitor_delay in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=1 $ timing chain, about 5 ps a stage
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends est_monitor_delay
