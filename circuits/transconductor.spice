* ---------------------------------------------------------------------------
* transconductor.spice    current-steering unit array, 15 segments
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* unit cell
* ---------------------------------------------------------------------------
* Four split-gate inverters. Exactly one pair conducts, so X sees the same
* drain capacitance and conductance at every code.
.subckt transconductor_unit gp_n gp_p gn_n gn_p xp xn en enb vdd vss

* forward pair: gp to xn, gn to xp
XMfn1 xn gp_n sfn vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 15 uA at 50 uA/um
XMfp1 xn gp_p sfp vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ Wp = 2 Wn
XMfn2 xp gn_n sfn vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfp2 xp gn_p sfp vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMfen sfn en  vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u   $ 30 uA for the pair
XMfep sfp enb vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* inverted pair: gp to xp, gn to xn
XMin1 xp gp_n sin vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip1 xp gp_p sip vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin2 xn gn_n sin vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip2 xn gn_p sip vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMien sin enb vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMiep sip en  vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
.ends transconductor_unit

* ---------------------------------------------------------------------------
* unit groups
* ---------------------------------------------------------------------------
.subckt transconductor_units2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_unit
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_unit
.ends transconductor_units2

.subckt transconductor_units3 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units2
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_unit
.ends transconductor_units3

.subckt transconductor_units4 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units2
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units2
.ends transconductor_units4

.subckt transconductor_units5 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units4
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_unit
.ends transconductor_units5

.subckt transconductor_units7 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units5
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units2
.ends transconductor_units7

.subckt transconductor_units10 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units5
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units5
.ends transconductor_units10

.subckt transconductor_units14 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units7
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units7
.ends transconductor_units14

.subckt transconductor_units17 gp_n gp_p gn_n gn_p xp xn en enb vdd vss
Xu1 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units10
Xu2 gp_n gp_p gn_n gn_p xp xn en enb vdd vss transconductor_units7
.ends transconductor_units17

* ---------------------------------------------------------------------------
* segment driver
* ---------------------------------------------------------------------------
* enb from the first inverter and en from the second keep en and enb edges
* within one gate delay, so both pairs never conduct together for long.
.subckt transconductor_driver segment en enb vdd vss
XMn1 enb segment vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u   $ 60 fF load at segment 15
XMp1 enb segment vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMn2 en  enb     vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMp2 en  enb     vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
.ends transconductor_driver

* ---------------------------------------------------------------------------
* array
* ---------------------------------------------------------------------------
.subckt transconductor gp_n gp_p gn_n gn_p xp xn segment15 segment14 segment13 segment12
+ segment11 segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3
+ segment2 segment1 vdd vss

* always forward, 84 units
Xf1  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units17
Xf2  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units17
Xf3  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units17
Xf4  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units17
Xf5  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units14
Xf6  gp_n gp_p gn_n gn_p xp xn vdd vss vdd vss transconductor_units2

* segments, sizes of the code table
Xs1  gp_n gp_p gn_n gn_p xp xn en1  enb1  vdd vss transconductor_unit
Xs2  gp_n gp_p gn_n gn_p xp xn en2  enb2  vdd vss transconductor_unit
Xs3  gp_n gp_p gn_n gn_p xp xn en3  enb3  vdd vss transconductor_unit
Xs4  gp_n gp_p gn_n gn_p xp xn en4  enb4  vdd vss transconductor_units2
Xs5  gp_n gp_p gn_n gn_p xp xn en5  enb5  vdd vss transconductor_units2
Xs6  gp_n gp_p gn_n gn_p xp xn en6  enb6  vdd vss transconductor_units2
Xs7  gp_n gp_p gn_n gn_p xp xn en7  enb7  vdd vss transconductor_units3
Xs8  gp_n gp_p gn_n gn_p xp xn en8  enb8  vdd vss transconductor_units3
Xs9  gp_n gp_p gn_n gn_p xp xn en9  enb9  vdd vss transconductor_units4
Xs10 gp_n gp_p gn_n gn_p xp xn en10 enb10 vdd vss transconductor_units4
Xs11 gp_n gp_p gn_n gn_p xp xn en11 enb11 vdd vss transconductor_units5
Xs12 gp_n gp_p gn_n gn_p xp xn en12 enb12 vdd vss transconductor_units7
Xs13 gp_n gp_p gn_n gn_p xp xn en13 enb13 vdd vss transconductor_units10
Xs14 gp_n gp_p gn_n gn_p xp xn en14 enb14 vdd vss transconductor_units14
Xs15 gp_n gp_p gn_n gn_p xp xn en15 enb15 vdd vss transconductor_units17

* segment drivers
Xd1  segment1  en1  enb1  vdd vss transconductor_driver
Xd2  segment2  en2  enb2  vdd vss transconductor_driver
Xd3  segment3  en3  enb3  vdd vss transconductor_driver
Xd4  segment4  en4  enb4  vdd vss transconductor_driver
Xd5  segment5  en5  enb5  vdd vss transconductor_driver
Xd6  segment6  en6  enb6  vdd vss transconductor_driver
Xd7  segment7  en7  enb7  vdd vss transconductor_driver
Xd8  segment8  en8  enb8  vdd vss transconductor_driver
Xd9  segment9  en9  enb9  vdd vss transconductor_driver
Xd10 segment10 en10 enb10 vdd vss transconductor_driver
Xd11 segment11 en11 enb11 vdd vss transconductor_driver
Xd12 segment12 en12 enb12 vdd vss transconductor_driver
Xd13 segment13 en13 enb13 vdd vss transconductor_driver
Xd14 segment14 en14 enb14 vdd vss transconductor_driver
Xd15 segment15 en15 enb15 vdd vss transconductor_driver

.ends transconductor
