kavga
=====

Self-levelling Ka-band variable-gain stage, IHP SG13G2
------------------------------------------------------

kavga is the variable-gain stage of one receive channel of a Ka-band phased-array beamformer. A 5-bit differential resistive attenuator in 0.5 dB steps drives a fixed-gain npn13G2 common-emitter pair. At start-up a binary-search controller sets the attenuator so that the channel gain at 30 GHz is 3 dB, by comparing two matched square-law detectors, one at the input port and one behind a resistive pad at the output port. The IP runs from 1.14 to 1.26 V over -40 to 95 C with 100 ohm differential ports, and takes 17.2 mW at 1.2 V and 27 C.

.. code-block:: text

                 +--> det_buf --> det_sq (in) ----------------------------+
                 |                                                        v
   rf_in(p/n) ---+--[ att5: 8 | 4 | 2 dB pi, 1 | 0.5 dB arms ]--[ amp_pair ]--+-- rf_out(p/n)
                      ^ b/bn via rhigh                  ^ base bias           |
                 sw_drv x5 <-- code[4:0]           bias_ptat     det_pad --> det_buf --> det_sq (out)
                                 ^                                                      |
      clk, rst_n, cal_en --> kavga_ctrl <-- cmp_out <-- cmp_sa <-- cmp_pre <-----------+
                                 +--> tone_en, cal_done

The attenuator and the amplifier pair form the drawn core, vga_core (168 by 77 um). The coils of the amplifier's matching networks are lumped models with a Q of 15 at 30 GHz and sit outside the core. The detectors, comparator, bias and switch drivers are schematics, and the controller is SystemVerilog on sg13g2_stdcell.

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
     - -25 dBm
     - -20 dBm
     - -17 dBm
   * - Calibration tone frequency
     - 
     - 30 GHz
     - 
   * - Hold of rst_n low after vdd reaches 1.14 V
     - 10 us
     - 
     - 

The tone range is the one over which the model keeps the calibrated gain within 0.5 dB of the target at tt (see Model records). Outside it the two detector chains sit at different points of their compression, so the balance moves.

Operation
---------

Code bit i set to 1 switches attenuator section i out, so code 31 is the top gain and code 0 is 15.5 dB below it. With cal_en at 0 the attenuator follows code_in, two clock edges after cal_en falls.

A calibration starts on the first clock edge after reset release with cal_en at 1, or on a rising cal_en. The controller raises tone_en and writes code 10000. Each bit takes two clock cycles. The comparator decides on the falling edge 1.5 cycles after each write, and cmp_out is 1 when the output detector sees more than the input detector, that is when the gain is above balance. A decision of 1 clears the trial bit, and the decision is written together with the next trial bit on the following rising edge. The fifth decision is written together with cal_done = 1 and tone_en = 0, 13 rising edges after rst_n rises.

The detectors compare port voltages, so the loop holds V(rf_out)/V(rf_in) at the pad's ratio. The transducer gain that the specification sets is that ratio times \|1 + Sdd11\| at the settled code, so the input match at the settled code enters the calibrated gain directly. det_pad's ratio is trimmed for the typical settled code.

Results
-------

RESULTS_TABLE

Calibration at each corner
--------------------------

CALIBRATION_TABLE

Controller
----------

CONTROLLER_TABLE

Model
-----

``model/kavga_model.sv`` is a real-number model of the channel at the level of 30 GHz phasor amplitudes. Its ports are the channel's, with rf_inp and rf_inn carrying the source emf of each side behind 50 ohm, plus rf_hz (the tone frequency), rf_phase_deg (the insertion phase) and gain_shift_db (added to every code's gain, for records). It computes

- the transducer gain of a code as the code-31 gain less the drop of each cleared bit, G(c, f) = G31(f) - sum over cleared bits k of D_k(f), and the insertion phase and the port term 20 log\|1 + Sdd11\| in the same form,
- the port voltages V_in = E/2 x 10^(T(c)/20) and V_out = E/2 x 10^(G(c)/20), for a differential source emf E,
- each detector chain's output from the power at its own input (the port power less the tap or pad loss), from a table of the chain's swing from rest, interpolated as a logarithm against dBm and held beyond its last level,
- cmp_out on the falling clock edge, 1 when the output chain's swing exceeds the input chain's by the amount that puts the flip at the port ratio found by the offset testbench, moved by the LOOP_OFFSET_DB parameter.

The ``model`` testbench makes the parameters at each corner from three simulations of the same netlist (vga_core extracted): the ``sparam`` deck's .ac at all 32 codes from 28 to 32 GHz, a sweep of both detector chains from -44 to -2 dBm at the ports in 6 dB steps (``model/chain_sweep.sp``), and the ``offset`` deck without mismatch. It fits G31 and D_k to the 32 codes at each frequency by least squares, writes the parameter file, runs the model in Icarus with the controller, and prints the model's top-code gain and its difference from the transistors at 30 GHz.

MODEL_TABLE

Model records
-------------

RECORDS_TEXT

Specification
-------------

SPEC_TABLE

Plots
-----

PLOTS

Open items
----------

OPEN_ITEMS
