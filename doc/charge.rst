..
   ---------------------------------------------------------------------------
   charge.rst  Charge of each block by kind of cycle
   ---------------------------------------------------------------------------

Sahrix charge meter
===================

1. Meter
--------

The charge meter (``make charge``, outside CI) runs the power bench's pattern on a copy of the
slice in which every block has its own supply source. The copy,
``benches/charge/slice_metered.inc``, is generated from ``cells/slice.sp`` by
``benches/charge/gen_metered.py`` and differs from it only in the supply nets, and the core in it
is the extraction of the drawn core, as in every slice bench. The pattern calibrates after reset,
idles for two cycles and then alternates writes and reads at 200 MHz. The meter gives the mean
charge that each supply delivers in one cycle of each kind, and the charge of a cycle times VDD is
its energy.

The ladder sits inside the drawn core and shares its supply. Its charge is therefore given twice:
inside the core's row, and from a schematic copy of the ladder on a supply of its own, driven by the
same gate codes. The calibration logic's bridges are ideal and draw nothing, so their row is zero.
The analog total is the sum of the input latches, decoder, array, control, core and write driver,
the charge that the specification's supply current counts. At 200 MHz the supply-current limit of
130 uA is 650 fC a cycle.

2. First drawn core
-------------------

The tables below come from ``make charge`` on commit df0c148. Its slice holds the extraction of the
first drawn core and the control of commit 7ba3e63. The read row at tt adds up to 1,248 fJ, the read
energy of the power bench on the same circuits.

Charge a cycle in fC at tt:

=====================  =====  ===========  ======  =====
Block                  Idle   Calibration  Read    Write
=====================  =====  ===========  ======  =====
Input latches          19.5   13.7         72.0    21.1
Row decoder            0.0    0.0          79.9    70.4
Array                  0.0    0.0          0.0     1.9
Control                146.0  270.8        436.9   354.8
Core, with its ladder  21.4   207.4        452.0   513.4
Write driver           -0.1   0.0          -0.5    16.0
cal_ctrl bridges       0.0    0.0          0.0     0.0
Ladder alone (copy)    20.9   21.3         20.9    20.9
Analog total           186.8  491.9        1040.3  977.6
=====================  =====  ===========  ======  =====

Charge a cycle in fC at ss_cold:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          16.1   11.2         60.5   19.5
Row decoder            0.0    0.0          71.5   63.0
Array                  0.0    0.0          0.0    1.6
Control                127.5  236.3        380.3  310.8
Core, with its ladder  17.8   155.1        380.8  410.1
Write driver           -0.2   0.0          -0.4   13.6
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    17.3   17.6         17.3   17.3
Analog total           161.2  402.6        892.7  818.6
=====================  =====  ===========  =====  =====

The control and the core take 85 % of a read cycle's charge at tt. In the control, the clock
buffer and PRE_N switch in every cycle, so even an idle cycle costs 146 fC. The first drawn core
holds 836 fF of wiring (``make pairs`` on the same commit), which its bitlines, selects, PRE_N and
latch nodes charge in every read.

3. Compact core
---------------

The tables below come from ``make charge`` on commit ad13a9a, with the compact drawing of the core
and the sense amplifier whose set and reset exclude each other and whose losing side is cut. The
control is still that of commit 7b7ecab.

Charge a cycle in fC at tt:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          19.2   13.1         52.8   20.8
Row decoder            0.0    0.0          80.1   70.3
Array                  0.0    0.0          0.0    1.5
Control                110.9  222.1        374.4  296.2
Core, with its ladder  21.4   215.1        406.1  295.3
Write driver           -0.1   0.0          -0.5   16.1
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    20.9   21.3         20.9   20.9
Analog total           151.4  450.3        912.9  700.2
=====================  =====  ===========  =====  =====

Charge a cycle in fC at ss_cold:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          14.7   11.4         45.5   18.2
Row decoder            0.0    0.0          71.7   62.9
Array                  0.0    0.0          0.0    1.2
Control                95.1   173.7        324.0  257.7
Core, with its ladder  17.6   126.4        353.4  217.8
Write driver           -0.1   0.0          -0.5   13.6
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    17.3   17.3         17.3   17.3
Analog total           127.3  311.5        794.1  571.4
=====================  =====  ===========  =====  =====

A read at tt costs 913 fC, 12 % less than on the first drawn core. The core's share fell by only
46 fC, because the lighter bitlines of the compact core swing further in the same wordline pulse:
a half-selected bitline now falls by up to 895 mV in a read at tt (``march`` on the same commit),
and the core's precharge restores it. The write costs 28 % less, and the control 62 fC less a
read, as the lines it drives in the core are shorter (PRE_N 19.4 fF against 49 fF).

4. Calibration window
---------------------

The tables below come from ``make charge`` on commit 7fa8c47, which adds the calibration window to
the control and the CAL input latch to the slice, the circuits of the clean-clone ``.ci/run`` of
the same commit.

Charge a cycle in fC at tt:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          21.0   16.9         54.3   22.4
Row decoder            0.0    0.0          80.1   70.3
Array                  0.0    0.0          0.0    1.5
Control                113.5  209.4        381.0  298.9
Core, with its ladder  21.4   149.6        409.3  295.6
Write driver           -0.2   0.0          -0.5   16.1
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    20.9   21.3         20.9   20.9
Analog total           155.7  375.9        924.2  704.8
=====================  =====  ===========  =====  =====

Charge a cycle in fC at ss_cold:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          17.8   14.3         46.8   19.5
Row decoder            0.0    0.0          71.7   62.7
Array                  0.0    0.0          0.0    1.2
Control                98.5   179.3        329.9  260.0
Core, with its ladder  17.7   99.9         353.7  218.6
Write driver           -0.2   0.0          -0.5   13.6
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    17.3   17.6         17.3   17.3
Analog total           133.8  293.5        801.6  575.6
=====================  =====  ===========  =====  =====

A calibration cycle now costs 376 fC at tt against 450 fC, because no column is attached and no
dummy path runs. A read costs 924 fC, 1,109 fJ, and a write 705 fC, 846 fJ. The mean of a read and
a write cycle, 815 fC, is 162.9 uA at 200 MHz, the power bench's figure on the same commit, and
still 25 % above the 650 fC that the supply-current limit allows. The control (381 fC) and the core
(409 fC) still take 85 % of a read.

5. Redrawn latch channel
------------------------

The tables below come from ``make charge`` on commit 5f9662c, with the extracted core. Its circuits
are those of commit 8323a95, the sense amplifier with the latch nodes on separate tracks behind
rails.

Charge a cycle in fC at tt:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          21.0   16.9         54.3   22.4
Row decoder            0.0    0.0          80.1   70.3
Array                  0.0    0.0          0.0    1.5
Control                113.9  206.9        375.9  299.3
Core, with its ladder  21.3   152.9        381.0  295.5
Write driver           -0.2   0.0          -0.5   16.1
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    20.9   21.3         20.9   20.9
Analog total           156.0  376.7        890.8  705.1
=====================  =====  ===========  =====  =====

Charge a cycle in fC at ss_cold:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          17.9   14.2         46.8   19.5
Row decoder            0.0    0.0          71.7   62.8
Array                  0.0    0.0          0.0    1.2
Control                98.8   176.8        324.9  260.3
Core, with its ladder  17.7   128.4        329.5  214.2
Write driver           -0.2   0.0          -0.5   13.6
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    17.3   17.6         17.3   17.3
Analog total           134.2  319.4        772.4  571.6
=====================  =====  ===========  =====  =====

A read costs 891 fC at tt against 924 fC, 1,069 fJ. The core's share fell from 409 to 381 fC, and
each latch node carries about 10 fF less wiring. The mean of a
read and a write cycle, 798 fC, is about 160 uA at 200 MHz, still 23 % above the 650 fC that the
supply-current limit allows. The control is unchanged and takes 376 fC of a read.

6. Leaner control
-----------------

The tables below come from ``make charge`` on commit e30463c. The dummy path is a small copy of the
WLEN gate, a quarter of one predecoder and a dummy wordline driver at half, and the development
window is set by four small inverters instead of a gate capacitor on DENN. CLKI's inverter and the
CSEL_EN pull-up were halved.

Charge a cycle in fC at tt:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          20.8   16.8         51.8   22.3
Row decoder            0.0    0.0          80.1   70.2
Array                  0.0    0.0          0.0    1.5
Control                108.3  201.3        315.4  239.4
Core, with its ladder  21.3   146.4        360.5  282.5
Write driver           -0.2   0.0          -0.5   16.1
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    20.9   21.3         20.9   20.9
Analog total           150.2  364.5        807.3  632.0
=====================  =====  ===========  =====  =====

Charge a cycle in fC at ss_cold:

=====================  =====  ===========  =====  =====
Block                  Idle   Calibration  Read   Write
=====================  =====  ===========  =====  =====
Input latches          18.0   14.3         44.4   19.5
Row decoder            0.0    0.0          72.0   62.7
Array                  0.0    0.0          0.0    1.2
Control                94.0   172.0        273.5  209.3
Core, with its ladder  17.7   122.6        310.5  200.8
Write driver           -0.2   0.0          -0.5   13.6
cal_ctrl bridges       0.0    0.0          0.0    0.0
Ladder alone (copy)    17.3   17.6         17.3   17.3
Analog total           129.5  308.9        699.9  507.1
=====================  =====  ===========  =====  =====

The control takes 60 fC less in a read and in a write at tt. The core's read fell by 21 fC, because
the shorter window leaves less swing on the bitlines (least differential at SAE 88 mV at sf_cold
against 103 mV before, ``march`` on the same circuits). The mean of a read and a write cycle is
720 fC, about 144 uA.

A read of the sense bench at tt with the control, the core and the decoder each on a supply of its
own, the control's supply split by section and the core's by the nets on each device (scratch runs
with the extracted core, run while designing and not kept, the control's split on commit e30463c
and the core's on an earlier cut of the same control) puts the core's 350 to 360 fC as follows. The
set and reset gates take about 100 fC and the output SR latch and DOUT driver about 45 fC, because
SETN and RSTN each carry about 21 fF of wiring and a 6.4 um cross-coupled PMOS. The bitline, data-line
and latch-node precharge take 45, 33 and 35 fC, the select decode 34 fC, the latch and the node
buffers 21 and 22 fC, and the ladder's static current 21 fC. In the control, PRE_N takes 78 fC,
CSEL_EN 46 fC, SAE 42 fC and its NAND 22 fC, WLEN 32 fC and the dummy path 44 fC of a read.
