* Receiver: CKIN to the line's true and complement inputs and the divider clock

.subckt receiver_inv a y VDD VSS n=2 p=2
Np y a VDD VDD pmos_slvt l=20n nfin={p} $ set per instance
Nn y a VSS VSS nmos_slvt l=20n nfin={n} $ set per instance
.ends receiver_inv

.subckt receiver CKIN REFL REFLB REFD VDD VSS

* input buffer
Xin CKIN a VDD VSS receiver_inv n=4 p=5 $ drives both halves and the divider branch; the fifth P fin centres the threshold for duty

* true half
Xt1 a b VDD VSS receiver_inv n=2 p=3 $ 3 P fins: rising b keeps pace with the pass gate at ss_hot
Xt2 b c VDD VSS receiver_inv n=3 p=3 $ 3 fins: fan-out 2 into the driver
Xt3 c REFL VDD VSS receiver_inv n=4 p=4 $ 4 fins: 1.5 fF load with a fast edge

* complement half
Np_pass bb VSS a VDD pmos_slvt l=20n nfin=2 $ always-on pass gate stands in for one inversion
Nn_pass bb VDD a VSS nmos_slvt l=20n nfin=2 $ always-on pass gate stands in for one inversion
Xc2 bb cb VDD VSS receiver_inv n=3 p=3 $ mirror of Xt2
Xc3 cb REFLB VDD VSS receiver_inv n=4 p=4 $ mirror of Xt3

* cross-coupled pair pulls the two halves together
Xk1 c cb VDD VSS receiver_inv n=2 p=2 $ 2 fins: skew under 0.25 ps at tt, ss_hot, ff_cold; below the 3-fin drivers
Xk2 cb c VDD VSS receiver_inv n=2 p=2 $ 2 fins: skew under 0.25 ps at tt, ss_hot, ff_cold; below the 3-fin drivers

* divider branch, inverted from CKIN (the divider's phase does not matter)
Xd1 a d VDD VSS receiver_inv n=1 p=1 $ 1 fin: keeps the divider load off node a
Xd2 d REFD VDD VSS receiver_inv n=2 p=2 $ 2 fins: divider clock gates

* wiring
Cw_a a VSS {wire_c}
Cw_b b VSS {wire_c}
Cw_bb bb VSS {wire_c}
Cw_c c VSS {wire_c}
Cw_cb cb VSS {wire_c}
Cw_d d VSS {wire_c}

.ends receiver
