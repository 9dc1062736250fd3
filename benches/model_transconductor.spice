* ---------------------------------------------------------------------------
* model_transconductor.spice    array admittances at the 16 codes
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4 klu

* Gates and X are held at the channel's operating point. The gate sources
* drive the differential mode in the first sweep of a code and X's in the
* second.
vsupply vdd  0    {vdd}
vgpn    gp_n 0    dc {op_gp_n} ac 0.5
vgpp    gp_p 0    dc {op_gp_p} ac 0.5
vgnn    gn_n 0    dc {op_gn_n} ac 0.5 180
vgnp    gn_p 0    dc {op_gn_p} ac 0.5 180
vxp     xp   0    dc {op_xp}   ac 0
vxn     xn   0    dc {op_xn}   ac 0 180

Xgm gp_n gp_p gn_n gn_p xp xn segment15 segment14 segment13 segment12 segment11
+ segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3 segment2
+ segment1 vdd 0 transconductor
vseg1  segment1  0 0
vseg2  segment2  0 0
vseg3  segment3  0 0
vseg4  segment4  0 0
vseg5  segment5  0 0
vseg6  segment6  0 0
vseg7  segment7  0 0
vseg8  segment8  0 0
vseg9  segment9  0 0
vseg10 segment10 0 0
vseg11 segment11 0 0
vseg12 segment12 0 0
vseg13 segment13 0 0
vseg14 segment14 0 0
vseg15 segment15 0 0

* differential current into the held X nodes, for .noise
bxnoise xnoise 0 v = i(vxp) - i(vxn)

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $segment <= $code
      alter vseg$segment dc = $&supply
    else
      alter vseg$segment dc = 0
    end
  end

* currents into the array, differential over the driven difference
  alter vgpn acmag = 0.5
  alter vgpp acmag = 0.5
  alter vgnn acmag = 0.5
  alter vgnp acmag = 0.5
  alter vxp acmag = 0
  alter vxn acmag = 0
  ac dec 10 100e6 400e6
  let gate = -(i(vgpn) + i(vgpp) - i(vgnn) - i(vgnp))
  let x = -(i(vxp) - i(vxn))
  wrdata transconductor_gate_code{$code}.txt gate x
  destroy

  alter vgpn acmag = 0
  alter vgpp acmag = 0
  alter vgnn acmag = 0
  alter vgnp acmag = 0
  alter vxp acmag = 0.5
  alter vxn acmag = 0.5
  ac dec 10 100e6 400e6
  let gate = -(i(vgpn) + i(vgpp) - i(vgnn) - i(vgnp))
  let x = -(i(vxp) - i(vxn))
  wrdata transconductor_x_code{$code}.txt gate x
  destroy
end

* noise current into X at the top code, which the loop leaves set
* KLU has no noise analysis in this ngspice, so the sparse solver takes it.
option sparse
noise v(xnoise) vgpn lin 1 200e6 200e6
let density = onoise_spectrum
echo "transconductor_noise_x = $&density"
.endc
