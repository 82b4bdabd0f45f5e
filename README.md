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

The table is the one that `signoff run signoff/kavga.toml` wrote in the CI run of commit 06d63ce, made from a clean clone on 2026-12-20 (`build/signoff/kavga/spec/table.md`). The RF rows (gain, phase, match, stability) and every other testbench see vga_core as extracted from its layout, with capacitance only, and the blocks outside the core as schematics. signoff's status column says "on the schematic" for every row, although the run logs show the extracted net names of vga_core in these runs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Top-code gain \|Sdd21\|, 28 to 32 GHz, extracted core | at least 5 | 5.3727 | dB | ss_hot | 5.3727 | 11.143 | met on the schematic |
| Lowest-code gain \|Sdd21\| at 30 GHz, extracted core | at most 1 | -3.2479 | dB | ff_hot | -8.1975 | -3.2479 | met on the schematic |
| Peak-to-peak insertion phase of Sdd21 across the 32 codes at 30 GHz, extracted core | at most 6 | 4.1235 | deg | ff_hot | 3.0168 | 4.1235 | met on the schematic |
| Input return loss \|Sdd11\| at every code, 28 to 32 GHz, extracted core | at most -7 | -7.2687 | dB | ss_hot | -8.1336 | -7.2687 | met on the schematic |
| Rollett mu of the differential mode (Sdd), 0.5 to 110 GHz, every code | at least 1 | 1.0849 |  | ss_hot | 1.0849 | 1.1052 | met on the schematic |
| Rollett mu of the common mode (Scc), 0.5 to 110 GHz, every code | at least 1 | 1.0923 |  | ss_hot | 1.0923 | 1.1094 | met on the schematic |
| Gain error after calibration at 30 GHz, whole channel, typical corner | at least -0.5, at most 0.5 | -0.25076 | dB | tt | -0.25076 | -0.25076 | met on the schematic |
| Gain error after calibration at 30 GHz, whole channel as transistors, nominal devices | at least -0.5, at most 0.5 | -0.39813 | dB | ff_cold | -0.39813 | 0.041511 | met on the schematic |
| Clock cycles from reset release to a settled code, 100 MHz clock | at most 16 | 13 | cycles | tt | 13 | 13 | met on the schematic |
| Supply power at typical, transistors | at most 18 | 17.22 | mW | tt | 17.22 | 17.22 | met on the schematic |
| Detector filter settling after an 8 dB step of input power, to 2% of the step | at most 20 | 17.474 | ns | ff_cold | 5.1143 | 17.474 | met on the schematic |
| Loop offset from detectors to comparator, referred to channel gain, mean and 3 sigma, untrimmed | at least -1, at most 1 | 0.71227 | dB | tt, 3sigma of 30 samples | -0.62551 | 0.71227 | met on the schematic |
| Bias start-up, supply ramps of 10 ns and 100 us, to 5% of the final bias current | at most 5 | 2.1917 | us | ss_hot | 0 | 2.1917 | met on the schematic |
| Real-number model against transistors, top-code gain at 30 GHz | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the self-checking controller bench | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Input 1 dB compression at the lowest code, 30 GHz | at least -10 | -6 | dBm | tt | -6 | -6 | met on the schematic (stretch) |
| Noise figure at the top code, 30 GHz, from .noise | at most 8 | 13.051 | dB | ss_hot | 9.3633 | 13.051 | missed on the schematic (stretch) |
| Gain error at the code where the search settles, predicted from .ac of the detector drives at 30 GHz | at least -0.5, at most 0.5 | -0.39234 | dB | ff_cold | -0.39234 | 0.052313 | met on the schematic |
| Transient gain at 30 GHz against .ac, top code, -40 dBm, the rf transients' integration setting | at least -0.05, at most 0.05 | 0.0030681 | dB | ff_cold | -0.0014848 | 0.0030681 | met on the schematic |
| Transient gain at 30 GHz against .ac, code 21, -40 dBm, the rf transients' integration setting | at least -0.05, at most 0.05 | -0.0020904 | dB | ss_hot | -0.0020904 | 0.0009613 | met on the schematic |
| Amplifier reference current against its T/R law, computed in the same run | at least -5, at most 5 | 2.4026 | % | ff_hot | -2.261 | 2.4026 | met on the schematic |
| Current of one sensing mirror unit on vbp against the same T/R law | at least -5, at most 5 | 3.0275 | % | ff_cold | -1.4572 | 3.0275 | met on the schematic |
| Overshoot of the bias core's step response, released 30 mV off its operating point | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |

The calibration of the same run, at 30 GHz with a -20 dBm tone:

| Corner | Settled code | Gain error | Supply power |
|---|---|---|---|
| tt | 18 | -0.25 dB | 17.22 mW |
| ss_cold | 22 | -0.03 dB | 11.10 mW |
| ss_hot | 25 | +0.04 dB | 16.37 mW |
| ff_cold | 12 | -0.40 dB | 17.36 mW |
| ff_hot | 14 | -0.19 dB | 25.42 mW |

The specification sets the power at tt alone.

Since that run the compression testbench prints p1db_dbm only where the gain falls by 1 dB. Up to -6 dBm, where the sweep stops at the switches' rating, the lowest-code gain moves by 0.02 dB at tt, so the p1db row reads not measured, and the -6 dBm in the table is the end of the sweep, not a measured p1db. The detector testbench now drives the output port at the trimmed pad's nominal ratio (2.72 dB) instead of the earlier 3.53 dB.

The calibration settles 13 clock cycles after reset release at every corner. Figures of the rows at the crossings are in `build/signoff/crossings/spec/table.md` of the same run, and the core's own row (core_gain) in `build/signoff/vga_core/spec/table.md`.

## Corners and crossings

The locked corners are tt, ss at 1.14 V and ff at 1.26 V, each of the last two at -40 and 95 C, with every passive and the npn13G2 at the matching worst or best case. `signoff/crossings.toml` runs sparam, balance, bias and tran_check at seven corners that these never visit, from `benches/crossing_corners.toml`.

| Crossing | MOS | Supply, temperature | rppd | cmim | npn13G2 |
|---|---|---|---|---|---|
| rhigh_clow | tt | 1.2 V, 27 C | wcs | bcs | typical |
| rlow_chigh | tt | 1.2 V, 27 C | bcs | wcs | typical |
| mos_slow_hbt_fast | ss | 1.14 V, -40 C | wcs | wcs | bcs |
| mos_fast_hbt_slow | ff | 1.26 V, 95 C | bcs | bcs | wcs |
| passive_slow_device_fast | ff | 1.2 V, 27 C | wcs | wcs | bcs |
| passive_fast_device_slow | ss | 1.2 V, 27 C | bcs | bcs | wcs |
| fast_hot_low | ff | 1.14 V, 95 C | bcs | bcs | bcs |

Every row of that configuration passed in the CI run. Before the last changes the crossings found three misses, which were mended: the phase spread at mos_slow_hbt_fast (6.36 degrees, fixed in the 1 dB arm), the predicted balance at fast_hot_low and mos_slow_hbt_fast (+0.74 and +0.54 dB, fixed by the pad trim), and the input match at rhigh_clow, mos_slow_hbt_fast and passive_fast_device_slow (-6.96 to -6.99 dB, fixed by the narrower 8 dB bypass). The bias bench could not run there at first, because the amplifier had moved into vga_core, and it now loads the bias with the drawn core.

## Power-up

`make powerup` ramps vdd from 0 in 10 us, holds rst_n low until 10 us after vdd passes 1.14 V, and runs the controller and the whole channel through calibration. The bias and the sensing line at reset release are compared with a copy of the bias and amplifier powered from the start of the same run. The ramp and the wait take the integrator's own steps, so the settled code shows the sequence, and the converged calibration that follows in the same target gives the gain figure.

| Corner | Bias at release against steady | Sensing line against steady | code4 and tone_en before release | Cycles | Settled code | Run |
|---|---|---|---|---|---|---|
| tt | -0.009 mV | -2.8 mV | 0, 0 | 13 | 19 | `signoff sim benches/powerup.toml powerup --corner tt`, schematic |
| ss_cold | -0.010 mV | -1.9 mV | 0, 0 | 13 | 23 | the same at ss_cold |

These runs read code4 alone before release. The testbench now reads all five code bits, and has not been rerun since. The converged calibration of the CI run settled on code 18 at tt and code 22 at ss_cold, one code below the power-up runs, whose coarse steps read the 30 GHz amplitude less exactly.

## Layout

![vga_core](doc/vga_core_layout.png)

vga_core holds the attenuator and the amplifier pair, 168 by 77 um, with the p half mirrored about the centre line and the RF path straight from the input pins on the left to the output on the right. The coils and the bias are outside it. `layout/vga_core.tcl` draws it in Magic from the kit's device generators. `layout/gds_steps.py` places the npn13G2 cells from the kit's PCell before Magic runs, and adds the EXTBlock and nSD marks of the resistors afterwards. `signoff run signoff/vga_core.toml` passed DRC and LVS in the CI run, and the planted slip in `tests/faults/vga_core_short_dc_return.patch` failed LVS as it must. The picture is made by `make picture`.

## Use

| Command | What it does | Time |
|---|---|---|
| `make build` | netlists the schematics, compiles the controller and draws vga_core | under 10 s |
| `make` | `make build`, then the start-up calibration at tt, printing the settled code and the gain error | 20 to 30 minutes |
| `make test` | `make build`, the unit tests of the project's own measurements, and `signoff run` on every configuration in `signoff/` | see below |
| `make blocks` | the block testbenches of the attenuator, amplifier and comparator at one corner (`CORNER=tt`) | a few minutes |
| `make powerup` | the supply ramp through calibration, then the converged calibration, at tt and ss_cold | about 80 minutes |
| `make flow` | the controller through the stock OpenROAD flow, with its slack at the slow and fast library corners | under a minute |
| `make records` | the model bench at one corner (`CORNER=tt`), then the model's long records with those parameters | about 10 minutes |
| `make plots` | the datasheet's plots from a whole run's results and the records (see `doc/datasheet.rst`) | seconds |

`.ci/run` installs what it needs and calls `make test`. From a clean clone on this 8-core machine it took 39.5 minutes of wall time and 291 CPU-minutes in the run above. Each calibration corner takes about 30 minutes of one core, and the 30 offset samples about 2 minutes each. Only the last line of each `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols, Magic and KLayout technology |
| ngspice 45 with XSPICE and d_cosim | every testbench |
| xschem | netlists the leaf schematics |
| Magic | draws vga_core from `layout/vga_core.tcl` |
| KLayout | places the npn13G2 cells and adds the resistor marks (`layout/gds_steps.py`), and draws the layout picture |
| Icarus Verilog 13 | compiles the controller for co-simulation, and runs the model, the controller's testbench and its reset test |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the controller's synthesis, place and route, and timing (`flow/`) |
| `signoff` | the project's sign-off, which runs DRC, LVS, extraction and every testbench; only its last line SIGNOFF PASS is signed off |
| Python 3 with NumPy and pytest | the S-parameter, balance, model-parameter and flow figures and their tests |
| Matplotlib | the datasheet's plots, outside CI |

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
| `benches/` | ngspice testbenches of the rows, of single blocks and of the power-up, with their cell lists, the crossing corners and the rows shared by the corners and the crossings |
| `meas/` | mixed-mode S-parameter and balance figures, run after the `sparam` and `balance` testbenches, and the model's parameters from its block runs |
| `signoff/` | the configurations (kavga, crossings, vga_core), a copy of the locked limits, and the open items in `signoff/pending` |
| `model/` | the real-number SystemVerilog model, its characterisation bench (`characterise.py` with the chain sweep deck), the Icarus bench of its own figures and the long records |
| `flow/` | the OpenROAD flow script of the controller, its design settings and constraints, and the figures it prints |
| `tests/` | unit tests of `meas/` and `flow/`, the controller's Icarus testbench and reset test in `tests/logic/`, report excerpts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, the datasheet's plots and the script that makes them |
