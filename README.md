# kavga

kavga is a self-levelling variable-gain stage for one receive channel of a Ka-band phased-array beamformer, on IHP SG13G2. A 5-bit differential resistive attenuator in 0.5 dB steps drives a fixed-gain npn13G2 common-emitter pair. At start-up a binary-search controller sets the attenuator so that the channel gain at 30 GHz sits at 3 dB, by comparing two matched square-law detectors, one at the input port and one behind a resistive pad at the output port. It runs from 1.14 to 1.26 V over -40 to 95 C, with 100 ohm differential ports. The technique is the attenuation-based RF VGA of section 6.3 (Design of VGA) of Integrated Millimeter-Wave Broadband Phased Array Receiver Frontend in Silicon Technology (Q. Ma, 2016).

```
              +--> det_buf --> det_sq (in) -----------------------------+
              |                                                         v
rf_in(p/n) ---+--[ att5: 8 | 4 | 2 dB pi, 1 | 0.5 dB arms ]--[ C | L  amp_pair  L | C ]--+-- rf_out(p/n)
                   ^ b/bn via rhigh                          ^ base bias                  |
              sw_drv x5 <-- code[4:0]                   bias_ptat      det_pad --> det_buf --> det_sq (out)
                                ^                                                              |
   clk, rst_n, cal_en ---> kavga_ctrl (SAR) <-- cmp_out <-- cmp_sa <-- cmp_pre <---------------+
                                +--> tone_en, cal_done
```

## Results

Every figure below is from schematic simulation (no layout is drawn yet), from `signoff sim signoff/kavga.toml BENCH --corner CORNER` runs made while the channel was brought up. The CI run of `signoff run` repeats them and prints its own table. Figures that miss a limit are listed in `signoff/pending`.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| top_gain, 28 to 32 GHz | at least 5 dB | 5.08 dB | 2.31 dB (ss_hot) | sparam, schematic |
| low_gain, 30 GHz | at most 1 dB | -10.46 dB | -6.21 dB (ff_cold) | sparam, schematic |
| phase_spread, 30 GHz | at most 6 deg | 3.01 deg | 4.03 deg (ss_cold) | sparam, schematic |
| input_match, 28 to 32 GHz | at most -7 dB | -7.21 dB | -6.53 dB (ff_hot) | sparam, schematic |
| stability (Sdd mu) | at least 1 | 1.119 | 1.112 (ss_hot) | sparam, schematic |
| stability_cm (Scc mu) | at least 1 | 1.121 | 1.115 (ss_hot) | sparam, schematic |
| cal_error_typ | within 0.5 dB | +0.40 dB (code 27) | | calibration, schematic |
| cal_error | within 0.5 dB | +0.40 dB (code 27) | +0.91 dB (ff_hot, code 23) | calibration, schematic |
| cal_cycles | at most 16 | 13 | 13 (every corner) | calibration, schematic |
| power | at most 18 mW | 13.15 mW | | calibration, schematic |
| det_settle | at most 20 ns | 6.70 ns | | detector, schematic |
| loop_offset, 3 sigma about the mean | within 1.0 dB | 0.78 dB (mean +0.002 dB, sigma 0.26 dB, first 20 of 30 samples) | | offset, schematic |
| startup | at most 5 us | 0.15 us | 0.21 us (ss_cold) | startup, schematic |
| p1db, stretch | at least -10 dBm | +19.9 dBm | | compression, schematic |
| noise_figure, stretch | at most 8 dB | 12.4 dB | | noise, schematic |

The channel steps at 30 GHz span 0.415 to 0.809 dB at tt (sparam step_min_db and step_max_db), and 20 log\|1+Sdd11\| moves by 0.71 dB over codes 12 to 29 (match_term_db). The calibration's transient reads the settled code 27 at 3.40 dB, while the S-parameters of the same code give 3.15 dB. The cause of that 0.25 dB difference has not been found, so the tt gain error carries that much doubt.

Time of one run on one core at tt, from `signoff sim` runs that shared the machine with other runs: sparam 13 s, calibration about 40 minutes of wall time, detector 7 minutes, offset about 2.5 minutes a sample (30 samples), startup 17 s, compression 1.8 minutes, noise 2.5 s.

## Use

| Command | What it does | Time |
|---|---|---|
| `make build` | netlists the schematics, compiles the controller and draws vga_core | under 10 s |
| `make` | `make build`, then the start-up calibration at tt, printing the settled code and the gain error | about 20 minutes |
| `make test` | `make build`, the unit tests of the project's own measurements, and `signoff run` on every configuration in `signoff/` | see below |
| `make blocks` | the block testbenches of the attenuator, amplifier and comparator at one corner (`CORNER=tt`) | a few minutes |
| `make powerup` | the supply ramp through calibration, then the converged calibration, at tt and ss_cold | about 80 minutes |

`.ci/run` installs what it needs and calls `make test`. Only the last line of each `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols, Magic and KLayout technology |
| ngspice 45 with XSPICE and d_cosim | every testbench |
| xschem | netlists the leaf schematics |
| Magic | draws vga_core from `layout/vga_core.tcl` |
| KLayout | places the npn13G2 cells and adds the resistor marks (`layout/gds_steps.py`), and draws the layout picture |
| Icarus Verilog | compiles the controller for co-simulation |
| `signoff` | the project's sign-off, which runs DRC, LVS, extraction and every testbench; only its last line SIGNOFF PASS is signed off |
| Python 3 with NumPy and pytest | the S-parameter and balance figures and their tests |

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_inp, rf_inn | input | RF input, 100 ohm differential, DC at vss (the source must be AC-coupled or sit at 0 V) |
| rf_outp, rf_outn | output | RF output, 100 ohm differential, AC-coupled |
| vdd, vss | supply | 1.14 to 1.26 V, ground |
| clk | input | 100 MHz calibration clock |
| rst_n | input | active-low reset, asserted asynchronously and released through a two-flop synchroniser. It must stay low until 10 us after vdd reaches 1.14 V, so that the bias has started before a search. |
| cal_en | input | 1 runs a calibration on its rising edge or on the first clock after reset release, 0 applies code_in |
| code_in[4:0] | input | external gain code |
| code[4:0] | output | code applied to the attenuator, 00000 during reset |
| tone_en | output | requests the -20 dBm, 30 GHz calibration tone |
| cal_done | output | the calibrated code is written |

A search takes two clock cycles a bit. The comparator decides on the falling edge 1.5 cycles after each write, and the decision is written with the next trial on the following rising edge, so the last code, cal_done and the fall of tone_en appear together 13 rising edges after rst_n rises.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (att_8, att_4, att_2, att_1, att_p5, sw_drv, amp_pair, bias_ptat, det_buf, det_sq, det_pad, cmp_pre, cmp_sa) and the coil symbol |
| `spice/` | the levels above the leaves: coil, att5, vga_core, amp_coils, sense, channel, kavga |
| `layout/` | the Magic script of vga_core, the KLayout steps before and after it, and the picture script |
| `rtl/` | kavga_ctrl, the binary-search controller, and kavga_cosim, its wrapper for d_cosim |
| `benches/` | ngspice testbenches of the rows, of single blocks and of the power-up, with their cell lists and the crossing corners |
| `meas/` | mixed-mode S-parameter and balance figures, run after the `sparam` and `balance` testbenches |
| `signoff/` | the configurations (kavga, crossings, vga_core), a copy of the locked limits, and the open items in `signoff/pending` |
| `tests/` | unit tests of `meas/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures and the layout picture |
