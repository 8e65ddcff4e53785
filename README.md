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
passes the kit's DRC, LVS and extraction, and the slice benches (`march`, `power`, `offset`)
simulate its extraction inside the slice. The column block sits on the bitcell pitch with its
decode beside it, the sense amplifier lies below it in rows that face each other in pairs, and the
ladder stands upright beside the sense amplifier, 38.2 by 78.4 um in all
(`doc/plots/core_layout.png`). The sense amplifier's set and reset gates are cross-coupled NAND3s
that exclude each other, and once one of them has fired a series PMOS on the data-line side of the
losing pass device cuts that side from its data line. The sense timer follows a dummy wordline,
ends the wordline pulse and turns the mux off at about SAE (`doc/sense_timing.rst`). In a write the
wordline stays up until CLK falls, and a cell with its pass gates 5 sigma weak and its pull-ups
5 sigma strong flips with at least 1.53 ns to spare at every corner and crossing (`make
write-weak`, `doc/write_margin.rst`). Calibration
reads run no dummy path, wordline or column select, and SAE has its own window in them, from PRE_N
risen to at least 0.3 ns before CLK falls (`doc/calibration.rst`).

The following table gives the march figures of the clean-clone `.ci/run` of commit 1b29f73 on the
extracted core.

| Row of the specification | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 1. Bit errors of the march | 0 | 0 | 0 | 0 | 0 | 0 |
| 2. Read access, CLK to DOUT | 3.0 ns max | 1.21 ns | 1.92 ns | 0.89 ns | 1.54 ns | 1.57 ns |
| 3. Least differential at SAE | 60 mV min | 108.9 mV | 94.3 mV | 122.9 mV | 88.2 mV | 105.6 mV |
| Largest differential at SAE | | 141.7 mV | 119.9 mV | 162.2 mV | 114.1 mV | 135.8 mV |
| Largest selected-bitline swing while CLK is high | | 278 mV | 205 mV | 312 mV | 173 mV | 282 mV |
| Largest swing of any bitline in a read | | 777 mV | 614 mV | 891 mV | 582 mV | 743 mV |
| Largest swing of the losing data line in a read | | 408 mV | 339 mV | 482 mV | 369 mV | 355 mV |
| 7. Clocks to CAL_DONE | 8 max | 6 | 6 | 6 | 6 | 6 |

The losing data line swings 2.6 to 3.2 times the largest differential at SAE, against 6.1 times at
ss_cold on the first drawn core, because the latch no longer drains it once it has decided. It
still droops through both pass paths before the exclusive set or reset may cut the loser. A
half-selected bitline swings 5.1 to 5.5 times that differential, because the compact core leaves
each bitline about a fifth of its former wiring. Both stay above the twice that the architecture
aims at and are listed in `signoff/pending`. The leaner control shortened the sense window, and
the least differential at SAE, 88.2 mV at sf_cold, now lies within the 70 to 90 mV that the
trimmed offset asks for (103.3 mV before). Access at ss_cold is 1.92 ns, against 1.98 ns before
and the first cut's 1.69 ns, which stays open in `signoff/pending`. Access at tt, 1.21 ns, meets
the stretch row of 2.2 ns.

The offset bench bisects reads of the extracted core with 40 mismatch instances at each corner.
The next table gives its figures from the same run.

| Figure | Limit | ss_cold | tt |
|---|---|---|---|
| Uncalibrated offset sigma | | 7.91 mV | 8.31 mV |
| Calibrated offset sigma | 4 mV max at tt (stretch) | 4.73 mV | 4.73 mV |
| 4. Calibrated over uncalibrated sigma | 0.60 max at ss_cold | 0.597 | 0.569 |
| 5. Largest calibrated offset | 25 mV max at ss_cold | 12.86 mV | 13.73 mV |
| Instances that keep VC, VF or neither | | 27, 2, 11 | 26, 5, 9 |
| Reads with SETN and RSTN below VDD/2 at once (project row) | 0 max | 0 | 0 |
| Calibration's growth of an offset, largest (project row) | 0.5 mV max | 0.141 mV | 0.123 mV |
| Calibration decision 1 mV past the trip point (project row) | 2.4 ns max | 1.80 to 1.92 ns | 1.16 to 1.22 ns |

Every row is met, row 4 only just, and the stretch row of the calibrated sigma at tt is missed.
On the control before it was made leaner (clean-clone `.ci/run` of commit d304b57) the same bench
gave 5.58 and 2.69 mV at ss_cold (ratio 0.482) and 2.35 mV at tt, with a largest calibrated offset
of 6.52 mV. The VC step at SAE is unchanged (4.4 to 4.8 mV in both timings, `make vc-step` on
commit 1b29f73), and the cause of the wider uncalibrated spread is not yet known
(`doc/failures.rst`, `signoff/pending`). Before the latch channel was redrawn, OUTL and OUTR coupled 12.2 fF to each
other, an input up to 3 mV past the latch's flip point did not resolve within the calibration
window at ss_cold, and `cal_ctrl` read stale decisions near balance. In the clean-clone run of
commit 7fa8c47 calibration then enlarged 5 ss_cold offsets by more than 0.5 mV (3.17 mV at most),
21 of the 40 decision reads at ss_cold missed the window, and the ratio of row 4 was 0.588
(`doc/calibration.rst`, `doc/failures.rst`). The balanced latch pulls SETN and RSTN low together
in no read of any instance. The same seeds give other instances on each drawing, because the
extraction lists its devices in another order: on commit 8323a95, before the select decode was
moved, the ratio of row 4 was 0.523. On that commit the VC step in calibration reads agrees with
that in reads within 4.8 % (`make vc-step`, `doc/calibration.rst`).

The power bench of the clean-clone `.ci/run` of commit 1b29f73 gives 143.9 uA at tt (130 uA max,
open), 969 fJ a read and 758 fJ a write. The charge meter (`make charge` on commit e30463c,
`doc/charge.rst`) splits a cycle by block: at tt the control takes 315 fC of a read cycle and the
core 361 fC, of 807 fC in all. The core bench of the
extraction (`core_read`, reads of 60 mV on every column with every gate code) made no wrong
decision at any of the five corners in the same run. The sign-off labels the slice figures
"schematic" because every other cell of the slice is simulated from its netlist; the core in their
netlists is the extraction.

The next table gives the wiring of the drawn core against the targets of the architecture's budget,
from `make pairs` on the drawing of commit 10871e6 (extracted). The drawing before the select
decode was moved (commit 02200ba) held 469.6 fF on 2,998 um2 with SEL_N lines of up to 17.1 fF, the
compact core before the sense amplifier was redrawn (commit 7b7ecab) 483.6 fF on 3,062 um2, and the
first drawing 836 fF on 5,762 um2.

| Figure | Target | Extracted |
|---|---|---|
| Wiring in all | 350 fF max | 439.5 fF |
| Each latch node (OUTL, OUTR) | 8 fF max | 18.2 and 18.1 fF |
| Each column select SEL0 to SEL3 | 10 fF max | 6.8 to 8.6 fF |
| Each column select SEL_N0 to SEL_N3 | 10 fF max | 8.5 to 9.7 fF |
| PRE_N | 20 fF max | 18.6 fF |
| Each bitline inside the core | 6 fF max | 4.8 to 5.5 fF |
| Any bitline to one switching net | 0.5 fF max | 0.07 fF |
| DL's less DLB's coupling to one switching net | 0.04 fF max | 0.033 fF |
| Each pass-gate tap (VGL, VGR) to all switching nets | 1 fF max | 1.08 and 1.46 fF |
| VGL to VGR | 1 fF max | 0.41 fF |
| Area (bounding box) | 3,000 um2 max | 2,891 um2 |

The total, the latch nodes and the taps stay above their targets. The two decode pairs stand beside
the column channels, the lower one (columns 1 and 0) beside the SEL channel and the upper one
(columns 2 and 3) just below the SEL_N channel. Each pair's SEL tracks lie nearest its NMOS row and
its SEL_N tracks nearest its PMOS row. The decode's NMOS gates meet their PMOS gates on poly across
the channel, so that only the PMOS row has stubs to the address tracks and to SEL_N at the
inverters, and each select inverter has its source towards the NAND beside it. The SEL_N tracks of
the column block keep an empty track between each other. The ladder strips stand on a 0.8 um pitch,
and the room this frees holds the lines under the block on twice the Metal3 pitch and each VDD
spine almost two spine pitches off its VSS spine.

The latch nodes now couple 1.2 fF to each other, against 12.2 fF before: each latch row has in its
channel only the stubs of the node whose track is nearer to it, and takes the other node out beyond
the row, and the nodes rise on Metal5 with VDD between them. The pass gates and the tap selectors
reach VGL and VGR beyond their rows too. Of the taps' coupling to switching nets, 0.36 fF is to the
latch node at the pass device's drain, and the rest is spread over many nets below 0.12 fF each. DL
and DLB match within 0.09 % in total capacitance, the latch nodes within 0.47 % and NL and NR
within 0.07 %. SETN is 11.6 % heavier than RSTN (22.7 against 20.2 fF), because SETN also reaches
the DOUT pull-up. The bitline pairs match within 0.5 to 2.8 %, because each bitline has its own
column's data-line stub beside it on one side only.

On this drawing the march at ss_cold (`signoff sim signoff/sahrix.toml march --corner ss_cold`,
extracted core) made no bit error, with 1.98 ns of access, 100.8 mV as the least and 128.8 mV as
the largest differential at SAE, and the core bench `core_read` at ss_cold read all four columns
without a wrong decision (63.6 to 64.3 mV at SAE). Before the decode was moved (commit 94e8903)
the same march gave 1.98 ns, 101.3 mV and 127.3 mV.

The next table compares the read at tt of the first drawn core with that of the compact core. The
first row's march and power figures come from `signoff sim` of the march and power benches on
commit df0c148, whose slice simulates the circuits of commit cf62cf4 (the swings of any bitline and
of the data line were measured on those runs' waveforms by the march's post script of commit
04dcea8). The second row's come from the clean-clone `.ci/run` of commit 7fa8c47 and the third
row's from that of commit d304b57, and the fourth row's from that of commit 1b29f73.

| Design | Access | Selected bitline | Any bitline | Losing data line | Read energy | Write energy | Supply current |
|---|---|---|---|---|---|---|---|
| First drawn core | 1.30 ns | 315 mV | 425 mV | 715 mV | 1,248 fJ | 1,173 fJ | 201.8 uA |
| Compact core, exclusive latch with cut, calibration window | 1.33 ns | 325 mV | 895 mV | 438 mV | 1,109 fJ | 846 fJ | 162.9 uA |
| Latch channel redrawn, selects shortened | 1.25 ns | 321 mV | 893 mV | 417 mV | 1,048 fJ | 827 fJ | 156.3 uA |
| Leaner control, shorter window | 1.21 ns | 278 mV | 777 mV | 408 mV | 969 fJ | 758 fJ | 143.9 uA |

Earlier designs of the read at tt, all from their whole runs, are compared in the next table.

| Design | Core | Run | Access | Bitline swing | Read energy |
|---|---|---|---|---|---|
| First cut, SAE chain | schematic | first-cut sign-off run (access), power bench and a two-read slice bench while designing | 1.06 ns | 1,212 mV | 746 fJ |
| Dummy-path timer | schematic | clean-clone `.ci/run` of commit 5a512f0 | 0.97 ns | 160 mV | 821 fJ |
| Dummy-path timer, trimmed window | extracted | clean-clone `.ci/run` of commit de67850 | 1.59 ns | 334 mV | 1,242 fJ |
| Faster latch, direct output drivers, window retrimmed | extracted | clean-clone `.ci/run` of commit cf62cf4 | 1.30 ns | 315 mV | 1,248 fJ |

The read budget (`make budget` on commit de67850, a model fed by block benches on the schematic core) takes its window
from the same timer. The next table compares its differential at SAE with the least of the march
on the same commit.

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
the crossings of the supply, temperature and passives ranges, on the circuits of commit de67850
(`doc/crossings.rst`). All passed, and the march's least differential at SAE there was 61.9 mV
(ss_hot, 1.08 V, 85 C). On commit 3aebef8 the march at ss_hot gives 78.6 mV and 2.08 ns, and the
march with mismatch (three seeds at ss_cold and at sf_cold) made no bit error, with 66.3 mV the
least differential at SAE. None of these was run again on the compact core, the latch with its cut
or the calibration window.

## 2. Use

Two commands do all the set-up on a fresh machine (they install the Python packages and build the
controller's Icarus image from source):

| Command | What it does |
|---|---|
| `make march` | Runs the main job, the whole-slice march with calibration, at the typical corner |
| `make test` | Builds from source and passes the unit tests (pytest, Icarus benches, d_cosim) |

`make signoff` runs the whole sign-off, and `.ci/run` does the build, the tests and the sign-off as
CI does, then prints the open items in `signoff/pending`. `make march` draws the core first, as
every slice bench target does. Outside CI, `make charge` meters each block's charge at tt and
ss_cold, `make vc-step` compares the coarse trim step in calibration and in read timing,
`make write-weak` writes a write-weak cell at every corner and crossing, `make pairs` prints
the drawn core's wiring against its targets, and `make bench-time` sums the CPU-minutes of each
bench from the last sign-off run's folders (every sign-off deck prints its ngspice CPU time).

Input timing: A[5:0], CE, WE and DIN each pass an input latch that is open while PRE_N is low and
closes only when PRE_N rises, some time after CLK rises (`doc/calibration.rst`, section 2, gives
that delay at each corner). Change these inputs on the falling edge of CLK and hold them until
CLK next falls, as every bench of the project does. An input launched by a flip-flop on the rising
edge of the slice's own CLK reaches a latch that is still open, in the cycle that has just
started, and the slice then reads wrong data.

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
| `benches/` | march, power, offset and core benches, their patterns and measurements; block benches; the charge meter (`benches/charge/`, with its generated metered slice); the VC-step bench; the write-weak bench; crossing corners |
| `layout/` | The core's drawing (`core.py`), its plot, the LU.b and wide-metal rule script and the pair capacitance report |
| `sahrix/`, `model/` | Measurements, offset bisection and the read budget in Python |
| `char/` | gm/ID and delay tables (`make char`), the bench CPU-time table (`char/bench_time.py`) |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, failures, sense timing, calibration reads, charge by block, write margin, crossings, plots |
