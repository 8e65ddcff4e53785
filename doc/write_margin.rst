..
   ---------------------------------------------------------------------------
   write_margin.rst  Write pulse and the write-weak cell's margin
   ---------------------------------------------------------------------------

Sahrix write margin
===================

1. Write pulse
--------------

In a write the wordline rises as in a read and stays up until CLK falls, when WLEN falls with the
cycle-active gate. WEN and CSEL_EN fall with CLK too, and PRE_N falls only once the dummy wordline
is low, so the selected bitline is held low through the wordline's fall and no wordline overlaps
the precharge. The write driver pulls the data line low through the selected mux gate. At sf_cold
the selected bitline reaches 10 % of VDD 0.21 ns after the wordline rises, and a write-weak cell
needs about another 0.5 ns to flip against its pull-up.

Ending the write wordline once the cell has flipped, from the dummy wordline through a delay, was
built and measured (section 5). On the compact core it saves no charge, because a half-selected
bitline is discharged within about 0.2 ns of the wordline either way, so the pulse was not kept.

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

The following table comes from ``make write-weak`` on commit 27300e5, from the schematic cells
with the extracted core. Each row is the write of that direction with the least margin over the
four columns. Every weak cell held its new value.

============  =======  ======  =========  =========  ===========  ======
Corner        Written  Column  Flip (ns)  Fall (ns)  Margin (ns)  Errors
============  =======  ======  =========  =========  ===========  ======
tt            0        3       0.247      0.039      2.106        0
tt            1        3       0.250      0.038      2.104        0
ss_cold       0        3       0.514      0.055      1.748        0
ss_cold       1        3       0.502      0.056      1.762        0
ff_hot        0        3       0.164      0.031      2.222        0
ff_hot        1        3       0.166      0.031      2.220        0
sf_cold       0        1       0.763      0.048      1.534        0
sf_cold       1        3       0.691      0.048      1.607        0
fs_hot        0        3       0.291      0.048      2.021        0
fs_hot        1        3       0.293      0.048      2.021        0
ff_hot_low    0        3       0.271      0.043      2.065        0
ff_hot_low    1        3       0.273      0.043      2.063        0
ss_hot        0        3       0.453      0.058      1.812        0
ss_hot        1        3       0.448      0.059      1.818        0
ff_cold_high  0        3       0.155      0.027      2.242        0
ff_cold_high  1        3       0.155      0.027      2.242        0
ss_bcs        0        3       0.498      0.053      1.770        0
ss_bcs        1        3       0.481      0.053      1.788        0
ff_wcs        0        3       0.169      0.033      2.215        0
ff_wcs        1        3       0.170      0.033      2.214        0
============  =======  ======  =========  =========  ===========  ======

The least margin is 1.53 ns, at sf_cold, where the weak cell flips about three times later than at
tt.

5. Charge
---------

The next table compares the power bench at tt (``signoff sim signoff/sahrix.toml power --corner
tt``, extracted core) with the write wordline up until CLK falls and with it ended by two forms of
the delay, all three on the control before its dummy path was made smaller. With the delay in two
long-channel NMOS the least margin of the weak cell was 179 ps, at sf_cold (``make write-weak`` on
commit d174884).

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
