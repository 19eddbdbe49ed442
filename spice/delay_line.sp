* Ramtine delay line: eight pseudo-differential starved stages on VREG with band capacitors

* one starved inverter
.subckt delay_line_inverter IN OUT VCTRL VBP VREG VSS
Npu pdrive VBP VREG VREG pmos_slvt l=40n nfin=16 $ 16 fins: mirrors the replica diode 1:1, 5 mV sigma
Npsw OUT IN pdrive VREG pmos_slvt l=20n nfin=8 $ 8 fins: switch well stronger than the starving current
Nnsw OUT IN ndrive VSS nmos_slvt l=20n nfin=6 $ 6 fins: switch well stronger than the starving current
Nnctl ndrive VCTRL VSS VSS nmos_slvt l=120n nfin=4 $ long, 4 fins: tuning share, 10 mV sigma
Nnfix ndrive VREG VSS VSS nmos_slvt l=180n nfin=4 $ long, 4 fins: fixed share that flattens the gain
Cw_pdrive pdrive VSS {wire_c}
Cw_ndrive ndrive VSS {wire_c}
.ends delay_line_inverter

* band capacitors on one line node
* Each capacitor is the channel of a long device whose gate is its band bit: an NMOS loads the
* lower part of the swing and a PMOS, on the inverted bit, the upper part, so rise and fall see
* the same load. Channel capacitors rather than ideal ones: their SS and FF values lean against
* the device speed. A shorted channel (drain and source on one net) makes the operating point
* singular in this kit's models, so each far end is a stub held by a park resistor.
.subckt delay_line_band OUT BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS
Nncap0 OUT BAND0 nstub0 VSS nmos_slvt l=70n nfin=1 $ one band step, about 8% of delay; shorter than bit 1 because each device adds a fixed overlap share
Nncap1 OUT BAND1 nstub1 VSS nmos_slvt l=100n nfin=2 $ two band steps
Nncap2 OUT BAND2 nstub2 VSS nmos_slvt l=110n nfin=4 $ four band steps
Npcap0 OUT BANDB0 pstub0 VREG pmos_slvt l=70n nfin=1 $ one band step, pairs with Nncap0
Npcap1 OUT BANDB1 pstub1 VREG pmos_slvt l=100n nfin=2 $ two band steps, pairs with Nncap1
Npcap2 OUT BANDB2 pstub2 VREG pmos_slvt l=110n nfin=4 $ four band steps, pairs with Nncap2
Rnpark0 nstub0 VSS {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rnpark1 nstub1 VSS {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rnpark2 nstub2 VSS {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rppark0 pstub0 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rppark1 pstub1 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rppark2 pstub2 VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Cw_nstub0 nstub0 VSS {wire_c}
Cw_nstub1 nstub1 VSS {wire_c}
Cw_nstub2 nstub2 VSS {wire_c}
Cw_pstub0 pstub0 VSS {wire_c}
Cw_pstub1 pstub1 VSS {wire_c}
Cw_pstub2 pstub2 VSS {wire_c}
.ends delay_line_band

* one stage: true and complement inverters, weak cross-coupled pair, bands on both outputs
.subckt delay_line_stage IT IC OT OC VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS
Xtrue IT OT VCTRL VBP VREG VSS delay_line_inverter
Xcomp IC OC VCTRL VBP VREG VSS delay_line_inverter
Nkp1 OC OT VREG VREG pmos_slvt l=80n nfin=1 $ weak keeper: one fin, 80 nm
Nkn1 OC OT VSS VSS nmos_slvt l=80n nfin=1 $ weak keeper: one fin, 80 nm
Nkp2 OT OC VREG VREG pmos_slvt l=80n nfin=1 $ weak keeper: one fin, 80 nm
Nkn2 OT OC VSS VSS nmos_slvt l=80n nfin=1 $ weak keeper: one fin, 80 nm
Nnfixt OT VREG nstubt VSS nmos_slvt l=100n nfin=3 $ fixed channel capacitor, lower swing: 3 fins put band 0 at VHI near 213 ps at ss_hot
Nnfixc OC VREG nstubc VSS nmos_slvt l=100n nfin=3 $ same as Nnfixt
Npfixt OT VSS pstubt VREG pmos_slvt l=100n nfin=3 $ fixed channel capacitor, upper swing, pairs with Nnfixt
Npfixc OC VSS pstubc VREG pmos_slvt l=100n nfin=3 $ same as Npfixt
Rnparkt nstubt VSS {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rnparkc nstubc VSS {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rpparkt pstubt VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Rpparkc pstubc VREG {100meg*res_scale} $ 100 Mohm: no load at the clock rate
Cw_nstubt nstubt VSS {wire_c}
Cw_nstubc nstubc VSS {wire_c}
Cw_pstubt pstubt VSS {wire_c}
Cw_pstubc pstubc VSS {wire_c}
Xbandt OT BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_band
Xbandc OC BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_band
.ends delay_line_stage

* tap buffer
.subckt delay_line_buffer IN OUT VREG VSS
Np1 mid IN VREG VREG pmos_slvt l=20n nfin=3 $ 3 fins: drives the 6-fin output stage
Nn1 mid IN VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins: drives the 6-fin output stage
Np2 OUT mid VREG VREG pmos_slvt l=20n nfin=6 $ 6 fins: 0.8 fF of tap load difference moves the edge under 1 ps
Nn2 OUT mid VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: 0.8 fF of tap load difference moves the edge under 1 ps
Cw_mid mid VSS {wire_c}
.ends delay_line_buffer

* dummy tap load: a buffer's input stage, its output loaded like the buffer's middle node
* An unloaded output stage here gave edges of a few ps that stopped the core's transient
* at steps above 3 ps, so the dummy ends at the input stage.
.subckt delay_line_dummy IN VREG VSS
Np1 mid IN VREG VREG pmos_slvt l=20n nfin=3 $ same input stage as a tap buffer
Nn1 mid IN VSS VSS nmos_slvt l=20n nfin=3 $ same input stage as a tap buffer
Cmid mid VSS {0.7f*cap_scale} $ 0.7 fF: input charge of the 6-fin output stage at tt
Cw_mid mid VSS {wire_c}
.ends delay_line_dummy

.subckt delay_line REFL REFLB VCTRL BAND0 BAND1 BAND2 P0 P1 P2 P3 P4 P5 P6 P7 P8 P8D PS VREG VSS

* pull-up bias replica
Nrpd VBP VBP VREG VREG pmos_slvt l=40n nfin=16 $ diode, one stage pull-up: VBP settles within two cycles of a VCTRL step
Nrctl VBP VCTRL VSS VSS nmos_slvt l=120n nfin=4 $ one stage tuning device
Nrfix VBP VREG VSS VSS nmos_slvt l=180n nfin=4 $ one stage fixed device
Cbp VBP VREG {50f*cap_scale} $ 50 fF: holds VBP against the kick of 320 pull-up fins

* inverted band bits on VREG for the PMOS capacitors
Nbi0p BANDB0 BAND0 VREG VREG pmos_slvt l=20n nfin=1 $ static, one fin
Nbi0n BANDB0 BAND0 VSS VSS nmos_slvt l=20n nfin=1 $ static, one fin
Nbi1p BANDB1 BAND1 VREG VREG pmos_slvt l=20n nfin=1 $ static, one fin
Nbi1n BANDB1 BAND1 VSS VSS nmos_slvt l=20n nfin=1 $ static, one fin
Nbi2p BANDB2 BAND2 VREG VREG pmos_slvt l=20n nfin=1 $ static, one fin
Nbi2n BANDB2 BAND2 VSS VSS nmos_slvt l=20n nfin=1 $ static, one fin

* input stage, so that P0 sees the same edges as P1..P8
Xs0 REFL REFLB t0 c0 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage

* eight stages of the line
Xs1 t0 c0 t1 c1 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs2 t1 c1 t2 c2 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs3 t2 c2 t3 c3 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs4 t3 c3 t4 c4 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs5 t4 c4 t5 c5 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs6 t5 c5 t6 c6 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs7 t6 c6 t7 c7 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage
Xs8 t7 c7 t8 c8 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage

* dummy stage, so that stage 8 drives the same load as the others
Xs9 t8 c8 t9 c9 VCTRL VBP BAND0 BAND1 BAND2 BANDB0 BANDB1 BANDB2 VREG VSS delay_line_stage

* taps: after an odd count of inversions the complement line rises with REFL
* P0 and P8D feed the detector alone, so P1..P8 carry equal loads
Xtap0 c0 P0 VREG VSS delay_line_buffer
Xtaps c0 PS VREG VSS delay_line_buffer
Xtap1 t1 P1 VREG VSS delay_line_buffer
Xtap2 c2 P2 VREG VSS delay_line_buffer
Xtap3 t3 P3 VREG VSS delay_line_buffer
Xtap4 c4 P4 VREG VSS delay_line_buffer
Xtap5 t5 P5 VREG VSS delay_line_buffer
Xtap6 c6 P6 VREG VSS delay_line_buffer
Xtap7 t7 P7 VREG VSS delay_line_buffer
Xtap8 c8 P8 VREG VSS delay_line_buffer
Xtap8d c8 P8D VREG VSS delay_line_buffer

* dummy buffers: every line node carries two buffer inputs, as c0 does with P0 and PS and c8
* with P8 and P8D
Xdum_t0a t0 VREG VSS delay_line_dummy
Xdum_t0b t0 VREG VSS delay_line_dummy
Xdum_t1a t1 VREG VSS delay_line_dummy
Xdum_c1a c1 VREG VSS delay_line_dummy
Xdum_c1b c1 VREG VSS delay_line_dummy
Xdum_t2a t2 VREG VSS delay_line_dummy
Xdum_t2b t2 VREG VSS delay_line_dummy
Xdum_c2a c2 VREG VSS delay_line_dummy
Xdum_t3a t3 VREG VSS delay_line_dummy
Xdum_c3a c3 VREG VSS delay_line_dummy
Xdum_c3b c3 VREG VSS delay_line_dummy
Xdum_t4a t4 VREG VSS delay_line_dummy
Xdum_t4b t4 VREG VSS delay_line_dummy
Xdum_c4a c4 VREG VSS delay_line_dummy
Xdum_t5a t5 VREG VSS delay_line_dummy
Xdum_c5a c5 VREG VSS delay_line_dummy
Xdum_c5b c5 VREG VSS delay_line_dummy
Xdum_t6a t6 VREG VSS delay_line_dummy
Xdum_t6b t6 VREG VSS delay_line_dummy
Xdum_c6a c6 VREG VSS delay_line_dummy
Xdum_t7a t7 VREG VSS delay_line_dummy
Xdum_c7a c7 VREG VSS delay_line_dummy
Xdum_c7b c7 VREG VSS delay_line_dummy
Xdum_t8a t8 VREG VSS delay_line_dummy
Xdum_t8b t8 VREG VSS delay_line_dummy
Xdum_t9a t9 VREG VSS delay_line_dummy
Xdum_t9b t9 VREG VSS delay_line_dummy
Xdum_c9a c9 VREG VSS delay_line_dummy
Xdum_c9b c9 VREG VSS delay_line_dummy

* wire load on internal nets
Cw_vbp VBP VSS {wire_c}
Cw_bandb0 BANDB0 VSS {wire_c}
Cw_bandb1 BANDB1 VSS {wire_c}
Cw_bandb2 BANDB2 VSS {wire_c}
Cw_t0 t0 VSS {wire_c}
Cw_c0 c0 VSS {wire_c}
Cw_t1 t1 VSS {wire_c}
Cw_c1 c1 VSS {wire_c}
Cw_t2 t2 VSS {wire_c}
Cw_c2 c2 VSS {wire_c}
Cw_t3 t3 VSS {wire_c}
Cw_c3 c3 VSS {wire_c}
Cw_t4 t4 VSS {wire_c}
Cw_c4 c4 VSS {wire_c}
Cw_t5 t5 VSS {wire_c}
Cw_c5 c5 VSS {wire_c}
Cw_t6 t6 VSS {wire_c}
Cw_c6 c6 VSS {wire_c}
Cw_t7 t7 VSS {wire_c}
Cw_c7 c7 VSS {wire_c}
Cw_t8 t8 VSS {wire_c}
Cw_c8 c8 VSS {wire_c}
Cw_t9 t9 VSS {wire_c}
Cw_c9 c9 VSS {wire_c}
.ends delay_line
