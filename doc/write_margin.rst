..
   ---------------------------------------------------------------------------
   write_margin.rst  Write pulse and the write-weak cell's margin
   ---------------------------------------------------------------------------

Sahrix write margin
===================

1. Write pulse
--------------

In a write the wordline rises as in a read and is ended by WSTOP, the dummy wordline (DWL)
delayed through six stages in ``ctrl`` (section "write pulse end"). The first stage is a NAND of
DWL and WEF, so the delay switches in writes only. STOPB, which ends WLEN, falls once DWLEN is high
and either WEFB (a read) or WSTOP (a write) is high, so a read's wordline pulse is the same as
before. The dummy wordline keeps its meaning: it rises with the real wordline, about 0.2 ns after
it at sf_cold, in reads and writes alike. WEN and CSEL_EN still fall with CLK, after the
wordline, so the selected bitline is held low through the wordline's fall.

The march on commit d174884 (``signoff sim signoff/sahrix.toml march``, extracted core) made no
bit error at sf_cold or ss_cold. Its least differential at SAE was 104.5 mV at sf_cold and
102.1 mV at ss_cold, against 103.3 and 100.8 mV in the clean-clone ``.ci/run`` of commit d304b57,
as the delay's NAND slows DWL, and with it SAE, slightly. Access was 1.60 and 1.98 ns, as before.

The delay lies in two NMOS of 0.15 um by 0.75 um, which pull down the edges of DWL's rise, so it
grows at the slow-NMOS corners, where the cell's pass gate writes slowly against its pull-up. Their
length is the trim. Every other device is of minimum or near-minimum width, so the delay draws
about 15 fC a write at tt (a run of the delay alone while designing). The write driver was not resized. At sf_cold the selected bitline
reaches 10 % of VDD 0.21 ns after the wordline rises, and the weak cell needs another 0.6 ns to
flip against its pull-up, so a faster driver would gain little.

2. Write-weak cell
------------------

The weak cell has both pass gates 5 sigma weak and both pull-ups 5 sigma strong, so that it is
written with difficulty both ways. The kit's mismatch model (``sg13g2_moslv_mismatch.lib`` and
``sg13g2_moslv_mod_mismatch.lib``) gives each device a threshold shift (delvto) of one sigma
A / sqrt(W L) and a current factor (factuo) of one sigma B / sqrt(W L), with W and L in um. The
bench applies both terms at 5 sigma at once. The next table gives the shifts for the devices of
``cells/bitcell.sp``.

.. list-table::
   :header-rows: 1

   * - Device
     - W x L
     - A, B of the kit
     - delvto, one sigma
     - factuo, one sigma
     - Applied
   * - Pass gate (lv NMOS)
     - 0.28 x 0.13 um
     - 3.9 mV um, 0.5 % um
     - 20.4 mV
     - 2.62 %
     - +102.2 mV, x 0.869
   * - Pull-up (lv PMOS)
     - 0.15 x 0.13 um
     - 2.2 mV um, 0.33 % um
     - 15.8 mV
     - 2.36 %
     - -78.8 mV, x 1.118

A positive delvto weakens either kind of device in the PSP model, so the pull-up's shift is
negative. The kit also varies width and length (4 nm and 2 nm, one sigma). At tt, with VGS and VDS
at VDD, the applied shifts change the pass gate's current by -31.0 % and the pull-up's by +28.3 %,
where 5 sigma of each device's whole spread (threshold, current factor, width and length) is
25.5 % and 24.0 % (operating-point runs on the kit's models while designing). The weak cell is
therefore at least 5 sigma weak in each device. The 58 mV that was estimated by hand for the pass
gate follows from the PMOS coefficient; the NMOS coefficient gives 102 mV.

3. Bench
--------

``make write-weak`` (outside CI) runs ``benches/write_weak.sp`` with ``signoff sim`` through
``benches/write_weak.toml``, which holds the five corners of the sign-off and the five of
``benches/crossings.toml``. The deck is the whole slice, with the schematic cells, the extraction
of the drawn core and ``cal_ctrl`` in d_cosim, and it sets the shifts of section 2 on four array
cells, one a column on rows 0, 5, 10 and 15 (``WEAK_CELLS`` in ``sahrix/pattern.py``). After
reset and calibration each weak cell is written to 0, which flips it from its start state, and
then back to 1. ``sahrix/write_margin.py`` takes the figures below from the waveform of each
write, and the target prints the worst write of each direction at each corner and fails when a
weak cell does not hold its value at the end of its cycle or a margin is not positive.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
   * - Flip time
     - The wordline rising through VDD/2 to Q crossing QB
   * - Pulse end
     - The wordline rising through VDD/2 to falling through VDD/2
   * - Wordline fall
     - The wordline falling from 90 % to 10 % of VDD
   * - Margin
     - Pulse end less the flip time and the wordline fall

4. Margin by corner
-------------------

The following table comes from ``make write-weak`` on commit d174884, from the schematic cells
with the extracted core. Each row is the write of that direction with the least margin over the
four columns. Every weak cell held its new value.

============  =======  ======  =========  =========  ===========
Corner        Written  Column  Flip (ns)  Fall (ns)  Margin (ns)
============  =======  ======  =========  =========  ===========
tt            0        0       0.225      0.039      0.583
tt            1        3       0.229      0.038      0.583
ss_cold       0        0       0.472      0.056      0.751
ss_cold       1        3       0.467      0.056      0.772
ff_hot        0        3       0.151      0.031      0.463
ff_hot        1        3       0.153      0.031      0.461
sf_cold       0        1       0.808      0.048      0.179
sf_cold       1        3       0.782      0.049      0.210
fs_hot        0        3       0.255      0.048      0.790
fs_hot        1        3       0.257      0.050      0.791
ff_hot_low    0        3       0.254      0.043      0.588
ff_hot_low    1        3       0.256      0.042      0.587
ss_hot        0        3       0.412      0.061      0.875
ss_hot        1        3       0.413      0.061      0.885
ff_cold_high  0        3       0.141      0.027      0.400
ff_cold_high  1        3       0.143      0.027      0.399
ss_bcs        0        0       0.458      0.054      0.762
ss_bcs        1        3       0.460      0.053      0.774
ff_wcs        0        3       0.156      0.032      0.458
ff_wcs        1        3       0.158      0.032      0.456
============  =======  ======  =========  =========  ===========

The least margin is 179 ps, at sf_cold. There the weak cell flips 3.6 times later than at tt, while
the pulse grows only from 0.85 to 1.04 ns, so at every other corner the wordline stays up well
after the cell has flipped.

5. Charge
---------

The next table compares the power bench at tt (``signoff sim signoff/sahrix.toml power --corner
tt``, extracted core) before and after the write wordline was ended.

.. list-table::
   :header-rows: 1

   * - Write wordline
     - Commit
     - Write
     - Read
     - Supply current
   * - Up until CLK falls
     - 2c91a98
     - 826.8 fJ (689.0 fC)
     - 1,048.3 fJ
     - 156.3 uA
   * - Ended by six stages of 0.3 um NMOS with a gate capacitor
     - b8f51c5
     - 876.2 fJ (730.2 fC)
     - 1,050.2 fJ
     - 160.5 uA
   * - Ended by two long-channel NMOS
     - d174884
     - 858.2 fJ (715.2 fC)
     - 1,050.1 fJ
     - 159.0 uA

A half-selected bitline falls by 1.21 to 1.23 V in every write of the three runs. On the compact
core it loses half of VDD about 0.2 ns after its wordline rises, before the weak cell has flipped at
tt, so the pulse saves almost none of its charge, and the delay's own charge is added
(``doc/failures.rst``).
