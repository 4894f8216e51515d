estlock loop with behavioural blocks
.param vdd=0.7 fref=400e6 nmul=16
.param kvco=-34.6e9 kvbp=-10.9e9 f0=6.4e9 v0=0.311 rout=1550 cone=5p ctwo=0.3p
.param idrive=66u xi=0.070 xp=1.47 overlap=40p skew=100p

* reference, 100 ps early
vref refa 0 pulse(0 {vdd} {15.5/f0-skew} 5p 5p {0.5/fref-5p} {1/fref})
vone onea 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply 0 1k
vzero zeroa 0 0
ven ena 0 pwl(0 0 2.0n 0 2.01n {vdd})

* pfd
abr [refa fba onea zeroa ena] [refd fbd one zero en] adc
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
aup one refd zero rst upd upnd dff
adn one fbd zero rst dnd dnnd dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
aand [upd dnd] both dand
aeninv en en_n inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aor [both en_n] rst or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dand d_and(rise_delay={overlap} fall_delay=1e-12)
abk [upd dnd] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* pumps: up sinks, dn sources
bcpi vctrl 0 i='xi*idrive*(v(upa)-v(dna))'
bcpp vbp 0 i='xp*idrive*(v(upa)-v(dna))'
c1 vctrl 0 {cone}
c2 vbp 0 {ctwo}
bbuf vbp 0 i='(v(vbp)-v(vctrl))/rout'
.ic v(vctrl)={v0} v(vbp)={v0}

* ring phase in cycles and the divider
* vctrl moves the tail and the loads together, vbp alone only the loads
bph 0 cyc i='f0 + kvco*(v(vctrl)-v0) + kvbp*(v(vbp)-v(vctrl))'
cph cyc 0 1
.ic v(cyc)=0.5
bclk clka 0 v='vdd*(0.5+0.5*tanh(20*sin(2*pi*v(cyc))))'
bfb fba 0 v='vdd*(0.5+0.5*tanh(20*sin(2*pi*(v(cyc)/nmul))))'

.options method=trap
.tran 1p 200n 0 5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(refa) v(fba) v(clka) i(vsupply) v(vctrl) v(vbp)
.endc
.end
