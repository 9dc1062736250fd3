================================
Design review of the PGA channel
================================

The plan was reviewed before design work by reviewers who had no part in it and were given
only the requirements and the plan. Each finding below is a case that was shown to fail, with
its severity, the fix taken into the design or the reason for none, and the test or run that
covers it. A second reading of the plan and the requirements, with no simulation, added
DR14 to DR16. Results are from the schematic, at the typical corner unless the row names
other corners. The blocks have been run once at the four corners but not yet tuned for them,
and runs that have not been made are marked as not run.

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
       corners (0.606 to 0.761 mS/µm). ``ac`` bandwidth: 1088 MHz at slow_cold and 1035 MHz at
       slow_hot, 873 MHz at fast_cold, met.
   * - DR2
     - The array's capacitance per mS was taken as 5 fF, while X carries 13 to 20 fF per mS.
     - blocks bandwidth
     - gm2 into C_OUT is the bandwidth lever and the budgets were redone.
     - ``loop`` prints C_X, C_OUT, ζ and ω_n: C_X 368 fF, C_OUT 328 fF, ω_n 7.17 Grad/s and ζ 0.87 at typ (from sqrt(gm2·gm3/(C_X·C_OUT)) and g_X/(2·ω_n·C_X), not a fit). The first loop run gave
       C_X within 364 to 376 fF and ζ from 0.52 to 1.13 over the four corners.
   * - DR3
     - X's damping needed less conductance than the units' own gds, so ζ was near 1 and
       bandwidth fell to 0.6 GHz.
     - blocks bandwidth
     - Diode-connected loads at X make up g_X, with no negative conductance at X.
     - ``loop`` prints g_X, ζ and the phase margin: g_X 4.58 mS, ζ 0.87 and a differential phase margin of 97.7° at typ.
   * - DR4
     - A loop gain of 17 rested on a 5 % residue of cross-coupled cancellation, and ±25 % in
       gds/gm swung it from 8 to -60.
     - risks both gain rows
     - No cancellation at the output, gm3 tails cut the positive common-mode path, and the
       gain ratio is centred on the measured loop gain.
     - ``loop`` prints the loop gain and the output conductance: peak ``|T|`` of 2.13 and output conductance 0.60 mS at typ, from 1.79 to 3.44 over the corners in the first loop run. ``ac``:
       top-code gain 26.71 dB at typ and 26.05 to 28.47 dB over the corners, bottom-code gain 0.69 dB at typ and 2.45 dB at slow_cold, which misses the 2 dB limit and is listed as pending.
   * - DR5
     - The Miller argument used the DC gate-to-X gain, and 13 fF of gate-net coupling
       imbalance gives ±1°.
     - risks phase after extraction
     - Mirror-symmetric unit paths, extracted gate-net coupling to xp and xn within 8 fF.
     - ``make admittance`` on the extracted array at typ: gate-net coupling to xp less that to
       xn of 0.87, 0.07, -0.23 and 0.26 fF (gp_n, gp_p, gn_n, gn_p), forward coupling 0.45 fF,
       and a change of gate-net capacitance at 400 MHz from code 0 to code 15 of -4.2 to
       +3.5 fF (-10.6 to +8.8 µS). ``ac`` with the extracted array at typ: phase spread 0.013°.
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
     - ``make tone-calibration`` at typ and slow_cold: final code 31 with and without the tone at both corners, met. ``make short-resistance`` gives 39.7 Ω and 39.5 Ω at slow_cold for the two shorted pairs.
   * - DR8
     - Gate bias from an open-loop replica made X's common mode follow the replica's mismatch
       about 12 times, ±190 mV over 10 samples.
     - risks offset and function
     - Closed loops hold the X and OUT common modes through the PMOS gate bias, with the
       references made on chip.
     - ``make mismatch-dc`` (10 samples at typ): X common-mode error within ±15.8 mV and OUT within ±42.4 mV of the nominal sample, met. Other corners not run.
   * - DR9
     - A separately referenced trim DAC covered only ±3 mV at fast_cold.
     - minor
     - The DAC sits at the output and mirrors its unit current from the common reference.
     - Mismatch samples at fast_cold and slow_cold: not run.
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
     - ``calibration`` prints ``offset_mv`` and ``decision_ns_max``: offset after trim 0.08 to 0.55 mV over ten samples at typ, slowest decision 0.63 ns at typ; the comparator block bench gives 0.57 to 1.48 ns for a 1 mV input over the four corners and 3.7 mV of offset sigma.
   * - DR12
     - The whole-channel run with tones takes 7.5 to 12 CPU-minutes, near 120 minutes of CI
       on 2 cores.
     - risks the CI limit
     - Mismatch samples run on the calibration bench, every transient sets its largest step,
       and each run's CPU time is recorded.
     - CPU times at typ are in the design notes: ac about 5 min (16 operating points by gmin stepping), noise 25 s, loop 35 s (90 s at slow_cold), startup 100 s, calibration 300 s and channel 350 s of analysis time at typ. A whole `signoff run` took 22 min on 8 cores and 150 CPU-minutes.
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
     - ``calibration`` holds gain code 0 before enable and code 15 after it: with the code change carried by enable, the offset after trim is 0.08 to 0.55 mV over ten samples at typ. The largest offset before trim, 5.26 mV at the input, lies inside the DAC range of about ±6.6 mV at the input.
   * - DR15
     - Read as a peak loop gain, the common-mode row forbids the regulators' DC gain, and read
       as the gm2-gm3 path it leaves the regulators' stability unjudged.
     - risks a false pass
     - ``common_mode_gain_db`` is the peak of the positive gm2-gm3 common-mode path, and
       ``phase_margin_deg`` is the lowest margin of the differential loop and of both
       common-mode regulators.
     - ``loop``: at typ the lowest margin is the OUT loop's 68.2° (differential 97.7°, X loop 88.4°) and the gm2-gm3 common-mode path peaks at -10.5 dB. The first cut had 41.2° in the OUT loop, fixed by a lower-resistance sense divider.
   * - DR16
     - Gain, bandwidth and phase are bound to extracted transistors, but the models
       configuration judges the schematic, so 50 fF of routing imbalance could fail the phase
       row unseen.
     - risks phase after extraction
     - A configuration of kind analog for the transconductor, with the ac bench run on the
       extracted array at all four corners.
     - ``signoff run signoff/transconductor.toml``: no DRC violation, LVS match of 1980
       devices, and a top-code gain of 25.39 dB (fast_cold) to 27.95 dB (slow_cold) on the
       extracted array, 26.11 dB at typ. fast_cold misses 26 dB and is listed as pending. The
       16-code ``ac`` of ``signoff/pga.toml`` at typ on the extracted array gives 0.013° of
       phase spread and 868 MHz of bandwidth.
