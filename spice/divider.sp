* Divider: REFD divided by 8 in three TSPC toggle stages

* One rising-edge TSPC flip-flop with its output fed back to its input, so it
* toggles on every rising CK. Plain TSPC leaves X, Y and OUT held by leakage
* alone in some clock states, and ngspice then often fails to find a DC
* operating point; weak keepers give those nodes a defined level at DC and hold
* them against leakage at 105 C. KB is the caller's inverted OUT, which closes
* the OUT keeper.
*
* Y gets a pull-up keeper only. A pull-down driven by OUT would fight the
* precharge, and at the rising edge it would discharge Y while OUT still holds
* its old value, so the stage would stop toggling.
.subckt divider_tspc CK OUT KB VDD VSS
Np1 s1 OUT VDD VDD pmos_slvt l=20n nfin=1 $ minimum: a few ps is ample
Np2 x CK s1 VDD pmos_slvt l=20n nfin=1 $ minimum: a few ps is ample
Nn3 x OUT VSS VSS nmos_slvt l=20n nfin=1 $ minimum: a few ps is ample
Np4 y CK VDD VDD pmos_slvt l=20n nfin=1 $ minimum: precharge only
Nn5 y x s2 VSS nmos_slvt l=20n nfin=1 $ minimum: a few ps is ample
Nn6 s2 CK VSS VSS nmos_slvt l=20n nfin=1 $ minimum: a few ps is ample
Np7 OUT y VDD VDD pmos_slvt l=20n nfin=1 $ minimum: loads are one buffer gate
Nn8 OUT CK s3 VSS nmos_slvt l=20n nfin=1 $ minimum: loads are one buffer gate
Nn9 s3 y VSS VSS nmos_slvt l=20n nfin=1 $ minimum: loads are one buffer gate

* keepers
Np_xi xb x VDD VDD pmos_slvt l=20n nfin=1 $ minimum: senses X for its keeper
Nn_xi xb x VSS VSS nmos_slvt l=20n nfin=1 $ minimum: senses X for its keeper
Np_xk x xb VDD VDD pmos_rvt l=40n nfin=1 $ rvt, double length: loses to the X drivers
Nn_xk x xb VSS VSS nmos_rvt l=40n nfin=1 $ rvt, double length: loses to the X drivers
Np_yk y OUT VDD VDD pmos_rvt l=40n nfin=1 $ rvt, double length: loses to the Y pull-down
Np_ok OUT KB VDD VDD pmos_rvt l=40n nfin=1 $ rvt, double length: loses to the OUT drivers
Nn_ok OUT KB VSS VSS nmos_rvt l=40n nfin=1 $ rvt, double length: loses to the OUT drivers

* wiring
Cw_s1 s1 VSS {wire_c}
Cw_x x VSS {wire_c}
Cw_xb xb VSS {wire_c}
Cw_y y VSS {wire_c}
Cw_s2 s2 VSS {wire_c}
Cw_s3 s3 VSS {wire_c}
.ends divider_tspc

.subckt divider REFD CKDIV VDD VSS

* divide by 2
Xs1 REFD q1 k2 VDD VSS divider_tspc
Np_b1 k2 q1 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: one stage of clock gates
Nn_b1 k2 q1 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: one stage of clock gates

* divide by 4
Xs2 k2 q2 k3 VDD VSS divider_tspc
Np_b2 k3 q2 VDD VDD pmos_slvt l=20n nfin=1 $ minimum: one stage of clock gates
Nn_b2 k3 q2 VSS VSS nmos_slvt l=20n nfin=1 $ minimum: one stage of clock gates

* divide by 8
Xs3 k3 q3 CKDIV VDD VSS divider_tspc
Np_out CKDIV q3 VDD VDD pmos_slvt l=20n nfin=3 $ 3 fins: 10 fF of flip-flop and comparator clocks
Nn_out CKDIV q3 VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins: 10 fF of flip-flop and comparator clocks

* wiring
Cw_q1 q1 VSS {wire_c}
Cw_k2 k2 VSS {wire_c}
Cw_q2 q2 VSS {wire_c}
Cw_k3 k3 VSS {wire_c}
Cw_q3 q3 VSS {wire_c}

.ends divider
