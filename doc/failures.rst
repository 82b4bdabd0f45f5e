Design failures
===============

Each failure met while designing the channel is kept here with its cause and fix. Figures name the testbench and corner that showed them. They are from schematic simulation unless they say the extracted core.

Amplifier
---------

Unstable bare pair
   The npn13G2 pair alone at 5 mA a side has a stability factor of 0.22 at 30 GHz. A collector shunt rppd that lifts it above 1 takes most of the gain. Fixed with an rppd base stopper and 6.5 fF cmim cross-coupled from each collector to the opposite base, which neutralise the base-collector capacitance.

Oscillation at the fast corners
   With a 22 ohm base stopper ``block_amp`` gives mu of 0.80 (differential) and 0.73 (common mode) at ff_cold and 0.95 (common mode) at ff_hot. A 30 ohm stopper was stable at every corner in a trial but cost 1.6 dB of gain at tt and detuned the input match to -15 dB. Open: the input match must be redone around the larger stopper.

Mirror ratio
   The 10:1 area mirror gives 9.76 mA in the pair for 0.50 mA of reference at tt, because the pair's base current and the stopper drop are not in the reference. The reference current was trimmed through the bias resistor (27 to 30 um) rather than the area ratio.

Bias
----

Start-up check that cannot fail
   A weak-inversion beta-multiplier starts from leakage in simulation even with its start-up branch removed, so removing the branch does not prove that ``startup`` can fail. The testbench was shown to fail with a 1 Mohm leak that holds the core off, and to pass with the same leak and the real start-up branch.

Attenuator
----------

Switch loss and capacitance
   The sg13_lv switches give 0.60 to 0.74 kohm um of on-resistance at 1.2 V of gate drive, against the 0.45 kohm um of the budget, and each um of width adds 0.56 to 0.71 fF of junction capacitance to vss. Every bypass section loses 1.0 to 1.5 dB in its through state, and the top-code loss is 4.76 dB at tt in ``block_att`` against the 2.8 dB budget. No bypass width gave a top-code \|Sdd11\| better than -9.5 dB, and an isolated-body switch only reached -9.8 dB. Open: the top-gain budget needs inductive compensation of the switches or fewer series switches.

Shunt arms that follow the sheet resistance
   Pi sections hold their loss within 0.3 % for +-10 % of rppd sheet resistance, while plain shunt arms follow it almost one for one. The 3 to 4, 7 to 8 and 15 to 16 steps moved by about 0.13 dB over the corners. Fixed with a series cmim in each shunt arm, because cmim and rppd move together in every corner of the kit, and by giving each switch the same share of its section's loss so that on-resistance drift scales every step alike. ``block_att`` then holds every step within 0.5 +- 0.08 dB at the five corners.

Phase of the shunt sections
   Tuning every section alone to within 0.05 degree of phase between its states gave 4.3 degrees of spread in the chain at tt, because a shunt arm's phase depends on the impedance around it. The sections were tuned in the chain instead.

Fine sections the loop cannot see
   With the 0.5 and 1 dB shunt arms on the port, the loop's ratio moved 0.21 dB where bit 0 toggled a 0.46 dB step of S21, because the input detector sees the same change of port voltage. Bridged-T sections would hold the port in both states but add a series switch each, about 1 dB of top-code loss a section. The arms were moved to the output of the 2 dB section instead, where the through loss of the pi sections ahead hides most of their change from the port. On the extracted core the steps that the loop sees span 0.32 to 1.13 dB over the five corners (``balance``), against 0.36 to 0.87 dB of S21 (``sparam``).

Slow gates on floating switch nodes
   With 30 kohm rhigh biasing the floating switch nodes, the channel charge held a gate up for 5 ns. The bias rhigh is 2 um long (about 6 kohm).

Detectors and comparator
------------------------

Drive against port loading
   Twelve unit bases and the tap capacitor come to about 80 fF a side, and the coil (Q = 15) and base resistance make about 1.5 mS of loss there. The real input conductance is that loss times the square of the step-up ratio, so 50 mV at the bases costs about 3 dB of port loading and 0.3 dB of loading allows almost no step-up. The first cut reaches 41 mV at the bases with 1.67 dB of loading at tt (``detector``). Open: drive, loading and the amplifier's gain need a new budget.

Step-up ratio over the corners
   The resonant step-up gives 2.3 at tt and about 1.5 at the wcs and bcs corners, so the slope at ss_hot is 11.8 mV/dB against 15. Open.

Settling tail
   The collector step coupled through the 24 base-collector capacitances into the bias node and recovered slowly (12.5 ns to 2 %). Fixed with an NMOS cascode and a 500 ohm bias feed, for 6 ns.

Comparator stuck at one
   A NAND output latch loaded the two StrongARM outputs unequally, by its own state, and the comparator read 1 at +-1 mV. Fixed with inverters on both outputs ahead of a NOR latch.

Preamplifier gain
   A 16/1 pair in strong inversion gave a gain of 3.45. Fixed with a 32/0.5 pair and 5 kohm loads (5.07 at tt).

Channel
-------

Balance of the loop
   The budgeted pad ratio of 3.25 dB assumed a small input reflection. In the channel 20 log\|1+Sdd11\| is -1.5 to -2.0 dB over the settling codes at tt (``sparam``), because the input detector's tap and the attenuator load the port. The pad's series resistors were lengthened from 1.3 to 2.27 um, which puts the nominal flip of the loop at a port ratio of 5.3 dB (``offset`` without mismatch). That places the balance between codes 27 and 28 at tt.

Calibration run time
   With a 1 ps maximum step over the whole 160 ns the calibration testbench had not finished after 30 minutes of one core at tt, and without a maximum step it took smaller steps still (about 100,000 points in 70 ns). The XSPICE bridges of the controller make ngspice cut trtol to 1 for the whole circuit. Restoring 7 with ``xtrtol`` took a 50 ns probe at tt from 5.1 to 3.5 minutes with the same output amplitude to 0.01 %. Reset is now released at 1 ns and the run ends at 141 ns. At trapezoidal and 0.5 ps a corner took 18 CPU-minutes at tt, within the 35-minute budget of a corner but far above the 5 minutes first planned.

Ideal source in the offset testbench
   The first offset testbench found the StrongARM's own offset with a behavioural source in series between cmp_pre and cmp_sa, and fed the bias from ideal current sources. Fixed: the output tone now ramps through the balance while cmp_sa is clocked at 1 GHz, the preamplifier output is read at the flip edge, and bias_ptat feeds every block.

Testbench control scripts
   A ``>`` inside a ``let`` in an ngspice control block is taken as an output redirect and voids the run. Comparisons use ``gt``.

Transient gain against S-parameters
   At tt the calibration settled on code 27 and its transient read 3.40 dB of gain, where ``sparam`` gave 3.15 dB for the same code at 30 GHz. The cause was the integrator. Gear with a 2 ps step damps a 30 GHz tone, by up to 0.95 dB at ff_cold, while tt happened to read close. Steps left to the truncation error read 0.35 to 0.41 dB low. Trapezoidal at 0.7 ps read 0.054 dB low at ff_cold, and at 0.5 ps 0.029 dB. Fixed: every RF transient runs trapezoidal with a 0.5 ps maximum step, and ``tran_check`` holds that setting to 0.05 dB of .ac at top code and code 21 at every corner. KLU gave no speed-up on these runs. The converged calibration of the first build read +0.41 dB at tt, where ``balance`` predicted +0.40 dB.

Power-up with the clock running
   A latch clocked during the supply ramp drove an npn13G2 of the bias core into a NaN of the model's self-heating network, which stopped ``powerup`` with gear and with trapezoidal alike, at every ramp time tried. The clock now starts 5 ns before reset is released, as a system holds it while rst_n is low.

Operating point before a co-simulation
   An ``op`` ahead of the transient starts the controller's d_cosim instance, and the transient then stops with "VVP already run". ``powerup`` compares the bias at reset release with a copy of the bias and amplifier powered from the start of the same transient instead.

Channel rows on the extracted core
   The schematic core gave 7.3 dB of top-code gain at tt and the extracted core 3.9 dB, with the phase spread 3.3 to 10.0 degrees and the input match -7.6 to -5.8 dB (``sparam``, tt). Without its wire capacitance the extracted core gave 8.2 dB. Capacitance to ground cost 2.3 dB and coupling 0.9 dB. The largest were 17 fF on each collector, 11 fF on each base, 9 to 12 fF on the attenuator's inner nodes and 13.5 fF across the source and drain strips of the 8 and 4 dB series switches.
