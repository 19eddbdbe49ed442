* Ramtine charge pump: steered current pump on a switched-capacitor reference, preset and window comparators

* clocked window comparator: resistor-loaded preamplifier, strong-arm latch, NOR set-reset latch
* Q goes high when INP is above INN at the rising CK edge and holds for the cycle
.subckt charge_pump_comparator INP INN CK BIAS Q VDD VSS

* preamplifier, always on; ap follows INP and an follows INN
* The preamplifier's input pair sets the offset, because its loads are resistors and the
* latch's own offset reaches the input divided by its gain of about 6. It also keeps the
* latch's kick off VCTRL, so the comparators can read VCTRL itself.
Nn_ptail ptail BIAS VSS VSS nmos_slvt l=320n nfin=8 $ 8 fins, 16x L: half the diode, about 4 uA
Nn_pinp an INP ptail VSS nmos_slvt l=40n nfin=96 $ 96 fins: 2 mV threshold sigma each
Nn_pinn ap INN ptail VSS nmos_slvt l=40n nfin=96 $ 96 fins: pairs with Nn_pinp
Rl_p VDD ap {75k*res_scale}
Rl_n VDD an {75k*res_scale}
* the latch's kick lands here and not on VCTRL, which moves about 0.1 mV
Cp ap VSS {30f*cap_scale}
Cn an VSS {30f*cap_scale}
Cw_ptail ptail VSS {wire_c}
Cw_ap ap VSS {wire_c}
Cw_an an VSS {wire_c}

* strong-arm core, precharged high while CK is low
Nn_tail tail CK VSS VSS nmos_slvt l=20n nfin=4 $ 4 fins: decides in well under half a CKDIV period
Nn_inp sp ap tail VSS nmos_slvt l=20n nfin=4 $ 4 fins: a sixth of its sigma reaches the input, and its kick stays small
Nn_inn sn an tail VSS nmos_slvt l=20n nfin=4 $ 4 fins: pairs with Nn_inp
Nn_xp xp xn sp VSS nmos_slvt l=20n nfin=4 $ 4 fins: its offset reaches the input at a tenth
Nn_xn xn xp sn VSS nmos_slvt l=20n nfin=4 $ 4 fins: pairs with Nn_xp
Np_xp xp xn VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: latch regeneration
Np_xn xn xp VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: pairs with Np_xp
Np_rxp xp CK VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: reset has half a period
Np_rxn xn CK VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: reset has half a period
Np_rsp sp CK VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: clears the memory of the last decision
Np_rsn sn CK VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: clears the memory of the last decision

* output inverters: the strong-arm nodes see the same load whatever the latch holds
Np_s s xp VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: equal light load on xp and xn
Nn_s s xp VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: equal light load on xp and xn
Np_r r xn VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: equal light load on xp and xn
Nn_r r xn VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: equal light load on xp and xn

* NOR set-reset latch; s sets Q, r clears it, both low holds
Np_q1 nq r VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Np_q2 Q qb nq VDD pmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Nn_q1 Q r VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: drives only the output inverter
Nn_q2 Q qb VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: keeper side
Np_qb1 nqb s VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Np_qb2 qb Q nqb VDD pmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Nn_qb1 qb s VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: mirror of the Q side
Nn_qb2 qb Q VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: mirror of the Q side

Cw_tail tail VSS {wire_c}
Cw_sp sp VSS {wire_c}
Cw_sn sn VSS {wire_c}
Cw_xp xp VSS {wire_c}
Cw_xn xn VSS {wire_c}
Cw_s s VSS {wire_c}
Cw_r r VSS {wire_c}
Cw_nq nq VSS {wire_c}
Cw_qb qb VSS {wire_c}
Cw_nqb nqb VSS {wire_c}
.ends charge_pump_comparator

.subckt charge_pump UP UPB DN DNB PRESET FASTSEL CKDIV VCTRL VHI VLO VDD VSS

* switched-capacitor reference, cref sets I_CP
* Two capacitors take turns: each charges to VDD for half a CKDIV period and empties into
* the diode for the other half. The diode then carries I_ref = 2*cref*f_CKDIV*(VDD - VGS),
* and I_CP = 2*I_ref, about 20 uA at tt and 500 MHz. cref is of C_LF's kind, so the loop
* bandwidth no longer carries the passives' spread. At 23 fF the model's bandwidth over the
* input range sits about as far above 25 MHz as below 75 MHz.
.param cref=23f
Np_ckb ckb CKDIV VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: two switch gates and an inverter
Nn_ckb ckb CKDIV VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: two switch gates and an inverter
Np_ck ck ckb VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: two switch gates
Nn_ck ck ckb VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: two switch gates
Np_cha cha ck VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: charges cref well inside half a period
Nn_dua cha ck dump VSS nmos_slvt l=20n nfin=4 $ 4 fins: empties cref with only VDD-VGS of drive
Np_chb chb ckb VDD VDD pmos_slvt l=20n nfin=2 $ pairs with Np_cha
Nn_dub chb ckb dump VSS nmos_slvt l=20n nfin=4 $ pairs with Nn_dua
Cref_a cha VSS {cref*cap_scale}
Cref_b chb VSS {cref*cap_scale}
* Rdump spreads each transfer over about 0.1 ns, well inside half a period. Without
* it the first transfer into an empty nref stopped 2 ps transients at ff_cold.
Rdump dump nref {2k*res_scale}
Cw_ckb ckb VSS {wire_c}
Cw_ck ck VSS {wire_c}
Cw_cha cha VSS {wire_c}
Cw_chb chb VSS {wire_c}
Cw_dump dump VSS {wire_c}

* diode and ripple filter
* Each transfer lifts nref by 9 to 17 mV. Cres holds that down, and two RC sections leave
* under 0.2 mV on the mirror gates (nbias), so the mirrors copy the diode's mean current.
* Rfloor keeps about 2% of the current while CKDIV is stopped, so the amplifiers and the
* dummy node stay biased and the reference restarts from there.
Nn_ref nref nref VSS VSS nmos_slvt l=320n nfin=16 $ 16 fins, 16x L: 8.5 uA diode, sets every sink below
Cres nref VSS {400f*cap_scale}
Rfloor VDD nref {2.5meg*res_scale}
Rfa nref nfa {10k*res_scale}
Cfa nfa VSS {100f*cap_scale}
Rfb nfa nbias {20k*res_scale}
Cfb nbias VSS {50f*cap_scale}
Cw_nref nref VSS {wire_c}
Cw_nfa nfa VSS {wire_c}
Cw_nbias nbias VSS {wire_c}

* down current and its steering pair
* The current sources are long and wide for matching: their 2.9 to 3.5 mV threshold
* sigma sets the random up/down mismatch, since the replica loop corrects only the mean.
Nn_sink nsrc nbias VSS VSS nmos_slvt l=320n nfin=32 $ 32 fins, 16x L: 2x the diode, 20 uA; long for overdrive, so 3.5 mV sigma moves little current
Nn_dn nsrc DN VCTRL VSS nmos_slvt l=20n nfin=2 $ 2 fins: little injection
Nn_dnd nsrc dng dummy VSS nmos_slvt l=20n nfin=2 $ 2 fins: pairs with Nn_dn
Cw_nsrc nsrc VSS {wire_c}

* up current and its steering pair; pbias comes from the replica loop
Np_src psrc pbias VDD VDD pmos_slvt l=320n nfin=48 $ 48 fins, 16x L: 20 uA; wide, so the replica loop still matches it at VHI at ss_hot
Np_up psrc UPB VCTRL VDD pmos_slvt l=20n nfin=2 $ 2 fins: little injection, but 0.12 V of drop at VHI at ss_hot
Np_upd psrc upg dummy VDD pmos_slvt l=20n nfin=2 $ 2 fins: pairs with Np_up
Cw_psrc psrc VSS {wire_c}

* dummy-side gates, one gate behind the VCTRL-side ones
* The detector's UPB and DNB lag UP and DN by a gate. Driving each pair from both phases
* left the up source floating at the start of a pulse, and that charge went onto VCTRL
* (4.6 ps of static error). Now each dummy switch follows its VCTRL switch by one local
* gate, so both pairs overlap as a pulse starts and the gap as it ends empties into the
* dummy node, for up and down alike.
* A pulse starts where the switch gate crosses its dummy gate. With equal local gates
* the up pair started about 1 ps sooner after UPB than the down pair after DN, and UPB
* is about 1 ps wider than DN, so the up pulse carried 1.8 ps more charge at tt. The slow
* pull-up on upg and the strong pull-down on dng delay the up start and advance the
* down start, which leaves under 0.5 ps at the middle of the window at tt, ss_hot and ff_cold.
Np_ug upg UPB VDD VDD pmos_slvt l=60n nfin=1 $ 1 fin, 60 nm: late up start, see above
Nn_ug upg UPB VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: one 2-fin switch gate
Np_dg dng DN VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: one 2-fin switch gate
Nn_dg dng DN VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: early down start, see above
Cw_upg upg VSS {wire_c}
Cw_dng dng VSS {wire_c}

* the same gate load on UP and DNB, so the detector's outputs stay balanced
Np_ul uload UP VDD VDD pmos_slvt l=20n nfin=1 $ Np_ug's fin at minimum L
Nn_ul uload UP VSS VSS nmos_slvt l=20n nfin=1 $ copies Nn_ug
Np_dl dload DNB VDD VDD pmos_slvt l=20n nfin=1 $ copies Np_dg
Nn_dl dload DNB VSS VSS nmos_slvt l=20n nfin=1 $ one of Nn_dg's fins
Np_ulc uload UP VDD VDD pmos_slvt l=20n nfin=2 $ stands for the 2-fin switch gate UP drove
Nn_dlc dload DNB VSS VSS nmos_slvt l=20n nfin=2 $ stands for the 2-fin switch gate DNB drove
Cw_uload uload VSS {wire_c}
Cw_dload dload VSS {wire_c}

* replica branch at full current, both switches on
* Its sources are as large as the main ones, since their mismatch against the main ones
* is the pump's largest random offset.
* The loop below sets pbias so that this branch balances with its midpoint at VCTRL,
* which makes the up current equal the down current at the present VCTRL.
Np_rsrc rp pbias VDD VDD pmos_slvt l=320n nfin=48 $ 48 fins: the same as Np_src, so both carry 2.9 mV sigma
Np_rsw rmid VSS rp VDD pmos_slvt l=20n nfin=2 $ 2 fins: the same as Np_up, same drop
Nn_rsw rmid VDD rn VSS nmos_slvt l=20n nfin=2 $ 2 fins: the same as Nn_dn, same drop
Nn_rsink rn nbias VSS VSS nmos_slvt l=320n nfin=32 $ 32 fins: the same as Nn_sink, 3.5 mV sigma
Crmid rmid VSS {40f*cap_scale}
Cw_rp rp VSS {wire_c}
Cw_rn rn VSS {wire_c}
Cw_rmid rmid VSS {wire_c}

* replica amplifier: rmid above VCTRL raises pbias
* Its loads run at the current density of Np_src, so bd sits at pbias and the
* amplifier has no systematic offset even with little gain.
Nn_btail btail nbias VSS VSS nmos_slvt l=320n nfin=8 $ 8 fins: 4 uA tail, same L as the diode
Nn_bp bd rmid btail VSS nmos_slvt l=40n nfin=4 $ 4 fins, 2x L: offset sets the current match
Nn_bn pbias VCTRL btail VSS nmos_slvt l=40n nfin=4 $ 4 fins, 2x L: pairs with Nn_bp
Np_bd bd bd VDD VDD pmos_slvt l=320n nfin=6 $ 6 fins, 16x L: the current density of Np_src
Np_bo pbias bd VDD VDD pmos_slvt l=320n nfin=6 $ 6 fins, 16x L: pairs with Np_bd
* series resistor puts a zero under the crossover of this two-pole loop
Rbz pbias bz {30k*res_scale}
Cbz bz VDD {200f*cap_scale}
Cw_btail btail VSS {wire_c}
Cw_bd bd VSS {wire_c}
Cw_pbias pbias VSS {wire_c}
Cw_bz bz VSS {wire_c}

* dummy buffer: two stages, holds the dummy node at VCTRL
Nn_atail atail nbias VSS VSS nmos_slvt l=320n nfin=8 $ 8 fins: 4 uA tail, same L as the diode
Nn_ap ad dummy atail VSS nmos_slvt l=40n nfin=48 $ 48 fins: 2.9 mV sigma; its offset times the switch nodes' capacitance lands on VCTRL at every pulse
Nn_an ao VCTRL atail VSS nmos_slvt l=40n nfin=48 $ 48 fins: pairs with Nn_ap
Np_ad ad ad VDD VDD pmos_slvt l=160n nfin=8 $ 8 fins, 160 nm: long for a low gm, so little of its offset reaches the input
Np_ao ao ad VDD VDD pmos_slvt l=160n nfin=8 $ 8 fins, 160 nm: pairs with Np_ad
Np_aout dummy ao VDD VDD pmos_slvt l=160n nfin=80 $ 80 fins, 160 nm: 10x the load at 10x its current, no systematic offset
Nn_aout dummy nbias VSS VSS nmos_slvt l=320n nfin=40 $ 40 fins: 25 uA, sinks the whole up current while DN is on
* Miller compensation with a nulling resistor; Cdummy takes the steering transients
Cac ao acz {30f*cap_scale}
Raz acz dummy {5k*res_scale}
Cdummy dummy VSS {100f*cap_scale}
Cw_atail atail VSS {wire_c}
Cw_ad ad VSS {wire_c}
Cw_ao ao VSS {wire_c}
Cw_acz acz VSS {wire_c}
Cw_dummy dummy VSS {wire_c}

* loop capacitor, 110 fF; cref sets the bandwidth against it
Clf VCTRL VSS {110f*cap_scale}

* window thresholds, always on: VHI at 9/14 VDD, VLO at 3/7 VDD, about 1 uA
* A threshold moves with its share of the 700k chain.
Rt_top VDD vthhi {250k*res_scale}
Rt_mid vthhi vthlo {150k*res_scale}
Rt_bot vthlo VSS {300k*res_scale}
Cthhi vthhi VSS {200f*cap_scale}
Cthlo vthlo VSS {200f*cap_scale}
Cw_vthhi vthhi VSS {wire_c}
Cw_vthlo vthlo VSS {wire_c}

* preset taps, powered only while PRESET is high: the search level at 41/70 VDD, VMID at 15/28
* The search level sits 2/35 VDD (40 mV at 0.7 V) inside the window's fast edge, which
* covers the loop's static error, the VHI comparator's offset and drift.
* The chain is 10.5k so that VCTRL settles in about 10 ns; it draws 60 uA, but only in preset.
* The taps are trimmed for the power switches, about 270 and 630 ohms at every corner, which
* would otherwise lift VMID 9 mV.
Np_pdiv ptop presetb VDD VDD pmos_slvt l=20n nfin=24 $ 24 fins: under 300 ohms beside 10.5k
Rp_top ptop vfast {4.45k*res_scale}
Rp_mid vfast vmid {0.57k*res_scale}
Rp_bot vmid pbot {5.48k*res_scale}
Nn_pdiv pbot PRESET VSS VSS nmos_slvt l=20n nfin=8 $ 8 fins: a few hundred ohms beside 10.5k
Cw_ptop ptop VSS {wire_c}
Cw_pbot pbot VSS {wire_c}
Cw_vfast vfast VSS {wire_c}
Cw_vmid vmid VSS {wire_c}

* preset enables: one gate per tap, so that only one switch sits in series
Np_pri presetb PRESET VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static control
Nn_pri presetb PRESET VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: static control
Np_fsi fastb FASTSEL VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static select
Nn_fsi fastb FASTSEL VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: static select
Np_fna enfb PRESET VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static control
Np_fnb enfb FASTSEL VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static control
Nn_fna enfb PRESET fnab VSS nmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Nn_fnb fnab FASTSEL VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Np_fen enf enfb VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: 8 fins of switch gate
Nn_fen enf enfb VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: 8 fins of switch gate
Np_mna enmb PRESET VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static control
Np_mnb enmb fastb VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: static control
Nn_mna enmb PRESET mnab VSS nmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Nn_mnb mnab fastb VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: stacked pair
Np_men enm enmb VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: 8 fins of switch gate
Nn_men enm enmb VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: 8 fins of switch gate
Cw_presetb presetb VSS {wire_c}
Cw_fastb fastb VSS {wire_c}
Cw_enfb enfb VSS {wire_c}
Cw_fnab fnab VSS {wire_c}
Cw_enf enf VSS {wire_c}
Cw_enmb enmb VSS {wire_c}
Cw_mnab mnab VSS {wire_c}
Cw_enm enm VSS {wire_c}

* tap parking: out of preset both taps sit on the dummy node, at VCTRL, so the
* hot leakage of the open preset switches puts no current on VCTRL
Nn_pkf vfast presetb dummy VSS nmos_slvt l=20n nfin=1 $ 1 fin: only holds the floating tap
Np_pkf vfast PRESET dummy VDD pmos_slvt l=20n nfin=1 $ 1 fin: only holds the floating tap
Nn_pkm vmid presetb dummy VSS nmos_slvt l=20n nfin=1 $ 1 fin: only holds the floating tap
Np_pkm vmid PRESET dummy VDD pmos_slvt l=20n nfin=1 $ 1 fin: only holds the floating tap

* preset switches, tap straight to VCTRL
Nn_tgf vfast enf VCTRL VSS nmos_slvt l=20n nfin=8 $ 8 fins: under 1k beside the 2.1 to 2.6k tap
Np_tgf vfast enfb VCTRL VDD pmos_slvt l=20n nfin=8 $ 8 fins: carries the high tap and the rise from 0
Nn_tgm vmid enm VCTRL VSS nmos_slvt l=20n nfin=8 $ 8 fins: under 1k beside the 2.1 to 2.6k tap
Np_tgm vmid enmb VCTRL VDD pmos_slvt l=20n nfin=8 $ 8 fins: carries the high tap and the rise from 0

* window comparators, reading VCTRL through their preamplifiers
Xcmp_hi VCTRL vthhi CKDIV nbias qhi VDD VSS charge_pump_comparator
Xcmp_lo vthlo VCTRL CKDIV nbias qlo VDD VSS charge_pump_comparator
Np_hi1 qhib qhi VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: light load on the latch
Nn_hi1 qhib qhi VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: light load on the latch
Np_hi2 VHI qhib VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: drives the control logic
Nn_hi2 VHI qhib VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: drives the control logic
Np_lo1 qlob qlo VDD VDD pmos_slvt l=20n nfin=1 $ 1 fin: light load on the latch
Nn_lo1 qlob qlo VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin: light load on the latch
Np_lo2 VLO qlob VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: drives the control logic
Nn_lo2 VLO qlob VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: drives the control logic
Cw_qhi qhi VSS {wire_c}
Cw_qhib qhib VSS {wire_c}
Cw_qlo qlo VSS {wire_c}
Cw_qlob qlob VSS {wire_c}

.ends charge_pump
