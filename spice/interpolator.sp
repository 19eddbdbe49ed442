* Ramtine phase interpolator: current-mode mix of one even and one odd tap pair

* one unit current cell, steered to the even or the odd side
.subckt interpolator_unit W CE CO VB VDD VSS
Nwn WB W VSS VSS nmos_slvt l=20n nfin=1 $ static select, smallest
Nwp WB W VDD VDD pmos_slvt l=20n nfin=1 $ static select, smallest
Nte CE W S VSS nmos_slvt l=20n nfin=1 $ steering switch, under 50 mV drop at one unit
Nto CO WB S VSS nmos_slvt l=20n nfin=1 $ steering switch, under 50 mV drop at one unit
Nsk S VB VSS VSS nmos_lvt l=40n nfin=4 $ 4 uA unit sink, 2x length and 4 fins for matching
Cw_wb WB VSS {wire_c}
Cw_s S VSS {wire_c}
.ends interpolator_unit

* one tap pair, selected by switching its tail
.subckt interpolator_pair A B SUMP SUMN SEL C VSS
Na SUMN A T VSS nmos_slvt l=20n nfin=4 $ carries 16 units with the common tail at 0.11 V or more
Nb SUMP B T VSS nmos_slvt l=20n nfin=4 $ carries 16 units with the common tail at 0.11 V or more
Ns T SEL C VSS nmos_slvt l=20n nfin=8 $ tail switch, about 50 mV drop at 16 units
Cw_t T VSS {wire_c}
.ends interpolator_pair

.subckt interpolator P1 P2 P3 P4 P5 P6 P7 P8 SELE0 SELE1 SELE2 SELE3 SELO0 SELO1 SELO2 SELO3
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 CKSAMP VDD VSS

* unit bias
Rbias VDD VB {100k*res_scale}
Nbias VB VB VSS VSS nmos_lvt l=40n nfin=4 $ mirrors the unit sinks 1:1
Cvb VB VSS {50f*cap_scale}

* even pairs
Xe0 P2 P6 SUMP SUMN SELE0 CE VSS interpolator_pair
Xe1 P4 P8 SUMP SUMN SELE1 CE VSS interpolator_pair
Xe2 P6 P2 SUMP SUMN SELE2 CE VSS interpolator_pair
Xe3 P8 P4 SUMP SUMN SELE3 CE VSS interpolator_pair

* odd pairs
Xo0 P1 P5 SUMP SUMN SELO0 CO VSS interpolator_pair
Xo1 P3 P7 SUMP SUMN SELO1 CO VSS interpolator_pair
Xo2 P5 P1 SUMP SUMN SELO2 CO VSS interpolator_pair
Xo3 P7 P3 SUMP SUMN SELO3 CO VSS interpolator_pair

* weight cells; W high steers a unit to the even pairs
Xu1 W1 CE CO VB VDD VSS interpolator_unit
Xu2 W2 CE CO VB VDD VSS interpolator_unit
Xu3 W3 CE CO VB VDD VSS interpolator_unit
Xu4 W4 CE CO VB VDD VSS interpolator_unit
Xu5 W5 CE CO VB VDD VSS interpolator_unit
Xu6 W6 CE CO VB VDD VSS interpolator_unit
Xu7 W7 CE CO VB VDD VSS interpolator_unit
Xu8 W8 CE CO VB VDD VSS interpolator_unit
Xu9 W9 CE CO VB VDD VSS interpolator_unit
Xu10 W10 CE CO VB VDD VSS interpolator_unit
Xu11 W11 CE CO VB VDD VSS interpolator_unit
Xu12 W12 CE CO VB VDD VSS interpolator_unit
Xu13 W13 CE CO VB VDD VSS interpolator_unit
Xu14 W14 CE CO VB VDD VSS interpolator_unit
Xu15 W15 CE CO VB VDD VSS interpolator_unit
Xu16 W16 CE CO VB VDD VSS interpolator_unit

* summing loads
* The load time constant sits above the tap spacing on purpose: a slower sum mixes more linearly.
Rlp VDD SUMP {5k*res_scale}
Rln VDD SUMN {5k*res_scale}
Csp SUMP VSS {23f*cap_scale}
Csn SUMN VSS {23f*cap_scale}

* CML to CMOS
Nip X SUMP TB VSS nmos_slvt l=20n nfin=2 $ 16 uA each at balance, Y swings 0.21 to 0.64 V
Nin Y SUMN TB VSS nmos_slvt l=20n nfin=2 $ 16 uA each at balance, Y swings 0.21 to 0.64 V
Nit TB VB VSS VSS nmos_lvt l=40n nfin=32 $ eight unit sinks, 33 uA
Nmx X X VDD VDD pmos_slvt l=20n nfin=2 $ mirror diode, sets Y near the inverter trip
Nmy Y X VDD VDD pmos_slvt l=20n nfin=2 $ mirror output
Nzn Z Y VSS VSS nmos_slvt l=20n nfin=2 $ restores rail swing
Nzp Z Y VDD VDD pmos_slvt l=20n nfin=2 $ restores rail swing
Non CKSAMP Z VSS VSS nmos_slvt l=20n nfin=3 $ drives 8 fF of sampler clock
Nop CKSAMP Z VDD VDD pmos_slvt l=20n nfin=3 $ drives 8 fF of sampler clock

* wiring
Cw_vb VB VSS {wire_c}
Cw_ce CE VSS {wire_c}
Cw_co CO VSS {wire_c}
Cw_sump SUMP VSS {wire_c}
Cw_sumn SUMN VSS {wire_c}
Cw_tb TB VSS {wire_c}
Cw_x X VSS {wire_c}
Cw_y Y VSS {wire_c}
Cw_z Z VSS {wire_c}
.ends interpolator
