* Ramtine false-lock detector: tap samplers, held register, CKDIV-domain register

* one tap: buffer chain, StrongARM on VREG, NAND set-reset latch
* The latch is the held register. The StrongARM fires only on gated clock edges, so the
* latch changes only in the enabled half of the CKDIV period.
.subckt false_lock_detector_sampler TAP CK Q QB VREG VSS

* tap buffer chain, D and DB complementary at its end
* Five stages on purpose: they match the delay from PS through the clock gate to the
* StrongARM's decision, which puts the sampling offset within a few ps at every corner.
Np_t1 ta TAP VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: tap load stays near 0.1 fF
Nn_t1 ta TAP VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: trip point near VREG/2
Np_t2 tb ta VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: delay to match the clock path
Nn_t2 tb ta VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: delay to match the clock path
Np_t3 tc tb VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: delay to match the clock path
Nn_t3 tc tb VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: delay to match the clock path
Np_t4 d tc VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: drives one input gate
Nn_t4 d tc VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: drives one input gate
Np_t5 db d VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: drives one input gate
Nn_t5 db d VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: drives one input gate

* StrongARM: O1 falls when the tap was high
Nn_tail tail CK VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: decision in about 10 ps
Nn_in1 x1 d tail VSS nmos_slvt l=20n nfin=2 $ 2 fins: inputs are full swing, speed only
Nn_in2 x2 db tail VSS nmos_slvt l=20n nfin=2 $ 2 fins: same as Nn_in1
Nn_x1 o1 o2 x1 VSS nmos_slvt l=20n nfin=1 $ 1 fin: latch pair, small clock-to-output
Nn_x2 o2 o1 x2 VSS nmos_slvt l=20n nfin=1 $ 1 fin: latch pair
Np_x1 o1 o2 VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: latch pair
Np_x2 o2 o1 VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: latch pair

* precharge of outputs and of the input-pair drains, so no decision is remembered
Np_r1 o1 CK VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: a half period to restore
Np_r2 o2 CK VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: a half period to restore
Np_r3 x1 CK VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: a half period to restore
Np_r4 x2 CK VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: a half period to restore

* held register: NAND set-reset latch, Q high when the tap read high
Np_q1 Q o1 VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: loads are a few gates
Np_q2 Q QB VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: loads are a few gates
Nn_q1 Q o1 nq VSS nmos_slvt l=20n nfin=1 $ 1 fin: loads are a few gates
Nn_q2 nq QB VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: loads are a few gates
Np_qb1 QB o2 VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: mirror of Q side
Np_qb2 QB Q VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: mirror of Q side
Nn_qb1 QB o2 nqb VSS nmos_slvt l=20n nfin=1 $ 1 fin: mirror of Q side
Nn_qb2 nqb Q VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: mirror of Q side

Cw_ta ta VSS {wire_c}
Cw_tb tb VSS {wire_c}
Cw_tc tc VSS {wire_c}
Cw_db db VSS {wire_c}
Cw_d d VSS {wire_c}
Cw_tail tail VSS {wire_c}
Cw_x1 x1 VSS {wire_c}
Cw_x2 x2 VSS {wire_c}
Cw_o1 o1 VSS {wire_c}
Cw_o2 o2 VSS {wire_c}
Cw_nq nq VSS {wire_c}
Cw_nqb nqb VSS {wire_c}
.ends false_lock_detector_sampler

* static master-slave flop, rising CK, clocked inverters; the input stage takes D at VREG
* level on a VDD flop, so its PMOS is rvt and stays off at a gate 80 mV below its source
.subckt false_lock_detector_flop D CK CKB Q SUP VSS

* master, open while CK is low
Np_m1 ma D SUP SUP pmos_rvt l=20n nfin=1 $ rvt: D high is VREG on the VDD flop
Np_m2 mb CK ma SUP pmos_lvt l=20n nfin=1 $ 1 fin: 400 MHz clock, no speed need
Nn_m2 mb CKB mc VSS nmos_lvt l=20n nfin=1 $ 1 fin: 400 MHz clock
Nn_m1 mc D VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: 400 MHz clock
Np_mi m mb SUP SUP pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nn_mi m mb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: internal node
Np_mf1 mf1 m SUP SUP pmos_lvt l=20n nfin=1 $ 1 fin: keeper
Np_mf2 mb CKB mf1 SUP pmos_lvt l=20n nfin=1 $ 1 fin: keeper
Nn_mf2 mb CK mf2 VSS nmos_lvt l=20n nfin=1 $ 1 fin: keeper
Nn_mf1 mf2 m VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: keeper

* slave, open while CK is high
Np_s1 sa m SUP SUP pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Np_s2 sb CKB sa SUP pmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nn_s2 sb CK sc VSS nmos_lvt l=20n nfin=1 $ 1 fin: internal node
Nn_s1 sc m VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: internal node
Np_so Q sb SUP SUP pmos_lvt l=20n nfin=2 $ 2 fins: drives about 1 fF of logic
Nn_so Q sb VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: drives about 1 fF of logic
Np_sf1 sf1 Q SUP SUP pmos_lvt l=20n nfin=1 $ 1 fin: keeper
Np_sf2 sb CK sf1 SUP pmos_lvt l=20n nfin=1 $ 1 fin: keeper
Nn_sf2 sb CKB sf2 VSS nmos_lvt l=20n nfin=1 $ 1 fin: keeper
Nn_sf1 sf2 Q VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: keeper

Cw_ma ma VSS {wire_c}
Cw_mb mb VSS {wire_c}
Cw_mc mc VSS {wire_c}
Cw_m m VSS {wire_c}
Cw_mf1 mf1 VSS {wire_c}
Cw_mf2 mf2 VSS {wire_c}
Cw_sa sa VSS {wire_c}
Cw_sb sb VSS {wire_c}
Cw_sc sc VSS {wire_c}
Cw_sf1 sf1 VSS {wire_c}
Cw_sf2 sf2 VSS {wire_c}
.ends false_lock_detector_flop

.subckt false_lock_detector PS CKDIV P1 P2 P3 P4 P5 P6 P7 P8 FLD1 FLD2 FLD3 FLD4 FLD5 FLD6 FLD7 FLD8 VDD VREG VSS

* CKDIV buffers on VDD, CKD is the CKDIV-domain clock
Np_c1 ckn CKDIV VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: 500 MHz input, small load
Nn_c1 ckn CKDIV VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: 500 MHz input, small load
Np_c2 ckd ckn VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 9 flops and one inverter
Nn_c2 ckd ckn VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 9 flops and one inverter
Np_c3 ckdb ckd VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 9 flops
Nn_c3 ckdb ckd VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 9 flops

* PS phases for the enable flop, on VREG
Np_p1 psb PS VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: keeps PS load small
Nn_p1 psb PS VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: keeps PS load small
Np_p2 psi psb VREG VREG pmos_slvt l=20n nfin=1 $ 1 fin: one flop
Nn_p2 psi psb VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: one flop

* enable: CKDIV sampled on the falling PS edge, so EN moves only while PS is low
xen ckd psb psi en VREG VSS false_lock_detector_flop

* gated sampling clock: PS and EN, two stages as on the tap side
Np_g1 gckb PS VREG VREG pmos_slvt l=20n nfin=2 $ 2 fins: fans out to the 12-fin driver
Np_g2 gckb en VREG VREG pmos_slvt l=20n nfin=2 $ 2 fins: matches Np_g1
Nn_g1 gckb PS ng VSS nmos_slvt l=20n nfin=4 $ 4 fins: series pair pulls GCK up fast
Nn_g2 ng en VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: series pair
Np_g3 gck gckb VREG VREG pmos_slvt l=20n nfin=6 $ 6 fins: 48 fins of sampler clock
Nn_g3 gck gckb VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: 48 fins of sampler clock

* samplers and held register
xs1 P1 gck q1 qb1 VREG VSS false_lock_detector_sampler
xs2 P2 gck q2 qb2 VREG VSS false_lock_detector_sampler
xs3 P3 gck q3 qb3 VREG VSS false_lock_detector_sampler
xs4 P4 gck q4 qb4 VREG VSS false_lock_detector_sampler
xs5 P5 gck q5 qb5 VREG VSS false_lock_detector_sampler
xs6 P6 gck q6 qb6 VREG VSS false_lock_detector_sampler
xs7 P7 gck q7 qb7 VREG VSS false_lock_detector_sampler
xs8 P8 gck q8 qb8 VREG VSS false_lock_detector_sampler

* CKDIV-domain register
xf1 q1 ckd ckdb FLD1 VDD VSS false_lock_detector_flop
xf2 q2 ckd ckdb FLD2 VDD VSS false_lock_detector_flop
xf3 q3 ckd ckdb FLD3 VDD VSS false_lock_detector_flop
xf4 q4 ckd ckdb FLD4 VDD VSS false_lock_detector_flop
xf5 q5 ckd ckdb FLD5 VDD VSS false_lock_detector_flop
xf6 q6 ckd ckdb FLD6 VDD VSS false_lock_detector_flop
xf7 q7 ckd ckdb FLD7 VDD VSS false_lock_detector_flop
xf8 q8 ckd ckdb FLD8 VDD VSS false_lock_detector_flop

Cw_ckn ckn VSS {wire_c}
Cw_ckd ckd VSS {wire_c}
Cw_ckdb ckdb VSS {wire_c}
Cw_psb psb VSS {wire_c}
Cw_psi psi VSS {wire_c}
Cw_en en VSS {wire_c}
Cw_gckb gckb VSS {wire_c}
Cw_ng ng VSS {wire_c}
Cw_gck gck VSS {wire_c}
Cw_q1 q1 VSS {wire_c}
Cw_q2 q2 VSS {wire_c}
Cw_q3 q3 VSS {wire_c}
Cw_q4 q4 VSS {wire_c}
Cw_q5 q5 VSS {wire_c}
Cw_q6 q6 VSS {wire_c}
Cw_q7 q7 VSS {wire_c}
Cw_q8 q8 VSS {wire_c}
Cw_qb1 qb1 VSS {wire_c}
Cw_qb2 qb2 VSS {wire_c}
Cw_qb3 qb3 VSS {wire_c}
Cw_qb4 qb4 VSS {wire_c}
Cw_qb5 qb5 VSS {wire_c}
Cw_qb6 qb6 VSS {wire_c}
Cw_qb7 qb7 VSS {wire_c}
Cw_qb8 qb8 VSS {wire_c}
.ends false_lock_detector
