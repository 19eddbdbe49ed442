* Ramtine phase interpolator: current-mode mix of one even and one odd tap pair

* one unit current cell: its own pair, whose gates take the even or the odd phase
* Every pair carries exactly one unit at every code, so its switching transient is the
* same whatever the weight. Pairs shared by all units of a phase switched later when
* lightly weighted, which bent every segment by 2 to 3.5 ps.
.subckt interpolator_unit W E EB O OB SUMP SUMN VB VREG VSS
Nwbn WB W VSS VSS nmos_slvt l=20n nfin=1 $ static select, smallest
Nwbp WB W VREG VREG pmos_slvt l=20n nfin=1 $ static select, smallest
Nean A W E VSS nmos_slvt l=20n nfin=1 $ one fin: adds a few ps into one 1-fin gate
Neap A WB E VREG pmos_slvt l=20n nfin=1 $ even phase to the pair
Noan A WB O VSS nmos_slvt l=20n nfin=1 $ odd phase to the pair
Noap A W O VREG pmos_slvt l=20n nfin=1 $ odd phase to the pair, held off by W at VDD
Nebn B W EB VSS nmos_slvt l=20n nfin=1 $ even complement to the pair
Nebp B WB EB VREG pmos_slvt l=20n nfin=1 $ even complement to the pair
Nobn B WB OB VSS nmos_slvt l=20n nfin=1 $ odd complement to the pair
Nobp B W OB VREG pmos_slvt l=20n nfin=1 $ odd complement to the pair, held off by W at VDD
Na SUMN A T VSS nmos_slvt l=20n nfin=1 $ one unit a fin, fully switched
Nb SUMP B T VSS nmos_slvt l=20n nfin=1 $ one unit a fin, fully switched
Nsk T VB VSS VSS nmos_lvt l=160n nfin=4 $ unit sink, long and 4 fins for output resistance and matching
Cw_wb WB VSS {wire_c}
Cw_a A VSS {wire_c}
Cw_b B VSS {wire_c}
Cw_t T VSS {wire_c}
.ends interpolator_unit

* one input of a phase selector: an inverter enabled by its select
.subckt interpolator_select_input IN SEL SELB OUT VREG VSS
Nps1 pm SELB VREG VREG pmos_slvt l=20n nfin=4 $ 4 fins: stacked, drives the buffer inverter
Nps2 OUT IN pm VREG pmos_slvt l=20n nfin=4 $ 4 fins: stacked, drives the buffer inverter
Nns2 OUT IN nm VSS nmos_slvt l=20n nfin=4 $ 4 fins: stacked, drives the buffer inverter
Nns1 nm SEL VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: stacked, drives the buffer inverter
Cw_pm pm VSS {wire_c}
Cw_nm nm VSS {wire_c}
.ends interpolator_select_input

* 4:1 phase selector and its buffer; OUT has the polarity of the chosen tap
.subckt interpolator_select IN0 IN1 IN2 IN3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 OUT VREG VSS
X0 IN0 SEL0 SELB0 M VREG VSS interpolator_select_input
X1 IN1 SEL1 SELB1 M VREG VSS interpolator_select_input
X2 IN2 SEL2 SELB2 M VREG VSS interpolator_select_input
X3 IN3 SEL3 SELB3 M VREG VSS interpolator_select_input
Nbn OUT M VSS VSS nmos_slvt l=20n nfin=24 $ 24 fins: its edge barely moves with how many of the 16 pair gates it drives
Nbp OUT M VREG VREG pmos_slvt l=20n nfin=24 $ same as Nbn
Cw_m M VSS {wire_c}
.ends interpolator_select

* summing capacitance of one side: PMOS channels on the band bits, as the line's nodes carry
* The sum swings in the upper part of VREG, where only a PMOS channel stays inverted, so
* the band bits reach the gates inverted. Stubs are parked as in the line.
.subckt interpolator_band SUM BANDB0 BANDB1 BANDB2 VREG VSS
Npfix SUM VSS pstubf VREG pmos_slvt l=110n nfin=64 $ most of the summing capacitance; a band step adds about 4%
Npcap0 SUM BANDB0 pstub0 VREG pmos_slvt l=70n nfin=4 $ one band step, as the line's
Npcap1 SUM BANDB1 pstub1 VREG pmos_slvt l=100n nfin=8 $ two band steps, as the line's
Npcap2 SUM BANDB2 pstub2 VREG pmos_slvt l=110n nfin=16 $ four band steps, as the line's
Rparkf pstubf VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rpark0 pstub0 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rpark1 pstub1 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rpark2 pstub2 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Cw_pstubf pstubf VSS {wire_c}
Cw_pstub0 pstub0 VSS {wire_c}
Cw_pstub1 pstub1 VSS {wire_c}
Cw_pstub2 pstub2 VSS {wire_c}
.ends interpolator_band

.subckt interpolator P1 P2 P3 P4 P5 P6 P7 P8 SELE0 SELE1 SELE2 SELE3 SELO0 SELO1 SELO2 SELO3
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 BAND0 BAND1 BAND2 CKSAMP VDD VREG VSS

* unit bias from the regulated supply
Rbias VREG VB {100k*res_scale} $ 100 kOhm from VREG: about 3 uA a unit at tt (estimate), so the sum swings about 0.25 V on 5 kOhm
Nbias VB VB VSS VSS nmos_lvt l=160n nfin=4 $ mirrors the unit sinks 1:1
Cvb VB VSS {50f*cap_scale} $ 50 fF: holds VB against the units' gate kicks at every edge

* inverted band bits
Nbi0p BANDB0 BAND0 VREG VREG pmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates
Nbi0n BANDB0 BAND0 VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates
Nbi1p BANDB1 BAND1 VREG VREG pmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates
Nbi1n BANDB1 BAND1 VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates
Nbi2p BANDB2 BAND2 VREG VREG pmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates
Nbi2n BANDB2 BAND2 VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: two small capacitor gates

* inverted selects
Nse0n SELEB0 SELE0 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nse0p SELEB0 SELE0 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nse1n SELEB1 SELE1 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nse1p SELEB1 SELE1 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nse2n SELEB2 SELE2 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nse2p SELEB2 SELE2 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nse3n SELEB3 SELE3 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nse3p SELEB3 SELE3 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nso0n SELOB0 SELO0 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nso0p SELOB0 SELO0 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nso1n SELOB1 SELO1 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nso1p SELOB1 SELO1 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nso2n SELOB2 SELO2 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nso2p SELOB2 SELO2 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest
Nso3n SELOB3 SELO3 VSS VSS nmos_slvt l=20n nfin=1 $ static, smallest
Nso3p SELOB3 SELO3 VREG VREG pmos_slvt l=20n nfin=1 $ static, smallest

* even and odd phases
Xe P2 P4 P6 P8 SELE0 SELE1 SELE2 SELE3 SELEB0 SELEB1 SELEB2 SELEB3 E VREG VSS interpolator_select
Xo P1 P3 P5 P7 SELO0 SELO1 SELO2 SELO3 SELOB0 SELOB1 SELOB2 SELOB3 O VREG VSS interpolator_select

* complements from the chosen phases themselves
* Taps half a line apart as complements put the line's static error into the pair's
* input skew, with opposite signs on the two halves of the circle.
Nebn EB E VSS VSS nmos_slvt l=20n nfin=24 $ 24 fins: as strong as the phase buffer, so EB's edges match E's
Nebp EB E VREG VREG pmos_slvt l=20n nfin=24 $ as Nebn
Nobn OB O VSS VSS nmos_slvt l=20n nfin=24 $ as Nebn
Nobp OB O VREG VREG pmos_slvt l=20n nfin=24 $ as Nebn

* weight cells; W high steers a unit to the even phase
Xu1 W1 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu2 W2 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu3 W3 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu4 W4 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu5 W5 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu6 W6 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu7 W7 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu8 W8 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu9 W9 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu10 W10 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu11 W11 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu12 W12 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu13 W13 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu14 W14 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu15 W15 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit
Xu16 W16 E EB O OB SUMP SUMN VB VREG VSS interpolator_unit

* summing loads
Rlp VREG SUMP {5k*res_scale} $ 5 kOhm: with the band capacitance, the summing time constant
Rln VREG SUMN {5k*res_scale} $ same as Rlp
Xcapp SUMP BANDB0 BANDB1 BANDB2 VREG VSS interpolator_band
Xcapn SUMN BANDB0 BANDB1 BANDB2 VREG VSS interpolator_band

* CML to CMOS
Nip X SUMP TB VSS nmos_slvt l=20n nfin=4 $ 4 fins: its delay barely follows the sum's slope
Nin Y SUMN TB VSS nmos_slvt l=20n nfin=4 $ same as Nip
Nit TB VB VSS VSS nmos_lvt l=160n nfin=64 $ sixteen unit sinks, for a fast rail-to-rail Y
Nmx X X VREG VREG pmos_slvt l=20n nfin=4 $ mirror diode, sets Y near the inverter trip
Nmy Y X VREG VREG pmos_slvt l=20n nfin=4 $ mirror output
Nzn Z Y VSS VSS nmos_slvt l=20n nfin=2 $ restores rail swing
Nzp Z Y VREG VREG pmos_slvt l=20n nfin=2 $ restores rail swing

* output driver on VDD, so the samplers see a full swing
Non CKSAMP Z VSS VSS nmos_slvt l=20n nfin=3 $ drives 8 fF of sampler clock
Nop CKSAMP Z VDD VDD pmos_slvt l=20n nfin=3 $ drives 8 fF of sampler clock

* wiring
Cw_vb VB VSS {wire_c}
Cw_bandb0 BANDB0 VSS {wire_c}
Cw_bandb1 BANDB1 VSS {wire_c}
Cw_bandb2 BANDB2 VSS {wire_c}
Cw_e E VSS {wire_c}
Cw_eb EB VSS {wire_c}
Cw_o O VSS {wire_c}
Cw_ob OB VSS {wire_c}
Cw_seleb0 SELEB0 VSS {wire_c}
Cw_selob0 SELOB0 VSS {wire_c}
Cw_seleb1 SELEB1 VSS {wire_c}
Cw_selob1 SELOB1 VSS {wire_c}
Cw_seleb2 SELEB2 VSS {wire_c}
Cw_selob2 SELOB2 VSS {wire_c}
Cw_seleb3 SELEB3 VSS {wire_c}
Cw_selob3 SELOB3 VSS {wire_c}
Cw_sump SUMP VSS {wire_c}
Cw_sumn SUMN VSS {wire_c}
Cw_tb TB VSS {wire_c}
Cw_x X VSS {wire_c}
Cw_y Y VSS {wire_c}
Cw_z Z VSS {wire_c}
.ends interpolator
