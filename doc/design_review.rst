..
   ---------------------------------------------------------------------------
   design_review.rst  Plan review findings and the runs that cover them
   ---------------------------------------------------------------------------

Sahrix design review
====================

1. Findings
-----------

The plan was reviewed before design work by reading it against the requirements. Each finding
below was worked as a concrete failing case. The table gives the case, its severity, the fix that
the design carries and the test or run that covers it. Findings R2-1 and R2-2 come from a second
reading of the plan and are entered here in the same form. Findings FR-1 to FR-6 come from a review of the
first cut, by simulation and by reading. FR-4, FR-7 and FR-8 concern the model and the logic and
are not repaired yet. Findings SR-1 to SR-11 come from a review of the slice with its first drawn
core. SR-1 and SR-5 (supply current and bench time) are repaired only in part.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Inputs that change at CLK fall reach the write driver while WLEN, CSEL_EN and WEN are still
       high, so a write corrupts the previous cell, and a write followed by a read of another row
       and column flips that cell.
     - serious
     - Input latches (``inlatch``) close when PRE_N rises and open only when PRE_N falls, which
       ``ctrl`` holds off until the dummy wordline is low. The bench registers change their
       outputs at CLK fall.
     - ``march``: one write, then a read of another row and column holding the opposite value,
       then a read back of the written cell (every corner).
   * - DR-2
     - A gate code changed on the rising edge kicks the floating data lines by 25 to 90 mV, always
       towards the side just raised, so every instance keeps VC.
     - serious
     - ``cal_ctrl`` samples DOUT and updates CAL and the codes on the falling CLK edge, inside the
       precharge.
     - ``offset``: calibration through ``cal_ctrl`` in d_cosim, clocked by the slice's own
       ``ctrl``; ``tests/rtl`` benches check the falling-edge updates.
   * - DR-3
     - A budget on the bitline capacitance alone gives 25 to 45 mV at SAE at sf_cold, because the
       pass devices are always on and the cell discharges the bitline, mux, data line and the
       sense amplifier's input side together.
     - serious
     - C_sense from a block bench, and an SAE chain started by a dummy wordline loaded like a real
       one.
     - ``march`` ``dv_sae_mv`` at every corner; the C_sense bench of ``make budget``.
   * - DR-4
     - In address order 30 of 128 reads leave DOUT unchanged, the minimum of DL - DLB includes the
       calibration reads and the reads of 0, and an output taken from one latch node shows 1
       before the latch decides.
     - serious
     - A snake read order in which every timed read changes DOUT, dv taken at data-read SAE edges
       after CAL_DONE and signed by the expected bit, and an output SR stage set and reset by the
       two latch nodes while SAE is high.
     - ``march`` read order (checked by the pattern generator and ``tests/test_pattern.py``);
       ``tests/test_measure.py``.
   * - DR-5
     - With no mismatch the first calibration read decides on exactly zero, DOUT may stay
       mid-rail, and an X reaches the gate codes.
     - serious
     - A single-threshold ``adc_bridge`` on DOUT, and ``cal_ctrl`` decides with if/else so that
       only a clear 1 counts. A zero first read then leads to a clear reversal on the second and
       third reads, which returns the gate to VSS.
     - ``tests/rtl`` bench with DOUT held at X and Z; ``march`` ends calibration within
       ``cal_clocks``.
   * - DR-6
     - With SELL and SELR swapped in the wrapper an instance at +15 mV is trimmed to 28 mV, yet an
       offset bench with its own copy of the algorithm reports 2 mV.
     - serious
     - The offset bench calibrates through ``cal_ctrl`` in d_cosim with the slice's own wrapper and
       bridges, and bisects at the code that it leaves.
     - ``offset`` (40 samples at ss_cold and tt); ``tests/test_cosim.py`` catches a swap in the
       wrapper, and the planted fault ``side_swap`` (SELL and SELR swapped at the ladder) is caught
       by it.
   * - DR-7
     - The march may exceed its CPU budget and the 30-minute default run limit.
     - moderate
     - The march saves only the nodes it measures, runs with a 100 ps maximum step, and the bench
       has 60 minutes.
     - Recorded march times in section 2.
   * - DR-8
     - With 10 mV of raw sigma the calibrated sigma at tt misses the 4 mV stretch.
     - minor
     - Latch and pass devices sized for about 7 mV of raw sigma.
     - ``offset`` at tt, 40 samples.
   * - DR-9
     - The passives crossing was paired the wrong way round.
     - minor
     - Crossing runs use ss with bcs and ff with wcs.
     - ``make crossings`` (block benches and ``sense``) and the march at each crossing
       (``doc/crossings.rst``).
   * - DR-10
     - Clock to wordline is 7 to 9 gate delays (0.65 to 0.8 ns at ss_cold), and there are three
       calibration reads, not four.
     - minor
     - Budget corrected; ``cal_ctrl`` makes at most three calibration reads.
     - ``march`` ``access_ns`` at ss_cold; ``tests/rtl``.
   * - R2-1
     - A calibration read near the trip point resolves slowly. If DOUT settles after CLK falls,
       ``cal_ctrl`` steps on the previous decision. An offset bench that sets its own SAE timing
       cannot show this.
     - serious
     - The offset bench runs the core from the slice's own ``ctrl``. Its row
       ``cal_decision_time`` bounds the time from CLK rising to DOUT for an input 1 mV past the
       calibrated trip point to 2.4 ns, before CLK falls at 2.5 ns.
     - ``offset`` figure ``decide_ns`` (project row ``cal_decision_time``).
   * - R2-2
     - Treating the trimmed offset as Gaussian understates read failures by about four orders of
       magnitude, because the trim removes at most the coarse step and the tail keeps the
       untrimmed sigma.
     - serious
     - The read budget computes the trimmed distribution exactly from the Gaussian pieces of the
       trim algorithm, with the simulated steps, and takes the failure probability and the
       required differential from it.
     - ``tests/test_budget.py`` (exact result against a seeded Monte Carlo, 1.7e-5 against
       2e-9 for the case above); ``make budget``.

   * - FR-1
     - Every read is a full-swing read. At ss_cold SAE rose 0.42 ns after the wordline, CSEL_EN
       fell 0.34 ns and the wordline 0.84 ns after SAE, and the cell and the latch pulled the
       selected bitline to 0 V, so the trimmed offset set neither the wait nor the read energy.
     - serious
     - The four-stage SAE chain is removed and SAE follows the dummy wordline. The dummy path ends
       the WLEN pulse in a read (STOPB from DWLEN), and CSEL_EN falls from the dummy row gate, so
       the wordline falls and the mux turns off at about SAE. The row decoder is skewed for a fast
       reset. A delay after the dummy WLEN gate (a gate capacitor, and since the leaner control four
       small inverters) sets the window on the extracted core, from the need of a -5 sigma cell against the trimmed offset
       (``doc/sense_timing.rst``). The selected bitline still swings about three times the
       differential at SAE (``doc/failures.rst``).
     - ``march`` figures ``dv_sae_mv``, ``dv_sae_max_mv`` and ``bl_swing_mv`` at every corner;
       ``power`` figures ``read_energy_fj`` and ``write_energy_fj``; ``sense`` at the crossings
       (``make crossings``); ``tests/test_measure.py``.
   * - FR-2
     - No slice bench listed ``core``, and the offset bench built one from ``cells/core.sp``, so
       rows 4 and 5 could pass as extracted while the schematic ran.
     - serious
     - ``core`` has its layout key and replaces its children in the cell list of ``march``,
       ``power`` and ``offset``, which simulate its extraction. The offset bench stops when its netlist holds no ``core``. The
       data-line wire from the core's edge to the write driver keeps a 2 fF estimate in
       ``cells/slice.sp``, and the offset bench reads the same value.
     - ``tests/test_offset_bench.py`` (a netlist without ``core`` fails); the ``offset`` bench.
   * - FR-3
     - The first cut's CI took 35 to 43 minutes on 8 cores, 266 CPU-minutes, most of it in 80
       offset samples of about 22 simulations each.
     - serious
     - The calibrated search starts at the uncalibrated trip point plus the measured tap shift and
       widens only when the trip point lies outside, with each widening printed. Each read is one
       cycle after a later first edge, which matched the two-cycle reads within 0.1 mV. A sample
       takes 11 to 17 simulations. The side-swap fault runs the co-simulation test, not a
       40-sample row. The whole CI on the extracted core took 61 minutes on commit de67850, above
       the aim of 45, and the first edge has since moved from 5 to 15 ns so that the ladder taps
       settle (``doc/failures.rst``), about 40 % more CPU time a read (section 2).
     - ``tests/test_bisection.py``; per-bench times in section 2.
   * - FR-5
     - An LU.b script that reads N+ from nSD alone passes everything, because the kit's nmos
       cells draw no nSD, and a nearest-edge test passes a long strip whose near end is close to a
       tie.
     - moderate
     - ``layout/rules.py`` derives N+ as the kit's deck does and judges every point of it: N+
       outside any well, less the ties grown by 20 um, must be empty. It also measures the
       wide-metal spacing rules of Metal1 to Metal5 and TopMetal2.
     - ``tests/test_rules.py`` (GDS cases built in code); ``make rules`` in CI on the drawn core.
   * - FR-6
     - Recorded offset sigmas and estimates feed the read budget.
     - minor
     - The recorded values stay out of every sign-off figure. The budget's report says that its
       uncalibrated sigma is a recorded value, not a run. The model of the next step takes its
       spread from simulations at its own corner.
     - ``make budget`` report header.
   * - SR-1
     - Reads cost 1,248 fJ and the slice draws 201.8 uA at tt (limit 130), more than the
       full-swing first cut, because the first drawn core holds 836 fF of wiring and the control
       draws 447 to 496 fC a read cycle.
     - serious
     - A charge meter with a supply a block, a compact core on the column pitch with the selects
       kept off the bitlines, and a leaner control (a smaller dummy path, the window set by small
       inverters), which took the control from 376 to 315 fC a read at tt. An ended write
       wordline saved nothing on the compact core and was not kept. Row 6 is still open at
       143.9 uA; the sense amplifier's output stage takes about 145 fC of a read.
     - ``make charge`` (``doc/charge.rst``); ``make pairs``; ``power`` in CI (row 6, open).
   * - SR-2
     - At ss_cold every calibration decision 1 mV past the trip point came after CLK fell, where
       ``cal_ctrl`` samples DOUT, and a balanced latch drove DOUT from both sides.
     - serious
     - Set and reset are cross-coupled NAND3s that exclude each other. Calibration reads have a
       window of their own that ends before CLK falls. The latch nodes run on separate tracks
       behind rails (1.2 fF between them, 12.2 fF before), so that a 1 mV input resolves within
       that window, and the offset bench decides a calibration read by the latch nodes.
     - ``offset``: ``cal_decision_time``, ``sa_both_low`` and ``cal_growth`` at ss_cold and tt;
       block bench ``sa``.
   * - SR-3
     - The latch drained the losing data line to 0.53 V after every decision, and the selects,
       run between their own column's bitlines, kicked both bitlines by 190 mV after the read.
     - serious
     - Series PMOS on the data-line side of each pass device cut the losing side once its set or
       reset has fired. The compact drawing runs the selects across the columns only.
     - ``march``: ``dl_swing_mv`` and ``bl_any_swing_mv`` beside ``dv_sae_max_mv``; ``make pairs``
       (bitline to any switching net).
   * - SR-4
     - ``make march`` stopped on a fresh clone because the core was not drawn.
     - moderate
     - Every slice bench target draws the core first.
     - ``tests/test_make.py`` (``make -n`` on a copy of the tracked files).
   * - SR-5
     - The sign-off benches took about 300 CPU-minutes (301 min of user CPU time for the whole
       clean-clone run of commit d5a1b08), which a 2-core machine cannot fit in CI's 2 hours, and
       each offset read spent 15 of its 20 ns on power-up.
     - moderate
     - The offset bench simulates the power-up once for each drive and starts every read from the
       state that it leaves, and its searches start nearer their trip points. Every sign-off deck
       prints the CPU time of its ngspice process. The benches took 178.2 CPU-minutes in the
       clean-clone run of commit 1b29f73 (1,435 s on 8 cores), still above 150.
     - ``char/bench_time.py`` (``make bench-time``, ``tests/test_bench_time.py``); section 2.
   * - SR-6
     - The crossing table held results of commit de67850, taken before the latch, the output
       stage and the timer changed.
     - minor
     - The block benches, the sense bench and the march were run again at every crossing on the
       circuits of commit 14d5947, and the march with three mismatch seeds at ss_cold and sf_cold.
       Every run made no bit error, and the least differential at SAE was 84.3 mV (sf_cold, seed 2).
     - ``make crossings`` and ``make crossing-marches`` (``doc/crossings.rst``).
   * - SR-7
     - An early calibration SAE decided with the precharge still on and a column attached.
     - serious
     - In calibration the cycle-active gate is off, so the dummy path, WLEN, CSEL_EN and WEN stay
       low, and SAE starts from PRE_N risen. The offset rows still bisect at read timing.
     - ``doc/calibration.rst`` (window by corner); ``make vc-step``.
   * - SR-8
     - Selects running across the columns beside DL and DLB could couple unequally into the pair,
       about 19 mV for 0.3 fF, different for each column.
     - serious
     - DL and DLB are mirrored, and the selects are kept apart from them.
     - ``make pairs`` (DL's less DLB's coupling to any one switching net, 0.04 fF max);
       ``core_read`` on every column (core configuration).
   * - SR-9
     - An isolation opened by a latch-node crossing or a fixed delay would take the trim out of
       near-balanced decisions.
     - serious
     - The cut opens only on the exclusive SET or RST and never moves VGL or VGR.
     - ``make vc-step`` (VC step with calibration timing within 10 % of the step with read
       timing); block bench ``sa`` (trim step with and without the cut).
   * - SR-10
     - A sub-millivolt decision could change DOUT at CLK fall, where several flops of ``cal_ctrl``
       sample it, and RST_N could drop CAL in the middle of a cycle.
     - serious
     - The calibration SAE ends at least 0.3 ns before CLK falls at ss_cold, and CAL passes an
       input latch as CE and WE do.
     - ``doc/calibration.rst`` (window by corner); ``offset`` (``cal_decision_time``).
   * - SR-11
     - The write pulse had its margin shown on nominal cells only, in the march and power benches,
       which run without mismatch.
     - serious
     - A slice bench writes four cells with their pass gates 5 sigma weak and their pull-ups
       5 sigma strong (the kit's threshold and current-factor terms) both ways. The write
       wordline stays up until CLK falls, which leaves at least 1.53 ns of margin (sf_cold). A
       pulse ended from the dummy wordline left 179 ps and cost more charge than it saved on the
       compact core, so it was not kept.
     - ``make write-weak`` at the five corners and the five crossings (``doc/write_margin.rst``);
       ``tests/test_write_margin.py``.

2. Recorded runs
----------------

The ``march`` bench was timed early at tt and ss_cold, one ngspice thread a run, with the machine
shared with other runs. The times below are wall times, which were within a minute of the CPU
times. The bench's limit is set to 90 minutes from them.

.. list-table::
   :header-rows: 1

   * - Run
     - Solver
     - tt
     - ss_cold
     - Other corners
   * - ``signoff sim signoff/sahrix.toml march``, schematic
     - Sparse 1.3
     - 22 min
     - stopped after 41 min, unfinished
     - 
   * - ``signoff sim signoff/sahrix.toml march``, schematic
     - KLU
     - 
     - 26 min
     - 23 to 26 min (ff_hot, sf_cold, fs_hot, six runs at once)
   * - second whole sign-off run (``.ci/run``), schematic
     - KLU
     - 20 min
     - 20 min
     - 19 to 21 min
   * - third whole sign-off run (``.ci/run``), schematic
     - KLU
     - 20 min
     - 21 min
     - 19 to 20 min

The third whole ``.ci/run`` took 2,482 s of wall time on 8 cores, of which the sign-off's spec check
took 2,475 s (the offset bench runs at a 20 ps maximum step since the second run).

The sign-off's ``report.json`` gives the time of each check but not of each bench, so the bench
times of the clean-clone ``.ci/run`` of commit 5a512f0 (schematic core, dummy-path timer) were
taken from the start and end of each run's log in ``build/signoff/sahrix/spec``. That run took
3,986 s of wall time on 8 cores, and its spec check 3,783 s (``report.json``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
     - CPU time in all
   * - ``march``
     - 5 corners
     - 35 to 43 min (ss_cold the longest)
     - 191 min
   * - ``offset``
     - 80 samples (40 at ss_cold, 40 at tt), 11 to 17 simulations each
     - 194 s at ss_cold and 245 s at tt on average, 393 s at most
     - 293 min
   * - ``power``
     - tt
     - 13 min
     - 13 min
   * - faults
     - ``side_swap`` (co-simulation test)
     - 30 s
     - 0.5 min

The marches doubled from about 20 minutes a corner in the third run. An offset bench that reads one
cycle at a time in a paused transient took about 40 % off each sample on the schematic core, but
was withdrawn because it reads differently on the extracted core (``doc/failures.rst``).

The clean-clone ``.ci/run`` of commit de67850, the first on the extracted core, took 3,681 s on 8
cores, of which the spec check took 3,557 s (``report.json``). Its bench times, taken from the logs
in the same way, are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
     - CPU time in all
   * - ``march``
     - 5 corners
     - 39 to 43 min
     - 206 min
   * - ``offset``
     - 80 samples, 11 to 17 simulations each
     - 199 s at ss_cold and 166 s at tt on average, 247 s at most
     - 243 min
   * - ``power``
     - tt
     - 10 min
     - 10 min
   * - ``core_read`` (``sahrix_core``)
     - 5 corners
     - 57 to 79 s
     - 6 min


On commit 3aebef8 the marches were run one a corner with ``signoff sim``, five at once on 8 cores
beside an offset run on three, and took 35 to 39 min each. The offset bench at ss_cold took 47 min
of wall time for 40 samples on three cores with the 100 ps step limit that was tried first. At the
committed 20 ps limit a single read with the 15 ns first edge took 14 s against 10 s with the 5 ns
edge, so the offset bench of the next whole run was expected to take about 40 % more CPU time than
the 243 min above.

The clean-clone ``.ci/run`` of commit cf62cf4 took 3,756 s on 8 cores, of which the slice's spec
check took 3,632 s (``report.json``). Taken from the logs in the same way, each march took 32 to
37 min (176 min of CPU time for the five), and the 80 offset samples 205 s at ss_cold and 222 s at
tt on average, 299 s at most, about 285 min in all, 17 % more than on commit de67850. The whole CI
stays above the aim of 45 minutes.

The clean-clone ``.ci/run`` of commit 7fa8c47, the first on the compact core with the exclusive
latch and the calibration window, took 2,549 s on 8 cores with no other run on the machine, of which
the slice's spec check took 2,448 s. Its 80 offset samples ran 16 to 26 simulations each at ss_cold
and 14 to 22 at tt. The time of each bench in CPU-minutes was not taken from that run.

The clean-clone ``.ci/run`` of commit d304b57, with the latch channel redrawn and the select decode
moved, took 2,230 s on 8 cores with no other run on the machine, of which the slice's spec check
took 2,126 s. The shell's ``time`` gave 280 min of user CPU time for the whole run, above the
150 CPU-minutes that a 2-core machine allows. The time of each bench in CPU-minutes was not taken
from that run. The run was repeated on commit d5a1b08, which changes one test and docs only:
2,387 s and 301 min of user CPU time, with the same verdicts and figures.

From commit 94dbf03 the offset bench simulates the 14 ns of power-up once for each drive (gate
code, CAL and input path) and starts each read from its last point, 1 ns before the first edge,
so that a read is 5 ns of simulation against 20 ns before. Its uncalibrated search starts from the
band that the code kept by ``cal_ctrl`` bounds, and its calibrated searches with a bracket under
the resolution. On seeds 1 to 3 at ss_cold and tt (extracted core) it kept the same codes as the
bench of commit 2c91a98 and gave each trip point, calibrated offset and calibration-timing trip
point within 0.15 mV (V(DL) - V(DLB) at SAE, against a resolution of 0.5 mV of input) and each
decision time within 31 ps. Its 80 samples (``signoff sim signoff/sahrix.toml offset --corner
ss_cold,tt -j 2`` on commit 94dbf03) kept VC, VF or neither in 21, 4 and 15 instances at
ss_cold and 23, 5 and 12 at tt, as in the clean-clone run of commit d304b57, and met every row:
calibrated over uncalibrated sigma 0.479 at ss_cold (2.68 over 5.59 mV), largest calibrated
offset 6.43 mV, largest growth 0.153 mV, decision 1.82 to 1.93 ns at ss_cold and 1.17 to
1.24 ns at tt, and no read with SETN and RSTN low together.

Every sign-off deck prints the CPU time of its ngspice process (``sahrix/cpu_time.py``, called
from the deck's control section), and ``char/bench_time.py`` (``make bench-time``) sums it by
bench from a run's folders. The next table gives the figures of single-bench ``signoff sim`` runs
of commit 94dbf03 on the extracted core, taken with ngspice runs of other work on the machine, so
they read somewhat high against a quiet machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - ngspice runs
     - CPU-minutes
   * - ``offset``
     - ss_cold and tt, 80 samples, 13 to 22 runs each (2 or 3 of them settling runs)
     - 1,272
     - 87.1 (41.3 at ss_cold, 45.8 at tt)
   * - ``march``
     - tt
     - 1
     - 18.4
   * - ``power``
     - tt
     - 1
     - 5.3
   * - ``core_read`` (``sahrix_core``)
     - tt
     - 1
     - 1.2

A sample now costs 47 to 117 s of CPU time, against about 150 s (199 CPU-minutes for the 80) in
the clean-clone CI run before the change. Of a 3 s read, about 2 s goes to reading the netlist
and expanding it with its mismatch parameters (ngspice's ``rusage`` on a read of ss_cold sample 1:
expansion 1.24 s, parsing 0.71 s, analysis 2.56 s of wall time), and the calibration run, six
cycles long, takes 14 to 15 s. The 45 CPU-minutes aimed at for both corners therefore needs
fewer ngspice processes, for example one process a sample that runs each read as its own
analysis. With five marches at about 18 min each and ``core_read`` at five
corners, the sign-off benches come to about 190 CPU-minutes, still above 150.

No saving was found in the march that keeps what it tests and its accuracy. Its run at tt above
took 30,478 time points for 755 ns. Of its steps, 92 % were shorter than the 100 ps limit and
covered 66 % of the simulated time, so the error control at reltol 1e-3 sets most of them, and the
solver is already KLU with gear integration. The same deck run directly with a 200 ps limit
(extracted core, tt, commit 94dbf03) took 29,288 points and 1,105 s of CPU time against 1,104 s, with no
bit error, the access time within 0.1 ps, the differentials at SAE within 0.05 mV and the swings
within 0.9 mV, so the limit is kept. The stimulus changes the registers' inputs mid-cycle, where
the read is active anyway, and no vector is saved that a measure does not use.

The clean-clone ``.ci/run`` of commit 1b29f73, with the leaner control and the faster offset bench,
took 1,435 s on 8 cores with no other run on the machine (``git clone -q . /tmp/ci && cd /tmp/ci &&
CI=true HOME=$(mktemp -d) bash .ci/run``, exit 0), and the shell's ``time`` gave 179 min of user
CPU time for the whole run. ``make bench-time`` on its folders gives the CPU-minutes below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice runs
     - CPU-minutes
   * - ``offset``
     - ss_cold and tt, 80 samples
     - 1,389
     - 83.5
   * - ``march``
     - five corners
     - 5
     - 85.6
   * - ``power``
     - tt
     - 1
     - 4.7
   * - ``core_read`` (``sahrix_core``)
     - five corners
     - 5
     - 4.5
   * - Total
     - 
     - 1,400
     - 178.2

The sign-off benches stay above the 150 CPU-minutes that a 2-core machine allows, and the item
stands in ``signoff/pending``.
