* ---------------------------------------------------------------------------
* input_network.spice    coupling, gate bias and input short
* ---------------------------------------------------------------------------

.subckt input_network inp inn gp_n gp_p gn_n gn_p bias_n bias_p short vdd vss

* coupling, one capacitor per gate net
* 4 pF against about 0.45 pF of gates and extracted wiring keeps 0.9 of the
* signal
Xcpn inp gp_n cap_cmim w=51.6e-6 l=51.6e-6
Xcpp inp gp_p cap_cmim w=51.6e-6 l=51.6e-6
Xcnn inn gn_n cap_cmim w=51.6e-6 l=51.6e-6
Xcnp inn gn_p cap_cmim w=51.6e-6 l=51.6e-6

* gate bias
* About 8.5 kOhm with 4.4 pF keeps the high-pass corner near 4 MHz, and the
* PMOS gate nets' pole inside the X common-mode loop where it was with 2 pF
Xrpn gp_n bias_n vss rhigh w=0.5e-6 l=2.5e-6 b=0
Xrnn gn_n bias_n vss rhigh w=0.5e-6 l=2.5e-6 b=0
Xrpp gp_p bias_p vss rhigh w=0.5e-6 l=2.5e-6 b=0
Xrnp gn_p bias_p vss rhigh w=0.5e-6 l=2.5e-6 b=0

* input short
* The NMOS gate nets sit near 0.78 V at slow_cold, too high for an NMOS
* switch at 1.08 V, so they are shorted by a PMOS, and the PMOS gate nets
* (near 0.3 V there) by an NMOS.
XMsn gp_n short_b gn_n vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=34p ad=34p ps=280u pd=280u   $ 40 Ohm at slow_cold
XMsp gp_p short   gn_p vss sg13_lv_nmos w=72u  l=0.13u ng=16 as=12.2p ad=12.2p ps=100u pd=100u   $ 40 Ohm at slow_cold
XMbn short_b short vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp short_b short vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends input_network
