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

The core (precharge, column mux, sense amplifier and ladder) is drawn by `layout/core.py` and
passes the kit's DRC, LVS and extraction. Its extraction holds 801 fF of wiring on 5,621 um2
(`make pairs`), and the slice benches (`march`, `power`, `offset`) simulate it inside the slice.
Every bitline pair and the data-line, latch-node and buffer pairs match within 0.6 % in total
capacitance. The sense timer follows a dummy wordline, ends the wordline pulse and turns the mux
off at about SAE, and its window is trimmed on the extracted core (`doc/sense_timing.rst`).

The following table gives the march figures of the clean-clone `.ci/run` of commit de67850, on the
extracted core. That run ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the drawn core
(DRC, LVS, extraction and `core_read`), in 3,681 s on 8 cores.

| Row of the specification | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1. Bit errors of the march | 0 | 0 | 0 | 0 | 0 | 0 |
| 2. Read access, CLK to DOUT | 3.0 ns max | 1.59 ns | 2.51 ns | 1.17 ns | 1.99 ns | 2.06 ns |
| 3. Least differential at SAE | 60 mV min | 99.7 mV | 71.3 mV | 116.7 mV | 83.2 mV | 91.9 mV |
| Largest differential at SAE | | 109.0 mV | 89.0 mV | 126.7 mV | 91.2 mV | 104.7 mV |
| Largest selected-bitline swing in a read | | 334 mV | 256 mV | 390 mV | 268 mV | 310 mV |
| 7. Clocks to CAL_DONE | 8 max | 6 | 5 | 6 | 6 | 6 |

The least differential over the five corners, 71.3 mV, lies in the window of 70 to 90 mV that the
trimmed offset asks for. The selected bitline swings 3.2 to 3.6 times that differential, more than
the twice that the timer was meant to leave (`doc/failures.rst`).

The offset and power benches of the same run gave the following figures, also on the extracted
core. At ss_cold the 40 instances of the offset bench show 7.17 mV of uncalibrated sigma and 4.48 mV
calibrated, a ratio of 0.625 against the limit of 0.60 (open), and 13.5 mV at most after
calibration (25 mV max). Near the trip point the drawn latch decides 2.1 to 5 ns after CLK, later
than the falling edge on which `cal_ctrl` samples DOUT (project row, 2.4 ns max, open), so the
calibration steps on the last decision and over-trims small offsets (`doc/failures.rst`). At tt
the calibrated sigma is 4.00 mV (stretch, 4 mV max). The power bench at tt gives 203.9 uA (130 uA
max, open), 1,242 fJ a read and 1,205 fJ a write. The core bench of the extraction (`core_read`,
reads of 62 to 68 mV at SAE, every gate code) made no wrong decision at any corner. The sign-off
labels these figures "schematic" because every other cell of the slice is simulated from its
netlist; the core in their netlists is the extraction.

The next table compares the read at tt before and after the sense timer was redesigned.

| Design | Core | Run | Access | Bitline swing | Read energy |
|---|---|---|---|---|---|
| First cut, SAE chain | schematic | first-cut sign-off run (access), power bench and a two-read slice bench while designing | 1.06 ns | 1,212 mV | 746 fJ |
| Dummy-path timer | schematic | clean-clone `.ci/run` of commit 5a512f0 | 0.97 ns | 160 mV | 821 fJ |
| Dummy-path timer, trimmed window | extracted | clean-clone `.ci/run` of commit de67850 | 1.59 ns | 334 mV | 1,242 fJ |

The read budget (`make budget` on commit de67850, a model fed by block benches on the schematic core) takes its window
from the same timer. The next table compares its differential at SAE with the march's least.

| Corner | Budget, schematic core | March, extracted core | Budget over march |
|---|---|---|---|
| tt | 409.1 mV | 99.7 mV | 4.1 |
| ss_cold | 324.0 mV | 71.3 mV | 4.5 |
| ff_hot | 464.3 mV | 116.7 mV | 4.0 |
| sf_cold | 338.9 mV | 83.2 mV | 4.1 |
| fs_hot | 401.3 mV | 91.9 mV | 4.4 |

The budget's I_cell t_window / C_sense takes 35 fF of sense capacitance from the schematic C_sense
bench, where the drawn data line and latch node add about 50 fF more, and it leaves out the mux
turning off before SAE. The model agreement row, which will reconcile the two, is still open.

The block benches, the sense bench (a slice read without `cal_ctrl`) and the march were also run at
the crossings of the supply, temperature and passives ranges (`doc/crossings.rst`). All passed, and
the march's least differential at SAE there is 61.9 mV (ss_hot, 1.08 V, 85 C), with 2.63 ns the
slowest access.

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
| Python 3 with numpy, pytest, gdstk and klayout | Measurements, offset search, read budget, tests, the core drawing and its rule script (installed by `make deps` and `.ci/run`) |
| matplotlib | Only for `make char`, which installs it and redraws the committed table plots |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a block; `array.sp` is generated by `cells/gen_array.py` |
| `rtl/` | `cal_ctrl.sv`, its d_cosim wrapper and the bridge subcircuit |
| `benches/` | march, power, offset and core benches, their patterns and measurements; block benches; crossing corners |
| `layout/` | The core's drawing (`core.py`), its plot, the LU.b and wide-metal rule script and the pair capacitance report |
| `sahrix/`, `model/` | Measurements, offset bisection and the read budget in Python |
| `char/` | gm/ID and delay tables (`make char`) |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, failures, sense timing, crossings, plots |
