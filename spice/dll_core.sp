* Ramtine DLL core: the eight blocks wired as one lane's receive clock

.subckt dll_core CKIN CKSAMP CKDIV EN PRESET FASTSEL BAND0 BAND1 BAND2 REGEN REGFAST
+ SELE0 SELE1 SELE2 SELE3 SELO0 SELO1 SELO2 SELO3
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16
+ VHI VLO CLKLOSS FLD1 FLD2 FLD3 FLD4 FLD5 FLD6 FLD7 FLD8 VDD VSS

* supply for the line
Xregulator VDD REGEN REGFAST VREG VSS regulator

* reference path
Xreceiver CKIN REFL REFLB REFD VDD VSS receiver
Xdivider REFD CKDIV VDD VSS divider

* delay line and loop
Xline REFL REFLB VCTRL BAND0 BAND1 BAND2 P0 P1 P2 P3 P4 P5 P6 P7 P8 P8D PS VREG VSS delay_line
Xdetector P0 P8D EN UP UPB DN DNB CLKLOSS VDD VSS phase_detector
Xpump UP UPB DN DNB PRESET FASTSEL CKDIV VCTRL VHI VLO VDD VSS charge_pump

* false-lock samplers
Xfalselock PS CKDIV P1 P2 P3 P4 P5 P6 P7 P8 FLD1 FLD2 FLD3 FLD4 FLD5 FLD6 FLD7 FLD8 VDD VREG VSS
+ false_lock_detector

* sampling clock, on the regulated supply but for its output driver
Xinterp P1 P2 P3 P4 P5 P6 P7 P8 SELE0 SELE1 SELE2 SELE3 SELO0 SELO1 SELO2 SELO3
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 BAND0 BAND1 BAND2 CKSAMP VDD VREG VSS
+ interpolator

* wire load on the nets between blocks
Cw_vreg VREG VSS {wire_c}
Cw_refl REFL VSS {wire_c}
Cw_reflb REFLB VSS {wire_c}
Cw_refd REFD VSS {wire_c}
Cw_vctrl VCTRL VSS {wire_c}
Cw_p0 P0 VSS {wire_c}
Cw_p1 P1 VSS {wire_c}
Cw_p2 P2 VSS {wire_c}
Cw_p3 P3 VSS {wire_c}
Cw_p4 P4 VSS {wire_c}
Cw_p5 P5 VSS {wire_c}
Cw_p6 P6 VSS {wire_c}
Cw_p7 P7 VSS {wire_c}
Cw_p8 P8 VSS {wire_c}
Cw_p8d P8D VSS {wire_c}
Cw_ps PS VSS {wire_c}
Cw_up UP VSS {wire_c}
Cw_upb UPB VSS {wire_c}
Cw_dn DN VSS {wire_c}
Cw_dnb DNB VSS {wire_c}
.ends dll_core
