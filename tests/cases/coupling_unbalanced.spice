* coupling_unbalanced.spice    test netlist for measure.coupling, written by hand
.subckt transconductor gp_n gp_p gn_n gn_p xp xn vdd vss
X0 xn gp_n source vss sg13_lv_nmos w=0.3u l=0.13u
C0 gp_n xp 12f
C1 xn gp_n 2.0e-15
C2 gp_n xn 1.5f
C3 gp_p xp 3f
C4 xn gp_p 7fF
C5 gn_n xp 0.5f
C6 gn_n xn 500a
C7 gn_p xp 0.004p
C8 gn_p xn
+ 1f
C9 xp xn 100f
C10 gp_n vss 30f
.ends transconductor

.subckt other gp_n xp
C0 gp_n xp 1p
.ends other
