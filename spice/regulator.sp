* regulator: linear regulator for the delay line supply VREG

.subckt regulator VDD EN FAST VREG VSS
Xcore VDD EN FAST VREG VREG VSS regulator_core
.ends regulator

* The feedback input is a port of its own so that the loop bench can open the loop there.
.subckt regulator_core VDD EN FAST VREG FB VSS

* control inverters
Nen_p enb EN VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives three small gates
Nen_n enb EN VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives three small gates
Nfast_p fastb FAST VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: one small gate
Nfast_n fastb FAST VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: one small gate

* reference divider
* The switch sits at the top so that the reference rests at VSS while off and a
* start-up never sees it above target.
Ndiv_sw div_top enb VDD VDD pmos_slvt l=20n nfin=16 $ 16 fins: about 0.4k on, taken out of the top arm
Rdiv_top div_top ref_raw {23.6k*res_scale}
Rdiv_bot ref_raw VSS {176k*res_scale}

* reference filter and its bypass
* The corner is 5.1 MHz with the divider's 21k in series; FAST leaves only the 21k.
Rfilt ref_raw ref {240k*res_scale}
Cfilt ref VSS {0.12p*cap_scale}
Nbyp_n ref_raw FAST ref VSS nmos_slvt l=20n nfin=2 $ 2 fins: far below 240k; helps near VSS
Nbyp_p ref_raw fastb ref VDD pmos_slvt l=20n nfin=2 $ 2 fins: a few k at the 0.6 V reference

* bias
Nbias_sw bias_top enb VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: a few mV at 5 uA
Rbias bias_top nbias {80k*res_scale}
Nbias nbias nbias VSS VSS nmos_slvt l=40n nfin=2 $ 2x length: matches the tail
Nbias_off nbias enb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: only holds the bias gate low

* error amplifier
* The mirror sets the balanced gate level a little below the full-load gate, so
* VREG sits just above target where the line runs and never below it at 0.665 V.
* At no load the gate rises towards VDD and VREG ends 5 to 7% high.
Ntail tail nbias VSS VSS nmos_slvt l=40n nfin=16 $ 8x the bias: 43 uA at tt
Nin_fb mir FB tail VSS nmos_rvt l=20n nfin=16 $ 16 fins: 5 mV threshold sigma; rvt drops the tail so the gate side stays saturated; short for a lower gate-node resistance
Nin_ref gate ref tail VSS nmos_rvt l=20n nfin=16 $ same as its pair
Nmir_d mir mir VDD VDD pmos_slvt l=40n nfin=5 $ 5 fins: balanced gate just below the full-load gate at every corner
Nmir_o gate mir VDD VDD pmos_slvt l=40n nfin=5 $ same as its diode

* pass device and disable pull-up
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=1600 $ 1600 fins: 2.4 mA at 80 mV with the gate at 0.34 V, ss_cold; fewer fins lift the gate pole; lvt leaks a third of slvt for the same drive
Ngate_off gate EN VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: pulls the gate to VDD when off
Cdecap VREG VSS {0.8n*cap_scale} $ set by the full-load phase margin at ff_cold (51 deg; 0.7 nF gives 49); 100 MHz rejection alone would allow 0.6 nF

* bleed
* The amplifier cannot hold the gate closer than a few tens of mV to VDD, where
* the pass device still conducts tens of uA at 105 C. We sink twenty times the pass
* device's own off current, taken from an off copy of it, so the bleed follows
* the leakage over process and temperature: about 6 uA at tt, 100 uA at ss_hot.
Nleak_copy leak VDD VDD VDD pmos_lvt l=20n nfin=160 $ 1/10 of the pass device, gate at VDD
Nleak_diode leak leak VSS VSS nmos_lvt l=40n nfin=2 $ 2x length: mirror accuracy at nA currents
Nbleed VREG leak VSS VSS nmos_lvt l=40n nfin=400 $ 200x the diode: twenty times the pass device's off current, for 10 dB of idle loop gain at 105 C

* wiring
Cw_enb enb VSS {wire_c}
Cw_fastb fastb VSS {wire_c}
Cw_div_top div_top VSS {wire_c}
Cw_ref_raw ref_raw VSS {wire_c}
Cw_ref ref VSS {wire_c}
Cw_bias_top bias_top VSS {wire_c}
Cw_nbias nbias VSS {wire_c}
Cw_tail tail VSS {wire_c}
Cw_mir mir VSS {wire_c}
Cw_gate gate VSS {wire_c}
Cw_leak leak VSS {wire_c}
.ends regulator_core
