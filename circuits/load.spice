* ---------------------------------------------------------------------------
* load.spice    inverter load with feedback and common-mode loops
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* tailed unit cell for gm3
* ---------------------------------------------------------------------------
* The transconductor's unit with tail sources in place of the enables. The
* inverted pair is kept, with its tails off, so gm3 loads X like the units.
.subckt load_unit gp_n gp_p gn_n gn_p xp xn tail_n tail_p vdd vss
XMfn1 xn gp_n sfn vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfp1 xn gp_p sfp vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMfn2 xp gn_n sfn vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfp2 xp gn_p sfp vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMftn sfn tail_n vss vss sg13_lv_nmos w=2.40u l=0.50u as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ 30 uA, long to hold it on 0.2 V
XMftp sfp tail_p vdd vdd sg13_lv_pmos w=4.80u l=0.50u as=1.632p ad=1.632p ps=10.28u pd=10.28u

XMin1 xp gp_n sin vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip1 xp gp_p sip vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin2 xn gn_n sin vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip2 xn gn_p sip vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMitn sin vss vss vss sg13_lv_nmos w=2.40u l=0.50u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMitp sip vdd vdd vdd sg13_lv_pmos w=4.80u l=0.50u as=1.632p ad=1.632p ps=10.28u pd=10.28u
.ends load_unit

* ---------------------------------------------------------------------------
* common-mode error amplifier
* ---------------------------------------------------------------------------
* PMOS pair on level-shifted inputs, so it works at 1.08 V with the sensed
* nodes near 0.3 V. The output follows inp.
.subckt load_cmamp inp inn out tail_p vdd vss
XMt  st tail_p vdd vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 4 uA tail
XM1a d1 inp st vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ halves in a common centroid
XM2a out inn st vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b out inn st vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b d1 inp st vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3  d1 d1 vss vss sg13_lv_nmos w=1.00u l=0.50u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4  out d1 vss vss sg13_lv_nmos w=1.00u l=0.50u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends load_cmamp

* ---------------------------------------------------------------------------
* load
* ---------------------------------------------------------------------------
.subckt load xp xn outp outn fbp fbn cm_out cm_gate bias_n bias_p short vdd vss

* local bias
XMb1  vbp   bias_n vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 60 uA from the reference
XMb2a vbp   vbp    vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ halves of 4.8 um
XMb2b vbp   vbp    vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMb3  vbtn  vbtn   vss vss sg13_lv_nmos w=2.40u l=0.50u as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ gm3 tail mirror
XMb4  vbtn  vbp    vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMb5  vbtp  vbtp   vdd vdd sg13_lv_pmos w=4.80u l=0.50u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMb6  vbtp  bias_n vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.48u pd=1.48u
XMb7  vbap  vbap   vdd vdd sg13_lv_pmos w=2.00u l=0.50u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ amplifier tails, 4 uA
XMb8  vbap  bias_n vss vss sg13_lv_nmos w=0.15u l=0.52u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb9  vbl   bias_n vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ X load PMOS bias, 60 uA
XMb10 vbl   vbl    vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ 25 uA/um, the units' PMOS density
XMb11 vb2n  vb2n   vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ gm2 NMOS bias, 60 uA at gm2's density
XMb12 vb2n  vbp    vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* gm3 gate bias: a pair replica at the unit density over 0.25 V of tail headroom
XMg1  vb3n  vb3n   r3n vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.48u pd=1.48u
Xrg1  r3n   vss    vss rhigh w=0.5e-6 l=2.6e-6 b=0
XMg2  vb3n  vbp    vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMg3  vb3p  vb3p   r3p vdd sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xrg2  vdd   r3p    vss rhigh w=0.5e-6 l=2.6e-6 b=0
XMg4  vb3p  bias_n vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.48u pd=1.48u

* ---------------------------------------------------------------------------
* gm2, X to OUT, coupled with about 25 ns
* ---------------------------------------------------------------------------
Xc2pn xp g2p_n cap_cmim w=18.3e-6 l=18.3e-6
Xc2pp xp g2p_p cap_cmim w=18.3e-6 l=18.3e-6
Xc2nn xn g2n_n cap_cmim w=18.3e-6 l=18.3e-6
Xc2np xn g2n_p cap_cmim w=18.3e-6 l=18.3e-6
Xr2pn g2p_n vb2n    vss rhigh w=0.5e-6 l=7.16e-6 b=1
Xr2nn g2n_n vb2n    vss rhigh w=0.5e-6 l=7.16e-6 b=1
Xr2pp g2p_p cm_gate vss rhigh w=0.5e-6 l=7.16e-6 b=1
Xr2np g2n_p cm_gate vss rhigh w=0.5e-6 l=7.16e-6 b=1
XM2pn outp g2p_n vss vss sg13_lv_nmos w=15u l=0.13u ng=6  as=3.6p ad=2.85p ps=22.88u pd=17.28u   $ 600 uA at 40 uA/um, wide for gm/gds
XM2pp outp g2p_p vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XM2nn outn g2n_n vss vss sg13_lv_nmos w=15u l=0.13u ng=6  as=3.6p ad=2.85p ps=22.88u pd=17.28u
XM2np outn g2n_p vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u

* gm2 short during calibration
* X and the feedback loop then cannot disturb the output while the trim is
* searched. Switch types as in the input short.
XMs2n g2p_n short_b g2n_n vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
XMs2p g2p_p short   g2n_p vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsbn short_b short vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=2u pd=2u
XMsbp short_b short vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* gm3, OUT back to X crossed, coupled with about 50 ns
* ---------------------------------------------------------------------------
* fbp and fbn are joined to outp and outn by the level above, and the
* OUT loop's cm_out to cm_gate, so that loop gains can be measured there.
Xc3pn fbp  g3p_n cap_cmim w=12.85e-6 l=12.85e-6
Xc3pp fbp  g3p_p cap_cmim w=12.85e-6 l=12.85e-6
Xc3nn fbn  g3n_n cap_cmim w=12.85e-6 l=12.85e-6
Xc3np fbn  g3n_p cap_cmim w=12.85e-6 l=12.85e-6
Xr3pn g3p_n vb3n vss rhigh w=0.5e-6 l=9.44e-6 b=5
Xr3nn g3n_n vb3n vss rhigh w=0.5e-6 l=9.44e-6 b=5
Xr3pp g3p_p vb3p vss rhigh w=0.5e-6 l=9.44e-6 b=5
Xr3np g3n_p vb3p vss rhigh w=0.5e-6 l=9.44e-6 b=5
Xg3a g3p_n g3p_p g3n_n g3n_p xp xn vbtn vbtp vdd vss load_unit
Xg3b g3p_n g3p_p g3n_n g3n_p xp xn vbtn vbtp vdd vss load_unit
Xg3c g3p_n g3p_p g3n_n g3n_p xp xn vbtn vbtp vdd vss load_unit
Xg3d g3p_n g3p_p g3n_n g3n_p xp xn vbtn vbtp vdd vss load_unit
Xg3e g3p_n g3p_p g3n_n g3n_p xp xn vbtn vbtp vdd vss load_unit

* ---------------------------------------------------------------------------
* X loads and X common-mode loop
* ---------------------------------------------------------------------------
* differential loads
* Split-gate inverters at the unit density, each gate coupled from its own
* drain with about 40 ns, kept short for start-up. The PMOS gates take vbl
* rather than bias_p, so that the X loop keeps a single path, through the
* units, where the loop bench breaks it. Their width centres the gain
* window, about 0.17 dB a unit inverter against 1.15 dB for a gm3 unit.
Xclpn xp  glp_n cap_cmim w=14.1e-6 l=14.1e-6
Xclpp xp  glp_p cap_cmim w=14.1e-6 l=14.1e-6
Xclnn xn  gln_n cap_cmim w=14.1e-6 l=14.1e-6
Xclnp xn  gln_p cap_cmim w=14.1e-6 l=14.1e-6
Xrlpn glp_n bias_n vss rhigh w=0.5e-6 l=9.49e-6 b=3
Xrlnn gln_n bias_n vss rhigh w=0.5e-6 l=9.49e-6 b=3
Xrlpp glp_p vbl    vss rhigh w=0.5e-6 l=9.49e-6 b=3
Xrlnp gln_p vbl    vss rhigh w=0.5e-6 l=9.49e-6 b=3
XMlpn xp glp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 15 uA, one unit inverter, the gain's vernier
XMlpp xp glp_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlnn xn gln_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlnp xn gln_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* common-mode-only load
* A pair of inverters with shared gates adds conductance for the common mode
* alone, and keeps the gm3-gm2 common-mode path low. Each gate net is coupled
* from xp and from xn by equal capacitors, so it sees the common mode whole
* and the difference not at all. Driven from xs instead, the load lost its
* effect above the divider's pole with its capacitors, near 50 MHz, and the
* drawn load's path rose 4 dB over the schematic's.
Xccpn xp    gcm_n  cap_cmim w=5.8e-6 l=5.8e-6
Xccnn xn    gcm_n  cap_cmim w=5.8e-6 l=5.8e-6
Xccpp xp    gcm_p  cap_cmim w=5.8e-6 l=5.8e-6
Xccnp xn    gcm_p  cap_cmim w=5.8e-6 l=5.8e-6
Xrcmn gcm_n bias_n vss rhigh w=0.5e-6 l=9.49e-6 b=3
Xrcmp gcm_p vbl    vss rhigh w=0.5e-6 l=9.49e-6 b=3
XMcpn xp gcm_n vss vss sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.44p ad=1.44p ps=16u pd=16u   $ 360 uA, about 3 mS of common-mode conductance
XMcpp xp gcm_p vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=24 as=2.88p ad=2.88p ps=30u pd=30u
XMcnn xn gcm_n vss vss sg13_lv_nmos w=7.2u l=0.13u ng=24 as=1.44p ad=1.44p ps=16u pd=16u
XMcnp xn gcm_p vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=24 as=2.88p ad=2.88p ps=30u pd=30u

* X common-mode loop
XMrn  vm vm vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ trip-point reference
XMrp  vm vm vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sensing at 0.6 of the common mode
Xrxp  xp  xs  vss rhigh w=0.5e-6 l=10e-6 b=0
Xrxn  xn  xs  vss rhigh w=0.5e-6 l=10e-6 b=0
Xrxs  xs  vss vss rhigh w=0.5e-6 l=7.5e-6 b=0
Xrvm  vm  vs  vss rhigh w=0.5e-6 l=9.66e-6 b=1
Xrvs  vs  vss vss rhigh w=0.5e-6 l=6.99e-6 b=3
Xax   xs  vs  bias_p vbap vdd vss load_cmamp m=2   $ slews 9 pF of PMOS gate nets at start-up

* ---------------------------------------------------------------------------
* OUT common-mode loop
* ---------------------------------------------------------------------------
* common-mode-only load
* Driven from the loop's sense node. Coupling it from outp and outn, as at X,
* would add 100 fF to each output and cost a sixth of the bandwidth.
Xcon  os    gco_n  cap_cmim w=14.1e-6 l=14.1e-6
Xcop  os    gco_p  cap_cmim w=14.1e-6 l=14.1e-6
Xrcon gco_n bias_n vss rhigh w=0.5e-6 l=9.49e-6 b=3
Xrcop gco_p vbl    vss rhigh w=0.5e-6 l=9.49e-6 b=3
XMopn outp gco_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u   $ 120 uA a side, about 1 mS of common-mode conductance
XMopp outp gco_p vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
XMonn outn gco_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMonp outn gco_p vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u

* The sense divider is kept near 15 kOhm Thevenin so that its pole with the
* amplifier's input and the drawn os line stays well above the loop's
* unity-gain frequency, near 48 MHz at fast_cold.
Xrop  outp os  vss rhigh w=0.5e-6 l=9.04e-6 b=1
Xron  outn os  vss rhigh w=0.5e-6 l=9.04e-6 b=1
Xros  os   vss vss rhigh w=0.5e-6 l=6.54e-6 b=1
Xrrt  vdd  rr  vss rhigh w=0.5e-6 l=8.86e-6 b=19
Xrrb  rr   vss vss rhigh w=0.5e-6 l=9.41e-6 b=7
Xao   os  rr  cm_out vbap vdd vss load_cmamp

.ends load
