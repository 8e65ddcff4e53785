..
   ---------------------------------------------------------------------------
   calibration.rst  Calibration reads, their window and the trim step
   ---------------------------------------------------------------------------

Sahrix calibration reads
========================

1. Calibration read
-------------------

A calibration read is a read cycle with CAL high. The cycle-active gate of ``ctrl`` takes CE only
while CAL is low, so in a calibration read the dummy path, WLEN, CSEL_EN and WEN stay low and PRE_N
follows CLK alone. No wordline rises and the column mux stays off. The data lines and the latch
nodes are precharged while CLK is low and released when PRE_N rises, and the latch then decides on
DL and DLB alone.

SAE has a second driver for these reads. A NAND of PRE_N and CAL (CWN) falls once PRE_N is up, and
starts the window gate CALWN, which pulls SAE up through a PMOS of the read driver's width. The
latch's trip point follows SAE's edge, so the calibration edge is made the same as a read's. The
same NAND starts the end chain: four slow inverters, each driven on its slow edge by a weak
minimum-length device into a MOS gate and reset by a wide device when PRE_N falls, then two
inverters that square the edge. When the chain ends, CALWN rises and SAE falls, and with it the set
and reset gates of the sense amplifier, so DOUT no longer moves. A decision that has not reached the
output stage by then leaves the previous DOUT. Nothing in the window switches in a read, because
PRE_N is gated with CAL first.

CAL reaches ``ctrl`` through an input latch (``XLCA`` in the slice) that is open while PRE_N is low,
as CE and WE do. A reset that drops CAL in the middle of a cycle therefore takes effect at the next
precharge. The sense bench, the budget's timing bench and the offset bench hold the same latch.

The devices added to ``ctrl`` are listed in the following table. Their reasons stand beside them in
``cells/ctrl.sp``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Sizes (W/L in um)
   * - XNENA, XNENB, XPENA, XPENB
     - ENB, a NAND of CE and CALB in place of the NOR of CE and CAL
     - N 0.6/0.13 in series, P 0.3/0.13
   * - XNSAEW, XPSAEW
     - SAE driver made a NAND of SAEN and CALWN
     - N 2.4/0.13 under XNSAE, P 4/0.13 beside XPSAE
   * - XNCWA, XNCWB, XPCWA, XPCWB
     - CWN, the NAND of PRE_N and CAL
     - N 0.5/0.13, P 0.2/0.13
   * - XNCWS, XPCWS
     - CWS, the window's start
     - N 0.6/0.13, P 1.2/0.13
   * - XNCE1, XPCE1, XCCE1 and XNCE3, XPCE3, XCCE3
     - first and third slow stages, rising
     - P 0.45/0.13 into an NMOS gate of 2.2/0.8, reset N 0.6/0.13
   * - XNCE2, XPCE2, XCCE2 and XNCE4, XPCE4, XCCE4
     - second and fourth slow stages, falling
     - N 0.45/0.13 into a PMOS gate of 1.3/0.8, reset P 1.2/0.13
   * - XNCE5, XPCE5, XNCE6, XPCE6
     - squaring inverters
     - 0.3/0.6 and 0.4/0.8 (N/P widths)
   * - XNCWL, XNCWM, XPCWL, XPCWM
     - CALWN, the NAND of CWS and CWE4
     - N 2/0.13 in series, P 0.6/0.13 and 2/0.13

2. Window timing
----------------

The following table gives the window at each corner. It was taken from a calibration read of the
offset bench's deck (gate codes at 00, CAL held high, no mismatch) on the extracted core, with the
circuits of commit a178dc9. Times run from CLK rising through half VDD at the input of ``ctrl``, and
CLK falls 2.48 to 2.50 ns after it rises. ss_hot (ss, 1.08 V, 85 C) is a crossing corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - PRE_N at 95 % of VDD
     - SAE starts to rise (10 %)
     - PRE_N at SAE's start
     - SAE falls (50 %)
     - SAE's fall before CLK's
   * - ss_cold
     - 0.634 ns
     - 0.752 ns
     - 99.0 %
     - 2.076 ns
     - 0.413 ns
   * - tt
     - 0.427 ns
     - 0.461 ns
     - above 95 %
     - 1.302 ns
     - 1.191 ns
   * - ff_hot
     - 0.315 ns
     - 0.324 ns
     - above 95 %
     - 0.949 ns
     - 1.544 ns
   * - sf_cold
     - 0.496 ns
     - 0.598 ns
     - above 95 %
     - 1.631 ns
     - 0.854 ns
   * - fs_hot
     - 0.554 ns
     - 0.586 ns
     - above 95 %
     - 1.680 ns
     - 0.815 ns
   * - ss_hot
     - 0.664 ns
     - 0.746 ns
     - above 95 %
     - 2.074 ns
     - 0.414 ns

The end chain was first built with 0.7 um channels on its slow devices. Its end then came 0.4 ns
later at ss_hot than at ss_cold, because long channels lose more current when hot than the rest of
the logic does, so the slow devices have minimum length. With minimum devices (0.15 um) in two
stages, one instance of the offset bench at ss_cold (seed 2, sample 20005) ended its window at 2.28
ns, and DOUT fell 21 ps after CLK fell, as a coarse decision arrived at the window's end. The end
chain was then rebuilt with four stages of 0.45 um devices. Eight mismatch instances of the same
deck at ss_cold (seeds 11 to 18) ended the window between 2.060 and 2.143 ns, 0.34 ns or more before
CLK falls.

A read is left as it was. In the same deck at ss_cold, a read of 20 mV at the bitline sources gave
SAE 3.6 ps later than with the previous ``ctrl`` and DOUT 5.6 ps later, the extra drain of XPSAEW on
SAE. The clock, ACT, dummy-path, WLEN and CSEL_EN edges moved by less than 0.5 ps. The march figures
at ss_cold are in section 5.

3. Offset bench
---------------

The calibration run of the offset bench latches CAL as the slice does, so ``cal_ctrl`` calibrates
through the window. The offset rows (``uncal_mv``, ``cal_mv``, ``cal_abs_mv``) still bisect reads
with CAL low and the input on the bitlines through the mux.

The decision time is taken where ``cal_ctrl`` samples, in calibration reads at the gate code that
calibration left. The mux is off in these reads, so the input is put on the data lines through 1
kOhm and a bench switch that opens as SAE starts to rise, after which the lines float as after the
mux turns off in a read. The trip point is bisected in that timing to 0.5 mV, from the read trip
point's differential at SAE. The decision of such a read is the sign of V(OUTL) - V(OUTR) as SAE
falls, the way the latch went when its window closed, so that a read that has not resolved is not
taken for the state DOUT had before it. The decision-time run then reads 5 mV below that trip
point, to set DOUT to 0, and 1 mV above it. Every run of a sample holds the
same devices in the same order, and runs differ only in sources, plain resistors and the data-line
switch's resistance. A read of sample 10001 at ss_cold gave 1.080324 V at DOUT and -0.0705 mV at
SAE, and the same deck without the data-line sources and switches gave 1.080323 V and -0.0711 mV.

Each run also writes SETN and RSTN of the sense amplifier, and ``both_low`` counts the reads of a
sample in which both were below half VDD at once. ``cal_growth_mv`` is the calibrated offset's
magnitude less the uncalibrated one. The project rows ``sa_both_low`` (0 max) and ``cal_growth``
(0.5 mV max, the bench's resolution) judge them at ss_cold and tt.

The next table gives the figures of four samples at each corner (``signoff sim ... offset --samples
4 --seed 1``, circuits and bench of commit a178dc9). The core is the extraction of the drawn core,
whose latch is still the first one, with separate set and reset gates. The bench ran through a
private copy of the configuration that names that latch's schematic, so that the extraction matched
and its nets kept their names. Offsets are differentials at SAE.

.. list-table::
   :header-rows: 1

   * - Sample
     - Uncalibrated
     - Calibrated
     - Growth
     - Codes kept (L, R)
     - Trip point, calibration reads
     - Decision time
     - Reads with SETN and RSTN low
   * - ss_cold 10001
     - -4.294 mV
     - 1.475 mV
     - -2.819 mV
     - VC, VSS
     - 3.138 mV
     - 2.017 ns
     - 0
   * - ss_cold 10002
     - 3.147 mV
     - -2.780 mV
     - -0.367 mV
     - VSS, VC
     - 0.308 mV
     - 1.984 ns
     - 0
   * - ss_cold 10003
     - -7.030 mV
     - -1.281 mV
     - -5.748 mV
     - VC, VSS
     - 0.856 mV
     - 1.965 ns
     - 0
   * - ss_cold 10004
     - 6.459 mV
     - 0.506 mV
     - -5.953 mV
     - VSS, VC
     - 2.643 mV
     - 2.018 ns
     - 0
   * - tt 10001
     - -5.583 mV
     - 1.148 mV
     - -4.435 mV
     - VC, VSS
     - 1.860 mV
     - 1.245 ns
     - 10
   * - tt 10002
     - 3.291 mV
     - 3.410 mV
     - 0.119 mV
     - VSS, VSS
     - 5.072 mV
     - 1.260 ns
     - 7
   * - tt 10003
     - -7.398 mV
     - -0.668 mV
     - -6.730 mV
     - VC, VSS
     - -0.430 mV
     - 1.241 ns
     - 6
   * - tt 10004
     - 7.197 mV
     - 0.241 mV
     - -6.956 mV
     - VSS, VC
     - 1.429 mV
     - 1.263 ns
     - 11

Every decision time lies below the row's 2.4 ns and before the window closes, and calibration
enlarged no offset by more than 0.12 mV. Ten more samples at ss_cold (seed 2, with the two-stage end
chain) gave decision times of 1.89 to 2.09 ns, no read with SETN and RSTN low together, and a
largest growth of -0.06 mV. The first latch drives SETN and RSTN low together near balance at tt (6
to 11 reads a sample), which the new latch of ``cells/sa.sp`` must bring to 0 once it is drawn. A
sample at ss_cold took 18 runs and 119 to 135 s of simulation, against 13 runs and 106 to 116 s for
the bench before (two samples, seeds 10001 and 10002, on the same machine), about 15 % more.

Two effects remain on the first latch. The trip point of the calibration reads at the code kept lies
1.7 to 3.1 mV above that of the reads at ss_cold and 0.2 to 1.7 mV above it at tt, so calibration
nulls an offset that differs from the reads' by that much (sample 10002 at ss_cold went from 3.15 mV
to -2.78 mV with VC kept). A read still has its column attached and its selects switching as the
latch fires. With a calibration SAE driver of 1.5 um instead of the read's 4 um, the difference was
1.8 mV larger on the nominal instance. Near balance the first latch also misses the window at
ss_cold, and DOUT keeps the previous decision, as the architecture allows. In samples 10001 and
10002 at ss_cold the coarse read made no decision within the window and VC was kept. That read comes
about 3.3 ns after the gate code changed, which with the ladder's time constant of about 3.6 ns at
ss_cold (``benches/offset.py``) leaves the gate at about 60 % of its step, while the calibration
reads of the bisection come after the ladder has settled.

On the compact core, with the latch whose set and reset exclude each other and whose losing side
is cut, the next table gives the figures of 40 instances a corner. The first column of each corner
is the clean-clone ``.ci/run`` of commit 7fa8c47, with the latch nodes at 27.8 fF and a trip point
taken where DOUT first arrived. The second is ``signoff sim signoff/sahrix.toml offset --corner
ss_cold,tt`` on commit 8323a95, with the latch channel redrawn (18.2 fF on each node, 1.2 fF between
them) and the trip point taken from the latch nodes. Both are on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 7fa8c47
     - ss_cold, 8323a95
     - tt, 7fa8c47
     - tt, 8323a95
   * - Uncalibrated sigma
     - 5.57 mV
     - 5.67 mV
     - 5.69 mV
     - 5.98 mV
   * - Calibrated sigma (ratio)
     - 3.28 mV (0.588)
     - 2.96 mV (0.523)
     - 2.99 mV (0.526)
     - 2.96 mV (0.495)
   * - Largest calibrated offset
     - 12.76 mV
     - 9.46 mV
     - 11.07 mV
     - 9.02 mV
   * - Instances that keep VC, VF or neither
     - 31, 2, 7
     - 22, 2, 16
     - 26, 0, 14
     - 20, 3, 17
   * - Reads with SETN and RSTN below VDD/2 at once
     - 0
     - 0
     - 0
     - 0
   * - Largest growth of the offset by calibration
     - 3.17 mV, 5 instances above 0.5 mV
     - 0.155 mV
     - 0.13 mV
     - 0.138 mV
   * - Decision 1 mV past the calibration-timing trip point
     - 1.92 to 2.07 ns in 19 instances, none in the window in 21
     - 1.81 to 1.94 ns in every instance
     - 1.26 to 1.36 ns in 21 instances, none in the window in 19
     - 1.18 to 1.24 ns in every instance

On the first drawing of the compact core, OUTL and OUTR coupled 12.2 fF to each other, which
counts twice in the latch's differential time constant, and an input up to 3 mV past the latch's
flip point did not set SETN or RSTN before the window closed. DOUT then kept its earlier state,
so ``cal_ctrl`` read stale decisions near balance, and the bisection on DOUT found a trip point up
to 4 mV off the latch's in the direction of the instance's power-up state. With the redrawn
latch channel every decision arrives with at least 0.46 ns to spare against the 2.4 ns row, and
calibration enlarges no offset by more than 0.16 mV. The uncalibrated spread changed with the
drawing because ngspice draws the mismatch of the extraction's devices in the order in which the
netlist lists them, so each seed is a new instance. The offset run took 101 CPU-minutes a corner.
On the drawing with the select decode moved, the clean-clone ``.ci/run`` of commit d304b57 gives a
ratio of 0.482 at ss_cold (5.58 and 2.69 mV) and 0.402 at tt, a largest calibrated offset of
6.52 mV, a largest growth of 0.162 mV and decisions 1.81 to 1.95 ns after CLK at ss_cold.

4. Coarse step in both timings
------------------------------

``make vc-step`` bisects, at ss_cold, the trip point at gate code 00 and with VC on the left gate,
both in reads and in calibration reads, and compares the shifts of the differential at SAE. The next
table gives its run on commit 8323a95, three samples of seed 1 on the extraction of the compact core
with the redrawn latch channel, calibration reads decided by the latch nodes.

.. list-table::
   :header-rows: 1

   * - Sample
     - VC step, reads
     - VC step, calibration reads
     - Difference
   * - 10001
     - 4.441 mV
     - 4.233 mV
     - -4.7 %
   * - 10002
     - 4.326 mV
     - 4.133 mV
     - -4.5 %
   * - 10003
     - 4.459 mV
     - 4.244 mV
     - -4.8 %

The steps agree within 10 % (largest 4.8 %). On commit 1b29f73, with the leaner control, whose
device list gives the same seeds other instances, the same target gave 4.633 and 4.428 mV
(-4.4 %), 4.763 and 4.560 mV (-4.3 %) and 4.493 and 4.692 mV (+4.4 %) for samples 10001 to
10003. In the clean-clone ``.ci/run`` of that commit the uncalibrated sigma was 7.91 mV at ss_cold
and 8.31 mV at tt, the calibrated sigma 4.73 mV at both (ratio 0.597 at ss_cold) and the largest
calibrated offset 12.9 mV (``doc/failures.rst``). The run on commit 493d766, on the first drawing of the
compact core with calibration reads decided by DOUT, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Sample
     - VC step, reads
     - VC step, calibration reads
     - Difference
   * - 10001
     - 4.636 mV
     - 4.300 mV
     - -7.2 %
   * - 10002
     - 4.507 mV
     - 4.604 mV
     - +2.1 %
   * - 10003
     - 4.807 mV
     - 4.433 mV
     - -7.8 %

There the steps agreed within 7.8 %. In both runs the cut, which opens only once the exclusive set
or reset has fired, leaves the trim in place through the decision in both timings. The earlier run
below, on commit a178dc9, was taken on the first latch through a private configuration that named
that latch's schematic (``make vc-step VC_STEP_CONFIG=...``).

.. list-table::
   :header-rows: 1

   * - Sample
     - VC step, reads
     - VC step, calibration reads
     - Difference
   * - 10001
     - 5.769 mV
     - 5.982 mV
     - +3.7 %
   * - 10002
     - 5.656 mV
     - 5.819 mV
     - +2.9 %
   * - 10003
     - 5.748 mV
     - 5.888 mV
     - +2.4 %

The steps agree within 10 % (largest 3.7 %). The bisection's 0.5 mV resolution alone allows up to
about 6 % on a 6 mV step. In an earlier sizing, with the data lines driven through the whole
decision instead of floating from SAE, the calibration reads' step was 34 % larger than the reads'
on the nominal instance.

5. Reads in the slice
---------------------

The march was run on the circuits of commit a178dc9 (``signoff sim signoff/sahrix.toml march
--corner ss_cold``) and the power bench on those of commit 2bacccf (``power --corner tt``), whose
window differs only in its end chain, which does not switch in a read. Both simulate the extracted
core. The following table compares them with the clean-clone run of commit cf62cf4 that the README
gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the calibration window
   * - March bit errors, ss_cold
     - 0
     - 0
   * - Read access, ss_cold
     - 2.04 ns
     - 2.041 ns
   * - Least differential at SAE, ss_cold
     - 78.6 mV
     - 79.0 mV
   * - Largest differential at SAE, ss_cold
     - 90.3 mV
     - 90.7 mV
   * - Largest selected-bitline swing, ss_cold
     - 241 mV
     - 239 mV
   * - Clocks to CAL_DONE, ss_cold
     - 6
     - 6
   * - Supply current, tt
     - 201.8 uA
     - 203.0 uA
   * - Read and write energy, tt
     - 1,248 fJ, 1,173 fJ
     - 1,258 fJ, 1,179 fJ

The window itself does not switch in a read. The extra 1.2 uA (6 fC a cycle) are of the size that a
hand estimate gives for the CAL latch, whose local phase follows PRE_N every cycle, with the extra
gate on PRE_N and the extra drain on SAE.
