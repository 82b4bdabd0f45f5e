# kavga

kavga is a self-levelling variable-gain stage for one receive channel of a Ka-band phased-array beamformer, on IHP SG13G2. A 5-bit differential resistive attenuator in 0.5 dB steps drives a fixed-gain npn13G2 common-emitter pair. At start-up a binary-search controller sets the attenuator so that the channel gain at 30 GHz sits at 3 dB, by comparing two matched square-law detectors, one at the input port and one behind a resistive pad at the output port. It runs from 1.14 to 1.26 V over -40 to 95 C, with 100 ohm differential ports. The technique is the attenuation-based RF VGA of section 6.3 (Design of VGA) of Integrated Millimeter-Wave Broadband Phased Array Receiver Frontend in Silicon Technology (Q. Ma, 2016).

```
              +--> det_sq (in) ------------------------------+
              |                                              v
rf_in(p/n) ---+--[ att5: 8 | 4 | 2 | 1 | 0.5 dB ]--[ C | L  amp_pair  L | C ]--+-- rf_out(p/n)
                   ^ b/bn via rhigh                     ^ base bias            |
              sw_drv x5 <-- code[4:0]              bias_ptat       det_pad --> det_sq (out)
                                ^                                                   |
   clk, rst_n, cal_en ---> kavga_ctrl (SAR) <-- cmp_out <-- cmp_sa <-- cmp_pre <----+
                                +--> tone_en, cal_done
```

RESULTS

## Use

`make` netlists the schematics, compiles the controller and runs the start-up calibration at the typical corner, printing the settled code and the gain error. `make test` builds everything from source, runs the unit tests of the project's own measurements and then `signoff run` on every configuration in `signoff/`. `.ci/run` installs what it needs and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols |
| ngspice 45 with XSPICE and d_cosim | every testbench |
| xschem | netlists the leaf schematics |
| Icarus Verilog | compiles the controller for co-simulation |
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS is signed off |
| Python 3 with NumPy and pytest | the S-parameter figures and their tests |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (att_p5, att_1, att_2, att_4, att_8, sw_drv, amp_pair, bias_ptat, det_sq, det_pad, cmp_pre, cmp_sa) and the coil symbol |
| `spice/` | the levels above the leaves: coil, att5, amp_coils, vga_core, channel, kavga |
| `rtl/` | kavga_ctrl, the binary-search controller, and kavga_cosim, its wrapper for d_cosim |
| `benches/` | ngspice testbenches of the rows and of single blocks |
| `meas/` | mixed-mode S-parameter figures, run after the `sparam` testbench |
| `signoff/` | the configuration, a copy of the locked limits, and the open items in `signoff/pending` |
| `tests/` | unit tests, the planted fault in `tests/faults/` |
| `doc/` | design review and design failures |
