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
Nbias nbias nbias VSS VSS nmos_slvt l=40n nfin=2 $ 2x length: matches the tail and bleed
Nbias_off nbias enb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: only holds the bias gate low

* error amplifier
* The mirror puts the balanced gate level at the full-load gate, so VREG is on
* target where the line runs; at no load the gate sits high and VREG rises, most
* at 105 C where the pass device leaks.
Ntail tail nbias VSS VSS nmos_slvt l=40n nfin=16 $ 8x the bias: 43 uA at tt
Nin_fb mir FB tail VSS nmos_rvt l=40n nfin=16 $ 16 fins: 5 mV threshold sigma; rvt drops the tail so the gate side stays saturated
Nin_ref gate ref tail VSS nmos_rvt l=40n nfin=16 $ 16 fins: 5 mV threshold sigma; rvt drops the tail so the gate side stays saturated
Nmir_d mir mir VDD VDD pmos_slvt l=40n nfin=7 $ 7 fins: balanced gate at the full-load gate
Nmir_o gate mir VDD VDD pmos_slvt l=40n nfin=7 $ same as its diode

* pass device, disable pull-up and bleed
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=2304 $ 2304 fins: 2.6 mA at 80 mV with the gate at 0.40 V, ss_hot; lvt leaks a third of slvt for the same drive
Ngate_off gate EN VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: pulls the gate to VDD when off
Nbleed VREG nbias VSS VSS nmos_slvt l=40n nfin=6 $ 3x the bias, 16 uA: holds VREG against pass leakage at no load
Cdecap VREG VSS {1.2n*cap_scale} $ dominant pole with four times the pass device; 100 MHz rejection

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
.ends regulator_core
