Design review
=============

The plan of the channel was reviewed before design work by reading it against the kit's model files, and a second set of cases was raised later from the plan and the specification alone. Every case below held for the plan as it then stood. Each row gives the failing case, its severity, the fix taken and the testbench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At balance the loop holds \|S21\| = pad ratio x \|1+Gamma_in\|. A pad set to 3.25 dB + 20 log\|1+Gamma_in\| doubles the match term instead of removing it (+1.7 dB at Sdd11 = -20 dB in phase).
     - high
     - Pad ratio 3.25 dB - 20 log\|1+Gamma_in\| at the typical settled code. The offset testbench subtracts the same designed balance.
     - ``calibration`` (gain from 2 Vout/Vemf, never from V(rf_out)/V(rf_in))
   * - R2
     - Gamma_in follows the rppd sheet resistance. With the 8 dB section in at ff_cold the input is 45 ohm a side and S21 settles 0.18 to 0.68 dB low.
     - high
     - det_pad ends in a high-pass section whose transfer moves with the passive corners as \|1+Gamma_in\| does.
     - ``sparam`` match_term_db, ``calibration`` at every corner
   * - R3
     - The amplifier's input reflection returns to the port through the attenuator twice. A -15 dB match moves the balance by up to 0.38 dB across the settled codes.
     - high
     - amp_pair input reflection at most -20 dB at 30 GHz at every corner. PTAT bias holds the top-gain spread under 3 dB, so the settled codes stay in a narrow range.
     - ``sparam`` match_term_db, ``block_amp``
   * - R4
     - Step errors of the sections add at carries. At 15 to 16 five sections toggle, and 0.08 dB each makes a 0.9 dB step and a -0.65 dB error.
     - high
     - Every channel step 0.5 +- 0.08 dB at every corner, all sections from one unit rppd.
     - ``sparam`` step_min_db and step_max_db
   * - R5
     - The kit draws npn13G2 area mismatch once per instance whatever Nx or m. One large detector device gives about 3.5 dB sigma of loop offset.
     - high
     - At least 24 separately instanced unit HBTs per detector, driven at 50 mV peak a side or more through identical step-up networks.
     - ``offset``, 30 fixed-seed samples (loop_offset)
   * - R6
     - A fixed output window of the detector cannot hold a PTAT current into rppd from -40 to 95 C.
     - medium
     - Output window stated as the preamplifier's input range and the HBTs' saturation, at least 0.7 V at ss_cold and 0.6 V at ss_hot.
     - ``detector`` output level at every corner
   * - R7
     - cal_done and tone_en moved one cycle ahead of the last write, and a tone gated by tone_en stopped before S21 could be taken.
     - medium
     - The last decision, cal_done and tone_en change on one edge. The testbench tone starts with tone_en and runs to the end of the run, at least 10 ns past cal_done.
     - ``calibration``
   * - R8
     - Three cycles a bit and a two-flop reset synchroniser put the last write on edge 18 against 16.
     - medium
     - Two cycles a bit, the latch fires on the falling edge 1.5 cycles after a write, and the sensing chain wakes for two cycles before the first trial: last write on edge 15 after reset release.
     - ``calibration`` settle_cycles, ``detector`` settle_ns
   * - R9
     - The pseudo-differential pair sees an open common-mode load through the output coils, and the Miller term makes each base negative (-33 mS). Differential mu cannot see the resulting oscillator.
     - high
     - rppd damping at the coils' common nodes, a common-mode mu row, a common-mode kick in the calibration run.
     - ``sparam`` mu_cm_min, ``calibration``
   * - R10
     - Five series switches lose 4.2 dB at typical and 5.3 dB at ss_hot, leaving 5.0 dB of top-code gain before extraction.
     - high
     - 0.5 and 1 dB sections as switched shunt arms with no series switch.
     - ``sparam`` top_gain_db, ``block_att``
   * - R11
     - Section phase errors move together over the corners and the amplifier's phase follows the attenuator's output impedance, for 8 to 13 degrees against 6.
     - medium
     - Each section's two states within +-0.5 degree at every corner, amplifier match as in R3.
     - ``sparam`` phase_spread_deg
   * - R12
     - A bisection offset run of 30 samples and five whole-channel transients overrun the 30-minute CI target.
     - medium
     - One 40 ns two-level transient a sample, and a CPU budget of 5 minutes a calibration corner.
     - CPU times in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The port table let rst_n rise 1 us after the supply while bias_ptat may take 5 us to start. A search run on an unbiased channel reads meaningless decisions and can lock code 31 with cal_done set.
     - high
     - rst_n must be held low until 10 us after vdd reaches 1.14 V (the port table states it). The controller cannot see the bias, so the rule sits with the system.
     - not built yet: a run from the supply ramp through calibration is on the pending list
   * - S2
     - rppd and cmim are separate corners. With rppd +10 % and cmim -10 % the pad's RC stays put while 20 log\|1+Gamma_in\| moves 0.4 dB, and the settled error reaches +0.65 dB. The sign-off corners pair res and cap in one direction.
     - high
     - Open. det_pad still ends in a series-cmim, shunt-rppd section, and with the detector's input in its shunt leg it runs near omega R C = 3.7 rather than 1.8. A series coil with the shunt rppd, which follows rppd alone, is the candidate fix.
     - not built yet: calibration at opposite res and cap corners is on the pending list
   * - S3
     - settle_us taken against the run's own final current passes when bias_ptat stays in its zero-current state, because the final value is then the leakage.
     - high
     - The start-up testbench compares against the intended operating-point current at that corner, and a ramp that ends outside 5 % of it fails.
     - ``startup``

Measurements of the first build
-------------------------------

The first build, whole channel at typical, was measured with plain .ac of the channel at 30 GHz at every code, with and without the input detector's tap, with transients at fixed codes under several integration settings, and with calibration transients. Each row gives the failing case found and the change made to the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - B1
     - bias_ptat was a weak-inversion beta multiplier, not PTAT. The amplifier ran 4.42 mA a side at ss_hot, 4.88 mA at tt and 7.40 mA at ff_hot, top-code gain spanned 2.8 to 9.5 dB over the corners and crossings, and at ss_hot the search ran out of range at code 31.
     - high
     - An npn13G2 delta-Vbe/R core, with the amplifier reference held within 5 % of its T/R law.
     - ``bias`` (project row), ``sparam`` and ``calibration`` at every corner, ``balance`` at the crossings
   * - B2
     - The input detector's resonant step-up loaded rf_in by 2.1 dB at 30 GHz and moved 20 log\|1+Gamma_in\| by 1.45 dB over the corners and crossings.
     - high
     - Each detector is driven through its own buffer, whose power comes from the supply.
     - ``balance`` port_term_span_db, ``sparam`` top_gain_db and s11_max_db
   * - B3
     - 20 log\|1+Gamma_in\| jumped 0.84 dB between codes 23 and 24 at tt even without the tap.
     - high
     - See C1.
     - ``balance`` loop steps at every corner and crossing
   * - B4
     - The calibration transient read the 30 GHz gain up to 0.95 dB low at ff_cold with gear and a 2 ps step, while tt read correctly. Converged reruns moved ff_hot from +0.58 to +0.98 dB.
     - high
     - Every RF transient uses one integration setting, shown against .ac at every corner.
     - ``tran_check`` (project rows tran_top and tran_mid), ``calibration``
   * - B5
     - Channel steps at 30 GHz were 0.42 to 0.80 dB at tt and 0.94 dB at a crossing, at the carries.
     - medium
     - Steps of 0.5 +- 0.06 dB near balance and 0.5 +- 0.1 dB elsewhere.
     - ``sparam`` step figures, ``balance`` near_step figures
   * - B6
     - CI took 57.5 minutes, of which the planted pad fault's rerun of the tt calibration took 19.
     - medium
     - Faults aim at short benches, the pad fault at the balance row.
     - CI time in the README
   * - B7
     - The README's results table was not the landed design's (5.08 against 5.33 dB of top-code gain).
     - low
     - The README's table is taken from the CI run and names it.
     - README
   * - B8
     - The compression sweep reached +20 dBm, 4.5 V peak across the input, where no sg13_lv device is rated.
     - low
     - The sweep stops at the devices' rating and says where.
     - ``compression`` (stretch)

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - C1
     - A shunt-only arm at the port changes only the port voltage, which the input detector also sees. Where bit 0 toggled, the loop's ratio moved 0.21 dB for a 0.46 dB change of S21, and at 23 to 24 it moved 1.43 dB for 0.80 dB.
     - high
     - Planned as bridged-T 0.5 and 1 dB sections. Built instead as shunt arms at the output of the 2 dB section, behind the 8, 4 and 2 dB pi sections, because two more series switches would have cost about 2 dB of top-code gain (see the design failures). The balance bench prints the steps that the loop sees.
     - ``balance`` loop steps and port_term_span_db, ``calibration``
   * - C2
     - A passive tap light enough for the port term cannot drive the detectors for the offset budget. At 0.8 dB of loading the first build's 0.69 dB of offset becomes at least 1.45 dB.
     - high
     - A buffer ahead of each detector, powered from the supply, with a high input impedance.
     - ``offset`` (30 samples), ``balance``, ``calibration`` power_mw
   * - C3
     - A PTAT current holds gm but not gm/(1+gm re). At gm re = 0.69 the effective gm spreads 3.7 dB over the corners, and ss_cold becomes the gain floor.
     - medium
     - gm re kept small in the pair, and the 15 to 16 carry held to the near-balance step tolerance.
     - ``bias``, ``sparam`` at every corner, ``balance``
   * - C4
     - The converged integrator costs 1.5 times the 22-minute calibration corner, and all benches come to about 285 CPU-minutes.
     - medium
     - A budget of 35 CPU-minutes a calibration corner, reset released on the first clock edge, and the measured CI time recorded.
     - CI time in the README

Measurements of the built design
--------------------------------

The design that first built the specification was measured from outside the project by plain .ac of the whole channel at 30 GHz at all codes, with the extracted core, at all 160 combinations of MOS corner, rppd, cmim and npn13G2 corner, temperature and supply. The plan's third revision answered these cases. The last column says what the design of this revision gives, from ``make sweep`` of commit b503a91 (extracted core, ``balance`` and ``sparam``) unless it names another run. In that sweep ``balance`` found no operating point at 4 of the 160 corners (sf MOS, 95 C, 1.14 V, bcs npn13G2; README, Whole corner space), so its figures cover 156 corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by, and where it stands
   * - H1
     - The predicted calibration missed +-0.5 dB at 14 of the 160 corners, in two families: -40 C and 1.26 V with bcs rppd, wcs cmim and a bcs npn13G2 (code 12, -0.80 to -0.83 dB), because the pad follows rppd only while cmim moves with it; and 95 C and 1.26 V with wcs rppd and a wcs npn13G2 (code 23, -0.56 to -0.88 dB), where the loop sees a 0.93 to 1.11 dB step at 23 to 24.
     - high
     - The whole corner space swept by ``make sweep``; its worst corners join the sign-off in ``signoff/sweep_balance.toml`` and ``signoff/sweep_rf.toml``. The pad gained a state leg on bit 4, and its series rppd was retrimmed for the sleeping sensing chain.
     - ``balance`` at 156 corners: -0.617 to +0.552 dB, 9 of them outside +-0.5 dB against 14 of 160 before, all at -40 C with rppd and cmim at opposite corners (project row balance_error, pending); the calibration transient holds the locked row at the five corners. Still open: the tap does not follow the port term against an element that follows no passive corner (see Loop tracking in the design failures).
   * - H2
     - The port term at the settled code ran from -0.20 to +0.78 dB over the 160 corners, 0.25 dB higher at codes 16 and up than at code 12.
     - high
     - The pad's state leg follows the 8 dB section's through state. Matched fine sections and a -22 dB amplifier input were tried and not landed.
     - ``balance`` port_term_db and its parts (sheet resistance held, switches held, attenuator alone), and the project row port_tracking: -0.617 to +0.427 dB over 156 corners, 96 of them outside +-0.10 dB (pending).
   * - H3
     - The loop's steps ran from 0.14 to 1.37 dB, so targets between the codes that the loop sees missed +-0.5 dB.
     - high
     - Matched fine sections tried and not landed (three attempts at each of the 8 dB step and the top-code loss, in the design failures); the residue is printed from the measured steps.
     - ``balance`` residue_min_db and the loop's steps beside S21's at every code; project row balance_residue: -0.461 to -0.044 dB over 156 corners, 35 of them below -0.30 dB (pending).
   * - H4
     - The range shrank to 13.7 dB at ff_hot and 13.9 dB at ss_hot, and the rms gain error across codes grew to 0.44 to 0.52 dB hot.
     - medium
     - None landed: a switch taking a small share of each section's loss needs the matched sections above.
     - ``sparam`` range_db and rms_gain_error_db; project rows range and rms_gain_error at the five corners: range 12.55 to 17.34 dB and rms gain error 0.07 to 0.83 dB over the 160 corners, 13.82 dB and 0.454 dB at ff_hot (pending).
   * - H5
     - The top-code gain spanned 4.83 to 12.02 dB, below the locked 5 dB at ss and sf MOS, 1.14 V, 95 C, wcs rppd, bcs cmim and a wcs npn13G2, and the phase spread reached 6.11 degrees.
     - high
     - The collector feed cut from 25 to 8 ohm; the 8 dB section's shunt cmim widened from 7.0 to 7.6 um for the phase after the buffers' stoppers.
     - ``sparam`` at the 160 corners: top-code gain 5.042 to 11.092 dB and phase spread at most 5.834 degrees over the 160 corners, within the locked rows.
   * - H6
     - The detector buffers drew 4.3 mW of the 17.2 mW at tt whether the loop ran or not.
     - low
     - The sensing chain sleeps while sense_en is low.
     - ``calibration`` power_mw and power_mission_mw, ``detector`` sense_mw and sense_sleep_mw: 17.52 mW in calibration mode and 12.98 mW in mission mode at tt (``signoff sim ... calibration --corner tt`` on the design of commit fde059d).

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by, and where it stands
   * - D1
     - A balance 0.25 dB above target left a residue down to -0.35 dB with a 0.6 dB loop step, and the budget came to -0.55 dB.
     - high
     - Balance 0.30 dB above target, the port term less its tracking within +-0.10 dB, the residue printed from the measured steps.
     - ``balance`` balance_offset_db, port_less_tracking_db and residue_min_db; project rows port_tracking and balance_residue, both pending.
   * - D2
     - An rppd-against-coil tap cannot follow the whole port term: the rppd unit is 29 % contact resistance, the 8 dB section's through state moves the port term -0.13 to +0.20 dB, and a -15 dB amplifier reflection returns as +-0.17 dB.
     - high
     - A state leg on bit 4 in the output pad (not a replica bypass in the tap, which cost the input chain 0.7 to 0.8 dB of drive); the -22 dB amplifier input was reached in the pair alone but left it 1.76 dB short of its 12.5 dB budget, and was not landed.
     - ``balance`` port-term parts; the tap that follows rppd against a fixed element is pending.
   * - D3
     - Shifted targets of +-6 dB are out of reach, and a gain table on top of the calibrated code is the attenuator's accuracy between codes.
     - medium
     - The accuracy of S21 at 1 to 12 codes below the settled code is printed and held to +-0.3 dB.
     - ``balance`` offset_error_min_db and offset_error_max_db; project rows offset_accuracy_low and offset_accuracy_high: -0.729 dB at ff_hot and +0.383 dB at ss_cold (CI run of commit b503a91), -1.164 to +0.963 dB over 156 corners (pending).
   * - D4
     - The top-code budget was not credible: 5.4 to 5.6 dB against the planned 6.5 dB floor.
     - high
     - Floor 5.5 dB and ceiling 12.5 dB as a project row; matched fine sections not landed because they cost the locked floor.
     - ``sparam`` top_gain_db; project row top_gain_window: 5.43 dB at ss_hot (CI run of commit b503a91) and 5.04 dB at the worst of the 160 corners (pending).
   * - D5
     - The locked power is taken from the calibration transient, where calibration mode with a 16 mW mission mode comes to about 20.8 mW.
     - medium
     - Both modes printed; the locked row takes calibration mode, the project row mission mode.
     - ``calibration`` power_mw and power_mission_mw at tt.
   * - D6
     - The detectors settled in 17.4 ns at ff_cold against 15 ns from write to decision, and waking the chain with the first trial bought nothing.
     - low
     - tone_en and sense_en rise on the first active edge, the first trial two edges later, the last write on edge 15.
     - ``calibration`` settle_cycles, ``detector`` wake_ns from sleep, the controller's testbench and reset test.
   * - D7
     - 326 CPU-minutes in 59.6 minutes of wall time; the model fault reran an 8-minute testbench at every corner.
     - low
     - The model fault aims at the gain path's model row; every RF transient at 1 ps, which ``tran_check`` holds within 0.05 dB.
     - CI time in the README.
   * - D8
     - The detector testbench took its level 20 ns after the step, so a 10 ns tail passed (36 ns at ff_cold).
     - high
     - Level read 100 ns after the step, 2 kohm base feeds and a 20 uA reference.
     - ``detector`` at every corner and crossing.
