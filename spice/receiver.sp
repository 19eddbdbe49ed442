* Receiver: CKIN to the line's true and complement inputs and the divider clock

.subckt receiver_inv a y VDD VSS n=2 p=2
Np y a VDD VDD pmos_slvt l=20n nfin={p} $ set per instance
Nn y a VSS VSS nmos_slvt l=20n nfin={n} $ set per instance
.ends receiver_inv

* REFL and REFLB come out of two identical halves. Only the first step differs: the
* true half inverts node a and the complement half passes it through an always-on
* pass gate, which stands in for one inversion. Cross-coupled pairs after each stage
* pull the halves together, strongest at the outputs, so what is left of the split's
* skew and of the pass gate's corner drift is well under a picosecond.
.subckt receiver CKIN REFL REFLB REFD VDD VSS

* input buffer
Xin CKIN a VDD VSS receiver_inv n=6 p=8 $ drives the split and the divider branch; 14 fins are small beside the 60 fF pad

* split
Xt1 a b VDD VSS receiver_inv n=4 p=5 $ 4 fins through a 4-fin pass gate keep b and bb close before any coupling
Np_pass bb VSS a VDD pmos_slvt l=20n nfin=4 $ always-on pass gate, as strong as Xt1
Nn_pass bb VDD a VSS nmos_slvt l=20n nfin=4 $ always-on pass gate, as strong as Xt1
Xk1a b bb VDD VSS receiver_inv n=2 p=2 $ half of Xt1: evens out the split without a latch
Xk1b bb b VDD VSS receiver_inv n=2 p=2 $ same as Xk1a

* middle stage
Xt2 b c VDD VSS receiver_inv n=12 p=16 $ fan-out of 3 into the output stage
Xc2 bb cb VDD VSS receiver_inv n=12 p=16 $ same as Xt2
Xk2a c cb VDD VSS receiver_inv n=6 p=8 $ half of Xt2
Xk2b cb c VDD VSS receiver_inv n=6 p=8 $ same as Xk2a

* output stage
Xt3 c REFL VDD VSS receiver_inv n=24 p=32 $ 3 ps edges into the line's 56-fin first stage; size sets the skew sigma
Xc3 cb REFLB VDD VSS receiver_inv n=24 p=32 $ same as Xt3
Xk3a REFL REFLB VDD VSS receiver_inv n=12 p=15 $ half of Xt3; 15 P fins put the crossing at mid-supply at tt, ss_hot and ff_cold
Xk3b REFLB REFL VDD VSS receiver_inv n=12 p=15 $ same as Xk3a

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
