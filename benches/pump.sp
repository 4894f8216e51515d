pump bench: integral and proportional pumps on the bias generator

* a 10 gohm shunt on every node lets the dc solver settle the source nodes of switched-off pumps
* KLU, because with the default solver the trim sweeps lost their operating point at ss from
* vctrl = 0.38 V up, with the dump buffers' output stages and without them from 0.42 V.
.option method=trap rshunt=1e10 klu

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

* The swept index steps the trim through a gray sequence, one bit a step, because a step of
* several bits sends the dc sweep into gmin stepping at every point.
vcode code 0 0.5
bc0 c0 0 v=floor(v(code)) - 2*floor(v(code)/2)
bc1 c1 0 v=floor(v(code)/2) - 2*floor(v(code)/4)
bc2 c2 0 v=floor(v(code)/4) - 2*floor(v(code)/8)
bc3 c3 0 v=floor(v(code)/8) - 2*floor(v(code)/16)
bc4 c4 0 v=floor(v(code)/16) - 2*floor(v(code)/32)
bt0 t0s 0 v={vdd}*(v(c0) + v(c1) - 2*v(c0)*v(c1))
bt1 t1s 0 v={vdd}*(v(c1) + v(c2) - 2*v(c1)*v(c2))
bt2 t2s 0 v={vdd}*(v(c2) + v(c3) - 2*v(c2)*v(c3))
bt3 t3s 0 v={vdd}*(v(c3) + v(c4) - 2*v(c3)*v(c4))
bt4 t4s 0 v={vdd}*v(c4)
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

* est_cpi held at vctrl, est_cpp at the tail bias that the generator gives
* The copy of vtail carries est_cpp's current, so the ring's own tail bias does not move.
vc vcs 0 0.3
vmi vcs mi 0
ri mi vctrl 10
etail vts 0 vtail 0 1
vmp vts mp 0
rp mp vpo 10

* bias generator loaded by the ring
xbias en vctrl vbp vbn vtail vdd 0 est_bias
xring vbp vtail b0 b1 b2 op on vddr 0 est_ring
cop op 0 1f
con on 0 1f
xcpi vbn up upb dn dnb t0 t1 t2 t3 t4 vctrl vdd 0 est_cpi
* range code 4, the reference range
xcpp vbn up upb dn dnb t0 t1 t2 t3 t4 0 0 vdd vpo vdd 0 est_cpp

.control
* i_d is the current of the replica tail in est_bias
save all @n.xbias.nrt[ids]
let vstart = 0.1
let vstep = 0.01
let npts = 51
let vstop = vstart + (npts - 1)*vstep

* currents over vctrl, idle, up and dn
dc vc $&vstart $&vstop $&vstep
set plidle = $curplot
let idrep = @n.xbias.nrt[ids]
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

* est_cpi sinks on up and sources on dn, est_cpp sources on up and sinks on dn
setplot const
let vg = {$plidle}.v(vcs)
let vt = {$plidle}.v(vtail)
let idc = {$plidle}.idrep
let iupi = {$plup}.vmi#branch - {$plidle}.vmi#branch
let idni = {$plidle}.vmi#branch - {$pldn}.vmi#branch
let iupp = {$plidle}.vmp#branch - {$plup}.vmp#branch
let idnp = {$pldn}.vmp#branch - {$plidle}.vmp#branch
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

* worst mismatch inside the window, and over the span that the loop uses, 0.22 to 0.38 v as
* in the osc bench
let mmi = 0
let mmp = 0
let mli = 0
let mlp = 0
let k = 0
while k < npts
  let m1 = 100*(idni[k] - iupi[k])/iupi[k]
  let m2 = 100*(idnp[k] - iupp[k])/iupp[k]
  if k >= ilo
    if k <= ihi
      if abs(m1) > abs(mmi)
        let mmi = m1
      end
      if abs(m2) > abs(mmp)
        let mmp = m2
      end
    end
  end
  if vg[k] > 0.2199
    if vg[k] < 0.3801
      if abs(m1) > abs(mli)
        let mli = m1
      end
      if abs(m2) > abs(mlp)
        let mlp = m2
      end
    end
  end
  let k = k + 1
end

* i_d and the ring current while it runs at the centre, then 40 and 120 ps pulses of up, dn and both
alter vc dc=$&vcen
tran 1p 3.7n
meas tran iring avg vddr#branch from=0.8n to=1.6n
meas tran irep avg @n.xbias.nrt[ids] from=0.8n to=1.6n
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

* charges counted positive in the direction of each pump's own up current
setplot const
let idosc = {$pltr}.irep
let ring_tail_ratio = -{$pltr}.iring/3/idosc
let tw = 0.4e-9
let cpi_q_up40_fc = 1e15*({$pltr}.qu40i - tw*{$pltr}.i0i)
let cpi_q_up120_fc = 1e15*({$pltr}.qu120i - tw*{$pltr}.i0i)
let cpi_q_dn40_fc = -1e15*({$pltr}.qd40i - tw*{$pltr}.i0i)
let cpi_q_dn120_fc = -1e15*({$pltr}.qd120i - tw*{$pltr}.i0i)
let cpi_q_both40_fc = 1e15*({$pltr}.qb40i - tw*{$pltr}.i0i)
let cpp_q_up40_fc = -1e15*({$pltr}.qu40p - tw*{$pltr}.i0p)
let cpp_q_up120_fc = -1e15*({$pltr}.qu120p - tw*{$pltr}.i0p)
let cpp_q_dn40_fc = 1e15*({$pltr}.qd40p - tw*{$pltr}.i0p)
let cpp_q_dn120_fc = 1e15*({$pltr}.qd120p - tw*{$pltr}.i0p)
let cpp_q_both40_fc = -1e15*({$pltr}.qb40p - tw*{$pltr}.i0p)
let cpi_q0_up_fc = cpi_q_up40_fc - (cpi_q_up120_fc - cpi_q_up40_fc)/2
let cpi_q0_dn_fc = cpi_q_dn40_fc - (cpi_q_dn120_fc - cpi_q_dn40_fc)/2
let cpp_q0_up_fc = cpp_q_up40_fc - (cpp_q_up120_fc - cpp_q_up40_fc)/2
let cpp_q0_dn_fc = cpp_q_dn40_fc - (cpp_q_dn120_fc - cpp_q_dn40_fc)/2

* trim codes at the centre, idle, up held on and dn held on
* The shunt drops to 1 gohm for the code sweeps, because the floating source nodes of the
* units that a code turns off otherwise need gmin stepping at most points (0.7 na at most).
option rshunt=1e9
dc vcode 0.5 31.5 1
set pltrim0 = $curplot
alter vupq dc=0
dc vcode 0.5 31.5 1
set pltrimup = $curplot
alter vupq dc=$&vhigh
alter vdnq dc=0
dc vcode 0.5 31.5 1
set pltrimdn = $curplot
alter vdnq dc=$&vhigh
setplot const
let tui = {$pltrimup}.vmi#branch - {$pltrim0}.vmi#branch
let tdi = {$pltrim0}.vmi#branch - {$pltrimdn}.vmi#branch
let tup = {$pltrim0}.vmp#branch - {$pltrimup}.vmp#branch
let tdp = {$pltrimdn}.vmp#branch - {$pltrim0}.vmp#branch

* back from the gray sequence to the code
let rti = vector(32)
let rtp = vector(32)
let j = 0
while j < 32
  let g = 0
  let w = 1
  let k = 0
  while k < 5
    let bk = floor(j/w) - 2*floor(j/(2*w))
    let bn = floor(j/(2*w)) - 2*floor(j/(4*w))
    let g = g + w*(bk + bn - 2*bk*bn)
    let w = 2*w
    let k = k + 1
  end
  let rti[g] = tdi[j]/tui[j]
  let rtp[g] = tdp[j]/tup[j]
  let j = j + 1
end

* dn-to-up ratio against the signed code, -16 at index 16 up to +15 at index 15; the range
* is how far code -16 lowers the ratio and code +15 raises it
let cpi_ratio_step_pct = 100*(rti[15] - rti[16])/31/rti[0]
let cpi_ratio_fall_pct = 100*(1 - rti[16]/rti[0])
let cpi_ratio_rise_pct = 100*(rti[15]/rti[0] - 1)
let cpp_ratio_step_pct = 100*(rtp[15] - rtp[16])/31/rtp[0]
let cpp_ratio_fall_pct = 100*(1 - rtp[16]/rtp[0])
let cpp_ratio_rise_pct = 100*(rtp[15]/rtp[0] - 1)
let tmono = 1
let smaxi = 0
let smaxp = 0
let j = 1
while j < 32
  let k = j + 16
  if k >= 32
    let k = k - 32
  end
  let kp = k - 1
  if kp < 0
    let kp = 31
  end
  let si = 100*(rti[k] - rti[kp])/rti[0]
  let sp = 100*(rtp[k] - rtp[kp])/rtp[0]
  if si <= 0
    let tmono = 0
  end
  if sp <= 0
    let tmono = 0
  end
  let smaxi = max(smaxi, si)
  let smaxp = max(smaxp, sp)
  let j = j + 1
end
let cpi_ratio_step_max_pct = smaxi
let cpp_ratio_step_max_pct = smaxp

let window_lo_v = wlo
let window_hi_v = whi
let window_centre_v = vcen
let vtail_centre_v = vt[ic]
let cpi_up_ua = 1e6*iupi[ic]
let cpi_dn_ua = 1e6*idni[ic]
let cpp_up_ua = 1e6*iupp[ic]
let cpp_dn_ua = 1e6*idnp[ic]
let cpi_mismatch_pct = mmi
let cpp_mismatch_pct = mmp
let cpi_mismatch_loop_pct = mli
let cpp_mismatch_loop_pct = mlp
let id_ua = 1e6*idosc
let x_i = (iupi[ic] + idni[ic])/2/idosc
let x_p = (iupp[ic] + idnp[ic])/2/idosc
echo "window_lo_v = $&window_lo_v"
echo "window_hi_v = $&window_hi_v"
echo "window_centre_v = $&window_centre_v"
echo "vtail_centre_v = $&vtail_centre_v"
echo "id_ua = $&id_ua"
echo "cpi_up_ua = $&cpi_up_ua"
echo "cpi_dn_ua = $&cpi_dn_ua"
echo "cpp_up_ua = $&cpp_up_ua"
echo "cpp_dn_ua = $&cpp_dn_ua"
echo "cpi_mismatch_pct = $&cpi_mismatch_pct"
echo "cpp_mismatch_pct = $&cpp_mismatch_pct"
echo "cpi_mismatch_loop_pct = $&cpi_mismatch_loop_pct"
echo "cpp_mismatch_loop_pct = $&cpp_mismatch_loop_pct"
echo "x_i = $&x_i"
echo "x_p = $&x_p"
echo "ring_tail_ratio = $&ring_tail_ratio"
echo "cpi_ratio_step_pct = $&cpi_ratio_step_pct"
echo "cpi_ratio_step_max_pct = $&cpi_ratio_step_max_pct"
echo "cpi_ratio_fall_pct = $&cpi_ratio_fall_pct"
echo "cpi_ratio_rise_pct = $&cpi_ratio_rise_pct"
echo "cpp_ratio_step_pct = $&cpp_ratio_step_pct"
echo "cpp_ratio_step_max_pct = $&cpp_ratio_step_max_pct"
echo "cpp_ratio_fall_pct = $&cpp_ratio_fall_pct"
echo "cpp_ratio_rise_pct = $&cpp_ratio_rise_pct"
echo "ratio_monotonic = $&tmono"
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
let pgu = {$plidle}.v(xcpp.pgu)
let pgd = {$plidle}.v(xcpp.pgd)
print vg vt idc rui rdi rup rdp dev pgi pgu pgd > pump_sweep.txt
print rti rtp > pump_trim.txt
.endc
.end
