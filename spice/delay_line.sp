* Ramtine delay line: eight pseudo-differential starved stages on VREG with band capacitors and crossing taps

* one starved inverter
.subckt delay_line_inverter IN OUT VCTRL VBP VREG VSS
Npu pdrive VBP VREG VREG pmos_slvt l=40n nfin=64 $ 64 fins: mirrors the replica diode 1:1, 2.5 mV sigma
Npsw OUT IN pdrive VREG pmos_slvt l=20n nfin=32 $ 32 fins: its threshold times the input slew sets the rising edge, 3.5 mV sigma
Nnsw OUT IN ndrive VSS nmos_slvt l=20n nfin=24 $ 24 fins: its threshold times the input slew sets the falling edge, 4 mV sigma
Nnctl ndrive VCTRL VSS VSS nmos_slvt l=120n nfin=16 $ long, 16 fins: tuning share, 5 mV sigma
Nnfix ndrive VREG VSS VSS nmos_slvt l=180n nfin=16 $ long, 16 fins: fixed share that flattens the gain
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
Nncap0 OUT BAND0 nstub0 VSS nmos_slvt l=70n nfin=4 $ one band step, about 8% of delay; shorter than bit 1 because each device adds a fixed overlap share
Nncap1 OUT BAND1 nstub1 VSS nmos_slvt l=100n nfin=8 $ two band steps
Nncap2 OUT BAND2 nstub2 VSS nmos_slvt l=110n nfin=16 $ four band steps
Npcap0 OUT BANDB0 pstub0 VREG pmos_slvt l=70n nfin=4 $ one band step, pairs with Nncap0
Npcap1 OUT BANDB1 pstub1 VREG pmos_slvt l=100n nfin=8 $ two band steps, pairs with Nncap1
Npcap2 OUT BANDB2 pstub2 VREG pmos_slvt l=110n nfin=16 $ four band steps, pairs with Nncap2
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
Nkp1 OC OT VREG VREG pmos_slvt l=80n nfin=4 $ weak keeper, 4 fins: scaled with the stage, 10 mV sigma
Nkn1 OC OT VSS VSS nmos_slvt l=80n nfin=4 $ weak keeper, 4 fins: scaled with the stage, 10 mV sigma
Nkp2 OT OC VREG VREG pmos_slvt l=80n nfin=4 $ same as Nkp1
Nkn2 OT OC VSS VSS nmos_slvt l=80n nfin=4 $ same as Nkn1
Nnfixt OT VREG nstubt VSS nmos_slvt l=100n nfin=16 $ fixed channel capacitor, lower swing: 16 fins put band 7 at VLO near 330 ps at ff_cold
Nnfixc OC VREG nstubc VSS nmos_slvt l=100n nfin=16 $ same as Nnfixt
Npfixt OT VSS pstubt VREG pmos_slvt l=100n nfin=16 $ fixed channel capacitor, upper swing, pairs with Nnfixt
Npfixc OC VSS pstubc VREG pmos_slvt l=100n nfin=16 $ same as Npfixt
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

* tap front end: one inverter on each line, held complementary by a latch
* Y switches where the rising node A crosses the falling node B, so a skew between the
* lines moves every tap alike and reaches no spacing. Y rises with A.
.subckt delay_line_tap A B Y VREG VSS
Nap ya A VREG VREG pmos_slvt l=20n nfin=24 $ 24 fins: 4 mV sigma on a line edge of about 10 mV/ps
Nan ya A VSS VSS nmos_slvt l=20n nfin=24 $ 24 fins: 4 mV sigma on a line edge of about 10 mV/ps
Nbp Y B VREG VREG pmos_slvt l=20n nfin=24 $ same as Nap
Nbn Y B VSS VSS nmos_slvt l=20n nfin=24 $ same as Nan
Nx1p ya Y VREG VREG pmos_slvt l=20n nfin=12 $ half the input inverters: holds Y and ya complementary while the inputs cross
Nx1n ya Y VSS VSS nmos_slvt l=20n nfin=12 $ half the input inverters
Nx2p Y ya VREG VREG pmos_slvt l=20n nfin=12 $ same as Nx1p
Nx2n Y ya VSS VSS nmos_slvt l=20n nfin=12 $ same as Nx1n
Np1 ya_load ya VREG VREG pmos_slvt l=20n nfin=12 $ the two driver inputs that Y carries
Nn1 ya_load ya VSS VSS nmos_slvt l=20n nfin=12 $ the two driver inputs that Y carries
Cya_load ya_load VSS {1.4f*cap_scale} $ 1.4 fF: the two drivers' middle nodes
Cw_ya ya VSS {wire_c}
Cw_ya_load ya_load VSS {wire_c}
.ends delay_line_tap

* tap driver
.subckt delay_line_driver Y OUT VREG VSS
Np1 mid Y VREG VREG pmos_slvt l=20n nfin=6 $ 6 fins: 8 mV sigma on the fast edge of Y
Nn1 mid Y VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: 8 mV sigma on the fast edge of Y
Np2 OUT mid VREG VREG pmos_slvt l=20n nfin=6 $ 6 fins: 0.8 fF of tap load difference moves the edge under 1 ps
Nn2 OUT mid VSS VSS nmos_slvt l=20n nfin=6 $ 6 fins: 0.8 fF of tap load difference moves the edge under 1 ps
Cw_mid mid VSS {wire_c}
.ends delay_line_driver

* dummy driver: the driver's input stage, its output loaded like the driver's middle node
* An unloaded output stage here gave edges of a few ps that stopped the core's transient
* at steps above 3 ps, so the dummy ends at the input stage.
.subckt delay_line_dummy Y VREG VSS
Np1 mid Y VREG VREG pmos_slvt l=20n nfin=6 $ same input stage as a driver
Nn1 mid Y VSS VSS nmos_slvt l=20n nfin=6 $ same input stage as a driver
Cmid mid VSS {0.7f*cap_scale} $ 0.7 fF: input charge of the 6-fin output stage at tt
Cw_mid mid VSS {wire_c}
.ends delay_line_dummy

.subckt delay_line REFL REFLB VCTRL BAND0 BAND1 BAND2 P0 P1 P2 P3 P4 P5 P6 P7 P8 P8D PS VREG VSS

* pull-up bias replica
Nrpd VBP VBP VREG VREG pmos_slvt l=40n nfin=64 $ diode, one stage pull-up
Nrctl VBP VCTRL VSS VSS nmos_slvt l=120n nfin=16 $ one stage tuning device
Nrfix VBP VREG VSS VSS nmos_slvt l=180n nfin=16 $ one stage fixed device
Cbp VBP VREG {50f*cap_scale} $ 50 fF: VBP settles within two cycles of a VCTRL step; 200 fF left a tail of 0.4 ps a cycle at ss_hot

* inverted band bits on VREG for the PMOS capacitors
Nbi0p BANDB0 BAND0 VREG VREG pmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle
Nbi0n BANDB0 BAND0 VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle
Nbi1p BANDB1 BAND1 VREG VREG pmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle
Nbi1n BANDB1 BAND1 VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle
Nbi2p BANDB2 BAND2 VREG VREG pmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle
Nbi2n BANDB2 BAND2 VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: flips up to 320 fins of band gates within a cycle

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

* taps: each front end reads the rising node of its stage against the falling one
Xfe0 c0 t0 y0 VREG VSS delay_line_tap
Xfe1 t1 c1 y1 VREG VSS delay_line_tap
Xfe2 c2 t2 y2 VREG VSS delay_line_tap
Xfe3 t3 c3 y3 VREG VSS delay_line_tap
Xfe4 c4 t4 y4 VREG VSS delay_line_tap
Xfe5 t5 c5 y5 VREG VSS delay_line_tap
Xfe6 c6 t6 y6 VREG VSS delay_line_tap
Xfe7 t7 c7 y7 VREG VSS delay_line_tap
Xfe8 c8 t8 y8 VREG VSS delay_line_tap
Xfe9 t9 c9 y9 VREG VSS delay_line_tap

* drivers: P0 and PS share stage 0, P8 and P8D stage 8, so the detector's two inputs
* and P1..P8 carry equal loads; every other front end drives one dummy
Xdrv0 y0 P0 VREG VSS delay_line_driver
Xdrvs y0 PS VREG VSS delay_line_driver
Xdrv1 y1 P1 VREG VSS delay_line_driver
Xdrv2 y2 P2 VREG VSS delay_line_driver
Xdrv3 y3 P3 VREG VSS delay_line_driver
Xdrv4 y4 P4 VREG VSS delay_line_driver
Xdrv5 y5 P5 VREG VSS delay_line_driver
Xdrv6 y6 P6 VREG VSS delay_line_driver
Xdrv7 y7 P7 VREG VSS delay_line_driver
Xdrv8 y8 P8 VREG VSS delay_line_driver
Xdrv8d y8 P8D VREG VSS delay_line_driver
Xdum1 y1 VREG VSS delay_line_dummy
Xdum2 y2 VREG VSS delay_line_dummy
Xdum3 y3 VREG VSS delay_line_dummy
Xdum4 y4 VREG VSS delay_line_dummy
Xdum5 y5 VREG VSS delay_line_dummy
Xdum6 y6 VREG VSS delay_line_dummy
Xdum7 y7 VREG VSS delay_line_dummy
Xdum9a y9 VREG VSS delay_line_dummy
Xdum9b y9 VREG VSS delay_line_dummy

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
Cw_y0 y0 VSS {wire_c}
Cw_y1 y1 VSS {wire_c}
Cw_y2 y2 VSS {wire_c}
Cw_y3 y3 VSS {wire_c}
Cw_y4 y4 VSS {wire_c}
Cw_y5 y5 VSS {wire_c}
Cw_y6 y6 VSS {wire_c}
Cw_y7 y7 VSS {wire_c}
Cw_y8 y8 VSS {wire_c}
Cw_y9 y9 VSS {wire_c}
.ends delay_line
