pump bench: integral and proportional pumps on the bias generator

* a 10 gohm shunt on every node lets the dc solver settle the source nodes of switched-off pumps
.option method=trap rshunt=1e10

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* static codes through 1k, trim from a swept code
ven ens 0 {vdd}
ren ens en 1k
vb0 b0s 0 {vdd}
rb0 b0s b0 1k
vb1 b1s 0 {vdd}
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vcode code 0 0.5
bt0 t0s 0 v={vdd}*(floor(v(code)) - 2*floor(v(code)/2))
bt1 t1s 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bt2 t2s 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bt3 t3s 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bt4 t4s 0 v={vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

* up and dn through copies of the phase detector's output inverters
vupq upq 0 dc {vdd} pwl(0 {vdd} 1.7n {vdd} 1.715n 0 1.755n 0 1.77n {vdd} 2.1n {vdd} 2.115n 0 2.235n 0 2.25n {vdd} 3.3n {vdd} 3.315n 0 3.355n 0 3.37n {vdd})
xup1 0 vdd upq upa INVx1_ASAP7_75t_R
xup2 0 vdd upa upc INVx2_ASAP7_75t_R
xup3 0 vdd upc up INVx4_ASAP7_75t_R
xupb1 0 vdd upq upd INVx2_ASAP7_75t_R
xupb2 0 vdd upd upb INVx4_ASAP7_75t_R
vdnq dnq 0 dc {vdd} pwl(0 {vdd} 2.5n {vdd} 2.515n 0 2.555n 0 2.57n {vdd} 2.9n {vdd} 2.915n 0 3.035n 0 3.05n {vdd} 3.3n {vdd} 3.315n 0 3.355n 0 3.37n {vdd})
xdn1 0 vdd dnq dna INVx1_ASAP7_75t_R
xdn2 0 vdd dna dnc INVx2_ASAP7_75t_R
xdn3 0 vdd dnc dn INVx4_ASAP7_75t_R
xdnb1 0 vdd dnq dnd INVx2_ASAP7_75t_R
xdnb2 0 vdd dnd dnb INVx4_ASAP7_75t_R

* both pump outputs held at the control voltage
vc vcs 0 0.3
vmi vcs mi 0
ri mi vctrl 10
vmp vcs mp 0
rp mp vpo 10

* bias generator loaded by the ring, whose own supply gives i_d
xbias en vctrl vbp vbn vdd 0 est_bias
xring vbp vbn b0 b1 b2 op on vddr 0 est_ring
cop op 0 1f
con on 0 1f
xcpi vbn vbp up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd 0 est_cpi
xcpp vbn vpo up upb dn dnb t0 t1 t2 t3 t4 vdd 0 est_cpp

.control
let vstart = 0.1
let vstep = 0.01
let npts = 51
let vstop = vstart + (npts - 1)*vstep

* currents over vctrl, idle, up and dn
dc vc $&vstart $&vstop $&vstep
set plidle = $curplot
setplot const
let vhigh = {$plidle}.v(vdd)[0]
alter vupq dc=0
dc vc $&vstart $&vstop $&vstep
set plup = $curplot
alter vupq dc=$&vhigh
alter vdnq dc=0
dc vc $&vstart $&vstop $&vstep
set pldn = $curplot
alter vdnq dc=$&vhigh

setplot const
let vg = {$plidle}.v(vcs)
let idc = -{$plidle}.vddr#branch/3
let iupi = {$plup}.vmi#branch - {$plidle}.vmi#branch
let idni = {$plidle}.vmi#branch - {$pldn}.vmi#branch
let iupp = {$plup}.vmp#branch - {$plidle}.vmp#branch
let idnp = {$plidle}.vmp#branch - {$pldn}.vmp#branch
let rui = iupi/idc
let rdi = idni/idc
let rup = iupp/idc
let rdp = idnp/idc

* window: every current within 10% of x*i_d, x taken at the centre, centre refined
let ic = floor(npts/2)
let ilo = 0
let ihi = 0
let pass = 0
while pass < 6
  let xi = (rui[ic] + rdi[ic])/2
  let xp = (rup[ic] + rdp[ic])/2
  let dev = vector(npts)
  let k = 0
  while k < npts
    let e1 = abs(rui[k]/xi - 1)
    let e2 = abs(rdi[k]/xi - 1)
    let e3 = abs(rup[k]/xp - 1)
    let e4 = abs(rdp[k]/xp - 1)
    let dev[k] = max(max(e1, e2), max(e3, e4))
    let k = k + 1
  end
  let ilo = ic
  while ilo > 0
    if dev[ilo - 1] > 0.1
      break
    end
    let ilo = ilo - 1
  end
  let ihi = ic
  while ihi < npts - 1
    if dev[ihi + 1] > 0.1
      break
    end
    let ihi = ihi + 1
  end
  let ic = floor((ilo + ihi)/2 + 0.5)
  let pass = pass + 1
end

* window edges interpolated to the 10% crossing
let wlo = vg[ilo]
if ilo > 0
  let wlo = vg[ilo] - vstep*(0.1 - dev[ilo])/(dev[ilo - 1] - dev[ilo])
end
let whi = vg[ihi]
if ihi < npts - 1
  let whi = vg[ihi] + vstep*(0.1 - dev[ihi])/(dev[ihi + 1] - dev[ihi])
end
let vcen = vg[ic]

* worst mismatch inside the window
let mmi = 0
let mmp = 0
let k = ilo
while k <= ihi
  let m1 = 100*(idni[k] - iupi[k])/iupi[k]
  let m2 = 100*(idnp[k] - iupp[k])/iupp[k]
  if abs(m1) > abs(mmi)
    let mmi = m1
  end
  if abs(m2) > abs(mmp)
    let mmp = m2
  end
  let k = k + 1
end

* i_d of the running ring at the centre, then 40 and 120 ps pulses of up, dn and both
alter vc dc=$&vcen
tran 1p 3.7n
meas tran iring avg vddr#branch from=0.8n to=1.6n
meas tran i0i avg vmi#branch from=1.2n to=1.6n
meas tran i0p avg vmp#branch from=1.2n to=1.6n
meas tran qu40i integ vmi#branch from=1.65n to=2.05n
meas tran qu120i integ vmi#branch from=2.05n to=2.45n
meas tran qd40i integ vmi#branch from=2.45n to=2.85n
meas tran qd120i integ vmi#branch from=2.85n to=3.25n
meas tran qb40i integ vmi#branch from=3.25n to=3.65n
meas tran qu40p integ vmp#branch from=1.65n to=2.05n
meas tran qu120p integ vmp#branch from=2.05n to=2.45n
meas tran qd40p integ vmp#branch from=2.45n to=2.85n
meas tran qd120p integ vmp#branch from=2.85n to=3.25n
meas tran qb40p integ vmp#branch from=3.25n to=3.65n
set pltr = $curplot
setplot const
let idosc = -{$pltr}.iring/3
let tw = 0.4e-9
let cpi_q_up40_fc = 1e15*({$pltr}.qu40i - tw*{$pltr}.i0i)
let cpi_q_up120_fc = 1e15*({$pltr}.qu120i - tw*{$pltr}.i0i)
let cpi_q_dn40_fc = -1e15*({$pltr}.qd40i - tw*{$pltr}.i0i)
let cpi_q_dn120_fc = -1e15*({$pltr}.qd120i - tw*{$pltr}.i0i)
let cpi_q_both40_fc = 1e15*({$pltr}.qb40i - tw*{$pltr}.i0i)
let cpp_q_up40_fc = 1e15*({$pltr}.qu40p - tw*{$pltr}.i0p)
let cpp_q_up120_fc = 1e15*({$pltr}.qu120p - tw*{$pltr}.i0p)
let cpp_q_dn40_fc = -1e15*({$pltr}.qd40p - tw*{$pltr}.i0p)
let cpp_q_dn120_fc = -1e15*({$pltr}.qd120p - tw*{$pltr}.i0p)
let cpp_q_both40_fc = 1e15*({$pltr}.qb40p - tw*{$pltr}.i0p)
let cpi_q0_up_fc = cpi_q_up40_fc - (cpi_q_up120_fc - cpi_q_up40_fc)/2
let cpi_q0_dn_fc = cpi_q_dn40_fc - (cpi_q_dn120_fc - cpi_q_dn40_fc)/2
let cpp_q0_up_fc = cpp_q_up40_fc - (cpp_q_up120_fc - cpp_q_up40_fc)/2
let cpp_q0_dn_fc = cpp_q_dn40_fc - (cpp_q_dn120_fc - cpp_q_dn40_fc)/2

* trim codes at the centre, dn held on
alter vdnq dc=0
dc vcode 0.5 31.5 1
set pltrim = $curplot
alter vdnq dc=$&vhigh
dc vcode 0.5 31.5 1
set pltrim0 = $curplot
setplot const
let tdi = {$pltrim0}.vmi#branch - {$pltrim}.vmi#branch
let tdp = {$pltrim0}.vmp#branch - {$pltrim}.vmp#branch
let trim_step_pct = 100*(tdi[15] - tdi[16])/31/tdi[0]
let trim_range_lo_pct = 100*(tdi[16]/tdi[0] - 1)
let trim_range_hi_pct = 100*(tdi[15]/tdi[0] - 1)
let cpp_trim_step_pct = 100*(tdp[15] - tdp[16])/31/tdp[0]
let cpp_trim_range_lo_pct = 100*(tdp[16]/tdp[0] - 1)
let cpp_trim_range_hi_pct = 100*(tdp[15]/tdp[0] - 1)
let tmono = 1
let k = 17
while k < 32
  if tdi[k] <= tdi[k - 1]
    let tmono = 0
  end
  let k = k + 1
end
let k = 1
while k < 16
  if tdi[k] <= tdi[k - 1]
    let tmono = 0
  end
  let k = k + 1
end
if tdi[0] <= tdi[31]
  let tmono = 0
end

let window_lo_v = wlo
let window_hi_v = whi
let window_centre_v = vcen
let cpi_up_ua = 1e6*iupi[ic]
let cpi_dn_ua = 1e6*idni[ic]
let cpp_up_ua = 1e6*iupp[ic]
let cpp_dn_ua = 1e6*idnp[ic]
let cpi_mismatch_pct = mmi
let cpp_mismatch_pct = mmp
let id_ua = 1e6*idosc
let x_i = (iupi[ic] + idni[ic])/2/idosc
let x_p = (iupp[ic] + idnp[ic])/2/idosc
echo "window_lo_v = $&window_lo_v"
echo "window_hi_v = $&window_hi_v"
echo "window_centre_v = $&window_centre_v"
echo "id_ua = $&id_ua"
echo "cpi_up_ua = $&cpi_up_ua"
echo "cpi_dn_ua = $&cpi_dn_ua"
echo "cpp_up_ua = $&cpp_up_ua"
echo "cpp_dn_ua = $&cpp_dn_ua"
echo "cpi_mismatch_pct = $&cpi_mismatch_pct"
echo "cpp_mismatch_pct = $&cpp_mismatch_pct"
echo "x_i = $&x_i"
echo "x_p = $&x_p"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_range_lo_pct = $&trim_range_lo_pct"
echo "trim_range_hi_pct = $&trim_range_hi_pct"
echo "cpp_trim_step_pct = $&cpp_trim_step_pct"
echo "cpp_trim_range_lo_pct = $&cpp_trim_range_lo_pct"
echo "cpp_trim_range_hi_pct = $&cpp_trim_range_hi_pct"
echo "trim_monotonic = $&tmono"
echo "cpi_q_up40_fc = $&cpi_q_up40_fc"
echo "cpi_q_up120_fc = $&cpi_q_up120_fc"
echo "cpi_q_dn40_fc = $&cpi_q_dn40_fc"
echo "cpi_q_dn120_fc = $&cpi_q_dn120_fc"
echo "cpi_q_both40_fc = $&cpi_q_both40_fc"
echo "cpi_q0_up_fc = $&cpi_q0_up_fc"
echo "cpi_q0_dn_fc = $&cpi_q0_dn_fc"
echo "cpp_q_up40_fc = $&cpp_q_up40_fc"
echo "cpp_q_up120_fc = $&cpp_q_up120_fc"
echo "cpp_q_dn40_fc = $&cpp_q_dn40_fc"
echo "cpp_q_dn120_fc = $&cpp_q_dn120_fc"
echo "cpp_q_both40_fc = $&cpp_q_both40_fc"
echo "cpp_q0_up_fc = $&cpp_q0_up_fc"
echo "cpp_q0_dn_fc = $&cpp_q0_dn_fc"
let pgi = {$plidle}.v(xcpi.pg)
let pgp = {$plidle}.v(xcpp.pg)
print vg idc rui rdi rup rdp dev pgi pgp > pump_sweep.txt
.endc
.end
