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
circuits and drawn core of commit 14d5947:

.. code-block:: sh

   make crossings            # block benches and the sense bench
   make crossing-marches     # the march at each crossing, and at ss_cold

The ss_cold block benches are the ss_cold targets of ``make blocks``, run on the same commit. The sense bench was not
run at ss_cold, where the march of the sign-off covers the read.

Every block bench and every slice run at the crossings passed, with no bit error and no wrong
read. The least differential at SAE of the march, 94.3 mV at ss_cold and 96.4 mV at ss_hot among
the crossings, stays above the specification's 60 mV, and the slowest access, 1.96 ns at ss_hot,
below its 3.0 ns. The table gives the figures as the benches print them.

=========  ============  =======  ==================================================================================================
Bench      Corner        Status   Figures
=========  ============  =======  ==================================================================================================
icell      ss_cold       passed   icell_ua=37.7
icell      ff_hot_low    passed   icell_ua=58.9642
icell      ss_hot        passed   icell_ua=37.2649
icell      ff_cold_high  passed   icell_ua=115.169
icell      ss_bcs        passed   icell_ua=37.7
icell      ff_wcs        passed   icell_ua=101.222
cbl        ss_cold       passed   cbl_ff=16.5855 cdl_ff=30.0828 cdl_sel_ff=47.5028
cbl        ff_hot_low    passed   cbl_ff=15.4954 cdl_ff=27.8814 cdl_sel_ff=44.2634
cbl        ss_hot        passed   cbl_ff=15.7915 cdl_ff=28.2274 cdl_sel_ff=44.8279
cbl        ff_cold_high  passed   cbl_ff=15.2679 cdl_ff=27.667 cdl_sel_ff=43.8734
cbl        ss_bcs        passed   cbl_ff=14.7935 cdl_ff=26.0828 cdl_sel_ff=41.7108
cbl        ff_wcs        passed   cbl_ff=16.2395 cdl_ff=29.7699 cdl_sel_ff=46.918
rowdec     ss_cold       passed   t_wl_ns=0.34042 t_wl_fall_ns=0.25915 rowdec_failures=0
rowdec     ff_hot_low    passed   t_wl_ns=0.221186 t_wl_fall_ns=0.163809 rowdec_failures=0
rowdec     ss_hot        passed   t_wl_ns=0.332422 t_wl_fall_ns=0.254522 rowdec_failures=0
rowdec     ff_cold_high  passed   t_wl_ns=0.148446 t_wl_fall_ns=0.113889 rowdec_failures=0
rowdec     ss_bcs        passed   t_wl_ns=0.331139 t_wl_fall_ns=0.25334 rowdec_failures=0
rowdec     ff_wcs        passed   t_wl_ns=0.160338 t_wl_fall_ns=0.120653 rowdec_failures=0
precharge  ss_cold       passed   t_restore_ns=0.329902 t_restore_bl_ns=0.201392 dv_eq_mv=0.000143536
precharge  ff_hot_low    passed   t_restore_ns=0.210067 t_restore_bl_ns=0.131462 dv_eq_mv=0.000104704
precharge  ss_hot        passed   t_restore_ns=0.327669 t_restore_bl_ns=0.200839 dv_eq_mv=0.000281162
precharge  ff_cold_high  passed   t_restore_ns=0.151564 t_restore_bl_ns=0.0966796 dv_eq_mv=2.95555E-05
precharge  ss_bcs        passed   t_restore_ns=0.292988 t_restore_bl_ns=0.184751 dv_eq_mv=0.000138718
precharge  ff_wcs        passed   t_restore_ns=0.172768 t_restore_bl_ns=0.106878 dv_eq_mv=5.39663E-05
write      ss_cold       passed   t_write1_ns=0.609284 t_write0_ns=0.533067 write_failures=0
write      ff_hot_low    passed   t_write1_ns=0.377692 t_write0_ns=0.333553 write_failures=0
write      ss_hot        passed   t_write1_ns=0.586911 t_write0_ns=0.512779 write_failures=0
write      ff_cold_high  passed   t_write1_ns=0.259405 t_write0_ns=0.218616 write_failures=0
write      ss_bcs        passed   t_write1_ns=0.585732 t_write0_ns=0.506195 write_failures=0
write      ff_wcs        passed   t_write1_ns=0.277015 t_write0_ns=0.240661 write_failures=0
read       ss_cold       passed   read_bump_mv=100.045 read_failures=0
read       ff_hot_low    passed   read_bump_mv=146.354 read_failures=0
read       ss_hot        passed   read_bump_mv=112.557 read_failures=0
read       ff_cold_high  passed   read_bump_mv=177.067 read_failures=0
read       ss_bcs        passed   read_bump_mv=99.6974 read_failures=0
read       ff_wcs        passed   read_bump_mv=196.122 read_failures=0
inlatch    ss_cold       passed   t_latch_ns=0.205332 t_open_ns=0.249042 latch_failures=0
inlatch    ff_hot_low    passed   t_latch_ns=0.128928 t_open_ns=0.154843 latch_failures=0
inlatch    ss_hot        passed   t_latch_ns=0.203404 t_open_ns=0.246163 latch_failures=0
inlatch    ff_cold_high  passed   t_latch_ns=0.0894665 t_open_ns=0.108429 latch_failures=0
inlatch    ss_bcs        passed   t_latch_ns=0.205332 t_open_ns=0.249042 latch_failures=0
inlatch    ff_wcs        passed   t_latch_ns=0.0946748 t_open_ns=0.114308 latch_failures=0
sense      ss_cold       not run
sense      ff_hot_low    ran      dv_min_mv=108.95 dv_one_mv=122.07 dv_zero_mv=108.95 access_ns=1.2375 bl_swing_mv=228.05 errors=0
sense      ss_hot        ran      dv_min_mv=107.09 dv_one_mv=119.38 dv_zero_mv=107.09 access_ns=1.9336 bl_swing_mv=221.73 errors=0
sense      ff_cold_high  ran      dv_min_mv=133.89 dv_one_mv=150.07 dv_zero_mv=133.89 access_ns=0.7876 bl_swing_mv=297.8 errors=0
sense      ss_bcs        ran      dv_min_mv=110.28 dv_one_mv=123.19 dv_zero_mv=110.28 access_ns=1.8875 bl_swing_mv=212.27 errors=0
sense      ff_wcs        ran      dv_min_mv=130.14 dv_one_mv=145.46 dv_zero_mv=130.14 access_ns=0.87846 bl_swing_mv=291.85 errors=0
march      ss_cold       ran      bit_errors=0 access_ns=1.9236 dv_sae_mv=94.33 dv_sae_max_mv=119.92 bl_swing_mv=205.1 cal_clocks=6
march      ff_hot_low    ran      bit_errors=0 access_ns=1.2566 dv_sae_mv=97.74 dv_sae_max_mv=126.99 bl_swing_mv=228.1 cal_clocks=6
march      ss_hot        ran      bit_errors=0 access_ns=1.9638 dv_sae_mv=96.4 dv_sae_max_mv=123.92 bl_swing_mv=224.3 cal_clocks=6
march      ff_cold_high  ran      bit_errors=0 access_ns=0.7983 dv_sae_mv=119.63 dv_sae_max_mv=155.56 bl_swing_mv=300 cal_clocks=6
march      ss_bcs        ran      bit_errors=0 access_ns=1.9178 dv_sae_mv=98.82 dv_sae_max_mv=128.37 bl_swing_mv=218.9 cal_clocks=6
march      ff_wcs        ran      bit_errors=0 access_ns=0.8913 dv_sae_mv=117.59 dv_sae_max_mv=151.19 bl_swing_mv=293.3 cal_clocks=6
=========  ============  =======  ==================================================================================================

3. March with mismatch
----------------------

The march was run with the kit's mismatch sections at ss_cold and sf_cold, three fixed seeds each,
outside CI, on the circuits of commit 14d5947 and on the extracted core:

.. code-block:: sh

   signoff sim signoff/sahrix.toml march --corner ss_cold --samples 3 -j 3
   signoff sim signoff/sahrix.toml march --corner sf_cold --samples 3 -j 3

Every seed wrote and read the whole pattern without a bit error. The following table gives each
seed's figures. Without mismatch the same march gives 94.3 mV (ss_cold) and 88.2 mV (sf_cold) as
the least differential at SAE.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Bit errors
     - Least differential at SAE
     - Largest differential at SAE
     - Access
   * - ss_cold, 1
     - 0
     - 91.2 mV
     - 131.3 mV
     - 1.92 ns
   * - ss_cold, 2
     - 0
     - 86.3 mV
     - 119.1 mV
     - 1.89 ns
   * - ss_cold, 3
     - 0
     - 101.8 mV
     - 142.0 mV
     - 1.95 ns
   * - sf_cold, 1
     - 0
     - 86.4 mV
     - 124.6 mV
     - 1.53 ns
   * - sf_cold, 2
     - 0
     - 84.3 mV
     - 114.2 mV
     - 1.51 ns
   * - sf_cold, 3
     - 0
     - 94.3 mV
     - 134.0 mV
     - 1.56 ns
