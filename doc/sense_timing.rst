..
   ---------------------------------------------------------------------------
   sense_timing.rst  Differential needed at SAE and the sense timer
   ---------------------------------------------------------------------------

Sahrix sense timing
===================

1. Timer
--------

The dummy path in ``ctrl`` times the whole read. The dummy wordline enable (DWLEN) follows WLEN
and ends the WLEN pulse in a read through STOPB, so the selected wordline falls at about SAE. The
dummy row gate (DRWN) turns CSEL_EN off through an OAI gate in a read, so the column mux is off as
the latch fires. SAE follows the dummy wordline through one NAND2 and the SAE inverter. Four small
inverters (0.3 um wide, 0.19 um long) between the dummy WLEN gate and the DWLEN driver delay DWLEN,
and so move the wordline's fall, CSEL_EN's fall and SAE together. They are the trim of the window,
set on the extracted core. A gate capacitor on the dummy gate's output did the same before and took
about 20 fC a cycle (``doc/charge.rst``, section 6). The first cut's four-stage SAE chain is gone, and so is the full-swing read.

2. Differential needed
----------------------

The differential that the timer must deliver is set by a weak cell against the trimmed offset. The
development window is fixed by the dummy path, so a cell at -5 sigma of read current delivers the
mean cell's differential times its share of the mean current. The need is the trimmed offset at a
failure probability of 1e-9 per read plus 3 sigma of latch noise, divided by that share.

The read-current spread was taken from the icell block bench with 40 fixed-seed mismatch instances
(seeds 1 to 40, the kit's ``mos_ss_mismatch`` section) at ss_cold, on the schematic:

.. code-block:: sh

   make icell-spread                      # build/blocks/spread/ss_cold.txt
   python3 -m model.sense_need --sigma-uncal 7.74 --coarse 8.85 --fine 4.26 \
       --noise 1.40 --icell-sigma-pct 6.21

The inputs of the second command come from these runs. They are all schematic figures at ss_cold.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
     - Run
   * - Read current, mean and sigma
     - 36.99 uA, 2.30 uA (6.21 %)
     - ``make icell-spread``, 40 instances
   * - Uncalibrated offset sigma
     - 7.74 mV
     - ``offset`` bench of the third whole sign-off run, 40 instances
   * - Coarse and fine steps (VC, VF)
     - 8.85 mV, 4.26 mV
     - trim run of ``make budget``
   * - Latch input noise sigma
     - 1.40 mV
     - ``.noise`` of ``make budget``, an estimate (ngspice has no periodic noise analysis)

The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Latch
     - Offset at 1e-9 per read
     - Need at SAE, mean cell
   * - trimmed
     - 38.4 mV
     - 61.8 mV
   * - untrimmed
     - 47.3 mV
     - 74.7 mV

The trimmed need lies below 70 mV, so the timer is set for a least differential at SAE over the five
corners between 70 and 90 mV on the extracted core. The untrimmed latch would need 13 mV more, about
a fifth more development time and bitline swing at every read.
