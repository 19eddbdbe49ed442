Host figure: a 31-stage ring of kit-model inverters at the typical models, 2 ns
* CPU reference for comparing bench run times between hosts; it reads only the kit
.include {models}
.temp 25
vdd vdd 0 0.7

* ring
Nn0 n1 n0 0 0 nmos_rvt l=20n nfin=2
Np0 n1 n0 vdd vdd pmos_rvt l=20n nfin=2
c0 n1 0 0.5f
Nn1 n2 n1 0 0 nmos_rvt l=20n nfin=2
Np1 n2 n1 vdd vdd pmos_rvt l=20n nfin=2
c1 n2 0 0.5f
Nn2 n3 n2 0 0 nmos_rvt l=20n nfin=2
Np2 n3 n2 vdd vdd pmos_rvt l=20n nfin=2
c2 n3 0 0.5f
Nn3 n4 n3 0 0 nmos_rvt l=20n nfin=2
Np3 n4 n3 vdd vdd pmos_rvt l=20n nfin=2
c3 n4 0 0.5f
Nn4 n5 n4 0 0 nmos_rvt l=20n nfin=2
Np4 n5 n4 vdd vdd pmos_rvt l=20n nfin=2
c4 n5 0 0.5f
Nn5 n6 n5 0 0 nmos_rvt l=20n nfin=2
Np5 n6 n5 vdd vdd pmos_rvt l=20n nfin=2
c5 n6 0 0.5f
Nn6 n7 n6 0 0 nmos_rvt l=20n nfin=2
Np6 n7 n6 vdd vdd pmos_rvt l=20n nfin=2
c6 n7 0 0.5f
Nn7 n8 n7 0 0 nmos_rvt l=20n nfin=2
Np7 n8 n7 vdd vdd pmos_rvt l=20n nfin=2
c7 n8 0 0.5f
Nn8 n9 n8 0 0 nmos_rvt l=20n nfin=2
Np8 n9 n8 vdd vdd pmos_rvt l=20n nfin=2
c8 n9 0 0.5f
Nn9 n10 n9 0 0 nmos_rvt l=20n nfin=2
Np9 n10 n9 vdd vdd pmos_rvt l=20n nfin=2
c9 n10 0 0.5f
Nn10 n11 n10 0 0 nmos_rvt l=20n nfin=2
Np10 n11 n10 vdd vdd pmos_rvt l=20n nfin=2
c10 n11 0 0.5f
Nn11 n12 n11 0 0 nmos_rvt l=20n nfin=2
Np11 n12 n11 vdd vdd pmos_rvt l=20n nfin=2
c11 n12 0 0.5f
Nn12 n13 n12 0 0 nmos_rvt l=20n nfin=2
Np12 n13 n12 vdd vdd pmos_rvt l=20n nfin=2
c12 n13 0 0.5f
Nn13 n14 n13 0 0 nmos_rvt l=20n nfin=2
Np13 n14 n13 vdd vdd pmos_rvt l=20n nfin=2
c13 n14 0 0.5f
Nn14 n15 n14 0 0 nmos_rvt l=20n nfin=2
Np14 n15 n14 vdd vdd pmos_rvt l=20n nfin=2
c14 n15 0 0.5f
Nn15 n16 n15 0 0 nmos_rvt l=20n nfin=2
Np15 n16 n15 vdd vdd pmos_rvt l=20n nfin=2
c15 n16 0 0.5f
Nn16 n17 n16 0 0 nmos_rvt l=20n nfin=2
Np16 n17 n16 vdd vdd pmos_rvt l=20n nfin=2
c16 n17 0 0.5f
Nn17 n18 n17 0 0 nmos_rvt l=20n nfin=2
Np17 n18 n17 vdd vdd pmos_rvt l=20n nfin=2
c17 n18 0 0.5f
Nn18 n19 n18 0 0 nmos_rvt l=20n nfin=2
Np18 n19 n18 vdd vdd pmos_rvt l=20n nfin=2
c18 n19 0 0.5f
Nn19 n20 n19 0 0 nmos_rvt l=20n nfin=2
Np19 n20 n19 vdd vdd pmos_rvt l=20n nfin=2
c19 n20 0 0.5f
Nn20 n21 n20 0 0 nmos_rvt l=20n nfin=2
Np20 n21 n20 vdd vdd pmos_rvt l=20n nfin=2
c20 n21 0 0.5f
Nn21 n22 n21 0 0 nmos_rvt l=20n nfin=2
Np21 n22 n21 vdd vdd pmos_rvt l=20n nfin=2
c21 n22 0 0.5f
Nn22 n23 n22 0 0 nmos_rvt l=20n nfin=2
Np22 n23 n22 vdd vdd pmos_rvt l=20n nfin=2
c22 n23 0 0.5f
Nn23 n24 n23 0 0 nmos_rvt l=20n nfin=2
Np23 n24 n23 vdd vdd pmos_rvt l=20n nfin=2
c23 n24 0 0.5f
Nn24 n25 n24 0 0 nmos_rvt l=20n nfin=2
Np24 n25 n24 vdd vdd pmos_rvt l=20n nfin=2
c24 n25 0 0.5f
Nn25 n26 n25 0 0 nmos_rvt l=20n nfin=2
Np25 n26 n25 vdd vdd pmos_rvt l=20n nfin=2
c25 n26 0 0.5f
Nn26 n27 n26 0 0 nmos_rvt l=20n nfin=2
Np26 n27 n26 vdd vdd pmos_rvt l=20n nfin=2
c26 n27 0 0.5f
Nn27 n28 n27 0 0 nmos_rvt l=20n nfin=2
Np27 n28 n27 vdd vdd pmos_rvt l=20n nfin=2
c27 n28 0 0.5f
Nn28 n29 n28 0 0 nmos_rvt l=20n nfin=2
Np28 n29 n28 vdd vdd pmos_rvt l=20n nfin=2
c28 n29 0 0.5f
Nn29 n30 n29 0 0 nmos_rvt l=20n nfin=2
Np29 n30 n29 vdd vdd pmos_rvt l=20n nfin=2
c29 n30 0 0.5f
Nn30 n0 n30 0 0 nmos_rvt l=20n nfin=2
Np30 n0 n30 vdd vdd pmos_rvt l=20n nfin=2
c30 n0 0 0.5f

.ic v(n0)=0 v(n1)=0.7
.options method=trap klu
.tran 0.1p 2n uic

.control
run
meas tran period trig v(n0) val=0.35 rise=2 targ v(n0) val=0.35 rise=3
echo host_period = $&period
.endc
.end
