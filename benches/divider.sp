* divider chain: est_div2, est_d2c and est_div678 from a ring-like source

.param fin=4.8g sel0=0 sel1=0 rbn=4k
.csparam vhalf={0.5*vdd}
.csparam vsupply={vdd}
.option method=trap

vdd vdd 0 {vdd}
vsdiv2 vdd vdd_div2 0
vsd2c vdd vdd_d2c 0
vsdiv678 vdd vdd_div678 0

* tail bias, a diode copy of the ring tail
rbn vdd vbn {rbn}
Nbn vbn vbn 0 0 nmos_lvt l=80n nfin=32
cbn vbn 0 100f

* ring outputs, swing from vdd down to vdd - 0.3 v
vsp srcp 0 sin({vdd-0.15} 0.15 {fin} 0 0 0)
vsn srcn 0 sin({vdd-0.15} 0.15 {fin} 0 0 180)
rsp srcp op 300
rsn srcn on 300
cop op 0 2f
con on 0 2f

* divider select, static for each case
vs0 s0src 0 {sel0*vdd}
vs1 s1src 0 {sel1*vdd}
rs0 s0src s0 1k
rs1 s1src s1 1k

* chain under test
xdiv2 vbn op on half_p half_n vdd_div2 0 est_div2
xhalfbuf half_p half_n half vdd_d2c 0 est_d2c
xdiv678 half s0 s1 fb vdd_div678 0 est_div678

* fb load, the phase detector and monitor inputs
* The clock pin of DFFASRHQNx1 enters a 2-fin inverter, so a kit INVx1 (3 fins) stands in
* for each flip-flop clock. The whole flip-flops would triple the run time of this bench.
xffa 0 vdd fb ffa INVx1_ASAP7_75t_R
xffb 0 vdd fb ffb INVx1_ASAP7_75t_R
xfbl1 0 vdd fb fbl1 INVx2_ASAP7_75t_R
xfbl2 0 vdd fb fbl2 INVx2_ASAP7_75t_R

.control
set num_threads=1
set count = 0

* each ratio at 4.8 ghz and at the top frequency
* The ring reaches 4.8 ghz with i_d as low as 45 ua (band 7) and its top with 127 ua.
* The top is the ring's highest frequency over the control window at this corner plus 10%
* (12.4, 9.3 and 16.3 ghz in the osc bench at tt, ss and ff), told apart by the supply.
let ftop = 13.7e9
if vsupply > 0.72
  let ftop = 17.9e9
end
if vsupply < 0.68
  let ftop = 10.3e9
end
let ftop_ghz = ftop / 1e9
echo ftop_ghz = $&ftop_ghz
foreach f 4.8e9 $&ftop
  set tag = f4g8
  set rb = 8e3
  if $f > 5e9
    set tag = ftop
    set rb = 2.3e3
  end
  foreach ratio 6 7 8
    let tper = 2 * $ratio / $f
    let tstop = 6.3 * tper + 0.5e-9
    set step = 2p
    if $f > 5e9
      set step = 1p
    end
    let s0v = $ratio = 7
    let s1v = $ratio = 8
    alterparam fin = $f
    alterparam rbn = $rb
    alterparam sel0 = $&s0v
    alterparam sel1 = $&s1v
    reset
    tran 1p $&tstop 0 $step

    * one output period to settle, then four counted
    let tset = 2 * $ratio / $f + 0.5e-9
    let t1 = -1
    let t5 = -1
    meas tran t1 when v(fb)=$&vhalf rise=1 td=$&tset
    meas tran t2 when v(fb)=$&vhalf rise=2 td=$&tset
    meas tran t3 when v(fb)=$&vhalf rise=3 td=$&tset
    meas tran t4 when v(fb)=$&vhalf rise=4 td=$&tset
    meas tran t5 when v(fb)=$&vhalf rise=5 td=$&tset
    let division = 0
    let bad = 1
    if (t1 > 0) & (t5 > 0)
      let periods = vector(4)
      let periods[0] = (t2 - t1) * $f
      let periods[1] = (t3 - t2) * $f
      let periods[2] = (t4 - t3) * $f
      let periods[3] = (t5 - t4) * $f
      let division = (t5 - t1) * $f / 4
      let worst = vecmax(abs(periods - 2 * $ratio))
      if worst < 0.5
        let bad = 0
      end
    end
    let errors = $count + bad
    set count = "$&errors"
    echo div_r{$ratio}_$tag = $&division
  end
end
echo count_errors = $count

* supply current of each block at 6.4 ghz, divide by 8
alterparam fin = 6.4e9
alterparam rbn = 4e3
alterparam sel0 = 0
alterparam sel1 = 1
reset
tran 1p 4n 0 1p
meas tran idiv2 avg i(vsdiv2) from=1.5n to=4n
meas tran id2c avg i(vsd2c) from=1.5n to=4n
meas tran idiv678 avg i(vsdiv678) from=1.5n to=4n
let div2_power_uw = 1e6 * vsupply * idiv2
let d2c_power_uw = 1e6 * vsupply * id2c
let div678_power_uw = 1e6 * vsupply * idiv678
print div2_power_uw d2c_power_uw div678_power_uw
.endc

.end
