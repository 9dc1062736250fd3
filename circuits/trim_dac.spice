* ---------------------------------------------------------------------------
* trim_dac.spice    6-bit current-steering offset trim
* ---------------------------------------------------------------------------

.subckt trim_dac outp outn trim5 trim4 trim3 trim2 trim1 trim0 bias_n vdd vss

* ---------------------------------------------------------------------------
* unit reference
* ---------------------------------------------------------------------------
* The reference copies bias_n with four unit-density devices, two stacks of
* two in series. Together they carry about 13 uA at typ, a little under a
* single unit device, and they average four mismatch draws, which holds the
* full-scale spread to about 9 % sigma against 20 % for one device. A unit
* PMOS, four times a diode element, carries a third of the reference, about
* 3.6 uA at typ with its drain at the output, which puts 63 units near
* 225 uA of full scale, enough to cover 4 sigma of the output offset at every
* corner. Units are 2 um wide and 4 um long, so the cell nodes that an on
* switch hands to the output stay small.

xmrefa1  gate_p bias_n refa   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unit geometry, so the copy tracks bias_n
xmrefa2  refa   bias_n vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrefb1  gate_p bias_n refb   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrefb2  refb   bias_n vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpdiode gate_p gate_p vdd vdd  sg13_lv_pmos w=0.5u l=4u m=12 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 12 quarter units in parallel

* ---------------------------------------------------------------------------
* binary sources and steering switches
* ---------------------------------------------------------------------------
* Each cell sources its weight into outp when its bit is high and into outn
* when it is low. The switches sit in triode with their gates at a rail and
* are widened only for the upper bits, because every switch drain loads an
* output.

xmsrc5   cell5  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 32 units
xinv5    trim5_n trim5 vdd vss  sg13g2_inv_1
xmswp5   outp   trim5_n cell5 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 65 uA
xmswn5   outn   trim5   cell5 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

xmsrc4   cell4  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 units
xinv4    trim4_n trim4 vdd vss  sg13g2_inv_1
xmswp4   outp   trim4_n cell4 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 32 uA
xmswn4   outn   trim4   cell4 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

xmsrc3   cell3  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 units
xinv3    trim3_n trim3 vdd vss  sg13g2_inv_1
xmswp3   outp   trim3_n cell3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 17 uA
xmswn3   outn   trim3   cell3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

xmsrc2   cell2  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 units
xinv2    trim2_n trim2 vdd vss  sg13g2_inv_1
xmswp2   outp   trim2_n cell2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswn2   outn   trim2   cell2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmsrc1   cell1  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 units
xinv1    trim1_n trim1 vdd vss  sg13g2_inv_1
xmswp1   outp   trim1_n cell1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswn1   outn   trim1   cell1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmsrc0   cell0  gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u       as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
xinv0    trim0_n trim0 vdd vss  sg13g2_inv_1
xmswp0   outp   trim0_n cell0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswn0   outn   trim0   cell0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------------------
* common-mode sink
* ---------------------------------------------------------------------------
* Seven units feed a two-element diode and each side sinks nine elements, so
* each side removes exactly 31.5 of the 63 units that the cells source. Few,
* long elements keep the drain capacitance on the outputs small.

xmsrcref gate_n gate_p vdd  vdd  sg13_lv_pmos w=2u   l=4u m=7  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 7 units into the sink diode
xmndiode gate_n gate_n vss  vss  sg13_lv_nmos w=2u   l=4u m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.5 units an element
xmsinkp  outp   gate_n vss  vss  sg13_lv_nmos w=2u   l=4u m=9  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 31.5 units, L = 4 um for output conductance
xmsinkn  outn   gate_n vss  vss  sg13_lv_nmos w=2u   l=4u m=9  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own instance, so the sides mismatch

.ends trim_dac
