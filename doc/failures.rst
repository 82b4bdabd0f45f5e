Design failures
===============

Each failure met while designing the channel is kept here with its cause and fix. Figures name the testbench and corner that showed them. They are from schematic simulation unless they say the extracted core.

Amplifier
---------

Unstable bare pair
   The npn13G2 pair alone at 5 mA a side has a stability factor of 0.22 at 30 GHz. A collector shunt rppd that lifts it above 1 takes most of the gain. Fixed with an rppd base stopper and 6.5 fF cmim cross-coupled from each collector to the opposite base, which neutralise the base-collector capacitance.

Oscillation at the fast corners
   With a 22 ohm base stopper ``block_amp`` gives mu of 0.80 (differential) and 0.73 (common mode) at ff_cold and 0.95 (common mode) at ff_hot. A 30 ohm stopper was stable at every corner in a trial but cost 1.6 dB of gain at tt and detuned the input match to -15 dB. The stopper went to 27 ohm with the input match redone around it, and later to 11 ohm with common-mode damping at the base tap (below).

Gain and match on the extracted core
   The wiring of the drawn core detuned the amplifier's input, and the channel read 3.9 dB of top-code gain at tt and 0.7 dB at ss_hot on the extracted core (``sparam``). Retuning the coils alone gained 0.3 dB. Fixed by a 13 um input cmim with 120 pH base coils and 200 pH collector coils, tuned on the extracted core, an 11 ohm base stopper and a reference multiplier of 200. The top-code gain is now 5.3 dB at ss_hot and 8.5 dB at tt, extracted.

Common-mode stability of the pair alone
   With the smaller stopper the cross-coupled neutralisation caps add to the base-collector capacitance in common mode, and the pair alone fell to a common-mode mu of 0.83 at ff_cold (``block_amp``, 15 to 70 GHz), although the channel stayed above 1.08. A capacitor alone at the base centre tap (0.77) or an RC at the collector tap (0.54 to 0.77) made it worse, and raising the base feed from 72 to 200 ohm gave 0.69. Fixed with 14 ohm and 150 fF in series from the base centre tap to vss, which only the common mode sees. The pair alone now holds 1.004 or more at every corner.

Mirror ratio
   The 10:1 area mirror gives 9.76 mA in the pair for 0.50 mA of reference at tt, because the pair's base current and the stopper drop are not in the reference. The reference current was trimmed through the bias resistor (27 to 30 um) rather than the area ratio.

Bias
----

Start-up check that cannot fail
   A weak-inversion beta-multiplier starts from leakage in simulation even with its start-up branch removed, so removing the branch does not prove that ``startup`` can fail. The testbench was shown to fail with a 1 Mohm leak that holds the core off, and to pass with the same leak and the real start-up branch.

Attenuator
----------

Switch loss and capacitance
   The sg13_lv switches give 0.60 to 0.74 kohm um of on-resistance at 1.2 V of gate drive, against the 0.45 kohm um of the budget, and each um of width adds 0.56 to 0.71 fF of junction capacitance to vss. Every bypass section loses 1.0 to 1.5 dB in its through state, and the top-code loss is 4.76 dB at tt in ``block_att`` against the 2.8 dB budget. No bypass width gave a top-code \|Sdd11\| better than -9.5 dB, and an isolated-body switch only reached -9.8 dB. The fine sections lost their series switches (below), and the amplifier's input network was retuned on the extracted core, which gives 5.3 dB of channel gain at ss_hot.

Shunt arms that follow the sheet resistance
   Pi sections hold their loss within 0.3 % for +-10 % of rppd sheet resistance, while plain shunt arms follow it almost one for one. The 3 to 4, 7 to 8 and 15 to 16 steps moved by about 0.13 dB over the corners. Fixed with a series cmim in each shunt arm, because cmim and rppd move together in every corner of the kit, and by giving each switch the same share of its section's loss so that on-resistance drift scales every step alike. ``block_att`` then holds every step within 0.5 +- 0.08 dB at the five corners.

Phase of the shunt sections
   Tuning every section alone to within 0.05 degree of phase between its states gave 4.3 degrees of spread in the chain at tt, because a shunt arm's phase depends on the impedance around it. The sections were tuned in the chain instead.

Fine sections the loop cannot see
   With the 0.5 and 1 dB shunt arms on the port, the loop's ratio moved 0.21 dB where bit 0 toggled a 0.46 dB step of S21, because the input detector sees the same change of port voltage. Bridged-T sections would hold the port in both states but add a series switch each, about 1 dB of top-code loss a section. The arms were moved to the output of the 2 dB section instead, where the through loss of the pi sections ahead hides most of their change from the port. On the extracted core the steps that the loop sees span 0.32 to 1.13 dB over the five corners (``balance``), against 0.36 to 0.87 dB of S21 (``sparam``).

Strip coupling of the bypass switches
   The kit's multi-finger switch couples about 3.2 fF between adjacent source and drain strips of a 9.6 um finger, which the device model does not hold. Across the 38.3 um bypass of the 8 dB section that made 12.7 fF, so the attenuating state led by about 7 degrees and the phase spread reached 6.8 degrees with the input match at -6.8 dB (``sparam`` on the extracted core, ss_cold and ss_hot). Cross-coupled caps across the section or a cap at the midpoint of a split arm corrected the phase but cost up to 1.4 dB of match and 0.7 dB of gain. Fixed by narrowing the bypass to 26.4 um, whose lost gain a smaller stopper recovered. The spread is now 3.7 to 4.9 degrees over the corners.

Phase spread at the slow-MOS fast-HBT crossing
   At mos_slow_hbt_fast the spread was 6.36 degrees (``sparam`` of the crossings configuration, extracted core), set by codes 15 and 16. The 1 dB arm's loaded state lagged 2.3 degrees, because the arm is capacitive (about 35 ohm of reactance against 110 ohm), where the 8 dB section already leads 1.7 degrees. Larger 8 dB or 4 dB arm cmims reached 5.97 to 6.10 degrees but moved the gain near code 12 at ff_cold, where the balance has the least margin. Fixed with a 14 um cmim and a 4.2 um switch in the 1 dB arm, which keep its step and the code-12 gain, for 3.0 to 5.7 degrees over the corners and crossings.

Steps on the extracted core
   The ground capacitance of the attenuator's inner nodes (9 to 12 fF each) and the retuned amplifier input spread the steps to 0.29 to 1.27 dB. Fixed by larger arm cmims and wider switches in the fine arms and the 8 dB arm, for 0.35 to 0.72 dB. The 2 dB carry (steps 3 to 4 and 11 to 12) still moves about 0.3 dB between cold and hot with the on-resistance of its bypass. Narrowing (7.5 um) or widening (9.2 um) that bypass or resizing its arm did not close the gap, which needs a smaller share of the section's loss in the bypass.

Slow gates on floating switch nodes
   With 30 kohm rhigh biasing the floating switch nodes, the channel charge held a gate up for 5 ns. The bias rhigh is 2 um long (about 6 kohm).

Detectors and comparator
------------------------

Drive against port loading
   Twelve unit bases and the tap capacitor come to about 80 fF a side, and the coil (Q = 15) and base resistance make about 1.5 mS of loss there. The real input conductance is that loss times the square of the step-up ratio, so 50 mV at the bases costs about 3 dB of port loading and 0.3 dB of loading allows almost no step-up. The first cut reaches 41 mV at the bases with 1.67 dB of loading at tt (``detector``). Fixed by driving each detector through its own buffer, whose input takes -0.14 dB from the port at tt.

Step-up ratio over the corners
   The resonant step-up gives 2.3 at tt and about 1.5 at the wcs and bcs corners, so the slope at ss_hot is 11.8 mV/dB against 15. The buffers replaced the resonant step-up.

Offset of the detector units
   With 8 detector units driven at about 2.5 thermal voltages, their area mismatch gave about 0.3 dB of sigma, and the loop offset came to 1.49 dB (mean and 3 sigma, 30 samples, ``offset``). Second was the buffer's gain stage, whose base-collector mismatch moves its gain through the Miller feedback (0.096 dB for 10 % more area on one unit, confirmed in a transient). The drive was raised about 1.7 times and the follower made stiffer (below), for 0.73 dB. The AC mismatch sensitivity of the buffer read 3 times below the transient's at -20 dBm, so sensitivities were taken from transients at the calibration level.

Follower sink capacitance
   The detector buffer's follower sank its current through a wide NMOS, whose overlap capacitance loaded the follower output and cost 4.4 dB at 30 GHz. An rppd sink gives 2.6 dB more at the same current. It makes the follower current follow Vbe and the supply, so the drive is about half at ss_cold (77 mV against 113 mV at tt).

Buffer coil against the detectors' capacitance
   Detuning the buffer coil to 660 pH nulled the small-signal Miller sensitivity but let the gain follow the detectors' large-signal input capacitance instead (0.65 dB in one sample). The coil is kept near the large-signal peak.

Settling tail of the first detectors
   The collector step coupled through the 24 base-collector capacitances into the bias node and recovered slowly (12.5 ns to 2 %). Fixed with an NMOS cascode and a 500 ohm bias feed, for 6 ns. The buffered detectors that replaced them have neither.

Settling tail at the cold corners
   The detector testbench took its final level 20 ns after the 8 dB step, so a response still moving then counted as settled. Read against the level 100 ns after the step, det_in settled in 36.3 ns at ff_cold and 27.5 ns at mos_slow_hbt_fast (``detector``). At -40 C with a fast npn13G2 the -20 dBm drive pulls the detector output down by 0.6 V, into saturation. The fall couples through the units' base-collector capacitance into the bases, 8.6 mV at ff_cold, and the 15 kohm feeds from the 5 uA reference recharged the 200 fF couplings with a time constant near 10 ns. In copies of the testbench run to 100 ns, the bases moved 0.5 mV with both outputs held at their resting level by ideal sources, an NMOS from vdd clamping each output gave 12.4 ns at ff_cold but 24.9 ns at mos_slow_hbt_fast, because its threshold follows the MOS corner and not the bases, and 7.5 kohm feeds, with the buffer's load resistors lengthened to hold its gain and the reference below, gave 20.0 ns at ff_cold. Fixed with 2 kohm feeds from a 20 uA reference of 32 emitters. The feeds also damp the buffer's tuned load in place of its two 3.3 kohm resistors, and its coil went from 690 to 740 pH for the same gain at 30 GHz, so the drive stays within 3 % at every corner and crossing. The detectors now settle in 11.2 ns at ff_cold and 7.9 ns at the worst crossing, and wake in at most 19.2 ns, against 29.9 ns before (``detector``). The outputs still fall to 0.27 V at ff_cold.

Comparator stuck at one
   A NAND output latch loaded the two StrongARM outputs unequally, by its own state, and the comparator read 1 at +-1 mV. Fixed with inverters on both outputs ahead of a NOR latch.

Preamplifier gain
   A 16/1 pair in strong inversion gave a gain of 3.45. Fixed with a 32/0.5 pair and 5 kohm loads (5.07 at tt).

Channel
-------

Balance of the loop
   The budgeted pad ratio of 3.25 dB assumed a small input reflection. In the channel 20 log\|1+Sdd11\| is -1.5 to -2.0 dB over the settling codes at tt (``sparam``), because the input detector's tap and the attenuator load the port. The pad's series resistors were lengthened from 1.3 to 2.27 um, which puts the nominal flip of the loop at a port ratio of 5.3 dB (``offset`` without mismatch). That places the balance between codes 27 and 28 at tt.

Calibration run time
   With a 1 ps maximum step over the whole 160 ns the calibration testbench had not finished after 30 minutes of one core at tt, and without a maximum step it took smaller steps still (about 100,000 points in 70 ns). The XSPICE bridges of the controller make ngspice cut trtol to 1 for the whole circuit. Restoring 7 with ``xtrtol`` took a 50 ns probe at tt from 5.1 to 3.5 minutes with the same output amplitude to 0.01 %. Reset is now released at 1 ns and the run ends at 141 ns. At trapezoidal and 0.5 ps a corner took 18 CPU-minutes at tt on an idle machine and about 30 minutes in CI, with all eight cores busy, within the 35-minute budget of a corner but far above the 5 minutes first planned.

Balance after the match improved
   The better input match of the retuned core raised 20 log\|1+Sdd11\| at the settled codes by 0.3 to 0.5 dB, and the loop settled up to 0.86 dB high (``balance``, ss_hot). The pad's series rppd was shortened from 6.07 to 4.9 um, which held the predicted balance within -0.44 to +0.21 dB at the five corners and crossings, and -0.39 to +0.17 dB after the later change to the 1 dB arm. Near 5.2 um ss_cold and one crossing cross into the next code and read +0.45 and +0.54 dB, and ff_cold stayed at -0.44 dB from 4.9 to 5.2 um, so the margin is narrow at both ends.

Ideal source in the offset testbench
   The first offset testbench found the StrongARM's own offset with a behavioural source in series between cmp_pre and cmp_sa, and fed the bias from ideal current sources. Fixed: the output tone now ramps through the balance while cmp_sa is clocked at 1 GHz, the preamplifier output is read at the flip edge, and bias_ptat feeds every block.

Compression figure without a 1 dB point
   Once the sweep stopped at -6 dBm, the lowest-code gain moved by only 0.02 dB, and ``compression`` printed the end of the sweep as p1db_dbm, a figure that no simulation had made. It now prints p1db_dbm only where the gain falls by 1 dB, and prints the compression reached (compression_db) otherwise.

Stale balance in the detector testbench
   After the pad trim ``detector`` still drove the output port 3.53 dB above the input, the earlier nominal ratio, so its second detector and its sensing power were read away from balance. It now uses 2.72 dB, the value ``offset`` uses.

Testbench control scripts
   A ``>`` inside a ``let`` in an ngspice control block is taken as an output redirect and voids the run. Comparisons use ``gt``.

Transient gain against S-parameters
   At tt the calibration settled on code 27 and its transient read 3.40 dB of gain, where ``sparam`` gave 3.15 dB for the same code at 30 GHz. The cause was the integrator. Gear with a 2 ps step damps a 30 GHz tone, by up to 0.95 dB at ff_cold, while tt happened to read close. Steps left to the truncation error read 0.35 to 0.41 dB low. Trapezoidal at 0.7 ps read 0.054 dB low at ff_cold, and at 0.5 ps 0.029 dB. Fixed: every RF transient runs trapezoidal with a 0.5 ps maximum step, and ``tran_check`` holds that setting to 0.05 dB of .ac at top code and code 21 at every corner. KLU gave no speed-up on these runs. The converged calibration of the first build read +0.41 dB at tt, where ``balance`` predicted +0.40 dB.

Power-up with the clock running
   A latch clocked during the supply ramp drove an npn13G2 of the bias core into a NaN of the model's self-heating network, which stopped ``powerup`` with gear and with trapezoidal alike, at every ramp time tried. The clock now starts 5 ns before reset is released, as a system holds it while rst_n is low.

Operating point before a co-simulation
   An ``op`` ahead of the transient starts the controller's d_cosim instance, and the transient then stops with "VVP already run". ``powerup`` compares the bias at reset release with a copy of the bias and amplifier powered from the start of the same transient instead.

Channel rows on the extracted core
   The schematic core gave 7.3 dB of top-code gain at tt and the extracted core 3.9 dB, with the phase spread 3.3 to 10.0 degrees and the input match -7.6 to -5.8 dB (``sparam``, tt). Without its wire capacitance the extracted core gave 8.2 dB. Capacitance to ground cost 2.3 dB and coupling 0.9 dB. The largest were 17 fF on each collector, 11 fF on each base, 9 to 12 fF on the attenuator's inner nodes and 13.5 fF across the source and drain strips of the 8 and 4 dB series switches. The amplifier and attenuator entries above give the fixes.

Controller and model
--------------------

Asynchronous cal_en
   The controller sampled cal_en directly in three of its flops (the restart detector and the two branches of its state), so a cal_en edge near a clock edge could leave them disagreeing. cal_en now passes through a two-flop synchroniser that is cleared by rst_n and fills during the reset release, so the first search still ends 13 rising edges after rst_n rises.

Detector polarity in the model
   The model's first chain tables assumed outputs that rise with power. The chain sweep (``model``, tt) showed that both chains pull down from 0.944 V, by 0.12 V at -21 dBm at the input chain's own input and by 0.83 V 6 dB higher, and that the input chain's swing peaks and falls back above that level. At ff_cold the output chain's swing fell from 0.861 V at -18 dBm to 0.831 V at -12 dBm at its own input, and rose again to 0.899 V at -6 dBm, so a table cut at its largest swing was not monotonic and the model bench stopped there. The model now takes the swing from rest in either direction, stops each table at the first level where its swing stops growing, and holds that level beyond it.

Phase across the band
   The model's first phase tables were absolute angles at each frequency, so between 30.5 and 31 GHz, where the top code's phase wraps, the interpolated phase jumped by 180 degrees. The angle of the top code is now unwrapped across the band before the fit.

Icarus versions
   Icarus 12, which some hosts hold in /usr/bin, rejects ``break`` and ``continue`` in the model's parameter reader, and its string parameters cannot be passed down to an instance. The reader uses a guarded loop, and PARAMS is an untyped parameter.

Whole corner space
------------------

Calibration and RF rows outside the locked corners
   ``make sweep`` of the design of commit 8ded982 (``balance`` and ``sparam`` on the extracted core at all 160 combinations of MOS corner, rppd, cmim and npn13G2 corner, temperature and supply) put three locked rows outside their limits. The predicted calibration missed +-0.5 dB at 14 corners, from -0.88 dB (ss, 95 C, 1.26 V, wcs rppd, bcs cmim, wcs npn13G2, code 23) to +0.35 dB. The top-code gain fell to 4.83 and 4.94 dB at ss and sf MOS, 95 C, 1.14 V with wcs rppd, bcs cmim and a wcs npn13G2, and the phase spread reached 6.11 degrees at ss, 95 C, 1.14 V with bcs passives and a wcs npn13G2. The input match stayed within -8.24 to -7.27 dB and mu above 1.085. A fit of the port term at the settled codes against the corner factors gave +0.19 to +0.27 dB for wcs against bcs rppd, +0.15 to +0.22 dB for 95 C against -40 C and -0.15 to -0.18 dB for 1.26 V against 1.14 V, with 0.25 dB more at codes 16 and up than at code 12, while the chains' own ratio moved only 2.66 to 2.75 dB. The loop was therefore centred 0.2 dB low and followed none of these terms.

Matched fine sections
   Bridged-T or pi 0.5 and 1 dB sections that hold 100 ohm in both states would let the loop see every step, but the cuts tried did not pay for themselves (``block_att`` and ``block_att_cells``, schematic, with 10.5 fF of estimated wiring on every inner node, at the five corners, the seven crossings and 32 extremes of the whole corner space). The chain lost 7.04 dB at code 31 at tt and 7.77 dB at its worst corner against the 6.5 dB budget, and the channel with the landed amplifier fell to 4.45 dB of top-code gain at ss_hot (``sparam``, schematic). No pi section with a bypass switch matched better than about -13 dB at 30 GHz, because the switch's junction capacitance alone limits it near -15 dB. The range spread over 12.84 to 17.74 dB and the steps over 0.13 to 0.93 dB, set by the switches' on-resistance. Three attempts at the 8 dB step were recorded: a shunt switch widened to 22 um (still -0.35 to -0.47 dB for 29 % more on-resistance), a series switch in the attenuating arm to cancel the drift (7.67 to 8.26 dB, with 4 degrees of phase drift and 0.7 dB more top-code loss), and the landed widths retuned in the chain (6.62 to 8.98 dB). Three at the top-code loss: the landed sections made matched (7.63 dB at tt), the 2 dB section without its bypass (6.78 dB) and every resistor drawn from real units (7.04 dB). The landed shunt arms were kept, and the loop follows the port term through the pad and its state leg instead (see Loop tracking).

Matched amplifier input
   An amplifier input matched to -22 dB in 100 ohm at every corner was reached (replica-transistor neutralisation, resistive feedback and a 1 kohm base shunt, 3.7 ohm stoppers, ``block_amp``, schematic, all 160 corners: -22.04 dB worst), but the resistors that set the real part cost gain. The pair gave 10.74 dB at its worst corner against the 12.5 dB needed, and behind the landed attenuator the channel's top-code gain at ss_hot fell to 4.75 dB, where the landed amplifier gives 4.98 dB in the same schematic run. Five attempts were recorded: a base shunt with the cmim neutraliser (9.96 dB, -16.5 dB), a replica neutraliser with base and collector shunts (11.7 dB, but a common-mode mu of 0.76), same-side and cross-coupled feedback (11.1 to 11.4 dB, -21 dB), pairs of 12 and 8 units (11.38 dB with a common-mode mu of 0.98, and 10.65 dB), and the final design (10.74 dB). Relaxing the match to -18.6 dB would buy about 12.0 dB. The landed amplifier, matched only together with the arms in the channel, was kept.

Top-code gain floor
   The two corners of the whole corner space below 5 dB of top-code gain (ss and sf MOS, 95 C, 1.14 V, wcs rppd, bcs cmim, wcs npn13G2) were tried with the parts outside the drawn core (``sparam`` at three of the worst corners). The base coils at 110 and 130 pH gave 4.28 and 4.80 dB against 4.83 dB at 120 pH, the collector coils at 185 and 215 pH 4.82 and 4.81 dB against 4.83 dB at 200 pH, and 5 % more amplifier current (a mirror of 210 units) 4.90 dB. The landed coils sit at the gain optimum. The floor was set by the pair's collector voltage instead: the 25 ohm rppd that feeds the collector centre tap dropped 0.25 V, and at 1.14 V and 95 C the gain still rose with the collector voltage. At 8 ohm the same corners gave 5.12 dB, the phase spread at its worst corner fell from 6.11 to 5.85 degrees, and the common-mode mu stayed at 1.086 or more (``sparam`` at six corners, ss_hot_low and ff_cold families).

Loop tracking
   The loop compares the output detector, behind the rppd pad, with the input detector, behind the tap, so the balance follows whatever the pad and tap follow and nothing else. Over the whole corner space the port term 20 log\|1+Sdd11\| at the settled code moves with the rppd corner, the temperature, the supply and the 8 dB section's state, and the loop's step at the 23 to 24 carry runs to 1.1 dB where S21 steps 0.65 to 0.78 dB (95 C, 1.26 V, wcs rppd, wcs npn13G2). Attempts, each on the extracted core:

   - a replica of the 8 dB bypass in the input tap, switched by bit 4: a worst predicted error of 0.45 dB, but the tap's loss cost the input chain 0.7 to 0.8 dB of drive, which the loop offset cannot pay;
   - a tap of rsil and rhigh in series against an rppd shunt, which follows rppd against elements that do not: 0.38 dB worst on 32 of the corners but 11 misses on all 160, because it does not follow the supply;
   - a state leg in the output pad, an rppd leg switched by bn4 through a 3 um switch (commit f4ff5dd): it moved the balance at the 15 to 16 carry by only about 0.1 dB at -40 C and nothing at ss_hot, and its open switch's capacitance loads the pad in both states (with the stronger leg below, the balance rose 0.55 dB at a corner whose settled code keeps the leg open);
   - that leg made stronger (a 3 um leg with a 6 um or a 3 um switch), retrimmed on 26 of the worst corners: 0 and 1 misses there, but the top-code gain fell to 4.963 dB at ss, 95 C, 1.14 V, wcs rppd, bcs cmim, wcs npn13G2 (``sparam``), below the locked 5 dB, because the shorter series rppd and the larger open switch load rf_out;
   - the landed leg with the series rppd retrimmed from 3.8 to 4.1 um, for the sleeping sensing chain's heavier port loads: ``make sweep`` of commit fde059d puts 11 of the 160 corners outside +-0.5 dB (-0.620 to +0.575 dB), all at -40 C with rppd and cmim at opposite corners, against 31 before the retrim and 14 on the landed design.

   A uniform retrim cannot close the rest: at ss_cold the loop crosses from code 22 (-0.06 dB) to 23 (+0.45 dB) at 0.205 dB of shift, and the hot high-supply family with wcs rppd and a wcs npn13G2 leaves code 23 (-0.74 dB) only at 0.24 dB. The rows balance_error at the sweep's corners, port_tracking and balance_residue stay on the pending list.

Phase spread after the buffer's stopper
   The 120 ohm base stopper that made each det_buf follower stable (commit 8dd3240) moved the phase spread at the mos_slow_hbt_fast crossing from 5.73 to 6.02 degrees (``sparam``, extracted core), over the 6 degree row, and the clean-clone CI run of that commit failed on it. The spread there is the 8 dB section's lead in its attenuating state (code 15, +1.74 degrees against code 31) plus the lag of the four lower sections (code 16, -4.28 degrees). A smaller stopper (80 and 60 ohm, with the 8 dB arms' cmim at 7.6 um) left the spread at 5.79 degrees and lowered the buffer's input resistance to 24 and 18 ohm, so the stopper stayed. The 8 dB section's shunt-arm cmim, which cancels the lead of its bypass, went from 7.0 to 7.6 um: 6.48, 5.79, 5.81 and 6.05 degrees at 6.4, 7.6, 8.2 and 8.8 um at that crossing, with the input match 0.05 dB worse at 7.6 um. Larger cmim in the 1 dB and 0.5 dB arms, which would cut the lower sections' lag, did not fit the drawn arm columns (the extracted core lost its path at 18 and 22 um) and were not pursued.

KLU and the operating point
   With KLU as the solver, the balance testbench found no operating point at 2 of the 160 corners of the sweep (ff MOS, 95 C, 1.14 V, wcs rppd, bcs npn13G2, either cmim): the first iteration returned NaN into the npn13G2's temperature limiting. KLU with 1 Tohm from every node to ground (``rshunt``) converged there, to the same figures as the default solver (balance_error_db 0.37343 dB both ways at the first), but failed at 6 others (sf and fs MOS, 95 C, 1.26 V). The balance testbench, which solves 64 operating points with the sensing chain awake and asleep, therefore uses the default solver, as every sweep before KLU did without a failure. The other testbenches keep KLU and no shunt.

Integration step and CPU time
   The calibration testbench at tt with trapezoidal integration at 0.5 ps did not finish within its 60-minute limit (47 CPU-minutes, beside seven other simulations). A 3 ns run with ``rusage`` gave 9.5 ms a time point, 64 % of it in device evaluation, and 10 ns took 136 CPU-seconds with KLU and 148 with the default solver, so the solver was not the cost. At 1 ps ``tran_check`` read +0.018 and +0.009 dB against .ac at ff_cold (top code and code 21) and -0.015 and -0.017 dB at passive_fast_device_slow, against +0.003, +0.001, -0.004 and -0.005 dB at 0.5 ps, all within its 0.05 dB rows, so the RF transients of the channel now step at most 1 ps and ``tran_check`` holds that setting at every corner and crossing. The offset testbench stays at 0.5 ps: at 1 ps one sample at tt read -0.340 dB where 0.5 ps read -0.472 dB, with the preamplifier output at the latch's flip 9 mV apart (-1.0 against -10.3 mV). On the first build 0.7 ps had read 0.054 dB low at ff_cold and 0.5 ps 0.029 dB (see Transient gain against S-parameters above); the landed channel's match and gain moved since. The detector testbench also lost its two last holds, which printed a slope that no row or document used, and CI runs the model's gain path alone, from the same .ac as the whole model (``benches/model.toml`` keeps the whole model for ``make records``).

Layout
------

Metal2 beside the npn13G2 emitter strips
   The metal2 strips beside the emitter metal2 of each npn13G2 cell, the amplifier's base and collector strips and the bias diode's two contacts, lay 0.215 and 0.22 um from it over runs of 18.5 and 1.85 um, with every line wider than 0.39 um, where M2.e asks for 0.24 um. The drc check of ``signoff/vga_core.toml`` passed, because the kit's KLayout deck does not report M2.e between two wide lines (README, Layout). Fixed by drawing those strips 0.245 um from the emitter metal2. The extracted core's wiring went from 507.3 to 505.1 fF and its top-code gain at ss_cold from 8.16 to 8.17 dB (``signoff run signoff/vga_core.toml`` before and after the fix, extracted).

Budgets still open
------------------

These budgets of the plan are missed while the rows that they feed are met. The figures of the amplifier and of the sections are from block testbenches run at the five corners on commit f67fb00, as schematics; the others are from the ``balance`` testbench of the CI run of commit b503a91, on the extracted core.

Amplifier alone
   The pair alone (``block_amp``, 50 ohm a side) has an input reflection of -3.0 to -4.2 dB at 30 GHz against the plan's -22 dB, and gives 11.3 dB (ss_hot) to 15.7 dB (ff_cold) at 30 GHz. Its input network was retuned to absorb the attenuator's output capacitance on the extracted core, so it is matched only in the channel, where the input match row holds at -7.21 dB or better.

Steps near balance
   The steps within 2 dB of balance span 0.30 to 0.90 dB over the corners and crossings (``balance`` near_step figures) against the plan's 0.5 +- 0.1 dB, and the steps that the loop sees 0.33 to 0.97 dB. The 2 dB carry follows the bypass on-resistance with temperature, as described above. The predicted balance stays within -0.25 to +0.49 dB and the calibrations within -0.26 to +0.47 dB.

Port term over the corners
   20 log\|1+Sdd11\| at the settled code runs from -0.22 to +0.58 dB over the corners and crossings, because the core's input match moves with the switch on-resistance and the amplifier's input network. The part that the chains do not follow is the project row port_tracking, which stands in ``signoff/pending``.

Reflection of each section
   The plan asks for each section's input and output match at -20 dB or better in both states in 100 ohm. ``block_att_cells`` reads the worst of the four at -13.6 dB for the 8 dB section (ss_hot), -13.9 dB for the 4 dB section, -15.1 dB for the 2 dB section and -16.5 dB for the 1 dB arm in its attenuating state; the 0.5 dB arm holds -20.7 dB. The 0.5 and 1 dB sections are shunt arms, which do not hold their input in both states. The cause of the pi sections' miss has not been traced.

Noise figure (stretch)
   The top-code noise figure is 11.1 dB at tt and 13.1 dB at ss_hot on the extracted core (``noise``) against the 8 dB stretch row. ``benches/noise.sp``, run by hand at tt on the extracted core with the integrated contribution of each device printed from its second noise plot, gives the output noise as 28.5 % from the npn13G2 pair, 27.6 % from the two rppd base stoppers (18 by 0.5 um) that keep the pair stable, 12.3 % from the loss of the base coils, 8.1 % from the source and about 23 % from the attenuator's switches and resistors. Reaching 8 dB needs the source's share at 16 %, so the stoppers and the pair's own noise would both have to halve. Three changes were tried at tt on the netlist of the extracted core, with the stoppers' widths or the mirror edited in that netlist and not drawn, through ``noise`` and ``sparam``:

   - stoppers of half the resistance (36 um wide): 10.27 dB, with the input match at -7.00 dB and the phase spread at 3.9 degrees,
   - stoppers of a tenth (180 um wide): 9.13 dB, with the input match at -5.53 dB and the phase spread at 7.7 degrees, both outside their rows,
   - the amplifier's reference mirror at 300 units instead of 200: 10.99 dB, with 1.1 dB more gain and more supply current.

   None reaches 8 dB, and the two that come closest break the input match and the phase spread, so the design keeps its stoppers. The row stays open.

