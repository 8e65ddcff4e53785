# Sahrix

Sahrix is a read/write periphery slice for small SG13G2 SRAM banks. It carries one I/O bit from
address to data across four columns of sixteen 6T cells (64 bits), with input latches, a
predecoded row decoder, PMOS precharge and equalise, a 4:1 transmission-gate column mux, a write
driver and a latch sense amplifier. The sense amplifier's offset is trimmed at power-up by
gate-biased self-adaptive calibration: each PMOS pass device between a data line and the latch has
its gate at VSS or at the fine (VF) or coarse (VC) tap of an rppd ladder, and the calibration
controller `cal_ctrl` (SystemVerilog, run in ngspice's d_cosim) picks the taps. The circuit is
hand-written SPICE on sg13_lv devices for 1.08 to 1.32 V, -40 to 85 C and a 200 MHz clock.

```
 A[5:0] WE DIN CE --> inlatch x9 (open while PRE_N is low)
                          | A[5:2]                 | A[1:0], WE, DIN, CE
                          v                        v
                       rowdec --> WL[15:0]      ctrl --> PRE_N WLEN CSEL_EN WEN SAE
 CLK CAL ------------------------------------> ctrl (dummy wordline starts the SAE chain)
                          array 16 x 4 ---- BL[3:0] BLB[3:0]
                                                   |
   core: precharge x4 on BL, colmux (A[1:0]) --> DL DLB <-- wdrv (DIN WE WEN)
         precharge x1 on DL, sa (VGL VGR SAE) --> DOUT
         ladder (SELL SELR) --> VGL VGR
 RST_N --> cal_ctrl (RTL, d_cosim, falling CLK edge) --SELL[1:0] SELR[1:0] CAL--> ladder, ctrl
               ^------------------------- DOUT                               --> CAL_DONE
```

## 1. Results

The sense timer was redesigned after the first cut. SAE now follows the dummy wordline directly,
the dummy path ends the wordline pulse and turns the column mux off at about SAE in a read, and the
row decoder is skewed for a fast reset (`doc/sense_timing.rst`). The core is drawn
(`layout/core.py`) and passes DRC, LVS and extraction (643 fF of wiring, 5,005 um2), but its select
spines couple into one bitline of each pair, so the slice benches still simulate the core's
schematic (listed in `signoff/pending`).

The following table gives the figures of the whole clean-clone `.ci/run` of commit 5a512f0
(SIGNOFF OPEN on both configurations, 3,986 s on 8 cores). Every figure is from the schematic.

| Row of the specification | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1. Bit errors of the march | 0 | 0 | 0 | 0 | 0 | 0 |
| 2. Read access, CLK to DOUT | 3.0 ns max | 0.97 ns | 1.54 ns | 0.72 ns | 1.24 ns | 1.26 ns |
| 3. Least differential at SAE | 60 mV min | 85.8 mV | 75.5 mV | 103.6 mV | 79.2 mV | 81.4 mV |
| Largest differential at SAE | | 95.3 mV | 83.1 mV | 111.8 mV | 86.1 mV | 89.6 mV |
| Largest selected-bitline swing in a read | | 160 mV | 119 mV | 176 mV | 108 mV | 153 mV |
| 7. Clocks to CAL_DONE | 8 max | 6 | 6 | 6 | 6 | 6 |

At ss_cold the offset bench gave 8.47 mV of uncalibrated sigma and 3.16 mV calibrated (ratio 0.37
against 0.60), with 8.07 mV the largest calibrated offset (25 mV max) and 1.95 ns the slowest
decision time (project row, 2.4 ns max). At tt the calibrated sigma was 3.60 mV (stretch, 4 mV
max). The power bench at tt gave 137.1 uA (130 uA max, open), 821 fJ a read and 825 fJ a write.
The first cut, run again on the schematic while designing, gave 120.2 uA, 746 fJ a read and 697 fJ
a write, with a full-rail bitline swing in every read.

The read budget (`make budget`, model) now uses the circuit's own window, but it predicts 124 to
170 mV at SAE, 1.6 to 1.9 times the march, because it leaves out the mux turning off before SAE.

The table gives the first-cut figures:

The table gives the first-cut figures of the last whole sign-off run (`.ci/run` on a clean clone,
`signoff run signoff/sahrix.toml`, SIGNOFF OPEN). Every figure is from the schematic: no block is
drawn yet, so the offset rows, which the specification sets on the extracted core, are first-cut
figures only. The typical column is tt (1.2 V, 25 C), and the worst column covers the five locked
corners (tt, ss_cold, ff_hot, sf_cold, fs_hot).

| Row of the specification | Limit | tt | Worst | Status |
|---|---|---|---|---|
| 1. Checkerboard and inverse row, 64 bits at 200 MHz, bit errors | 0 | 0 | 0 (every corner) | met, schematic |
| 2. Read access, CLK to DOUT | 3.0 ns max | 1.06 ns | 1.69 ns (ss_cold) | met, schematic |
| 3. Differential at SAE | 60 mV min | 378 mV | 297 mV (sf_cold) | met, schematic |
| 4. Calibrated over uncalibrated offset sigma, 40 samples at ss_cold | 0.60 max | | 0.36 (2.81 / 7.74 mV) | met on the schematic, extracted core open |
| 5. Largest calibrated offset, 40 samples at ss_cold | 25 mV max | | 4.77 mV | met on the schematic, extracted core open |
| 6. Analog supply current, alternating reads and writes | 130 uA max | 120.2 uA | (tt only) | met, schematic |
| 7. Clocks from reset release to CAL_DONE | 8 max | 6 | 6 (every corner) | met, schematic |
| Reads and writes at 200 MHz, bit errors (typical) | 0 | 0 | (tt only) | met, schematic |
| Model access time against the transistors | 15 % max | | | open, no model bench yet |
| Logic bench, reset unknowns, stock flow (five rows) | | | | open, not built yet |
| Stretch: access time at tt | 2.2 ns max | 1.06 ns | | met, schematic |
| Stretch: calibrated offset sigma at tt, 40 samples | 4 mV max | 2.83 mV | | met, schematic |

At tt the 40 samples of the offset bench give 8.13 mV of uncalibrated sigma, 2.83 mV calibrated and
5.42 mV at most after calibration. The project's own row `cal_decision_time` (CLK rising to DOUT for
an input 1 mV past the calibrated trip point, 2.4 ns max, before CLK falls) gives 1.32 ns at tt and
2.00 ns at ss_cold.

The read budget (`make budget`, model figures from block benches run on the schematic) predicts
access times of 0.89 ns at tt and 1.41 ns at ss_cold, 14 to 17 % below the march at every corner,
and asks for one SAE chain stage where the circuit keeps four. Its latch noise, 1.3 to 2.0 mV over
the corners, is an estimate from `.noise`. The model's agreement row is still open.

## 2. Use

Two commands do all the set-up on a fresh machine (they install the Python packages and build the
controller's Icarus image from source):

| Command | What it does |
|---|---|
| `make march` | Runs the main job, the whole-slice march with calibration, at the typical corner |
| `make test` | Builds from source and passes the unit tests (pytest, Icarus benches, d_cosim) |

`make signoff` runs the whole sign-off, and `.ci/run` does the build, the tests and the sign-off as
CI does, then prints the open items in `signoff/pending`.

## 3. Tools

The project needs these tools on the machine. None is fetched by the project.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: runs the benches at every corner and judges the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with `ivlng.so` | All circuit benches, with `cal_ctrl` in d_cosim |
| Icarus Verilog 13 | The controller's d_cosim image and its benches |
| Yosys with `read_slang` | The controller's synthesis check (`make rtl-lint`) |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models, rppd, cap_cmim, standard cells of the benches |
| Python 3 with numpy and pytest | Measurements, offset search, read budget, tests (installed by `make deps`) |
| matplotlib | Only for `make char`, which installs it and redraws the committed table plots |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a block; `array.sp` is generated by `cells/gen_array.py` |
| `rtl/` | `cal_ctrl.sv`, its d_cosim wrapper and the bridge subcircuit |
| `benches/` | march, power and offset benches, their patterns and measurements; block benches |
| `sahrix/`, `model/` | Measurements, offset bisection and the read budget in Python |
| `char/` | gm/ID and delay tables (`make char`) |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, failures, plots |
