* Ramtine phase detector: tri-state PFD with arming and a missing-edge detector

* input buffer, one per tap; P0 and P8 each see only this
.subckt phase_detector_input IN INB CK AUX VDD VSS
Np_in INB IN VDD VDD pmos_lvt l=20n nfin=4 $ lvt, 4 fins: input high is VREG, keeps the leak off; 10 mV sigma
Nn_in INB IN VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: its threshold sets the input edge, 10 mV sigma
Np_ck CK INB VDD VDD pmos_slvt l=20n nfin=4 $ 4 fins: clocks the flop's three gates, 10 mV sigma
Nn_ck CK INB VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: matches the rise
Np_aux AUX INB VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: about 8 fins of gate on AUX
Nn_aux AUX INB VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: matches the rise
.ends phase_detector_input

* set by the rising clock, cleared by RST or ARMB; Y is the active-low state
.subckt phase_detector_flop CK RST ARMB Y Q OUT OUTB VDD VSS

* arm node X: cleared by RST or ARMB, charged while CK is low, held high once Y fires
Np_xa xa ARMB VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: X has half a period to charge
Np_xr xb RST xa VDD pmos_slvt l=20n nfin=1 $ 1 fin: X has half a period to charge
Np_xc X CK xb VDD pmos_slvt l=20n nfin=1 $ 1 fin: X has half a period to charge
Np_xy X Y xb VDD pmos_slvt l=20n nfin=1 $ 1 fin: keeper only
Nn_xr X RST VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: in the reset loop
Nn_xa X ARMB VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: disarming has no deadline

* state node Y = not(X and (CK or Q)), static in every phase
Np_yx Y X VDD VDD pmos_slvt l=20n nfin=4 $ 4 fins: in the reset loop, 10 mV sigma
Np_yc yb CK VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: keeper path only
Np_yq Y Q yb VDD pmos_slvt l=20n nfin=1 $ 1 fin: keeper path only
Nn_yx Y X yc VSS nmos_slvt l=20n nfin=4 $ 4 fins: clock to Y fall, about 14 fins on Y
Nn_yc yc CK VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: clock to Y fall, about 14 fins on Y
Nn_yq yc Q VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: holds Y low after CK falls

* feedback inverter, also the OUTB predriver
Np_q Q Y VDD VDD pmos_slvt l=20n nfin=4 $ 4 fins: keeps OUTB close behind OUT, 10 mV sigma
Nn_q Q Y VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: keeps OUTB close behind OUT, 10 mV sigma

* outputs
Np_o OUT Y VDD VDD pmos_slvt l=20n nfin=3 $ 3 fins: 1 fF pump gate within a 10 ps pulse
Nn_o OUT Y VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins: 1 fF pump gate within a 10 ps pulse
Np_b OUTB Q VDD VDD pmos_slvt l=20n nfin=3 $ 3 fins: 1 fF pump gate
Nn_b OUTB Q VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins: 1 fF pump gate

* OUTB is one gate later than OUT; this weak cross pair pulls the crossing back to mid-swing
Np_cb OUTB OUT VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: a third of the driver
Nn_cb OUTB OUT VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: a third of the driver
Np_co OUT OUTB VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: a third of the driver
Nn_co OUT OUTB VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: a third of the driver

Cw_x X VSS {wire_c}
Cw_xa xa VSS {wire_c}
Cw_xb xb VSS {wire_c}
Cw_yb yb VSS {wire_c}
Cw_yc yc VSS {wire_c}
.ends phase_detector_flop

.subckt phase_detector P0 P8 EN UP UPB DN DNB CLKLOSS VDD VSS

* input buffers
Xin0 P0 P0B CKU P0A VDD VSS phase_detector_input
Xin8 P8 P8B CKD P8A VDD VSS phase_detector_input

* flops
Xup CKU RST ARMB YU QU UP UPB VDD VSS phase_detector_flop
Xdn CKD RST ARMB YD QD DN DNB VDD VSS phase_detector_flop

* reset when both fired: RST = not(YU or YD); the pull-up is split both ways so YU and YD see the same gate
Np_r1 ra YU VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: a short reset keeps the pulses short, and the pump's current mismatch acts only while both are on
Np_r2 RST YD ra VDD pmos_slvt l=20n nfin=2 $ 2 fins: see Np_r1
Np_r3 rb YD VDD VDD pmos_slvt l=20n nfin=2 $ mirror half, order swapped
Np_r4 RST YU rb VDD pmos_slvt l=20n nfin=2 $ mirror half, order swapped
Nn_ru RST YU VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: release has most of a period
Nn_rd RST YD VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: release has most of a period

* clock phases for the arming logic
Np_p0ab P0AB P0A VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: four gates and the pulse chain
Nn_p0ab P0AB P0A VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: four gates and the pulse chain

* EN flop, master: transparent while P0 is low
Np_m1 m1 EN VDD VDD pmos_slvt l=20n nfin=1 $ minimum: EN is slow
Np_m2 MB P0A m1 VDD pmos_slvt l=20n nfin=1 $ minimum: EN is slow
Nn_m2 MB P0AB m2 VSS nmos_slvt l=20n nfin=1 $ minimum: EN is slow
Nn_m1 m2 EN VSS VSS nmos_slvt l=20n nfin=1 $ minimum: EN is slow
Np_mi MBI MB VDD VDD pmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_mi MBI MB VSS VSS nmos_slvt l=20n nfin=1 $ minimum: keeper
Np_mk1 mk1 MBI VDD VDD pmos_slvt l=40n nfin=1 $ long: keeper loses to the input
Np_mk2 MB P0AB mk1 VDD pmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_mk2 MB P0A mk2 VSS nmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_mk1 mk2 MBI VSS VSS nmos_slvt l=40n nfin=1 $ long: keeper loses to the input

* EN flop, slave: transparent while P0 is high, cleared by CLKLOSS
Np_s1 s1 CLKLOSS VDD VDD pmos_slvt l=20n nfin=1 $ minimum: slave and its keeper
Np_s2 s2 MB s1 VDD pmos_slvt l=20n nfin=1 $ minimum: EN is slow
Np_s3 ENQ P0AB s2 VDD pmos_slvt l=20n nfin=1 $ minimum: EN is slow
Nn_s3 ENQ P0A s3 VSS nmos_slvt l=20n nfin=1 $ minimum: EN is slow
Nn_s2 s3 MB VSS VSS nmos_slvt l=20n nfin=1 $ minimum: EN is slow
Nn_sc ENQ CLKLOSS VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: beats the long keeper
Np_si ENQB ENQ VDD VDD pmos_slvt l=20n nfin=1 $ minimum: latch input
Nn_si ENQB ENQ VSS VSS nmos_slvt l=20n nfin=1 $ minimum: latch input
Np_sk2 sk2 ENQB s1 VDD pmos_slvt l=40n nfin=1 $ long: keeper loses to the input
Np_sk3 ENQ P0A sk2 VDD pmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_sk3 ENQ P0AB sk3 VSS nmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_sk2 sk3 ENQB VSS VSS nmos_slvt l=40n nfin=1 $ long: keeper loses to the input

* arming latch, transparent while P0 is low: ARMB = not(ENQ), forced high by CLKLOSS through VTB
* ARMB falls one gate after P0B rises; CLKLOSS clears ENQ first, so the PMOS on VTB wins alone
Nn_l1 ARMB P0B l1 VSS nmos_slvt l=20n nfin=2 $ 2 fins: arming within T/8
Nn_l2 l1 ENQ VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: arming within T/8
Np_l1 l2 ENQ VDD VDD pmos_slvt l=20n nfin=1 $ minimum: disarming has no deadline
Np_l2 ARMB P0A l2 VDD pmos_slvt l=20n nfin=1 $ minimum: disarming has no deadline
Np_lc ARMB VTB VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: beats the long keeper
Np_li ARM ARMB VDD VDD pmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_li ARM ARMB VSS VSS nmos_slvt l=20n nfin=1 $ minimum: keeper
Np_k1 k1 ARM VDD VDD pmos_slvt l=40n nfin=1 $ long: keeper loses to the input
Np_k2 ARMB P0B k1 VDD pmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_k2 ARMB P0A k2 VSS nmos_slvt l=20n nfin=1 $ minimum: keeper
Nn_k1 k2 ARM VSS VSS nmos_slvt l=40n nfin=1 $ long: keeper loses to the input

* missing-edge timer: at each P0 rise, d1 high and d6 not yet low make a pulse five inverters wide
* that empties CT; RT fills it
Np_d1 d1 P0AB VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay and a 3-fin gate
Nn_d1 d1 P0AB VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay and a 3-fin gate
Np_d2 d2 d1 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay only
Nn_d2 d2 d1 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay only
Np_d3 d3 d2 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay only
Nn_d3 d3 d2 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay only
Np_d4 d4 d3 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay only
Nn_d4 d4 d3 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay only
Np_d5 d5 d4 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay only
Nn_d5 d5 d4 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay only
Np_d6 d6 d5 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: delay and a 3-fin gate
Nn_d6 d6 d5 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: delay and a 3-fin gate
Nn_t1 VT d6 t1 VSS nmos_lvt l=20n nfin=3 $ lvt, 3 fins: pulse time constant under a third of the pulse
Nn_t2 t1 d1 VSS VSS nmos_lvt l=20n nfin=3 $ lvt, 3 fins: pulse time constant under a third of the pulse
RT VDD VT {1.05meg*res_scale}
CT VT VSS {1f*cap_scale}
Np_v1 VTB VT VDD VDD pmos_rvt l=40n nfin=1 $ rvt, long: small crowbar while VT crosses
Nn_v1 VTB VT VSS VSS nmos_rvt l=40n nfin=1 $ rvt, long: small crowbar while VT crosses
Np_v2 CLKLOSS VTB VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: two gates and the output
Nn_v2 CLKLOSS VTB VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: two gates and the output

* P8 dummies: every gate on P0B and P0A outside the buffers, paired into inverters
Np_h1 h1 P8B VDD VDD pmos_slvt l=20n nfin=1 $ mirrors Np_k2
Nn_h1 h1 P8B VSS VSS nmos_slvt l=20n nfin=2 $ mirrors Nn_l1
Np_g1 g1 P8A VDD VDD pmos_slvt l=20n nfin=1 $ mirrors Np_p0ab
Nn_g1 g1 P8A VSS VSS nmos_slvt l=20n nfin=1 $ mirrors Nn_p0ab
Np_g2 g2 P8A VDD VDD pmos_slvt l=20n nfin=1 $ mirrors Np_m2
Nn_g2 g2 P8A VSS VSS nmos_slvt l=20n nfin=1 $ mirrors Nn_mk2
Np_g3 g3 P8A VDD VDD pmos_slvt l=20n nfin=1 $ mirrors Np_sk3
Nn_g3 g3 P8A VSS VSS nmos_slvt l=20n nfin=1 $ mirrors Nn_s3
Np_g4 g4 P8A VDD VDD pmos_slvt l=20n nfin=1 $ mirrors Np_l2
Nn_g4 g4 P8A VSS VSS nmos_slvt l=20n nfin=1 $ mirrors Nn_k2

* wire load
Cw_p0b P0B VSS {wire_c}
Cw_p8b P8B VSS {wire_c}
Cw_cku CKU VSS {wire_c}
Cw_ckd CKD VSS {wire_c}
Cw_p0a P0A VSS {wire_c}
Cw_p8a P8A VSS {wire_c}
Cw_yu YU VSS {wire_c}
Cw_yd YD VSS {wire_c}
Cw_qu QU VSS {wire_c}
Cw_qd QD VSS {wire_c}
Cw_rst RST VSS {wire_c}
Cw_armb ARMB VSS {wire_c}
Cw_arm ARM VSS {wire_c}
Cw_ra ra VSS {wire_c}
Cw_rb rb VSS {wire_c}
Cw_p0ab P0AB VSS {wire_c}
Cw_m1 m1 VSS {wire_c}
Cw_m2 m2 VSS {wire_c}
Cw_mb MB VSS {wire_c}
Cw_mbi MBI VSS {wire_c}
Cw_mk1 mk1 VSS {wire_c}
Cw_mk2 mk2 VSS {wire_c}
Cw_s1 s1 VSS {wire_c}
Cw_s2 s2 VSS {wire_c}
Cw_s3 s3 VSS {wire_c}
Cw_enq ENQ VSS {wire_c}
Cw_enqb ENQB VSS {wire_c}
Cw_sk2 sk2 VSS {wire_c}
Cw_sk3 sk3 VSS {wire_c}
Cw_l1 l1 VSS {wire_c}
Cw_l2 l2 VSS {wire_c}
Cw_k1 k1 VSS {wire_c}
Cw_k2 k2 VSS {wire_c}
Cw_d1 d1 VSS {wire_c}
Cw_d2 d2 VSS {wire_c}
Cw_d3 d3 VSS {wire_c}
Cw_d4 d4 VSS {wire_c}
Cw_d5 d5 VSS {wire_c}
Cw_d6 d6 VSS {wire_c}
Cw_t1 t1 VSS {wire_c}
Cw_vt VT VSS {wire_c}
Cw_vtb VTB VSS {wire_c}
Cw_h1 h1 VSS {wire_c}
Cw_g1 g1 VSS {wire_c}
Cw_g2 g2 VSS {wire_c}
Cw_g3 g3 VSS {wire_c}
Cw_g4 g4 VSS {wire_c}
.ends phase_detector
