Ramtine loop on behavioural blocks, tt, 4.0 GHz
* Sets the loop's numbers before the transistor blocks exist. Not part of the IP.
.include header.spice

.param period=250p
.param vreg={0.88*vdd}
* starved stage: slew current I0*exp(gmi*(vctrl-vmid)) into cstage
.param gmi=10 vmid=0.40 cstage=2.0f
.param istage={cstage*vreg/2/(period/8)}
.param icp=10u clf=370f
.param vstart=0.40

* reference through the source impedance
vck src 0 pulse(0 {vdd} 100p 25p 25p {period/2-25p} {period})
rsrc src ckin 50
cpad ckin 0 60f

* receiver as one smooth inverter pair
.func inv(x, rail) {rail/2*(1 - tanh((x - rail/2)/0.03))}
b1 r1 0 v = inv(v(ckin), vdd)
c1 r1 0 0.2f
b2 refl 0 v = inv(v(r1), vdd)

* delay line: eight slew-limited stages
.func istarve(vc) {istage*exp(gmi*(vc - vmid))}
bs1 0 n1 i = istarve(v(vctrl))*tanh((inv(v(refl), vreg) - v(n1))/0.02)
bs2 0 n2 i = istarve(v(vctrl))*tanh((inv(v(n1), vreg) - v(n2))/0.02)
bs3 0 n3 i = istarve(v(vctrl))*tanh((inv(v(n2), vreg) - v(n3))/0.02)
bs4 0 n4 i = istarve(v(vctrl))*tanh((inv(v(n3), vreg) - v(n4))/0.02)
bs5 0 n5 i = istarve(v(vctrl))*tanh((inv(v(n4), vreg) - v(n5))/0.02)
bs6 0 n6 i = istarve(v(vctrl))*tanh((inv(v(n5), vreg) - v(n6))/0.02)
bs7 0 n7 i = istarve(v(vctrl))*tanh((inv(v(n6), vreg) - v(n7))/0.02)
bs8 0 n8 i = istarve(v(vctrl))*tanh((inv(v(n7), vreg) - v(n8))/0.02)
cs1 n1 0 {cstage}
rs1 n1 0 1g
cs2 n2 0 {cstage}
rs2 n2 0 1g
cs3 n3 0 {cstage}
rs3 n3 0 1g
cs4 n4 0 {cstage}
rs4 n4 0 1g
cs5 n5 0 {cstage}
rs5 n5 0 1g
cs6 n6 0 {cstage}
rs6 n6 0 1g
cs7 n7 0 {cstage}
rs7 n7 0 1g
cs8 n8 0 {cstage}
rs8 n8 0 1g

* equal tap buffers for the detector
bp0a p0a 0 v = inv(v(refl), vreg)
bp0 p0 0 v = inv(v(p0a), vreg)
bp8a p8a 0 v = inv(v(n8), vreg)
bp8 p8 0 v = inv(v(p8a), vreg)
cp0 p0 0 0.5f
cp8 p8 0 0.5f

* tri-state detector with a 20 ps reset path, armed one gate after P0 falls
.model tobit adc_bridge(in_low={0.3*vreg} in_high={0.7*vreg} rise_delay=1p fall_delay=1p)
.model tovolt dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=20p fall_delay=1p)
.model high d_pullup(load=0)
.model inverter d_inverter(rise_delay=3p fall_delay=3p)
.model either d_or(rise_delay=1p fall_delay=1p)
abit [p0 p8] [p0d p8d] tobit
aone one high
aup one p0d null rst upd null flop
adn one p8d null rst dnd null flop
arst [upd dnd] both gate
anot p0d p0n inverter
aarm one p0n null null armed null flop
anarm armed idle inverter
aor [both idle] rst either
avolt [upd dnd] [up dn] tovolt

* pump on the loop capacitor
bcp 0 vctrl i = icp*(v(up) - v(dn))/vdd
clf vctrl 0 {clf}
.ic v(vctrl)={vstart}

.options method=trap
.tran 1p 40n
.control
set wr_singlescale
set wr_vecnames
run
wrdata behavioural.txt v(p0) v(p8) v(vctrl) v(up) v(dn)
.endc
.end
