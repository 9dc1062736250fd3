================================
Design review of the PGA channel
================================

The plan was reviewed before design work by reviewers who had no part in it and were given
only the requirements and the plan. Each finding below is a case that was shown to fail, with
its severity, the fix taken into the design or the reason for none, and the test or run that
covers it. A second reading of the plan and the requirements, with no simulation, added
DR14 to DR16. A reading of the first cut's runs added DR17 to DR19, a review of the revised
plan DR20 to DR24, the calibration replay of the channel model DR25, and a review of the
signed-off channel DR26 to DR30, and the review of the gain over the whole supply and
temperature range DR36, DR37 and DR41 to DR46 (DR38 to DR40 and DR47 are not built yet). The results of DR1 to DR25 come from the ``signoff run`` of
each configuration that ``.ci/run`` made on commit 831dec7, with the transconductor's extracted
layout and the other blocks as schematics, unless a row says otherwise. The results of DR26 to
DR30 come from the runs that ``.ci/run`` made on a clean clone of commit 94bf212, with every
block drawn and extracted, and from the hand runs that they name, on the same design. Runs
that have not been made are marked as not run.

1. Findings
===========

The findings and their present state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, and result
   * - DR1
     - Inverters biased at their trip point keep 0.24 of typ gm at slow_cold with 0.13 µm
       channels, so bandwidth falls to 200 to 450 MHz.
     - blocks bandwidth
     - Split-gate inverters, AC-coupled, NMOS biased from a mirrored reference, PMOS from the
       common-mode loop of the node each stage drives.
     - ``make sweep``: unit gm at 50 µA/µm stays within -12 % and +11 % of typ over the four
       corners (0.606 to 0.761 mS/µm, schematic). ``ac`` lowest bandwidth: 721 MHz at slow_cold,
       762 MHz at slow_hot, 887 MHz at typ and 982 MHz at fast_cold, met.
   * - DR2
     - The array's capacitance per mS was taken as 5 fF, while X carries 13 to 20 fF per mS.
     - blocks bandwidth
     - gm2 into C_OUT is the bandwidth lever and the budgets were redone.
     - ``loop`` prints C_X, C_OUT, ζ and ω_n from sqrt(gm2·gm3/(C_X·C_OUT)) and
       g_X/(2·ω_n·C_X), not a fit. On the schematic C_X was 364 to 376 fF. With the extracted
       array the bench's C_X reads 1045 to 1083 fF and C_OUT 323 to 355 fF. The channel model
       puts the X and OUT pole pair at 676 MHz (slow_cold) to 879 MHz (fast_cold), and the
       lowest bandwidth is 721 MHz (see DR17 for ζ).
   * - DR3
     - X's damping needed less conductance than the units' own gds, so ζ was near 1 and
       bandwidth fell to 0.6 GHz.
     - blocks bandwidth
     - Loads at X make up g_X, with no negative conductance at X. They are biased by
       current since DR17.
     - ``loop`` prints g_X, ζ and the phase margins: g_X 3.91 mS at typ and 3.29 to 4.16 mS
       over the corners, differential phase margin 85° to 101°.
   * - DR4
     - A loop gain of 17 rested on a 5 % residue of cross-coupled cancellation, and ±25 % in
       gds/gm swung it from 8 to -60.
     - risks both gain rows
     - No cancellation at the output, gm3 tails cut the positive common-mode path, and the
       gain ratio is centred on the measured loop gain.
     - ``loop`` prints the loop gain: peak ``|T|`` of 2.36 at typ and 1.92 to 2.59 over the
       corners. ``ac``: top-code gain 27.26 dB at typ and 26.89 to 27.88 dB over the corners,
       bottom-code gain 0.87 to 1.86 dB, met.
   * - DR5
     - The Miller argument used the DC gate-to-X gain, and 13 fF of gate-net coupling
       imbalance gives ±1°.
     - risks phase after extraction
     - Mirror-symmetric unit paths, extracted gate-net coupling to xp and xn within 8 fF.
     - ``make admittance`` on the extracted array at typ: gate-net coupling to xp less that to
       xn of 0.87, 0.07, -0.23 and 0.26 fF (gp_n, gp_p, gn_n, gn_p), forward coupling 0.45 fF,
       and a change of gate-net capacitance at 400 MHz from code 0 to code 15 of -4.2 to
       +3.5 fF (-10.6 to +8.8 µS). ``ac`` with the extracted array at typ: phase spread 0.012°.
   * - DR6
     - With a registered set-up state, enable just after a clock edge gives done at 500 ns
       plus delays.
     - risks calibration time
     - Trim resets to mid-scale, enable drives the short and the top code at once, the MSB is
       decided in the first synchronised cycle and done rises with the LSB.
     - Logic testbench, enable phase swept over one period in 1 ns steps at every threshold
       code (3,201 calibrations): 0 failures, latest done 424.5 ns. ``calibration`` with
       enable just after a rising edge: 424.3 ns at typ and 424.25 to 424.28 ns at the four corners.
   * - DR7
     - At slow_cold the input short is a few kΩ against 318 Ω of coupling capacitor at
       100 MHz, so a 1 mV tone during calibration moves the trim by about 4 LSB.
     - risks offset
     - The short is a PMOS on the NMOS gate nets and an NMOS on the PMOS gate nets, sized for
       40 Ω at slow_cold.
     - ``make tone-calibration`` at typ and slow_cold (schematic array, 4 pF coupling, X
       resistor of 3.1 kΩ, before the trim DAC change): final code 31 with and without the
       tone at both corners, met. ``make short-resistance`` gives 39.7 Ω and 39.5 Ω at
       slow_cold for the two shorted pairs. The channel model (``model`` bench) puts the leak
       from the input to the output with both shorts closed at -33.6 dB (fast_cold) to -38.3 dB (slow_hot) of the top-code gain at the four
       corners, and at the
       crossings where the PMOS short reaches 51.5 Ω and 56.3 Ω (section 2) at -27.2 dB and
       -35.1 dB, so a 1 mV tone moves the trimmed offset by 0.044 mV at most.
   * - DR8
     - Gate bias from an open-loop replica made X's common mode follow the replica's mismatch
       about 12 times, ±190 mV over 10 samples.
     - risks offset and function
     - Closed loops hold the X and OUT common modes through the PMOS gate bias, with the
       references made on chip.
     - ``make mismatch-dc`` (10 samples at typ, slow_cold and fast_cold, schematic array, final
       design): X common-mode error within -26.7 to +26.2 mV and OUT within -29.6 to
       +48.9 mV of the nominal sample, met. The OUT error reaches 46.8 to 48.9 mV at the three
       corners, close to the 50 mV bound.
   * - DR9
     - A separately referenced trim DAC covered only ±3 mV at fast_cold.
     - minor
     - The DAC sits at the output and mirrors its unit current from the common reference.
     - ``make trim-range`` (10 calibration samples at slow_cold and fast_cold, schematic with
       the current-biased X loads and 2 pF coupling capacitors, first DAC): final codes 1 to 43
       at slow_cold and 5 to 37 at fast_cold, never 0 or 63, met. Sample 9 ended at code 1 at
       slow_cold, one code from the end of the range, which DR25 took up.
   * - DR10
     - A rail-driven sampling switch is off at slow_cold and hides the 200 fF, which can pass
       the bandwidth row falsely.
     - risks a false pass
     - Bootstrapped kit NMOS switch, 250 Ω or less at every corner.
     - Every bench prints ``switch_ron_ohm``: 89.6 Ω at typ, 110.4 Ω at slow_cold, 125.2 Ω at
       slow_hot and 73.0 Ω at fast_cold, met.
   * - DR11
     - The comparator's input pair sits near threshold at slow_cold, and a wrong trim at a
       slow corner failed no row.
     - risks function at slow corners
     - The input pair is chosen for the output's common mode, and the calibration bench
       prints the trimmed offset and the slowest decision.
     - ``calibration`` prints ``offset_mv`` and ``decision_ns_max``: offset after trim 0.02
       to 0.51 mV over ten samples at typ, slowest decision 0.80 ns there and 0.89 ns at
       slow_hot. The comparator block
       bench gives 0.57 to 1.48 ns for a 1 mV input over the four corners and 3.7 mV of offset
       sigma (schematic).
   * - DR12
     - The whole-channel run with tones takes 7.5 to 12 CPU-minutes, near 120 minutes of CI
       on 2 cores.
     - risks the CI limit
     - Mismatch samples run on the calibration bench, every transient sets its largest step,
       and each run's CPU time is recorded.
     - CPU times are in the design notes. In the final ``signoff run signoff/pga.toml``,
       made by ``.ci/run``, the analysis times were ac 94 to 452 s, noise 20 to 60 s, loop
       42 to 82 s, startup 149 to 167 s, calibration 252 to 366 s and channel 353 to 383 s,
       and the model bench takes 86 to 98 CPU-seconds a corner. ``.ci/run`` took 22.7 min of
       wall time and 120.6 CPU-minutes.
   * - DR13
     - Steps of two units cannot meet the 0.3 dB stretch row near nets 12 to 14 and 98 to 126.
     - minor (stretch)
     - None in this design. The stretch row stays printed as unmet.
     - ``ac`` prints ``step_error_db``: 0.448 dB at every corner, printed as a missed stretch row.
   * - DR14
     - With AC-coupled gm2 and gm3 the low-frequency closed-loop poles are near 1/(120 ns),
       and the top code's offset step from enable still rings at the MSB decision, so both
       first bits go the wrong way. A bench that starts at code 15 never sees it.
     - risks offset
     - gm2's gate nets are shorted differentially while the short is on, so neither X nor the
       feedback loop reaches the output during the search.
     - ``calibration`` holds gain code 0 before enable and code 15 after it: with the code
       change carried by enable, the offset after trim is 0.02 to 0.51 mV over ten samples at
       typ. The bench's operating point sees the logic's reset state, so the offset before trim
       is read settled: 0.34 to 6.08 mV.
   * - DR15
     - Read as a peak loop gain, the common-mode row forbids the regulators' DC gain, and read
       as the gm2-gm3 path it leaves the regulators' stability unjudged.
     - risks a false pass
     - ``common_mode_gain_db`` is the peak of the positive gm2-gm3 common-mode path, and
       ``phase_margin_deg`` is the lowest margin of the differential loop and of both
       common-mode regulators.
     - ``loop``: at typ the lowest margin is the X loop's 66.4° (differential 88.7°, OUT loop
       67.5°), and over the corners the OUT loop's 60.8° at fast_cold. The gm2-gm3 common-mode
       path peaks at -12.1 dB at typ and -11.3 dB at fast_cold. The first cut had 41.2° in the
       OUT loop, fixed by a lower-resistance sense divider.
   * - DR16
     - Gain, bandwidth and phase are bound to extracted transistors, but the models
       configuration judges the schematic, so 50 fF of routing imbalance could fail the phase
       row unseen.
     - risks phase after extraction
     - A configuration of kind analog for the transconductor, with the ac bench run on the
       extracted array at all four corners.
     - ``signoff run signoff/transconductor.toml``: no DRC violation, LVS match of 1980
       devices, and a top-code gain of 26.89 dB (slow_hot) to 27.88 dB (slow_cold) on the
       extracted array, 27.26 dB at typ. The 16-code ``ac`` of ``signoff/pga.toml`` on the
       extracted array gives at most 0.018° of phase spread (fast_cold) and at least 721 MHz of
       bandwidth (slow_cold).
   * - DR17
     - The X loads were trip-point diode inverters, the bias that DR1 ruled out. g_X moved
       from 2.31 mS (slow_cold) to 6.69 mS (fast_cold), the loop gain from 3.38 to 1.74, and
       the top-code gain from 28.47 to 26.05 dB, more than the 2.0 dB window of the fixed
       26.02 dB range.
     - failed gain_bottom at slow_cold
     - The X loads are split-gate inverters biased by current, with a silicided resistor
       between xp and xn whose temperature drift offsets the gain's, and a common-mode-only
       load. The coupling capacitors were raised to 4 pF for the extracted gate nets.
     - ``ac`` on the extracted array: top-code gain 26.89 dB (slow_hot) to 27.88 dB
       (slow_cold), 27.26 dB at typ, a spread of 0.99 dB after the X resistor was lengthened
       to 3.1 kΩ for the crossed corners (section 2), and bottom-code gain 0.87 to 1.86 dB, met
       with at least 0.14 dB of margin. ``loop``: g_X 3.29 to 4.16 mS (-16 % and +6 % of typ),
       loop gain 1.92 to 2.59. The channel model's X and OUT pole pair has ζ of 0.63 to 0.67
       over the corners (``model`` bench). The loop bench's formula reads 0.42 to 0.48 with the
       extracted C_X, because it keeps only g_X·C_OUT of the damping term (design note on the
       damping of the extracted array).
   * - DR18
     - At slow_cold a 100 MHz tone of 137 mV differential at the output had -38 dBc HD3, and
       no row bounds it.
     - no row
     - ``make linearity`` states the output amplitude at -40 dBc HD3.
     - ``make linearity`` (schematic array, final design): -40 dBc HD3 at 165 mV
       differential peak at typ and 126 mV at slow_cold. The first cut gave -38 dBc at 137 mV
       at slow_cold. The gain expands at larger amplitudes.
   * - DR19
     - The loop bench's operating point converged at slow_cold only through ngspice's
       transient fallback, which leaves a node unsettled.
     - risks a false pass
     - A shunt of 1 TΩ on every node holds the switched-off pairs' sources at -20 °C, and a
       10 MΩ pull-down on the idle comparator's decision starts its latch from a known state.
     - ``loop`` at the four corners: the operating point converges directly, with no
       transient fallback noted.
   * - DR20
     - The analog configuration of the transconductor could not run, because no locked
       limits file existed and the ac deck defined only the channel.
     - blocked the layout's checks
     - ``signoff/transconductor.toml`` lists the six leaf blocks, the five not drawn with
       ``layout = ""``, and runs ``benches/ac_top.sp`` at the top code alone.
     - ``signoff run signoff/transconductor.toml``: no DRC violation, LVS match of 1980
       devices and 23 ports, top-code gain 26.89 dB (slow_hot) to 27.88 dB (slow_cold), 27.26 dB
       at typ. The row stays open because the other five blocks have no layout, which is by
       design until every row stands. With every block drawn the configuration is
       ``signoff/amplifier.toml``, on a new locked limits file, and ends SIGNOFF PASS (DR26).
   * - DR21
     - The planted fault patched the transconductor's schematic, which the extracted netlist
       no longer reaches.
     - failed CI once the layout landed
     - The circuit fault is in the load, which stays schematic: the xp-xn resistor drawn ten
       times too short. The layout fault is a patch to the layout script.
     - Faults check of ``signoff/transconductor.toml``: the load fault drops the top-code gain
       to 23.85 to 24.14 dB at the four corners, and the layout fault (the NMOS switch gates on
       the other enable track) is caught by LVS. Faults check of ``signoff/pga.toml``: coupling
       capacitors drawn at 5.16 µm a side (input network) raise the input noise to 32.9 to
       46.2 nV/√Hz, caught by the noise row, and move the model's top-code gain from 27.24 to
       5.78 dB and its noise from 1.61 to 32.7 nV/√Hz at typ; a SAR that keeps the bit on a high decision (calibration logic) gives
       6402 failures in the logic testbench. Once every block was drawn, the X resistor's slip
       moved into the load's schematic and layout together, since LVS compares the length of
       series resistors, and drops the top-code gain to 23.84 to 24.29 dB. The coupling
       capacitor fault was withdrawn, because LVS compares capacitor sizes, and DR27 and DR28
       plant the circuit slips that replace it.
   * - DR22
     - A ring of dummy units would add 672 transistors, which LVS does not drop and which
       cost 29 % more per Newton iteration.
     - blocked the LVS match
     - Dummies are poly lines tied to the rails beside the outer columns, which form no
       device.
     - ``lvs``: 1980 devices, exactly the schematic's count.
   * - DR23
     - Extracted runs, layout checks, the model, the flow and their faults brought CI from 150
       to about 190 to 240 CPU-minutes.
     - CI over its limit on 2 cores
     - The analog configuration runs one code. The ac, calibration and channel benches run on
       KLU with fewer operating-point iterations, a longer largest step and shorter records,
       and the 16-code fault run in the models configuration was dropped.
     - ``.ci/run`` on a clean clone, with the model bench, the flow and four planted faults,
       took 120.6 CPU-minutes and 22.7 min of wall time. The CPU time of ``.ci/run`` is
       recorded with each landing.
   * - DR24
     - A bound of 8 fF per gate net on the coupling to xp and xn does not bound the forward
       coupling C_ff into X.
     - risks phase after extraction
     - The magnitude of C_ff at most 4 fF, and of each δg at most 8 fF.
     - ``make admittance`` on the extracted array: δg of 0.87, 0.07, -0.23 and 0.26 fF
       (gp_n, gp_p, gn_n, gn_p) and C_ff of 0.45 fF. ``ac`` phase spread on the extracted
       array at most 0.018°, and up to 0.13° over five mismatch samples at typ (``make mismatch-ac``).

   * - DR25
     - Replayed over 10,000 drawn offsets, the trim left 3 residuals above 2 mV, each at a rail
       code: the DAC covered ±163 mV at the output, 2.9 sigma of the 57 mV output offset.
     - risks offset (yield)
     - The DAC's unit current was raised from 4/33 to 4/26 of its reference, 109 µA of full
       scale, 3.6 sigma.
     - ``make replay`` (model at typ, offsets drawn from 10-sample mismatch runs of the
       amplifier and the comparator): residual 0.186, 0.452, 0.695 and 0.911 mV at the 50th,
       90th, 99th and 99.9th percentile, largest 1.04 mV, none above 2 mV. ``calibration``:
       offset after trim 0.02 to 0.51 mV over ten samples at typ.

   * - DR26
     - Wire estimates stood only on OUT, while the extracted array alone put 527 fF on xp, and
       the other blocks were schematics.
     - bandwidth and loop margins read optimistic
     - Every block is drawn and extracted. The nets between blocks carry estimates from the
       floorplan at the amplifier's top level (section 12 of the datasheet). The drawn load
       cost the OUT loop its margin (37.6° at fast_cold): cm_gate ran 85 fF of Metal2 beside
       two bias lines, and the sense divider's midpoint 21 fF. cm_gate was shortened to
       24.5 fF, its route became a top-level estimate, and the divider was halved.
     - ``signoff run signoff/amplifier.toml``: DRC and LVS of six blocks met, top-code gain
       27.03 dB at typ and 26.57 to 27.62 dB over the corners, SIGNOFF PASS. ``signoff/pga.toml``
       on every block extracted: lowest bandwidth 630 MHz at
       slow_cold, phase margin 58.0° at fast_cold, common-mode path -7.8 dB at fast_cold,
       noise 2.00 nV/√Hz at slow_hot, all met.
   * - DR27
     - No planted circuit fault moved a figure of the model in CI.
     - fault requirement met by hand only
     - The calibration replay runs in the model bench at every corner and its largest
       residual is the project row ``calibration_residual`` (2 mV). The slip of the trim
       DAC's reference taken from bias_p instead of bias_n, at the amplifier's top level, is
       planted against it.
     - faults check of ``signoff/pga.toml``: the slip takes the largest residual from 1.32 to
       5.68 mV at typ and to 6.94 and 6.20 mV at slow_cold and slow_hot, where the trim's
       reach falls below 1 sigma, caught. At fast_cold bias_p sits near bias_n and the
       residual stays 1.44 mV.
   * - DR28
     - The start-up row could not fail on a reference that never starts, and the 1 µs ramp
       starts the core through leakage.
     - self-bias start-up not shown
     - The bench prints the operating point at full supply and judges each node and the
       supply current against it, within a tolerance printed by the deck (1 %). A second case
       holds the core at zero current with the supply up and releases it at 100 ns.
     - ``startup`` at the four corners: the release case settles in 553 to 894 ns and the ramp
       in 188 to 751 ns, met. The start-up device's gate tied low in the schematic and the
       layout (LVS still matches) leaves bias_n at 0.19 to 0.24 V against 0.67 to 0.78 V and
       the supply current under 2 % of its own at every corner, so the row reads 1998 ns,
       caught by the faults check.
   * - DR29
     - Calibration at the slow and fast corners rested on typ, and the trim reached about
       2.8 sigma of the output offset at slow_cold.
     - a clipped trim at a slow corner failed no row
     - The model bench replays the search at every corner on that corner's own ten mismatch
       samples of the output offset and of the comparator. It reached about 2.5 sigma at
       fast_cold, so the DAC's reference diode was cut from 26 to 12 quarter units (full scale
       about 2.2 times wider). ``model_comparator_offset_mv`` was dropped, and the replay prints
       the samples' comparator offset mean and sigma.
     - model bench at the four corners: reach 6.8 to 9.1 sigma, largest residual 1.26 to
       1.49 mV, none above 2 mV, no code at a rail. ``make trim-range`` at slow_cold and
       fast_cold: final codes 23 to 35 and 26 to 34 over ten samples each, never 0 or 63.
   * - DR30
     - The gain window kept only 0.14 dB at slow_cold, and drawing the load moves C_X and C_OUT.
     - risks gain_bottom once the load is extracted
     - The X resistor was shortened from 2.95 kΩ to 2.3 kΩ (eight rsil pieces of 20 µm), which
       lowers the gain at every corner, most at slow_cold.
     - ``ac`` with every block extracted: top-code gain 26.57 dB at slow_hot (0.57 dB margin)
       and bottom-code gain 1.60 dB at slow_cold (0.40 dB margin), met with 0.3 dB at every
       corner. ``make crossed``: the fast_low_hot crossing misses both gain rows (25.69 and
       -0.33 dB), which the resistor cannot mend without the four corners' margins
       (``gain_window_crossed`` in the pending list). The other crossings hold both rows.
   * - DR36
     - The top-code gain spread over 1.99 dB inside the specification's ranges, and ff at
       1.08 V and 85 °C with bcs passives missed both gain rows (25.69 and -0.33 dB).
     - a binding row failed inside the ranges, out of CI's sight
     - A fifth corner, fast_hot, in both locked limits files. The analysis (design note on the
       gain range analysis) found the loop term carrying the spread through the units' and
       gm2's output conductance, gm3's tails out of saturation and the passives' corner at the
       hot, low-supply edge. The load was redesigned (design note on the designs for the gain
       range): gm3's tails at 0.5 µm, no X resistor, gm2 1.5 times wider on its own bias, a
       common-mode load at OUT, the X common-mode load coupled from both X nodes and the X
       loads cut to one unit inverter a side as the vernier.
     - ``ac`` with every block extracted (clean-clone run of commit 544e2f0): top-code gain
       26.33 dB (fast_hot) to 27.62 dB (slow_cold), bottom-code gain 0.31 to 1.60 dB, both rows
       met with 0.3 dB at the five corners. Hand runs at the seven crossings: 26.64 to 27.63 dB.
       The start-up misses its limit at two crossings, because the higher loop gain lets the
       output difference ring (design note on the start-up ring), listed as
       ``startup_crossed``.
   * - DR37
     - The loop bench built the amplifier from its blocks and left out the top level's wire
       estimates.
     - stability judged on a lighter circuit
     - The blocks and the wire estimates live once in ``amplifier_core``, whose ports include
       the three loop breaks, and the loop bench instantiates it.
     - ``loop`` at the five corners: lowest phase margin 65.8° (slow_cold), common-mode path -13.6 dB
       (slow_hot), clean-clone run of commit 544e2f0.
   * - DR41
     - CI took 197 CPU-minutes at four corners, and the fifth corner adds a quarter.
     - CI over its time
     - Start-up fault aimed at a short bias-only start-up row, channel record cut to its power
       window, KLU in the start-up and loop benches, source stepping in the ac and model
       benches, the calibration bench's largest step 0.7 ns (design note on bench CPU time).
     - ``.ci/run`` on a clean clone of commit 544e2f0: 42.8 minutes and 196 CPU-minutes (user
       193.0, sys 2.9) on 8 cores, with hand runs of the crossed corners and the plots sharing
       the machine, and 40.4 minutes and 195.5 CPU-minutes on commit ea408b9 with the machine
       otherwise quiet. The 150 CPU-minute budget is missed (``ci_budget`` in the pending list):
       the calibration bench's 15 runs took 5,392 s of analysis, the channel bench 1,620 s, the
       ac bench 576 s, the start-up bench 566 s and the faults 765 s of wall time.
   * - DR42
     - ``make`` on a fresh clone stopped because the layouts were not built.
     - the main job failed for a new user
     - The default target builds each block's GDS (``make gds``) before it simulates.
     - ``make`` on a fresh clone of commit ea408b9 with an empty HOME: exit 0 in 7.3 minutes,
       the GDS built and the channel at typ printed with its rows (27.28 dB, 8.50 mW).
   * - DR43
     - A loop gain of 5 cannot come from the X side, and the first plan for the gain range
       could not be built.
     - the first repair could not be built
     - Both routes were worked with the channel model on block runs before anything was built
       (design note on the gain range analysis). A cascoded output stage needs 1.66 V at
       fast_hot, a longer channel gives at most 1.8 to 1.9 times the intrinsic gain, and
       every tracking load that the gain budget allows widens the spread (2.08 to 3.64 dB).
       The built design raises the loop gain through gm2's width and the removed X resistor.
     - Analysis note; ``loop`` at the five corners (DR37).
   * - DR44
     - The common-mode path sat 13 to 15 dB under the loop's peak, so a higher loop gain would
       make it regenerative.
     - a higher loop gain breaks common-mode stability
     - A common-mode-only load at OUT, and the X common-mode load coupled from xp and xn
       instead of through the sense divider, whose pole near 50 MHz had left it without effect
       where the path peaks (design note on the common-mode load at X).
     - ``loop`` common_mode_gain_db at the five corners: -13.6 dB (slow_hot) to -15.8 dB (fast_cold), and at
       most -12.9 dB at the crossings, at the highest loop gain (3.41, fast_cold) included. The
       -10 dB target is met.
   * - DR45
     - One gm3 unit moves the gain by about 1.15 dB against a 1.40 dB window.
     - the window could not be centred
     - The X loads, split-gate inverters at the units' density, are the vernier: each unit
       inverter a side moves the gain by about 0.17 dB and tracks like the units. A half-size
       gm3 unit was run too and narrowed the spread only by lowering the gain.
     - the gain rows at the five corners and the crossings (DR36): 26.33 to
       27.63 dB, inside the 26.32 to 27.72 dB window with one X-load unit inverter a side.
   * - DR46
     - The CPU budgets disagreed: 170 for the single channel and 50 for the cascade made 220.
     - CI over its time
     - The single channel within 150 CPU-minutes at five corners, rows and faults timed apart.
     - As DR41: the single channel took 196 CPU-minutes, over its 150.

2. Crossed corners
==================

Each block's shortest bench was run once outside CI at the crossings of the specification's
supply, temperature and process ranges (``make crossed``, every block extracted, the design of
commit 94bf212). The locked corners are unchanged. The crossings are listed in the following
table with their misses against the specification's limits and the datasheet's worst-corner
design targets. Every other row of the 95 judged passed: gain, bandwidth and phase (ac), phase
margin and common-mode path (loop), start-up, bias start-up, input short, comparator decisions
and the trim DAC's figures.

.. list-table::
   :header-rows: 1
   :widths: 14 22 34 30

   * - crossing
     - process, supply, temperature, passives
     - result
     - action
   * - fast_low_hot
     - ff, 1.08 V, 85 °C, bcs
     - top-code gain 25.69 dB and bottom-code gain -0.33 dB, both rows missed. Bandwidth
       827 MHz, phase spread 0.012°, margin 67.1°.
     - Not mended. The X resistor moves this crossing together with the bottom code at
       slow_cold, and the design keeps 0.3 dB on both gain rows at the four corners (DR30).
       Listed as ``gain_window_crossed`` in the pending list.
   * - slow_cold_bcs
     - ss, 1.08 V, -20 °C, bcs
     - gain 26.95 and 0.94 dB, 736 MHz, 65.5°. Common-mode path -8.5 dB, over the -10 dB
       target and within the -6 dB limit.
     - none
   * - fast_cold_wcs
     - ff, 1.32 V, -20 °C, wcs
     - gain 27.61 and 1.60 dB, 690 MHz, 57.9°. Common-mode path -7.1 dB (target missed),
       start-up 931 ns (700 ns target missed, limit met). The input short's PMOS reaches 51.5 Ω
       against the 40 Ω target of DR7.
     - The short is not widened, because its capacitance would load the gate nets at every
       code. The channel model at this crossing puts the leak through both closed shorts at
       -27.2 dB (design of commit bc28588), so a 23 mV tone moves the trimmed offset by 1 mV.
   * - slow_fast
     - sf, 1.20 V, 27 °C, typ
     - gain 26.96 and 0.95 dB, 766 MHz, 65.3°. Common-mode path -8.6 dB and start-up 702 ns,
       both over their targets and within their limits.
     - none
   * - fast_slow
     - fs, 1.20 V, 27 °C, typ
     - gain 27.12 and 1.11 dB, 744 MHz, 65.3°. Common-mode path -8.9 dB (target missed). The
       input short's PMOS reaches 56.3 Ω against the 40 Ω target of DR7.
     - As for fast_cold_wcs. The model puts the leak at -35.1 dB (commit bc28588), so a 57 mV
       tone moves the trimmed offset by 1 mV.
