* ---------------------------------------------------------------------------
* model_output_offset.spice    output offset of one mismatch sample
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* X is held at the channel's level. gm2 is coupled from X, so the output's
* DC difference comes from the load's output side, the DAC and the OUT
* common-mode loop, which are all here with their next stages.
vsupply vdd     0 {vdd}
vxp     oxp     0 {op_xp}
vxn     oxn     0 {op_xn}
vbias   obias_n 0 {op_bias_n}
vshort  oshort  0 0
vtrim5  otrim5  0 {vdd}
vtrim   otrim   0 0
Xload   oxp oxn outp outn outp outn ocm ocm obias_n obias_p oshort vdd 0 load
Xtrim   outp outn otrim5 otrim otrim otrim otrim otrim obias_n vdd 0 trim_dac
Xcomp   outp outn 0 odecision vdd 0 comparator
rdec    odecision 0 10meg
Xsampp  outp 0 sampling_load
Xsampn  outn 0 sampling_load

.control
set num_threads=1
set numdgt=10
op
let out_diff_mv = (v(outp) - v(outn)) * 1e3
echo "out_diff_mv = $&out_diff_mv"
.endc
