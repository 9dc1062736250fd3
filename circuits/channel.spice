* ---------------------------------------------------------------------------
* channel.spice    amplifier and channel top levels
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* amplifier_core: every analog block and the wire estimates, loops open
* ---------------------------------------------------------------------------
* The three loops that close between the blocks are broken here into a port
* pair each, the driving side and the driven side, so that the loop bench
* probes the very amplifier that every other bench runs, wire estimates
* included:
*   outp, outn  to  fbp, fbn          the load's differential feedback, into gm3
*   bias_p      to  bias_p_network    the X common-mode loop, load to input network
*   cm_out      to  cm_gate           the OUT common-mode loop, its amplifier to gm2
* amplifier joins each pair. A wire estimate on a broken net sits on its
* driving side.
.subckt amplifier_core inp inn outp outn fbp fbn bias_p bias_p_network cm_out cm_gate
+ short segment15 segment14 segment13 segment12 segment11 segment10 segment9 segment8
+ segment7 segment6 segment5 segment4 segment3 segment2 segment1 trim5 trim4 trim3 trim2
+ trim1 trim0 comparator_clock decision vdd vss

Xbias bias_n vdd vss bias

Xinput inp inn gp_n gp_p gn_n gn_p bias_n bias_p_network short vdd vss input_network

Xgm gp_n gp_p gn_n gn_p xp xn segment15 segment14 segment13 segment12 segment11
+ segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3 segment2
+ segment1 vdd vss transconductor

Xload xp xn outp outn fbp fbn cm_out cm_gate bias_n bias_p short vdd vss load

Xtrim outp outn trim5 trim4 trim3 trim2 trim1 trim0 bias_n vdd vss trim_dac

Xcomparator outp outn comparator_clock decision vdd vss comparator

* wire estimates between the blocks
* Routes of the floorplan at 0.2 fF per um, until the assembly is drawn.
Cwgpn gp_n   vss 12f   $ 60 um
Cwgpp gp_p   vss 12f
Cwgnn gn_n   vss 12f
Cwgnp gn_p   vss 12f
Cwxp  xp     vss 8f    $ 40 um
Cwxn  xn     vss 8f
Cwop  outp   vss 12f   $ 60 um to the comparator and the pins
Cwon  outn   vss 12f
Cwbn  bias_n vss 30f   $ 150 um
Cwbp  bias_p vss 30f
Cwcm  cm_out vss 16f   $ 80 um from the OUT loop's amplifier to gm2's gate resistors
.ends amplifier_core

* ---------------------------------------------------------------------------
* amplifier: the core with every loop closed, digital lines as pins
* ---------------------------------------------------------------------------
* Inside an instance XAMP, bias_p and cm_bias are XAMP.bias_p and
* XAMP.cm_bias, and every other node is XAMP.xcore.NAME.
.subckt amplifier inp inn outp outn short segment15 segment14 segment13 segment12
+ segment11 segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3
+ segment2 segment1 trim5 trim4 trim3 trim2 trim1 trim0 comparator_clock decision vdd vss

Xcore inp inn outp outn outp outn bias_p bias_p cm_bias cm_bias short segment15
+ segment14 segment13 segment12 segment11 segment10 segment9 segment8 segment7 segment6
+ segment5 segment4 segment3 segment2 segment1 trim5 trim4 trim3 trim2 trim1 trim0
+ comparator_clock decision vdd vss amplifier_core
.ends amplifier

* ---------------------------------------------------------------------------
* channel: amplifier with its calibration logic
* ---------------------------------------------------------------------------
.subckt channel inp inn outp outn gain3 gain2 gain1 gain0 enable clk done vdd vss

Xamplifier inp inn outp outn short segment15 segment14 segment13 segment12 segment11
+ segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3 segment2
+ segment1 trim5 trim4 trim3 trim2 trim1 trim0 comparator_clock decision vdd vss amplifier

Xlogic clk enable decision gain3 gain2 gain1 gain0 short segment15 segment14 segment13
+ segment12 segment11 segment10 segment9 segment8 segment7 segment6 segment5 segment4
+ segment3 segment2 segment1 trim5 trim4 trim3 trim2 trim1 trim0 comparator_clock done
+ vdd vss calibration_logic
.ends channel
