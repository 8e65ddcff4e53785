..
   ---------------------------------------------------------------------------
   crossings.rst  Block benches, sense bench and march at the crossings
   ---------------------------------------------------------------------------

Sahrix crossing corners
=======================

1. Corners
----------

The five locked corners close the specification's rows. Each block's shortest bench, the sense
bench (a two-read slice without ``cal_ctrl``) and the march were also run once, outside CI, at the
crossings that the specification's ranges allow. They are defined in ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - typical
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

2. Results
----------

The table below was printed by ``char/crossings.py`` from the logs of these commands, run on the
circuits and drawn core of commit de67850:

.. code-block:: sh

   make crossings            # block benches and the sense bench
   make crossing-marches     # the march at each crossing

The ss_cold march is the one of the clean-clone ``.ci/run`` of commit de67850 and is not repeated
here.

Every block bench and every slice run at the crossings passed, with no bit error and no wrong
read. The least differential at SAE of the march, 61.9 mV at ss_hot, stays above the
specification's 60 mV, and the slowest access, 2.63 ns at ss_hot, below its 3.0 ns. The table
gives the figures as the benches print them.

=========  ============  =======  ==================================================================================================
Bench      Corner        Status   Figures
=========  ============  =======  ==================================================================================================
icell      ss_cold       passed   icell_ua=37.7
icell      ff_hot_low    passed   icell_ua=58.9642
icell      ss_hot        passed   icell_ua=37.2649
icell      ff_cold_high  passed   icell_ua=115.169
icell      ss_bcs        passed   icell_ua=37.7
icell      ff_wcs        passed   icell_ua=101.222
cbl        ss_cold       passed   cbl_ff=16.5855 cdl_ff=30.0827 cdl_sel_ff=47.5036
cbl        ff_hot_low    passed   cbl_ff=15.4954 cdl_ff=27.8814 cdl_sel_ff=44.2642
cbl        ss_hot        passed   cbl_ff=15.7915 cdl_ff=28.2274 cdl_sel_ff=44.8287
cbl        ff_cold_high  passed   cbl_ff=15.2679 cdl_ff=27.667 cdl_sel_ff=43.874
cbl        ss_bcs        passed   cbl_ff=14.7935 cdl_ff=26.0827 cdl_sel_ff=41.7116
cbl        ff_wcs        passed   cbl_ff=16.2395 cdl_ff=29.7698 cdl_sel_ff=46.9185
rowdec     ss_cold       passed   t_wl_ns=0.376579 t_wl_fall_ns=0.248629 rowdec_failures=0
rowdec     ff_hot_low    passed   t_wl_ns=0.247026 t_wl_fall_ns=0.158512 rowdec_failures=0
rowdec     ss_hot        passed   t_wl_ns=0.36902 t_wl_fall_ns=0.242348 rowdec_failures=0
rowdec     ff_cold_high  passed   t_wl_ns=0.16708 t_wl_fall_ns=0.112322 rowdec_failures=0
rowdec     ss_bcs        passed   t_wl_ns=0.366751 t_wl_fall_ns=0.243232 rowdec_failures=0
rowdec     ff_wcs        passed   t_wl_ns=0.179664 t_wl_fall_ns=0.117219 rowdec_failures=0
precharge  ss_cold       passed   t_restore_ns=0.329873 t_restore_bl_ns=0.201244 dv_eq_mv=0.000143511
precharge  ff_hot_low    passed   t_restore_ns=0.209984 t_restore_bl_ns=0.131419 dv_eq_mv=0.000104702
precharge  ss_hot        passed   t_restore_ns=0.327617 t_restore_bl_ns=0.200672 dv_eq_mv=0.000281103
precharge  ff_cold_high  passed   t_restore_ns=0.151537 t_restore_bl_ns=0.0966748 dv_eq_mv=2.95554E-05
precharge  ss_bcs        passed   t_restore_ns=0.292957 t_restore_bl_ns=0.184612 dv_eq_mv=0.000138705
precharge  ff_wcs        passed   t_restore_ns=0.172725 t_restore_bl_ns=0.106867 dv_eq_mv=5.3966E-05
write      ss_cold       passed   t_write1_ns=0.608754 t_write0_ns=0.532451 write_failures=0
write      ff_hot_low    passed   t_write1_ns=0.3778 t_write0_ns=0.33356 write_failures=0
write      ss_hot        passed   t_write1_ns=0.586564 t_write0_ns=0.512341 write_failures=0
write      ff_cold_high  passed   t_write1_ns=0.259213 t_write0_ns=0.218511 write_failures=0
write      ss_bcs        passed   t_write1_ns=0.585117 t_write0_ns=0.505502 write_failures=0
write      ff_wcs        passed   t_write1_ns=0.277117 t_write0_ns=0.240721 write_failures=0
read       ss_cold       passed   read_bump_mv=100.202 read_failures=0
read       ff_hot_low    passed   read_bump_mv=146.589 read_failures=0
read       ss_hot        passed   read_bump_mv=113.097 read_failures=0
read       ff_cold_high  passed   read_bump_mv=177.408 read_failures=0
read       ss_bcs        passed   read_bump_mv=99.8228 read_failures=0
read       ff_wcs        passed   read_bump_mv=196.547 read_failures=0
inlatch    ss_cold       passed   t_latch_ns=0.205332 t_open_ns=0.249042 latch_failures=0
inlatch    ff_hot_low    passed   t_latch_ns=0.128928 t_open_ns=0.154843 latch_failures=0
inlatch    ss_hot        passed   t_latch_ns=0.203404 t_open_ns=0.246163 latch_failures=0
inlatch    ff_cold_high  passed   t_latch_ns=0.0894665 t_open_ns=0.108429 latch_failures=0
inlatch    ss_bcs        passed   t_latch_ns=0.205332 t_open_ns=0.249042 latch_failures=0
inlatch    ff_wcs        passed   t_latch_ns=0.0946748 t_open_ns=0.114308 latch_failures=0
sense      ss_cold       not run
sense      ff_hot_low    ran      dv_min_mv=102.76 dv_one_mv=103.47 dv_zero_mv=102.76 access_ns=1.6357 bl_swing_mv=291.35 errors=0
sense      ss_hot        ran      dv_min_mv=73.521 dv_one_mv=73.521 dv_zero_mv=73.764 access_ns=2.5646 bl_swing_mv=262.09 errors=0
sense      ff_cold_high  ran      dv_min_mv=133.29 dv_one_mv=133.61 dv_zero_mv=133.29 access_ns=1.041 bl_swing_mv=373.59 errors=0
sense      ss_bcs        ran      dv_min_mv=84.045 dv_one_mv=84.045 dv_zero_mv=84.602 access_ns=2.4521 bl_swing_mv=261.77 errors=0
sense      ff_wcs        ran      dv_min_mv=120.45 dv_one_mv=121.29 dv_zero_mv=120.45 access_ns=1.1709 bl_swing_mv=359.89 errors=0
march      ss_cold       not run
march      ff_hot_low    ran      bit_errors=0 access_ns=1.6517 dv_sae_mv=95.15 dv_sae_max_mv=103.44 bl_swing_mv=300.8 cal_clocks=6
march      ss_hot        ran      bit_errors=0 access_ns=2.6278 dv_sae_mv=61.88 dv_sae_max_mv=91.26 bl_swing_mv=274.6 cal_clocks=5
march      ff_cold_high  ran      bit_errors=0 access_ns=1.0487 dv_sae_mv=125.18 dv_sae_max_mv=135.3 bl_swing_mv=387.9 cal_clocks=6
march      ss_bcs        ran      bit_errors=0 access_ns=2.5006 dv_sae_mv=74.31 dv_sae_max_mv=92.76 bl_swing_mv=269.9 cal_clocks=5
march      ff_wcs        ran      bit_errors=0 access_ns=1.1808 dv_sae_mv=112.44 dv_sae_max_mv=121.36 bl_swing_mv=372.4 cal_clocks=6
=========  ============  =======  ==================================================================================================

3. March with mismatch
----------------------

The march was run with the kit's mismatch sections at ss_cold and sf_cold, three fixed seeds each,
outside CI, on commit 3aebef8 (the faster latch and the retimed window) and on the extracted core:

.. code-block:: sh

   signoff sim signoff/sahrix.toml march --corner ss_cold --samples 3 -j 4
   signoff sim signoff/sahrix.toml march --corner sf_cold --samples 3 -j 4

Every seed wrote and read the whole pattern without a bit error. The following table gives each
seed's figures.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Bit errors
     - Least differential at SAE
     - Largest differential at SAE
     - Access
   * - ss_cold, 1
     - 0
     - 66.3 mV
     - 104.2 mV
     - 2.03 ns
   * - ss_cold, 2
     - 0
     - 68.5 mV
     - 93.8 mV
     - 2.02 ns
   * - ss_cold, 3
     - 0
     - 72.3 mV
     - 95.0 mV
     - 2.04 ns
   * - sf_cold, 1
     - 0
     - 70.6 mV
     - 107.1 mV
     - 1.64 ns
   * - sf_cold, 2
     - 0
     - 71.3 mV
     - 96.0 mV
     - 1.63 ns
   * - sf_cold, 3
     - 0
     - 73.8 mV
     - 95.8 mV
     - 1.65 ns

On the circuits of commit de67850 only seed 3 had finished (0 errors, 65.1 mV least at ss_cold and
73.3 mV at sf_cold); seeds 1 and 2 ran at the lowest priority beside a whole CI run and were stopped
by the bench's 90-minute limit.

4. Rerun on the faster latch
----------------------------

The tables of section 2 were made on the circuits of commit de67850. Commit 3aebef8 doubled the
latch, drove DOUT directly, added the latch-node precharge and shortened the window trim. Of the
crossings only the march at ss_hot, the one with the least differential before, was run again
(``signoff sim benches/crossings.toml march --corner ss_hot``, extracted core): no bit error, 78.6 mV least and
90.5 mV largest at SAE, 2.08 ns access, 256 mV of bitline swing and 5 clocks to CAL_DONE. The block
benches, the sense bench and the other four crossing marches were not repeated.
