kavga
=====

Self-levelling Ka-band variable-gain stage, IHP SG13G2
------------------------------------------------------

kavga is the variable-gain stage of one receive channel of a Ka-band phased-array beamformer. A 5-bit differential resistive attenuator in 0.5 dB steps drives a fixed-gain npn13G2 common-emitter pair. At start-up a binary-search controller sets the attenuator so that the channel gain at 30 GHz is 3 dB, by comparing two matched square-law detectors, one at the input port and one behind a resistive pad at the output port. The IP runs from 1.14 to 1.26 V over -40 to 95 C with 100 ohm differential ports, and takes 17.6 mW at 1.2 V and 27 C while it calibrates and 13.0 mW in mission mode, with its sensing chain asleep (CI run of commit b503a91).

.. code-block:: text

                 +--> det_buf --> det_sq (in) ----------------------------+
                 |                                                        v
   rf_in(p/n) ---+--[ att5: 8 | 4 | 2 dB pi, 1 | 0.5 dB arms ]--[ amp_pair ]--+-- rf_out(p/n)
                      ^ b/bn via rhigh                  ^ base bias           |
                 sw_drv x5 <-- code[4:0]           bias_ptat     det_pad --> det_buf --> det_sq (out)
                                 ^                                                      |
      clk, rst_n, cal_en --> kavga_ctrl <-- cmp_out <-- cmp_sa <-- cmp_pre <-----------+
                                 +--> tone_en, cal_done

The attenuator and the amplifier pair form the drawn core, vga_core (171 by 77 um). The coils of the amplifier's matching networks are lumped models with a Q of 15 at 30 GHz and sit outside the core. The detectors, comparator, bias and switch drivers are schematics, and the controller is SystemVerilog on sg13g2_stdcell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - rf_inp, rf_inn
     - input
     - RF input, 100 ohm differential, DC at vss. The source must be AC-coupled or sit at 0 V.
   * - rf_outp, rf_outn
     - output
     - RF output, 100 ohm differential, AC-coupled
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, ground
   * - clk
     - input
     - 100 MHz calibration clock
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released through a two-flop synchroniser
   * - cal_en
     - input
     - 1 runs a calibration, 0 applies code_in. Taken through a two-flop synchroniser.
   * - code_in[4:0]
     - input
     - external gain code, applied while cal_en is 0
   * - code[4:0]
     - output
     - code applied to the attenuator, 00000 during reset
   * - tone_en
     - output
     - requests the -20 dBm, 30 GHz calibration tone
   * - cal_done
     - output
     - the calibrated code is written

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - Temperature
     - -40 C
     - 27 C
     - 95 C
   * - Clock frequency
     - 
     - 100 MHz
     - 
   * - Calibration tone at the input port, available power from 100 ohm
     - -23 dBm
     - -20 dBm
     - -18 dBm
   * - Calibration tone frequency
     - 
     - 30 GHz
     - 
   * - Hold of rst_n low after vdd reaches 1.14 V
     - 10 us
     - 
     - 

The tone range is the one over which the model keeps the calibrated gain within 0.5 dB of the target at tt (see Model records). Outside it the two detector chains sit at different points of their compression, so the balance moves. It is not characterised at the other corners, where the calibration at -20 dBm already reads up to +0.47 dB (ss_cold, Calibration at each corner).

The calibration tone must be at its level when tone_en rises. The first decision is taken 35 ns later, and a tone that arrives after it leaves the first decisions without a signal. The calibration testbench applies the tone with the tone_en edge.

Operation
---------

Code bit i set to 1 switches attenuator section i out, so code 31 is the top gain and code 0 is 15.5 dB below it. With cal_en at 0 the attenuator follows code_in, two clock edges after cal_en falls.

A calibration starts on the first active clock edge after reset release with cal_en at 1, or on a rising cal_en. The controller raises tone_en and its internal sense_en, which wakes the sensing chain (the detector buffers, the detectors, the preamplifier and the latch), and writes code 10000 two edges later, so the first decision has 35 ns of settling. Each bit takes two clock cycles. The comparator decides on the falling edge 1.5 cycles after each write, and cmp_out is 1 when the output detector sees more than the input detector, that is when the gain is above balance. A decision of 1 clears the trial bit, and the decision is written together with the next trial bit on the following rising edge. The fifth decision is written together with cal_done = 1, tone_en = 0 and sense_en = 0, 15 rising edges after rst_n rises. In mission mode the sensing chain sleeps, and its loads on rf_in and rf_out are the same as awake, so the gain moves by at most 0.012 dB at the five corners and 0.013 dB at the crossings when it falls asleep (``balance`` sleep_shift_db, extracted core, CI run of commit b503a91).

The calibrated code holds the gain at the temperature and supply of its calibration. After either moves, a rising cal_en calibrates again. The right code moves with both: the calibrations of Calibration at each corner settle on code 23 at ss_cold and code 25 at ss_hot, and on code 13 at ff_cold and code 14 at ff_hot.

The detectors compare port voltages, so the loop holds V(rf_out)/V(rf_in) at the pad's ratio. The transducer gain that the specification sets is that ratio times \|1 + Sdd11\| at the settled code, so the input match at the settled code enters the calibrated gain directly. det_pad's ratio is trimmed over the kit's whole corner space, and a leg switched by bn4 lowers it while the 8 dB section attenuates, because the port then faces that section's shunt arms.

Results
-------

The tables of this section, of the calibration at each corner, of the controller and of the model are from the CI run of commit b503a91, made from a clean clone on 2026-12-24. The table below is the one that ``signoff run signoff/kavga.toml`` wrote in that run (``build/signoff/kavga/spec/table.md``), in its order, with the figures rounded to three digits and a View column added. The View column says what was simulated: the extracted core is vga_core extracted from its layout with capacitance only, together with the blocks outside it as schematics. signoff's own status column reads "on the schematic" for every analog row, although the logs of those runs carry the extracted net names of vga_core, so the word is left out here. The loop offset and the detector settling are simulated on the sensing blocks alone, which are all schematics. Every row of the specification's locked limits is met. "missed, pending" marks a project row of margin or tracking that the run missed, which stands in ``signoff/pending`` with its best figure and its cause; the two stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 6 12 12 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - View
     - Status
   * - Top-code gain \|Sdd21\|, 28 to 32 GHz, extracted core
     - at least 5
     - 5.43
     - dB
     - ss_hot
     - extracted core
     - met
   * - Lowest-code gain \|Sdd21\| at 30 GHz, extracted core
     - at most 1
     - -3.32
     - dB
     - ff_hot
     - extracted core
     - met
   * - Peak-to-peak insertion phase of Sdd21 across the 32 codes at 30 GHz, extracted core
     - at most 6
     - 4.01
     - deg
     - ff_hot
     - extracted core
     - met
   * - Input return loss \|Sdd11\| at every code, 28 to 32 GHz, extracted core
     - at most -7
     - -7.21
     - dB
     - ss_hot
     - extracted core
     - met
   * - Rollett mu of the differential mode (Sdd), 0.5 to 110 GHz, every code
     - at least 1
     - 1.09
     - 
     - ss_hot
     - extracted core
     - met
   * - Rollett mu of the common mode (Scc), 0.5 to 110 GHz, every code
     - at least 1
     - 1.09
     - 
     - ss_hot
     - extracted core
     - met
   * - Gain error after calibration at 30 GHz, whole channel, typical corner
     - at least -0.5, at most 0.5
     - 0.238
     - dB
     - tt
     - transistors, extracted core
     - met
   * - Gain error after calibration at 30 GHz, whole channel as transistors, nominal devices
     - at least -0.5, at most 0.5
     - 0.470
     - dB
     - ss_cold
     - transistors, extracted core
     - met
   * - Clock cycles from reset release to a settled code, 100 MHz clock
     - at most 16
     - 15
     - cycles
     - tt
     - transistors, extracted core
     - met
   * - Supply power at typical, transistors
     - at most 18
     - 17.6
     - mW
     - tt
     - transistors, extracted core
     - met
   * - Detector filter settling after an 8 dB step of input power, to 2% of the step
     - at most 20
     - 11.2
     - ns
     - ff_cold
     - schematic
     - met
   * - Loop offset from detectors to comparator, referred to channel gain, mean and 3 sigma, untrimmed
     - at least -1, at most 1
     - 0.544
     - dB
     - tt, 3sigma of 30 samples
     - schematic
     - met
   * - Bias start-up, supply ramps of 10 ns and 100 us, to 5% of the final bias current
     - at most 5
     - 2.19
     - us
     - ss_hot
     - extracted core
     - met
   * - Real-number model against transistors, top-code gain at 30 GHz
     - at least -0.5, at most 0.5
     - -0.0484
     - dB
     - ss_cold
     - model against extracted core
     - met
   * - Failures of the self-checking controller bench
     - at most 0
     - 0
     - 
     - tt
     - RTL with the model (Icarus)
     - met
   * - Outputs unknown after reset, Icarus
     - at most 0
     - 0
     - 
     - tt
     - RTL (Icarus)
     - met
   * - Routing violations after the stock flow
     - at most 0
     - 0
     - 
     - tt
     - routed controller
     - met
   * - Worst setup slack, slow library corner, 5% derate
     - at least 0
     - 0.379
     - ns
     - tt
     - routed controller
     - met
   * - Worst hold slack, slow library corner, 5% derate
     - at least 0
     - 0.279
     - ns
     - tt
     - routed controller
     - met
   * - Worst setup slack, fast library corner, 5% derate
     - at least 0
     - 1.03
     - ns
     - tt
     - routed controller
     - met
   * - Worst hold slack, fast library corner, 5% derate
     - at least 0
     - 0.118
     - ns
     - tt
     - routed controller
     - met
   * - Input 1 dB compression at the lowest code, 30 GHz
     - at least -10
     - 
     - dBm
     - 
     - extracted core
     - not measured (stretch)
   * - Noise figure at the top code, 30 GHz, from .noise
     - at most 8
     - 13.1
     - dB
     - ss_hot
     - extracted core
     - missed (stretch)
   * - Top-code gain \|Sdd21\|, 28 to 32 GHz, extracted core, with margin over the floor and the ceiling that keeps the settled code at 12 or above
     - at least 5.5, at most 12.5
     - 5.43
     - dB
     - ss_hot
     - extracted core
     - missed, pending
   * - Input return loss \|Sdd11\| at every code, 28 to 32 GHz, extracted core, with margin
     - at most -9
     - -7.21
     - dB
     - ss_hot
     - extracted core
     - missed, pending
   * - Gain error at the code where the search settles, predicted from .ac of the detector drives at 30 GHz
     - at least -0.5, at most 0.5
     - 0.468
     - dB
     - ss_cold
     - extracted core
     - met
   * - Lowest gain error that the S21 step at the loop's crossing allows with the balance 0.30 dB above target
     - at least -0.3
     - -0.317
     - dB
     - ss_cold
     - extracted core
     - missed, pending
   * - Balance above target less its designed 0.30 dB: the port term that the chains do not follow, with the chains' ratio
     - at least -0.1, at most 0.1
     - -0.400
     - dB
     - ff_cold
     - extracted core
     - missed, pending
   * - Transient gain at 30 GHz against .ac, top code, -40 dBm, the rf transients' integration setting
     - at least -0.05, at most 0.05
     - 0.0192
     - dB
     - ff_cold
     - extracted core
     - met
   * - Transient gain at 30 GHz against .ac, code 21, -40 dBm, the rf transients' integration setting
     - at least -0.05, at most 0.05
     - 0.00922
     - dB
     - ff_cold
     - extracted core
     - met
   * - Amplifier reference current against its T/R law, computed in the same run
     - at least -5, at most 5
     - 2.40
     - %
     - ff_hot
     - extracted core
     - met
   * - Current of one sensing mirror unit on vbp against the same T/R law
     - at least -5, at most 5
     - 3.03
     - %
     - ff_cold
     - extracted core
     - met
   * - Overshoot of the bias core's step response, released 30 mV off its operating point
     - at most 10
     - 0
     - %
     - tt
     - extracted core
     - met
   * - Output detector settling after an 8 dB step of input power, to 2% of the step
     - at most 20
     - 10.0
     - ns
     - ff_cold
     - schematic
     - met
   * - S21 at 1 to 12 codes below the settled code against 0.5 dB a code, lowest
     - at least -0.3
     - -0.729
     - dB
     - ff_hot
     - extracted core
     - missed, pending
   * - S21 at 1 to 12 codes below the settled code against 0.5 dB a code, highest
     - at most 0.3
     - 0.383
     - dB
     - ss_cold
     - extracted core
     - missed, pending
   * - Top-code less lowest-code gain at 30 GHz
     - at least 14.7, at most 16.3
     - 13.8
     - dB
     - ff_hot
     - extracted core
     - missed, pending
   * - Rms gain error across the 32 codes at 30 GHz against 0.5 dB a code, about its mean
     - at most 0.2
     - 0.454
     - dB
     - ff_hot
     - extracted core
     - missed, pending
   * - Supply power at typical with the sensing chain asleep after calibration
     - at most 18
     - 13.0
     - mW
     - tt
     - transistors, extracted core
     - met
   * - Loop offset, mean and 3 sigma of 30 samples, with margin
     - at least -0.8, at most 0.8
     - 0.544
     - dB
     - tt, 3sigma of 30 samples
     - schematic
     - met
   * - Top-code gain of the real-number model at 30 GHz, from the channel's .ac at the same corner
     - at least 5
     - 5.76
     - dB
     - ss_hot
     - model from extracted core
     - met

In the same run ``signoff/crossings.toml`` met every row of the specification that it runs at the seven crossings (the README lists the crossings) and missed three project rows there, input_match_margin, balance_residue and port_tracking, which stand in ``signoff/pending``. ``signoff/vga_core.toml`` passed DRC, LVS and the core's own gain row. The four planted faults were caught:

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Planted slip
     - What it does
     - Caught by, with the figure it gave
   * - ``tests/faults/det_pad_swapped_shunt.patch``
     - the output pad's shunt rppd drawn with width and length swapped
     - balance_error, 8.11 dB at ff_cold
   * - ``tests/faults/bias_mirror_dropped_zero.patch``
     - the amplifier's reference mirror drawn with 20 units instead of 200
     - model_top_gain, -7.67 dB at ss_hot
   * - ``tests/faults/vga_core_short_dc_return.patch``
     - the rppd that holds the RF input lines at vss drawn 4.7 um long instead of 9.45 um
     - LVS of vga_core
   * - ``tests/faults/ctrl_decision_inverted.patch``
     - the controller clears the trial bit on the wrong decision
     - logic_bench, 216 failures

Calibration at each corner
--------------------------

The whole channel as transistors with the extracted core, with the controller co-simulated from its RTL, a -20 dBm tone from a 100 ohm source at 30 GHz and the 100 ohm load, in the CI run of commit b503a91 (``calibration``). Cycles are rising clock edges from reset release to the edge that writes the last code with cal_done. The supply power is taken over the last search cycle while calibrating, and after cal_done with the sensing chain asleep.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 18 18

   * - Corner
     - Settled code
     - Gain error
     - Cycles
     - Supply power, calibrating
     - Supply power, mission mode
   * - tt
     - 19
     - +0.24 dB
     - 15
     - 17.56 mW
     - 12.99 mW
   * - ss_cold
     - 23
     - +0.47 dB
     - 15
     - 11.24 mW
     - 10.45 mW
   * - ss_hot
     - 25
     - +0.14 dB
     - 15
     - 16.59 mW
     - 13.74 mW
   * - ff_cold
     - 13
     - -0.16 dB
     - 15
     - 17.77 mW
     - 12.43 mW
   * - ff_hot
     - 14
     - -0.26 dB
     - 15
     - 26.15 mW
     - 19.17 mW

The specification sets the power at tt alone. The CI run characterises the model's gain path alone at each corner (see Model); the model's own calibration, with its detector chains and comparator flip, is run at tt by ``make records`` (see Model records).

Controller
----------

kavga_ctrl is a synchronous binary search on sg13g2_stdcell. Its reset and cal_en each pass through two flops, both cleared by rst_n, which fill during the reset release, so the first search starts on the third rising edge after rst_n rises. code_in is taken without a synchroniser, because it is quasi-static and reaches the attenuator only while cal_en is 0. A bit caught a cycle late shows as a momentary gain setting for one cycle.

The controller goes through the stock OpenROAD flow scripts on ihp-sg13g2 (``flow/run.sh``) at 100 MHz, repaired at the slow and fast library corners together and timed after routing with one library corner loaded at a time, with a 5 % derate (late 1.05, early 0.95) and the parasitics extracted by the flow. The constraints in ``flow/constraint.sdc`` are:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Constraint
   * - clk
     - 10 ns period
   * - cmp_out
     - valid 1 ns after the falling edge, sampled on the next rising edge
   * - rst_n, cal_en, code_in
     - asynchronous, no hold check, delay bounded to one period
   * - code, tone_en, cal_done
     - out within 1.5 ns of the rising edge, 20 fF load

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Result (the CI run of commit b503a91)
     - Value
     - Limit
   * - Self-checking testbench failures (``tests/logic/kavga_ctrl_tb.sv``, 3042 checks)
     - 0
     - 0
   * - Unknown output bits after reset (``tests/logic/kavga_reset_tb.sv``)
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Worst setup slack, slow library corner
     - 0.379 ns
     - at least 0
   * - Worst hold slack, slow library corner
     - 0.279 ns
     - at least 0
   * - Worst setup slack, fast library corner
     - 1.034 ns
     - at least 0
   * - Worst hold slack, fast library corner
     - 0.118 ns
     - at least 0
   * - Cells after synthesis
     - 94 (20 flip-flops), 1684 um2
     - 
   * - Die
     - 141 by 145 um
     - 

The testbench runs every settled code from 0 to 31 by shifting the model's gain, and checks the search sequence against the comparator's decisions, cal_done and the fall of tone_en on the edge of the last write, cal_done on the 15th rising edge after reset release, cal_en falling and rising mid-search, reset asserted mid-search, and code_in passing through with cal_en at 0. The reset test drives X on cal_en, code_in and cmp_out during reset and counts unknown output bits at every clock edge after release. The planted slip ``tests/faults/ctrl_decision_inverted.patch`` breaks the testbench with 216 failures (the faults stage of the CI run of commit b503a91).

Model
-----

``model/kavga_model.sv`` is a real-number model of the channel at the level of 30 GHz phasor amplitudes. Its ports are the channel's, with rf_inp and rf_inn carrying the source emf of each side behind 50 ohm, plus rf_hz (the tone frequency), rf_phase_deg (the insertion phase) and gain_shift_db (added to every code's gain, for records). It computes

- the transducer gain of a code as the code-31 gain less the drop of each cleared bit, G(c, f) = G31(f) - sum over cleared bits k of D_k(f), and the insertion phase and the port term 20 log\|1 + Sdd11\| in the same form,
- the port voltages V_in = E/2 x 10^(T(c)/20) and V_out = E/2 x 10^(G(c)/20), for a differential source emf E,
- each detector chain's output from the power at its own input (the port power less the tap or pad loss), from a table of the chain's swing from rest, interpolated as a logarithm against dBm and held beyond its last level,
- cmp_out on the falling clock edge, 1 when the output chain's swing exceeds the input chain's by the amount that puts the flip at the port ratio found by the offset testbench, moved by the LOOP_OFFSET_DB parameter.

The ``model`` testbench of CI (``python3 -m model.characterise gain``) runs the ``sparam`` deck's .ac of the channel at all 32 codes from 28 to 32 GHz on the same netlist (vga_core extracted), fits G31 and D_k to the 32 codes at each frequency by least squares, writes the parameter file, runs the model's gain path in Icarus, and prints the model's top-code gain and its difference from the transistors at 30 GHz. ``make records`` runs the whole characterisation (``benches/model.toml``), which adds a sweep of both detector chains from -44 to -2 dBm at the ports in 6 dB steps (``model/chain_sweep.sp``) and the ``offset`` deck without mismatch, for the detector tables and the comparator's flip.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner (the CI run of commit b503a91)
     - Model top-code gain
     - Model less transistors
     - Transistors, top code at 30 GHz
   * - tt
     - 9.078 dB
     - -0.043 dB
     - 9.122 dB
   * - ss_cold
     - 7.526 dB
     - -0.048 dB
     - 7.575 dB
   * - ss_hot
     - 5.760 dB
     - -0.032 dB
     - 5.792 dB
   * - ff_cold
     - 11.942 dB
     - -0.048 dB
     - 11.990 dB
   * - ff_hot
     - 10.464 dB
     - -0.035 dB
     - 10.499 dB

The transistors' column is the model's gain less the difference, both as the testbench printed them. The difference at the top code is the part of the 32 codes that the sum of five independent bit drops cannot follow. The model's own top-code gain has a project row of at least 5 dB, and the planted slip ``tests/faults/bias_mirror_dropped_zero.patch`` (the amplifier's reference mirror drawn with 20 units instead of 200) takes it to -7.67 dB at ss_hot (the faults stage of the same CI run).

Model records
-------------

``make records`` runs the whole ``model`` characterisation at one corner (``benches/model.toml``) and then ``model/records.sv`` with the parameters it wrote. The records below come from the model alone, with the parameters of a ``make records`` run at tt on commit b503a91. That characterisation printed a top-code gain of 9.078 dB, 0.043 dB below the transistors, and a largest fit residual over the 32 codes of 0.050 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Record
     - Result (model, tt)
   * - Calibration at the corner's own gain
     - code 19, +0.22 dB, cal_done 15 edges after reset release (plotted below); the transistors settle on code 19 at +0.24 dB at tt (Calibration at each corner)
   * - Gain table: the channel gain shifted in 0.05 dB steps over 16 dB, so that the search settles at every code
     - 298 of the 321 shifts settle below code 31. Their errors run from -0.61 to +0.27 dB, and 9 of them lie beyond 0.5 dB, all below, at codes 3, 7, 11 and 15. The other 23 settle at code 31, including those that put the target above the top-code gain.
   * - Tone level from -30 to -10 dBm
     - within 0.5 dB from -23 to -18 dBm (+0.22 dB at -23 to -20 dBm, -0.25 dB at -19 and -18 dBm), +0.82 dB at -25 and -24 dBm, -0.66 dB at -17 dBm, +0.82 dB at -16 dBm, and the search ends at code 31 from -14 dBm up
   * - Settled gain from 28 to 32 GHz
     - code 19 gives 2.64 dB at 28 GHz, 3.30 dB at 31 GHz and 3.25 dB at 32 GHz

The gain-table record is wider than the calibration rows, which hold the channel at its own gain at each corner. The loop sees the gain less the port term, and at tt the model's steps of that ratio at 30 GHz run from 0.40 to 0.81 dB, where the gain steps run from 0.42 to 0.82 dB. The misses lie at codes 3, 7, 11 and 15, each one code below a carry into the 2, 4 or 8 dB section. The largest ratio step is at the 7 to 8 carry, 0.81 dB, where the port term falls by 0.19 dB as the gain rises, so a target that falls there is met up to 0.61 dB low. The level record shows that the loop needs the tone within a few dB of -20 dBm, because at -20 dBm both chains already work on the steep part of their transfer above square law (see the detector plot), and a level that moves one chain into saturation before the other moves the balance.

Specification
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Row of the specification
     - Status
     - Figure (the CI run of commit b503a91)
     - View
   * - Gain at 30 GHz after start-up calibration, within 0.5 dB of 3 dB at every corner, nominal devices
     - met
     - -0.26 to +0.47 dB (ff_hot, ss_cold)
     - transistors, extracted core
   * - Supply 1.14 to 1.26 V, -40 to 95 C
     - met
     - every row holds at the five corners; the rows of sparam, balance, bias, tran_check and detector hold at the seven crossings as well
     - as each row
   * - Top-code gain, 28 to 32 GHz, at least 5 dB
     - met
     - 5.43 dB (ss_hot)
     - extracted core
   * - Lowest-code gain at 30 GHz, at most 1 dB
     - met
     - -3.32 dB (ff_hot)
     - extracted core
   * - Insertion-phase spread across codes at 30 GHz, at most 6 degrees
     - met
     - 4.01 degrees (ff_hot)
     - extracted core
   * - Input return loss at every code, 28 to 32 GHz, at most -7 dB
     - met
     - -7.21 dB (ss_hot)
     - extracted core
   * - Loop offset, 3 sigma of a fixed-seed mismatch run at tt, at most 1.0 dB untrimmed
     - met
     - 0.54 dB (mean and 3 sigma, 30 samples)
     - schematic
   * - Supply power at tt, at most 18 mW
     - met
     - 17.56 mW calibrating, 12.99 mW in mission mode
     - transistors, extracted core
   * - Model against transistors, top-code gain at 30 GHz, within 0.5 dB
     - met
     - -0.048 dB (ss_cold)
     - model against extracted core
   * - Settled code within 16 cycles of a 100 MHz clock
     - met
     - 15 cycles at every corner
     - transistors with the RTL
   * - Detector filters settle within two cycles (20 ns)
     - met
     - 11.2 ns for the input detector and 10.0 ns for the output detector (ff_cold), 7.9 ns at the worst crossing
     - schematic
   * - Stability of each feedback amplifier, start-up of each self-biased block
     - met
     - Rollett mu at least 1.090 (Sdd) and 1.091 (Scc); start-up within 2.19 us; bias loop overshoot 0 %
     - extracted core
   * - Controller: self-checking testbench, reset test in Icarus, stock OpenROAD flow with no violation and no negative slack at 5 % derate
     - met
     - 0 failures, 0 unknowns, 0 violations, worst slack 0.118 ns (hold, fast)
     - RTL, routed controller
   * - Input 1 dB compression at the lowest code, at least -10 dBm (stretch)
     - not measured
     - no 1 dB point up to -6 dBm, where the sweep stops at the switches' rating; the gain moved by 0.10 dB at most there (ss_hot)
     - extracted core
   * - Noise figure at the top code from .noise, at most 8 dB (stretch)
     - missed
     - 9.40 dB at ff_cold, 11.08 dB at tt, 13.08 dB at ss_hot; three attempts at tt missed 8 dB (``doc/failures.rst``)
     - extracted core

A gain table aware of the delay setting and a four-channel combiner are not part of this IP.

Plots
-----

The plots are made by ``make plots`` (``doc/plots.py``) from the results of the CI run of commit b503a91 and from ``make records`` at tt on commit b503a91. Each plot's title names its view and its run.

.. image:: gain_phase_codes.png

.. image:: sparam_tt.png

.. image:: detector_tt.png

.. image:: calibration_trace.png

.. image:: model_records.png

.. image:: offset_histogram.png

.. image:: vga_core_layout.png

The layout of vga_core, 171 by 77 um, with the p half mirrored about the centre line and the RF path running from the input pins on the left to the output pins on the right.

Open items
----------

The stretch rows are printed and gate nothing. The noise figure misses its 8 dB, and no 1 dB compression point lies within the level sweep, which stops at -6 dBm at the switches' rating. Both stand in ``signoff/pending``.

These budgets of the plan are missed while the rows that they feed are met (``doc/failures.rst``, Budgets still open, gives the causes). The first two figures are from block testbenches run at the five corners on commit f67fb00, as schematics, and the third from the ``balance`` testbench of the CI run of commit b503a91:

- the amplifier alone (``block_amp``, 50 ohm a side) has an input reflection of -3.0 to -4.2 dB at 30 GHz against the plan's -22 dB, because its input network is tuned to the attenuator on the extracted core, where the channel's input match row holds; its gain alone at 30 GHz runs from 11.3 dB (ss_hot) to 15.7 dB (ff_cold),
- each section's worst input or output match in either state (``block_att_cells``, 100 ohm differential) is -13.6 dB for the 8 dB section (ss_hot), -13.9 dB for the 4 dB section, -15.1 dB for the 2 dB section and -16.5 dB for the 1 dB arm in its attenuating state, against the plan's -20 dB; the 0.5 dB arm holds -20.7 dB,
- the steps within 2 dB of balance span 0.30 to 0.90 dB over the corners and crossings (``balance`` near_step figures) against the plan's 0.5 +- 0.1 dB.

``make sweep`` of commit b503a91 found no operating point for the ``balance`` testbench at 4 of the 160 corners (sf MOS, 95 C, 1.14 V, bcs npn13G2), so the predicted calibration is known at 156 of them; the README (Whole corner space) gives what was run. The kit's KLayout deck does not report M2.e between two wide metal2 lines, so no check in CI reads that spacing (README, Layout). The controller has no LVS, because the flow's LVS step fails as installed. The model has no noise, no compression of the signal path, and no settling of the detectors, and it holds each detector chain at its last tabulated level beyond the top of the chain sweep. The coils are lumped models with a Q of 15 and no self-resonance, the controller meets the analog blocks through ideal XSPICE bridges in the calibration testbench, and the blocks outside vga_core carry ideal capacitors as wire estimates.
