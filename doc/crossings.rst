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

TABLE
