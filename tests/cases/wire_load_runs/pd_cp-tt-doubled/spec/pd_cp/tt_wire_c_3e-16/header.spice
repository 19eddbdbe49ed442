* tt_wire_c_3e-16
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param wire_c=3e-16
