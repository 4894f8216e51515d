osc bench: ring and bias generator over the control window in every band

* control window and sweep
.param vclo=0.22 vchi=0.38 npts=5 rsrc=1k
.csparam vclo={vclo} vchi={vchi} npts={npts} vddc={vdd}

* At ss, 0.665 V and 0 C some dc points in the upper half of the current range need far more
* than the default 100 Newton iterations.
.option method=trap itl1=1000

* supplies, ring and bias apart from their loads
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* enable, band code and control voltage through source resistance
* The static inputs carry a few femtofarads of the driving gate and wire, and vctrl
* carries C1.
ven ens 0 {vdd}
ren ens en 10k
cen en 0 {10f*cscale}
vb0 b0s 0 0
rb0 b0s b0 10k
cb0 b0 0 {10f*cscale}
vb1 b1s 0 0
rb1 b1s b1 10k
cb1 b1 0 {10f*cscale}
vb2 b2s 0 0
rb2 b2s b2 10k
cb2 b2 0 {10f*cscale}
vc vcs 0 {(vclo+vchi)/2}
rc vcs vctrl {rsrc}
c1 vctrl 0 {17p*cscale}

* bias generator and ring, with the loop filter capacitor on vtail
* vshift sits between the bias generator's vtail and the ring's tails at 0 V; the sweep of the
* ring against its tail bias steps it, as the proportional pump's kicks would.
xbias en vctrl vbp vbn vtail vdd 0 est_bias
vshift vtring vtail dc 0
xring vbp vtring b0 b1 b2 op on vdd 0 est_ring
c2 vtail 0 {0.5p*cscale}
cbp vbp 0 {0.2p*cscale}

* real loads: divide-by-2 and output buffer, each with its next stage
xdiv2 vbn op on hp hn vddl 0 est_div2
xclkbuf op on clk vddl 0 est_d2c
xclkload 0 vddl clk clkb INVx2_ASAP7_75t_R
chp hp 0 {1f*cscale}
chn hn 0 {1f*cscale}

* wires
cw_en en 0 {cwire}
cw_b0 b0 0 {cwire}
cw_b1 b1 0 {cwire}
cw_b2 b2 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vtail vtail 0 {cwire}
cw_op op 0 {cwire}
cw_on on 0 {cwire}
cw_hp hp 0 {cwire}
cw_hn hn 0 {cwire}
cw_clk clk 0 {cwire}
cw_clkb clkb 0 {cwire}

* start-up kick: the ring is symmetric and would sit at its balanced point
ikick 0 op pulse(0 100u 5p 5p 5p 20p)

* operating point guess
* Every transient starts from a fresh operating point, and with the divider latch and
* the clock buffer at their balanced points Newton diverged at some ff points. Set the
* latch to one state and the ring and bias near the window centre.
.nodeset v(xdiv2.mp)=0.6 v(xdiv2.mn)=0.2 v(hp)=0.6 v(hn)=0.2
.nodeset v(op)=0.45 v(on)=0.45 v(vbn)=0.37 v(vtail)=0.37 v(vbp)=0.30
.nodeset v(xbias.vamp)=0.37 v(xbias.vx)=0.42 v(xbias.vsm)=0.43 v(xbias.ssrc)=0.14 v(xbias.vtr)=0.35

.control
* At ss and 0 C a few dc points fail every dc method, and ngspice's last resort, a transient op,
* fails too at its default 100 ns steps. With 2 ps steps for 200 ns, ten time constants of
* vctrl on C1, it settles the bias. Where a dc method succeeds, the transient op never runs.
optran 1 1 1 2p 200n 0
set wr_singlescale
save op on vbp vbn vctrl vtail vdd#branch
setplot const
let nb = 8
let np = npts
let fr = vector(nb*np)
let fr = fr*0 - 1
let vg = fr
let vpg = fr
let vng = fr
let ig = fr
echo "# band vctrl_v freq_ghz vbp_v vbn_v iring_ua" > osc_curves.dat

* sweep each band from the fast end of the window. Each point's step and length
* follow the frequencies found at the points before, so that every run holds
* about seven cycles at about 50 steps a cycle. The step is capped at 3 ps
* to keep trap stable on the stiffest parasitic networks.
let fstart = 12
let b = 7
while b >= 0
  let fg = fstart
  let rat = 1.15
  let bits = vector(3)
  let bits[0] = b % 2
  let bits[1] = floor(b/2) % 2
  let bits[2] = floor(b/4) % 2
  let v0 = bits[0]*vddc
  let v1 = bits[1]*vddc
  let v2 = bits[2]*vddc
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  let i = 0
  while i < np
    let vset = vclo + i*(vchi - vclo)/(np - 1)
    alter vc dc = vset
    let fnext = fg/sqrt(rat)
    let tmax = 1/(fnext*1e9*50)
    if tmax > 3e-12
      let tmax = 3e-12
    end
    let tstop = (6.5*rat + 1.5)/(fg*1e9)

    * run again, longer, until seven rising crossings are in; meas then never misses
    let tries = 0
    while tries < 4
      tran $&tmax $&tstop 0 $&tmax
      let d = v(op) - v(on)
      let pos = d gt 0
      let n = length(pos)
      let nm1 = n - 1
      let nm2 = n - 2
      let edge = pos[1,nm1] - pos[0,nm2]
      let rising = mean(edge gt 0)*nm1
      if rising >= 7
        break
      end
      destroy all
      let tstop = 2*tstop
      let tries = tries + 1
    end
    meas tran ta when d=0 rise=3 > /dev/null
    meas tran tb when d=0 rise=6 > /dev/null
    meas tran ivdd avg vdd#branch from=$&ta to=$&tb > /dev/null
    meas tran vbpa avg v(vbp) from=$&ta to=$&tb > /dev/null
    meas tran vbna avg v(vbn) from=$&ta to=$&tb > /dev/null
    set fv = -1
    let fnow = 3/(tb - ta)/1e9
    let inow = -ivdd*1e6
    set fv = "$&fnow"
    set iv = "$&inow"
    set vpv = "$&vbpa"
    set vnv = "$&vbna"
    set vs = "$&vset"
    setplot const
    let k = b*np + i
    let fr[k] = $fv
    let vg[k] = $vs
    let vpg[k] = $vpv
    let vng[k] = $vnv
    let ig[k] = $iv
    echo "$&b $vs $fv $vpv $vnv $iv" >> osc_curves.dat
    destroy all
    if fr[k] > 0
      if i = 0
        let fstart = fr[k]/1.05
      end
      if i > 0
        let rat = fg/fr[k]
      end
      let fg = fr[k]
    end
    let i = i + 1
  end
  let b = b - 1
end

* band edges and overlaps
let flo = vector(nb)
let fhi = vector(nb)
let b = 0
while b < nb
  let flo[b] = fr[b*np]
  let fhi[b] = fr[b*np]
  let i = 1
  while i < np
    if fr[b*np + i] < flo[b]
      let flo[b] = fr[b*np + i]
    end
    if fr[b*np + i] > fhi[b]
      let fhi[b] = fr[b*np + i]
    end
    let i = i + 1
  end
  let b = b + 1
end
let ov = vector(nb - 1)
let b = 0
while b < nb - 1
  let ov[b] = 100*(fhi[b]/flo[b + 1] - 1)
  let b = b + 1
end

* band for 6.4 GHz: centre of the window nearest in ratio, then vctrl and kvco there
let ftarget = 6.4
let best = 0
let frpos = fr*(fr gt 0) + 1e-3*(fr le 0)
let bestdist = 1e9
let b = 0
while b < nb
  let dist = abs(ln(frpos[b*np + floor(np/2)]/ftarget))
  if dist < bestdist
    let bestdist = dist
    let best = b
  end
  let b = b + 1
end
let kv = 0
let vt = 0
let vpt = 0
let it = 0
let i = 0
while i < np - 1
  let k = best*np + i
  if fr[k] >= ftarget
    if fr[k + 1] < ftarget
      let a = (ftarget - fr[k])/(fr[k + 1] - fr[k])
      let vt = vg[k] + a*(vg[k + 1] - vg[k])
      let vpt = vpg[k] + a*(vpg[k + 1] - vpg[k])
      let it = ig[k] + a*(ig[k + 1] - ig[k])
      let kv = (fr[k + 1] - fr[k])/(vg[k + 1] - vg[k])
    end
  end
  let i = i + 1
end

if vecmin(fr) > 0
  let fmin = flo[0]
  let fmax = fhi[nb - 1]
  let ovmin = vecmin(ov)
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_pct = $&ovmin"
  let b = 0
  while b < nb - 1
    let x = ov[b]
    let b1 = b + 1
    set bs = "$&b"
    set b1s = "$&b1"
    echo "overlap_{$bs}{$b1s}_pct = $&x"
    let b = b + 1
  end
  let b = 0
  while b < nb
    let x = flo[b]
    let y = fhi[b]
    set bs = "$&b"
    echo "flo_b{$bs}_ghz = $&x"
    echo "fhi_b{$bs}_ghz = $&y"
    let b = b + 1
  end
  if kv < 0
    echo "band_6g4 = $&best"
    echo "vctrl_6g4_v = $&vt"
    echo "vbp_6g4_v = $&vpt"
    echo "kvco_6g4_ghz_per_v = $&kv"
    echo "iring_bias_6g4_ua = $&it"
  else
    echo "osc: 6.4 GHz is not inside the window of band $&best"
  end

  * the ring against its tail bias at the 6.4 GHz point: -25 to +25 mV about its rest
  let bits[0] = best % 2
  let bits[1] = floor(best/2) % 2
  let bits[2] = floor(best/4) % 2
  let v0 = bits[0]*vddc
  let v1 = bits[1]*vddc
  let v2 = bits[2]*vddc
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  alter vc dc = vt
  let shifts = vector(7)
  let shifts[0] = -0.025
  let shifts[1] = -0.015
  let shifts[2] = -0.005
  let shifts[3] = 0
  let shifts[4] = 0.005
  let shifts[5] = 0.015
  let shifts[6] = 0.025
  let ft = vector(7)
  let tstop = 12/6.4e9
  let j = 0
  while j < 7
    let sh = shifts[j]
    alter vshift dc = sh

    * a 3 ps step stalled at ff on the start-up edge, so these runs take 2 ps, and 1.5 ps
    * when a run still stops short
    let tmax = 2e-12
    let tries = 0
    while tries < 2
      tran $&tmax $&tstop 0 $&tmax
      let tend = time[length(time) - 1]
      if tend > 0.999*tstop
        break
      end
      destroy all
      let tmax = 1.5e-12
      let tries = tries + 1
    end
    let d = v(op) - v(on)
    meas tran ta when d=0 rise=3 > /dev/null
    meas tran tb when d=0 rise=8 > /dev/null
    let fnow = 5/(tb - ta)/1e9
    set fv = "$&fnow"
    setplot const
    let ft[j] = $fv
    echo "tail_shift_{$&j}_ghz = $fv"
    destroy all
    let j = j + 1
  end
  let mono = 1
  let j = 1
  while j < 7
    if ft[j] <= ft[j - 1]
      let mono = 0
    end
    let j = j + 1
  end
  echo "tail_monotonic = $&mono"
else
  echo "osc: a frequency measurement failed, no figures"
end
.endc
.end
