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

The CI run of commit b503a91, from a clean clone on 2026-12-24, printed SIGNOFF OPEN for crossings, kavga, sweep_balance and sweep_rf and SIGNOFF PASS for vga_core. Every locked row passed at every corner and crossing and at the sweep's worst corners. What stayed open is the project's own rows on the loop's tracking, the range and the margins, each in `signoff/pending` with its best figure and the attempts that `doc/failures.rst` records, and the two stretch rows. The figures below are from that run, on the extracted core with the blocks outside it as schematics.

| Figure | Worst over the corners | Limit |
|---|---|---|
| Top-code gain, 28 to 32 GHz | 5.43 dB (ss_hot), 5.04 dB at the worst of the 160 corners | at least 5 dB |
| Phase spread across codes at 30 GHz | 4.01 degrees (ff_hot), 5.83 degrees at the worst crossing and sweep corner | at most 6 degrees |
| Input return loss, every code | -7.21 dB (ss_hot) | at most -7 dB |
| Gain error after calibration, whole channel as transistors | +0.470 dB (ss_cold, code 23), -0.263 dB at the other end | within 0.5 dB |
| Loop offset, 3 sigma of 30 samples at tt | 0.544 dB | at most 1.0 dB |
| Supply power at tt, calibrating | 17.56 mW (12.99 mW in mission mode) | at most 18 mW |
| Detector settling after an 8 dB step, to 2 % of the step | 11.2 ns (ff_cold, input detector), 7.9 ns at the worst crossing | at most 20 ns |
| Model against transistors, top-code gain at 30 GHz | -0.048 dB (ss_cold) | within 0.5 dB |
| Controller slack, slow and fast library corners, 5 % derate | 0.118 ns (hold, fast) | at least 0 |

The tables of each run are in `build/signoff/NAME/spec/table.md`. The datasheet's tables are from the same run, and its model records and plots from that run and a `make records` run at tt on commit b503a91.

## Corners and crossings

The locked corners are tt, ss at 1.14 V and ff at 1.26 V, each of the last two at -40 and 95 C, with every passive and the npn13G2 at the matching worst or best case. `signoff/crossings.toml` runs sparam, balance, bias, tran_check and detector at seven corners that these never visit, from `benches/crossing_corners.toml`.

| Crossing | MOS | Supply, temperature | rppd | cmim | npn13G2 |
|---|---|---|---|---|---|
| rhigh_clow | tt | 1.2 V, 27 C | wcs | bcs | typical |
| rlow_chigh | tt | 1.2 V, 27 C | bcs | wcs | typical |
| mos_slow_hbt_fast | ss | 1.14 V, -40 C | wcs | wcs | bcs |
| mos_fast_hbt_slow | ff | 1.26 V, 95 C | bcs | bcs | wcs |
| passive_slow_device_fast | ff | 1.2 V, 27 C | wcs | wcs | bcs |
| passive_fast_device_slow | ss | 1.2 V, 27 C | bcs | bcs | wcs |
| fast_hot_low | ff | 1.14 V, 95 C | bcs | bcs | bcs |

## Whole corner space

The kit's MOS, rppd, cmim and npn13G2 corners are independent, so `make sweep` runs `balance` and `sparam` on the extracted core at all 160 combinations of MOS corner (tt, ss, ff, sf, fs), rppd, cmim and npn13G2 corner (bcs, wcs), temperature (-40, 95 C) and supply (1.14, 1.26 V), and writes their table and worst corners. `python3 -m meas.sweep worst` then writes the 8 worst corners of the predicted calibration error to `benches/sweep_balance_corners.toml` and the 8 worst of the top-code gain, the phase spread and the input match to `benches/sweep_rf_corners.toml`, which `signoff/sweep_balance.toml` and `signoff/sweep_rf.toml` run in CI. The sweep of commit b503a91 (30.0 minutes of wall time and 234.0 CPU-minutes with `JOBS=8`) gave, from the figures that `signoff sim` printed for each corner in `build/sweep/sim.log`:

| Figure | Over the 160 corners | Limit |
|---|---|---|
| Top-code gain, 28 to 32 GHz | 5.042 to 11.092 dB | at least 5 dB |
| Lowest-code gain at 30 GHz | -9.056 to -2.809 dB | at most 1 dB |
| Phase spread across codes at 30 GHz | 1.960 to 5.834 degrees | at most 6 degrees |
| Input return loss, every code | -8.164 to -7.211 dB | at most -7 dB |
| Rollett mu, differential and common mode | 1.090 and more | at least 1 |
| Predicted calibration error (balance) | -0.617 to +0.552 dB at 156 corners, 9 outside; no figure at 4 | within 0.5 dB (project row) |

The locked RF rows hold at every corner. The predicted calibration misses +-0.5 dB at 9 of the 156 corners where `balance` ran, all at -40 C with a bcs npn13G2 and with rppd and cmim at opposite corners: at 1.26 V with bcs rppd and wcs cmim the search settles on code 13 at -0.58 to -0.62 dB, and at 1.14 V with wcs rppd and bcs cmim on code 18 at +0.51 to +0.55 dB. The project's rows on the loop, the range and the margins stay in `signoff/pending`, and `doc/failures.rst` records the attempts.

At the other 4 corners, sf MOS at 95 C and 1.14 V with a bcs npn13G2 and either rppd and cmim, `balance` finds no operating point: ngspice stops with "Timestep too small" at the npn13G2 of the amplifier. The same testbench stops in the same way at the first of them on commit 1ae1bc4, so the layout's M2.e change did not cause it, and the sweep of commit fde059d reported balance figures at all 160 corners. Its cause has not been traced. With the balance figures of those corners missing, `python3 -m meas.sweep table` and `worst` stop, so this sweep wrote no table, and the worst-corner files in `benches/` are still those that the sweep of commit fde059d wrote. Among the 156 corners the RF worst corners are the same, and the balance's 8 worst differ by one (sf_cold_low_rwcs_cbcs_hbcs at +0.544 dB is among them, ff_cold_low_rwcs_cbcs_hbcs at +0.224 dB no longer).

## Power-up

`make powerup` ramps vdd from 0 in 10 us, holds rst_n low until 10 us after vdd passes 1.14 V, and runs the controller and the whole channel through calibration. The bias and the sensing line at reset release are compared with a copy of the bias and amplifier powered from the start of the same run. The ramp and the wait take the integrator's own steps, so the settled code shows the sequence, and the converged calibration that follows in the same target gives the gain figure.

| Corner | Bias at release against steady | Sensing line against steady | Code sum and tone_en before release | Cycles | Settled code |
|---|---|---|---|---|---|
| tt | -0.007 mV | -2.1 mV | 0, 0 | 15 | 19 |
| ss_cold | -0.007 mV | -1.5 mV | 0, 0 | 15 | 23 |

The runs are `signoff sim benches/powerup.toml powerup --corner tt` and the same at ss_cold on commit f67fb00, with the core as a schematic; each took 12.3 minutes of wall time on one core. Before release the testbench reads the largest sum of the five code bits and the largest tone_en, both 0 V. The converged calibration of the CI run of commit b503a91, with the core extracted, settled on the same codes, 19 at tt and 23 at ss_cold.

## Layout

![vga_core](doc/vga_core_layout.png)

vga_core holds the attenuator and the amplifier pair, 171 by 77 um, with the p half mirrored about the centre line and the RF path straight from the input pins on the left to the output on the right. The coils and the bias are outside it. `layout/vga_core.tcl` draws it in Magic from the kit's device generators. `layout/gds_steps.py` places the npn13G2 cells from the kit's PCell before Magic runs, and adds the EXTBlock and nSD marks of the resistors afterwards. `signoff run signoff/vga_core.toml` passed DRC and LVS in the CI run of commit b503a91, and the planted slip in `tests/faults/vga_core_short_dc_return.patch` failed LVS as it must. The kit's KLayout deck, which signoff's drc runs, does not report M2.e (0.24 um beside a metal2 line wider than 0.39 um over a run of more than 1.0 um) between two wide lines: two 3 by 1.4 um metal2 rectangles 0.215 um apart pass its metaln table (`run_drc.py --table=metaln` from the kit ihp-sg13g2 0.3.0 under KLayout 0.30.8). So a drc pass does not show M2.e held, and no check in CI reads it. `layout/vga_core.tcl` draws the metal2 beside the npn13G2 cells' emitter strips 0.245 um from them. The picture is made by `make picture`.

## Use

| Command | What it does | Time |
|---|---|---|
| `make build` | netlists the schematics, compiles the controller and draws vga_core | under 10 s |
| `make` | `make build`, then the start-up calibration at tt, printing the settled code and the gain error | about 10 minutes |
| `make test` | `make build`, the unit tests of the project's own measurements, and `signoff run` on every configuration in `signoff/` | see below |
| `make blocks` | the block testbenches of the attenuator, amplifier, comparator and detector chain at one corner (`CORNER=tt`) | a few minutes |
| `make powerup` | the supply ramp through calibration, then the converged calibration, at tt and ss_cold | about 45 minutes |
| `make flow` | the controller through the stock OpenROAD flow, with its slack at the slow and fast library corners | under a minute |
| `make records` | the whole model's characterisation at one corner (`CORNER=tt`, `benches/model.toml`), then the model's long records with those parameters | about 15 minutes |
| `make sweep` | `balance` and `sparam` at all 160 combinations of MOS corner, rppd, cmim and npn13G2 corner, temperature and supply (`JOBS` at a time), then the table and the worst corners in `build/sweep/table.md` | about 30 minutes on 8 cores |
| `make plots` | the datasheet's plots from a whole run's results and the records (see `doc/datasheet.rst`) | seconds |

`.ci/run` installs what it needs and calls `make test`. From a clean clone on this 8-core machine the run of commit 9fc7c2f took 37.1 minutes of wall time and 254.6 CPU-minutes (252.0 user and 2.6 system), and the run of commit b503a91, with the same testbenches and the same figures, 30.6 minutes and 210.2 CPU-minutes (207.8 user and 2.4 system); each stage of the first took 7 to 48 % longer, with no other job of this project running. The run of commit dc960a9 took 31.2 minutes and 216.6 CPU-minutes (214.1 user and 2.5 system) and the run of commit f67fb00 27.7 minutes and 190.5 CPU-minutes (188.4 user and 2.1 system), against the project's budget of 45 minutes and 200 CPU-minutes, which stays in `signoff/pending`. In the run of commit dc960a9 kavga's testbenches took 20.4 minutes of it and its planted faults 2.4, the crossings 6.0 and the sweep's worst corners 1.9. A calibration corner took 8.0 to 10.4 minutes of wall time on one core each at the 1 ps step, a detector corner 4.1 to 5.5 and each of the 30 offset samples 2.4 to 2.9 at 0.5 ps, with eight simulations at a time. The CI run of commit b4bcb4f, without the detector at the crossings, had taken 65.5 minutes and 453 CPU-minutes, with calibration corners of about 20 CPU-minutes. The cause of that difference has not been traced. Only the last line of each `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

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

On the first active rising edge of a search kavga_ctrl raises tone_en and its internal sense_en, which wakes the sensing chain (buffers, detectors, preamplifier and latch), and it writes the first trial two edges later. Each bit then takes two clock cycles. The comparator decides on the falling edge 1.5 cycles after each write, and the decision is written with the next trial on the following rising edge, so the last code, cal_done and the fall of tone_en and sense_en appear together 15 rising edges after rst_n rises. With sense_en low the sensing chain sleeps at a few percent of its awake current, and its loads on rf_in and rf_out are the same as awake.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (att_8, att_4, att_2, att_1, att_p5, sw_drv, amp_pair, bias_ptat, det_buf, det_sq, det_pad, cmp_pre, cmp_sa) and the coil symbol |
| `spice/` | the levels above the leaves: coil, att5, vga_core, amp_coils, sense, channel, kavga |
| `layout/` | the Magic script of vga_core, the KLayout steps before and after it, and the picture script |
| `rtl/` | kavga_ctrl, the binary-search controller, and kavga_cosim, its wrapper for d_cosim |
| `benches/` | ngspice testbenches of the rows, of single blocks and of the power-up, with their cell lists, the crossing corners and the rows shared by the corners and the crossings |
| `meas/` | mixed-mode S-parameter, balance and bias-law figures, run after the `sparam`, `balance` and `bias` testbenches, the model's parameters from its block runs, and the whole-corner-space sweep's configuration, table and worst corners |
| `signoff/` | the configurations (kavga, crossings, sweep_balance, sweep_rf, vga_core), a copy of the locked limits, and the open items in `signoff/pending` |
| `model/` | the real-number SystemVerilog model, its characterisation bench (`characterise.py` with the chain sweep deck), the Icarus bench of its own figures and the long records |
| `flow/` | the OpenROAD flow script of the controller, its design settings and constraints, and the figures it prints |
| `tests/` | unit tests of `meas/` and `flow/`, the controller's Icarus testbench and reset test in `tests/logic/`, report excerpts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, the datasheet's plots and the script that makes them |
