* est_monitor
.subckt est_monitor ref fb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 vdd vss
* input hold latches
* both inputs are held high until after capture, because fb can fall before the
* reference does when the divider runs at an odd ratio.
Nhrnd hrb ref vss vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhrnq hrb r0 hr_s vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhrnh hr_s hold vss vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhrpd hr_t ref vdd vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhrpq hrb r0 hr_t vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhrph hrb hold hr_t vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhron r0 hrb vss vss nmos_lvt l=20n nfin=4 $ drives eleven arbiter inputs
Nhrop r0 hrb vdd vdd pmos_lvt l=20n nfin=4 $ drives eleven arbiter inputs
Nhfnd hfb fb vss vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfnq hfb f0 hf_s vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfnh hf_s hold vss vss nmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfpd hf_t fb vdd vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfpq hfb f0 hf_t vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfph hfb hold hf_t vdd pmos_lvt l=20n nfin=2 $ hold latch, same in both paths
Nhfon f0 hfb vss vss nmos_lvt l=20n nfin=4 $ drives eleven arbiter inputs
Nhfop f0 hfb vdd vdd pmos_lvt l=20n nfin=4 $ drives eleven arbiter inputs
Ndun f0x f0 vss vss nmos_lvt l=20n nfin=1 $ matches r0 fanout
Ndup f0x f0 vdd vdd pmos_lvt l=20n nfin=1 $ matches r0 fanout
Ndufbn fbx fb vss vss nmos_lvt l=20n nfin=1 $ matches ref input load
Ndufbp fbx fb vdd vdd pmos_lvt l=20n nfin=1 $ matches ref input load

* reference line
Nsr1an sr1m r0 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr1ap sr1m r0 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr1bn r1 sr1m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr1bp r1 sr1m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr2an sr2m r1 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr2ap sr2m r1 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr2bn r2 sr2m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr2bp r2 sr2m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr3an sr3m r2 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr3ap sr3m r2 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr3bn r3 sr3m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr3bp r3 sr3m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr4an sr4m r3 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr4ap sr4m r3 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr4bn r4 sr4m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr4bp r4 sr4m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr5an sr5m r4 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr5ap sr5m r4 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr5bn r5 sr5m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr5bp r5 sr5m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr6an sr6m r5 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr6ap sr6m r5 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr6bn r6 sr6m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr6bp r6 sr6m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr7an sr7m r6 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr7ap sr7m r6 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr7bn r7 sr7m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr7bp r7 sr7m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr8an sr8m r7 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr8ap sr8m r7 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr8bn r8 sr8m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr8bp r8 sr8m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr9an sr9m r8 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr9ap sr9m r8 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr9bn r9 sr9m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsr9bp r9 sr9m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less

* feedback line
Nsf1an sf1m f0 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf1ap sf1m f0 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf1bn f1 sf1m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf1bp f1 sf1m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf2an sf2m f1 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf2ap sf2m f1 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf2bn f2 sf2m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf2bp f2 sf2m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf3an sf3m f2 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf3ap sf3m f2 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf3bn f3 sf3m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf3bp f3 sf3m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf4an sf4m f3 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf4ap sf4m f3 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf4bn f4 sf4m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf4bp f4 sf4m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf5an sf5m f4 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf5ap sf5m f4 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf5bn f5 sf5m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf5bp f5 sf5m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf6an sf6m f5 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf6ap sf6m f5 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf6bn f6 sf6m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf6bp f6 sf6m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf7an sf7m f6 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf7ap sf7m f6 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf7bn f7 sf7m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf7bp f7 sf7m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf8an sf8m f7 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf8ap sf8m f7 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf8bn f8 sf8m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf8bp f8 sf8m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf9an sf9m f8 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf9ap sf9m f8 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf9bn f9 sf9m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf9bp f9 sf9m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf10an sf10m f9 vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf10ap sf10m f9 vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf10bn f10 sf10m vss vss nmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less
Nsf10bp f10 sf10m vdd vdd pmos_lvt l=20n nfin=2 $ half step, two fins so wire load matters less

* line ends
Nendrn r9x r9 vss vss nmos_lvt l=20n nfin=2 $ load like a next step
Nendrp r9x r9 vdd vdd pmos_lvt l=20n nfin=2 $ load like a next step
Nendfn f10x f10 vss vss nmos_lvt l=20n nfin=2 $ load like a next step
Nendfp f10x f10 vdd vdd pmos_lvt l=20n nfin=2 $ load like a next step

* arbiters and capture cells
* bits 0 to 9 compare r0 with the feedback taps, bits 10 to 19 the reference taps
* with f0, so bit k is set when the reference leads by more than (k - 10) taps.
Na0qna q0 p0 a0q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0qnb a0q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0qpa q0 p0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0qpb q0 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0pna p0 q0 a0p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0pnb a0p_s f10 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0ppa p0 q0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na0ppb p0 f10 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw0sd m0 q0 w0s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw0sc w0s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw0rd mb0 p0 w0r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw0rc w0r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl0an m0 mb0 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl0ap m0 mb0 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl0bn mb0 m0 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl0bp mb0 m0 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na1qna q1 p1 a1q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1qnb a1q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1qpa q1 p1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1qpb q1 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1pna p1 q1 a1p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1pnb a1p_s f9 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1ppa p1 q1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na1ppb p1 f9 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw1sd m1 q1 w1s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw1sc w1s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw1rd mb1 p1 w1r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw1rc w1r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl1an m1 mb1 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl1ap m1 mb1 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl1bn mb1 m1 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl1bp mb1 m1 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na2qna q2 p2 a2q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2qnb a2q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2qpa q2 p2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2qpb q2 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2pna p2 q2 a2p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2pnb a2p_s f8 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2ppa p2 q2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na2ppb p2 f8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw2sd m2 q2 w2s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw2sc w2s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw2rd mb2 p2 w2r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw2rc w2r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl2an m2 mb2 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl2ap m2 mb2 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl2bn mb2 m2 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl2bp mb2 m2 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na3qna q3 p3 a3q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3qnb a3q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3qpa q3 p3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3qpb q3 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3pna p3 q3 a3p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3pnb a3p_s f7 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3ppa p3 q3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na3ppb p3 f7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw3sd m3 q3 w3s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw3sc w3s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw3rd mb3 p3 w3r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw3rc w3r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl3an m3 mb3 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl3ap m3 mb3 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl3bn mb3 m3 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl3bp mb3 m3 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na4qna q4 p4 a4q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4qnb a4q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4qpa q4 p4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4qpb q4 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4pna p4 q4 a4p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4pnb a4p_s f6 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4ppa p4 q4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na4ppb p4 f6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw4sd m4 q4 w4s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw4sc w4s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw4rd mb4 p4 w4r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw4rc w4r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl4an m4 mb4 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl4ap m4 mb4 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl4bn mb4 m4 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl4bp mb4 m4 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na5qna q5 p5 a5q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5qnb a5q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5qpa q5 p5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5qpb q5 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5pna p5 q5 a5p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5pnb a5p_s f5 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5ppa p5 q5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na5ppb p5 f5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw5sd m5 q5 w5s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw5sc w5s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw5rd mb5 p5 w5r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw5rc w5r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl5an m5 mb5 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl5ap m5 mb5 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl5bn mb5 m5 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl5bp mb5 m5 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na6qna q6 p6 a6q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6qnb a6q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6qpa q6 p6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6qpb q6 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6pna p6 q6 a6p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6pnb a6p_s f4 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6ppa p6 q6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na6ppb p6 f4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw6sd m6 q6 w6s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw6sc w6s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw6rd mb6 p6 w6r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw6rc w6r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl6an m6 mb6 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl6ap m6 mb6 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl6bn mb6 m6 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl6bp mb6 m6 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na7qna q7 p7 a7q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7qnb a7q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7qpa q7 p7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7qpb q7 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7pna p7 q7 a7p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7pnb a7p_s f3 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7ppa p7 q7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na7ppb p7 f3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw7sd m7 q7 w7s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw7sc w7s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw7rd mb7 p7 w7r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw7rc w7r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl7an m7 mb7 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl7ap m7 mb7 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl7bn mb7 m7 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl7bp mb7 m7 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na8qna q8 p8 a8q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8qnb a8q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8qpa q8 p8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8qpb q8 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8pna p8 q8 a8p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8pnb a8p_s f2 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8ppa p8 q8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na8ppb p8 f2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw8sd m8 q8 w8s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw8sc w8s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw8rd mb8 p8 w8r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw8rc w8r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl8an m8 mb8 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl8ap m8 mb8 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl8bn mb8 m8 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl8bp mb8 m8 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na9qna q9 p9 a9q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9qnb a9q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9qpa q9 p9 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9qpb q9 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9pna p9 q9 a9p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9pnb a9p_s f1 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9ppa p9 q9 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na9ppb p9 f1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw9sd m9 q9 w9s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw9sc w9s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw9rd mb9 p9 w9r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw9rc w9r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl9an m9 mb9 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl9ap m9 mb9 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl9bn mb9 m9 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl9bp mb9 m9 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na10qna q10 p10 a10q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10qnb a10q_s r0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10qpa q10 p10 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10qpb q10 r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10pna p10 q10 a10p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10pnb a10p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10ppa p10 q10 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na10ppb p10 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw10sd m10 q10 w10s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw10sc w10s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw10rd mb10 p10 w10r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw10rc w10r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl10an m10 mb10 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl10ap m10 mb10 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl10bn mb10 m10 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl10bp mb10 m10 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na11qna q11 p11 a11q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11qnb a11q_s r1 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11qpa q11 p11 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11qpb q11 r1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11pna p11 q11 a11p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11pnb a11p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11ppa p11 q11 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na11ppb p11 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw11sd m11 q11 w11s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw11sc w11s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw11rd mb11 p11 w11r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw11rc w11r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl11an m11 mb11 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl11ap m11 mb11 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl11bn mb11 m11 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl11bp mb11 m11 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na12qna q12 p12 a12q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12qnb a12q_s r2 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12qpa q12 p12 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12qpb q12 r2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12pna p12 q12 a12p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12pnb a12p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12ppa p12 q12 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na12ppb p12 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw12sd m12 q12 w12s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw12sc w12s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw12rd mb12 p12 w12r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw12rc w12r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl12an m12 mb12 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl12ap m12 mb12 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl12bn mb12 m12 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl12bp mb12 m12 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na13qna q13 p13 a13q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13qnb a13q_s r3 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13qpa q13 p13 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13qpb q13 r3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13pna p13 q13 a13p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13pnb a13p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13ppa p13 q13 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na13ppb p13 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw13sd m13 q13 w13s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw13sc w13s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw13rd mb13 p13 w13r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw13rc w13r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl13an m13 mb13 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl13ap m13 mb13 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl13bn mb13 m13 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl13bp mb13 m13 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na14qna q14 p14 a14q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14qnb a14q_s r4 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14qpa q14 p14 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14qpb q14 r4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14pna p14 q14 a14p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14pnb a14p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14ppa p14 q14 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na14ppb p14 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw14sd m14 q14 w14s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw14sc w14s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw14rd mb14 p14 w14r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw14rc w14r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl14an m14 mb14 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl14ap m14 mb14 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl14bn mb14 m14 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl14bp mb14 m14 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na15qna q15 p15 a15q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15qnb a15q_s r5 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15qpa q15 p15 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15qpb q15 r5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15pna p15 q15 a15p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15pnb a15p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15ppa p15 q15 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na15ppb p15 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw15sd m15 q15 w15s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw15sc w15s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw15rd mb15 p15 w15r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw15rc w15r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl15an m15 mb15 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl15ap m15 mb15 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl15bn mb15 m15 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl15bp mb15 m15 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na16qna q16 p16 a16q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16qnb a16q_s r6 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16qpa q16 p16 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16qpb q16 r6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16pna p16 q16 a16p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16pnb a16p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16ppa p16 q16 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na16ppb p16 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw16sd m16 q16 w16s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw16sc w16s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw16rd mb16 p16 w16r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw16rc w16r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl16an m16 mb16 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl16ap m16 mb16 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl16bn mb16 m16 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl16bp mb16 m16 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na17qna q17 p17 a17q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17qnb a17q_s r7 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17qpa q17 p17 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17qpb q17 r7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17pna p17 q17 a17p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17pnb a17p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17ppa p17 q17 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na17ppb p17 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw17sd m17 q17 w17s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw17sc w17s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw17rd mb17 p17 w17r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw17rc w17r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl17an m17 mb17 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl17ap m17 mb17 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl17bn mb17 m17 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl17bp mb17 m17 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na18qna q18 p18 a18q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18qnb a18q_s r8 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18qpa q18 p18 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18qpb q18 r8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18pna p18 q18 a18p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18pnb a18p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18ppa p18 q18 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na18ppb p18 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw18sd m18 q18 w18s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw18sc w18s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw18rd mb18 p18 w18r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw18rc w18r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl18an m18 mb18 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl18ap m18 mb18 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl18bn mb18 m18 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl18bp mb18 m18 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

Na19qna q19 p19 a19q_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19qnb a19q_s r9 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19qpa q19 p19 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19qpb q19 r9 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19pna p19 q19 a19p_s vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19pnb a19p_s f0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19ppa p19 q19 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Na19ppb p19 f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one light load a tap
Nw19sd m19 q19 w19s vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw19sc w19s cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw19rd mb19 p19 w19r vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nw19rc w19r cap vss vss nmos_lvt l=20n nfin=3 $ three fins beat the latch
Nl19an m19 mb19 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl19ap m19 mb19 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl19bn mb19 m19 vss vss nmos_rvt l=20n nfin=1 $ rvt latch so the write wins
Nl19bp mb19 m19 vdd vdd pmos_rvt l=20n nfin=1 $ rvt latch so the write wins

* capture window and hold release
Nt1n c1 ref vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt1p c1 ref vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt2n c2 c1 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt2p c2 c1 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt3n c3 c2 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt3p c3 c2 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt4n c4 c3 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt4p c4 c3 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt5n c5 c4 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt5p c5 c4 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt6n c6 c5 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt6p c6 c5 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt7n c7 c6 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt7p c7 c6 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt8n c8 c7 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt8p c8 c7 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt9n c9 c8 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt9p c9 c8 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt10n c10 c9 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt10p c10 c9 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt11n c11 c10 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt11p c11 c10 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt12n c12 c11 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt12p c12 c11 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt13n c13 c12 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt13p c13 c12 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt14n c14 c13 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt14p c14 c13 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt15n c15 c14 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt15p c15 c14 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt16n hold c15 vss vss nmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Nt16p hold c15 vdd vdd pmos_lvt l=20n nfin=1 $ timing chain, 5 ps a stage
Ngna capn c1 g_s vss nmos_lvt l=20n nfin=2 $ capture window gate
Ngnb g_s c10 vss vss nmos_lvt l=20n nfin=2 $ capture window gate
Ngpa capn c1 vdd vdd pmos_lvt l=20n nfin=2 $ capture window gate
Ngpb capn c10 vdd vdd pmos_lvt l=20n nfin=2 $ capture window gate
Nbcn cap capn vss vss nmos_lvt l=20n nfin=4 $ drives forty write gates
Nbcp cap capn vdd vdd pmos_lvt l=20n nfin=4 $ drives forty write gates

* wire load
cw_a0p_s a0p_s vss {cwire}
cw_a0q_s a0q_s vss {cwire}
cw_a10p_s a10p_s vss {cwire}
cw_a10q_s a10q_s vss {cwire}
cw_a11p_s a11p_s vss {cwire}
cw_a11q_s a11q_s vss {cwire}
cw_a12p_s a12p_s vss {cwire}
cw_a12q_s a12q_s vss {cwire}
cw_a13p_s a13p_s vss {cwire}
cw_a13q_s a13q_s vss {cwire}
cw_a14p_s a14p_s vss {cwire}
cw_a14q_s a14q_s vss {cwire}
cw_a15p_s a15p_s vss {cwire}
cw_a15q_s a15q_s vss {cwire}
cw_a16p_s a16p_s vss {cwire}
cw_a16q_s a16q_s vss {cwire}
cw_a17p_s a17p_s vss {cwire}
cw_a17q_s a17q_s vss {cwire}
cw_a18p_s a18p_s vss {cwire}
cw_a18q_s a18q_s vss {cwire}
cw_a19p_s a19p_s vss {cwire}
cw_a19q_s a19q_s vss {cwire}
cw_a1p_s a1p_s vss {cwire}
cw_a1q_s a1q_s vss {cwire}
cw_a2p_s a2p_s vss {cwire}
cw_a2q_s a2q_s vss {cwire}
cw_a3p_s a3p_s vss {cwire}
cw_a3q_s a3q_s vss {cwire}
cw_a4p_s a4p_s vss {cwire}
cw_a4q_s a4q_s vss {cwire}
cw_a5p_s a5p_s vss {cwire}
cw_a5q_s a5q_s vss {cwire}
cw_a6p_s a6p_s vss {cwire}
cw_a6q_s a6q_s vss {cwire}
cw_a7p_s a7p_s vss {cwire}
cw_a7q_s a7q_s vss {cwire}
cw_a8p_s a8p_s vss {cwire}
cw_a8q_s a8q_s vss {cwire}
cw_a9p_s a9p_s vss {cwire}
cw_a9q_s a9q_s vss {cwire}
cw_c1 c1 vss {cwire}
cw_c10 c10 vss {cwire}
cw_c11 c11 vss {cwire}
cw_c12 c12 vss {cwire}
cw_c13 c13 vss {cwire}
cw_c14 c14 vss {cwire}
cw_c15 c15 vss {cwire}
cw_c2 c2 vss {cwire}
cw_c3 c3 vss {cwire}
cw_c4 c4 vss {cwire}
cw_c5 c5 vss {cwire}
cw_c6 c6 vss {cwire}
cw_c7 c7 vss {cwire}
cw_c8 c8 vss {cwire}
cw_c9 c9 vss {cwire}
cw_cap cap vss {cwire}
cw_capn capn vss {cwire}
cw_f0 f0 vss {cwire}
cw_f0x f0x vss {cwire}
cw_f1 f1 vss {cwire}
cw_f10 f10 vss {cwire}
cw_f10x f10x vss {cwire}
cw_f2 f2 vss {cwire}
cw_f3 f3 vss {cwire}
cw_f4 f4 vss {cwire}
cw_f5 f5 vss {cwire}
cw_f6 f6 vss {cwire}
cw_f7 f7 vss {cwire}
cw_f8 f8 vss {cwire}
cw_f9 f9 vss {cwire}
cw_fbx fbx vss {cwire}
cw_g_s g_s vss {cwire}
cw_hf_s hf_s vss {cwire}
cw_hf_t hf_t vss {cwire}
cw_hfb hfb vss {cwire}
cw_hold hold vss {cwire}
cw_hr_s hr_s vss {cwire}
cw_hr_t hr_t vss {cwire}
cw_hrb hrb vss {cwire}
cw_mb0 mb0 vss {cwire}
cw_mb1 mb1 vss {cwire}
cw_mb10 mb10 vss {cwire}
cw_mb11 mb11 vss {cwire}
cw_mb12 mb12 vss {cwire}
cw_mb13 mb13 vss {cwire}
cw_mb14 mb14 vss {cwire}
cw_mb15 mb15 vss {cwire}
cw_mb16 mb16 vss {cwire}
cw_mb17 mb17 vss {cwire}
cw_mb18 mb18 vss {cwire}
cw_mb19 mb19 vss {cwire}
cw_mb2 mb2 vss {cwire}
cw_mb3 mb3 vss {cwire}
cw_mb4 mb4 vss {cwire}
cw_mb5 mb5 vss {cwire}
cw_mb6 mb6 vss {cwire}
cw_mb7 mb7 vss {cwire}
cw_mb8 mb8 vss {cwire}
cw_mb9 mb9 vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p10 p10 vss {cwire}
cw_p11 p11 vss {cwire}
cw_p12 p12 vss {cwire}
cw_p13 p13 vss {cwire}
cw_p14 p14 vss {cwire}
cw_p15 p15 vss {cwire}
cw_p16 p16 vss {cwire}
cw_p17 p17 vss {cwire}
cw_p18 p18 vss {cwire}
cw_p19 p19 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_p7 p7 vss {cwire}
cw_p8 p8 vss {cwire}
cw_p9 p9 vss {cwire}
cw_q0 q0 vss {cwire}
cw_q1 q1 vss {cwire}
cw_q10 q10 vss {cwire}
cw_q11 q11 vss {cwire}
cw_q12 q12 vss {cwire}
cw_q13 q13 vss {cwire}
cw_q14 q14 vss {cwire}
cw_q15 q15 vss {cwire}
cw_q16 q16 vss {cwire}
cw_q17 q17 vss {cwire}
cw_q18 q18 vss {cwire}
cw_q19 q19 vss {cwire}
cw_q2 q2 vss {cwire}
cw_q3 q3 vss {cwire}
cw_q4 q4 vss {cwire}
cw_q5 q5 vss {cwire}
cw_q6 q6 vss {cwire}
cw_q7 q7 vss {cwire}
cw_q8 q8 vss {cwire}
cw_q9 q9 vss {cwire}
cw_r0 r0 vss {cwire}
cw_r1 r1 vss {cwire}
cw_r2 r2 vss {cwire}
cw_r3 r3 vss {cwire}
cw_r4 r4 vss {cwire}
cw_r5 r5 vss {cwire}
cw_r6 r6 vss {cwire}
cw_r7 r7 vss {cwire}
cw_r8 r8 vss {cwire}
cw_r9 r9 vss {cwire}
cw_r9x r9x vss {cwire}
cw_sf10m sf10m vss {cwire}
cw_sf1m sf1m vss {cwire}
cw_sf2m sf2m vss {cwire}
cw_sf3m sf3m vss {cwire}
cw_sf4m sf4m vss {cwire}
cw_sf5m sf5m vss {cwire}
cw_sf6m sf6m vss {cwire}
cw_sf7m sf7m vss {cwire}
cw_sf8m sf8m vss {cwire}
cw_sf9m sf9m vss {cwire}
cw_sr1m sr1m vss {cwire}
cw_sr2m sr2m vss {cwire}
cw_sr3m sr3m vss {cwire}
cw_sr4m sr4m vss {cwire}
cw_sr5m sr5m vss {cwire}
cw_sr6m sr6m vss {cwire}
cw_sr7m sr7m vss {cwire}
cw_sr8m sr8m vss {cwire}
cw_sr9m sr9m vss {cwire}
cw_w0r w0r vss {cwire}
cw_w0s w0s vss {cwire}
cw_w10r w10r vss {cwire}
cw_w10s w10s vss {cwire}
cw_w11r w11r vss {cwire}
cw_w11s w11s vss {cwire}
cw_w12r w12r vss {cwire}
cw_w12s w12s vss {cwire}
cw_w13r w13r vss {cwire}
cw_w13s w13s vss {cwire}
cw_w14r w14r vss {cwire}
cw_w14s w14s vss {cwire}
cw_w15r w15r vss {cwire}
cw_w15s w15s vss {cwire}
cw_w16r w16r vss {cwire}
cw_w16s w16s vss {cwire}
cw_w17r w17r vss {cwire}
cw_w17s w17s vss {cwire}
cw_w18r w18r vss {cwire}
cw_w18s w18s vss {cwire}
cw_w19r w19r vss {cwire}
cw_w19s w19s vss {cwire}
cw_w1r w1r vss {cwire}
cw_w1s w1s vss {cwire}
cw_w2r w2r vss {cwire}
cw_w2s w2s vss {cwire}
cw_w3r w3r vss {cwire}
cw_w3s w3s vss {cwire}
cw_w4r w4r vss {cwire}
cw_w4s w4s vss {cwire}
cw_w5r w5r vss {cwire}
cw_w5s w5s vss {cwire}
cw_w6r w6r vss {cwire}
cw_w6s w6s vss {cwire}
cw_w7r w7r vss {cwire}
cw_w7s w7s vss {cwire}
cw_w8r w8r vss {cwire}
cw_w8s w8s vss {cwire}
cw_w9r w9r vss {cwire}
cw_w9s w9s vss {cwire}
.ends est_monitor
