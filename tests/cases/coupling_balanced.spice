* coupling_balanced.spice    test netlist for measure.coupling, written by hand
.subckt transconductor gp_n gp_p gn_n gn_p xp xn vdd vss
C0 gp_n xp 10f
C1 gp_n xn 9f
C2 gp_p xp 10f
C3 gp_p xn 11f
C4 gn_n xp 6f
C5 gn_n xn 9f
C6 gn_p xp 5f
C7 gn_p xn 4f
.ends transconductor
