Crossings
=========

The sign-off corners are tt, ss (1.62 V, -40 C, R and C high) and ff
(1.98 V, 85 C, R and C low). The ranges of the specification also allow
the crossings below, which we run once outside CI with ``make crossings``.
Their corners are defined in ``crossings/crossings.toml``, which includes
``signoff/dunring.toml``, so every row of the project is printed there too.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - R and C
   * - ``ss`` (ss cold)
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ``ss_hot``
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ``ff_hot_low``
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ``ff_cold``
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ``ss_low_rc`` (passives against transistors)
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ``ff_high_rc`` (passives against transistors)
     - ff
     - 1.98 V
     - 85 C
     - high

Every figure below comes from ``make crossings`` on commit cab0dd2, nominal
(no mismatch samples). The section is simulated from its extracted layout,
every other block from its schematic. The make target runs three commands,
whose output folders are under ``build/crossings``:

- ``signoff sim crossings/crossings.toml section section_thd cmfb ota
  ota_preset peakdet preset --corner ss,ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc
  --samples 0``
- ``signoff sim crossings/crossings.toml ring`` at the same six corners
- ``signoff sim crossings/crossings.toml ring --corner ss_hot,ff_cold --at
  code=0,127``

The last four lines of the ring table, ss cold at codes 0, 16, 32 and 47,
came from two more runs of the same deck on the same commit,
``signoff sim crossings/crossings.toml ring --corner ss --at code=0
--samples 0`` and the same with ``--at code=16,32,47``.

Blocks
------

Every own row of the blocks is met at every crossing. The section rows run
at codes 0, 64 and 127.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - Section f45 at code 64 (kHz)
     - 128.7
     - 96.2
     - 111.1
     - 146.4
     - 161.2
     - 88.7
   * - Section floor ring gain, worst code (at most 0.9)
     - 0.658
     - 0.730
     - 0.813
     - 0.680
     - 0.689
     - 0.777
   * - Section ceiling ring gain, worst code (at least 1.1)
     - 1.187
     - 1.110
     - 1.295
     - 1.400
     - 1.228
     - 1.228
   * - -135 degree mode at the ceiling, worst code (below 1)
     - 0.646
     - 0.634
     - 0.775
     - 0.805
     - 0.752
     - 0.673
   * - Section THD at the ceiling (%)
     - 0.134
     - 0.063
     - 0.104
     - 0.210
     - 0.154
     - 0.094
   * - CMFB phase margin (deg)
     - 62.2
     - 63.1
     - 60.5
     - 59.7
     - 57.5
     - 64.9
   * - Common-mode ring gain
     - 0.22
     - 0.22
     - 0.24
     - 0.25
     - 0.26
     - 0.21
   * - OTA phase margin, unity feedback (deg)
     - 85.2
     - 68.2
     - 56.5
     - 69.1
     - 61.8
     - 75.4
   * - OTA DC gain (dB)
     - 79.1
     - 68.1
     - 54.3
     - 66.5
     - 79.0
     - 54.4
   * - OTA as preset follower, phase margin (deg)
     - 80.5
     - 70.1
     - 61.6
     - 67.7
     - 66.2
     - 71.1
   * - VCTL above VCM on the upper clamp (mV)
     - 366
     - 313
     - 267
     - 238
     - 366
     - 268
   * - Steering share on the upper clamp (%)
     - 99.8
     - 96.6
     - 93.0
     - 95.9
     - 99.8
     - 93.0
   * - Detector balance, 40 to 220 kHz (mV)
     - 100.0 to 100.6
     - 100.0 to 100.2
     - 99.8 to 100.0
     - 100.0 to 100.2
     - 100.0 to 100.3
     - 100.0 to 100.2
   * - Detector shift, common mode 20 mV off (%)
     - 0.07
     - 0.08
     - 0.11
     - 0.06
     - 0.08
     - 0.10
   * - VCTL above VCM when PRE falls (mV)
     - 302
     - 177
     - 94
     - 77
     - 130
     - 129
   * - VCTL above VCM 5 us later (mV)
     - 338
     - 251
     - 130
     - 264
     - 180
     - 252
   * - VCM error when PRE falls (mV)
     - -0.6
     - 0.0
     - 0.0
     - -4.0
     - 0.1
     - -15.1

Whole core
----------

The ring deck runs the whole core from enable. Rows f_mid and idd belong to
mid code and, for idd, to tt at 1.8 V; at other codes and corners their
figures are printed for information only.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Outputs in order
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - Settle (us)
     - Supply (uA)
   * - ss, 64
     - 4
     - 123.7
     - 107.2
     - 1.18
     - 139
     - 53.1
   * - ss_hot, 64
     - 4
     - 95.0
     - 116.2
     - 0.65
     - 120
     - 54.5
   * - ff_hot_low, 64
     - 4
     - 110.0
     - 88.0
     - 0.66
     - 79
     - 54.5
   * - ff_cold, 64
     - 4
     - 147.0
     - 83.0
     - 1.19
     - 36
     - 55.0
   * - ss_low_rc, 64
     - 4
     - 155.9
     - 80.5
     - 1.07
     - 57
     - 53.0
   * - ff_high_rc, 64
     - 4
     - 89.9
     - 119.8
     - 0.85
     - 82
     - 56.9
   * - ss_hot, 0
     - 4
     - 36.8
     - 115.4
     - 1.46
     - **204**
     - 31.4
   * - ss_hot, 127
     - 4
     - 134.9
     - 116.3
     - 0.45
     - 100
     - 77.4
   * - ff_cold, 0
     - 4
     - 58.8
     - 82.8
     - 1.62
     - 127
     - 31.7
   * - ff_cold, 127
     - 4
     - 208.4
     - 83.2
     - 0.94
     - 31
     - 77.9
   * - ss, 0
     - 4
     - 45.9
     - 103.6
     - **5.44**
     - 177
     - 30.9
   * - ss, 16
     - 4
     - 70.5
     - 106.6
     - 1.96
     - 140
     - 36.5
   * - ss, 32
     - 4
     - 90.6
     - 106.8
     - 1.52
     - 146
     - 42.1
   * - ss, 47
     - 4
     - 107.2
     - 107.0
     - 1.32
     - 145
     - 47.4

Misses and margins
------------------

- Settle at ss_hot and code 0 is 204 us, 4 us over the 200 us limit. The
  ring runs at 37 kHz there, and the loop's settling is counted in ring
  cycles more than in time. The trimmed part at ss_hot runs near code 70,
  and mid code settles in 120 us. The case was listed in ``signoff/pending``
  then, and the start-up work below closed it.
- The amplitude at the passives-against-transistors crossings is 80.5 and
  119.8 mV, inside 80 to 120 mV by less than 0.5 mV. The setpoint resistor
  alone moves -17.4% and +18.0% there (a development run of the resistor
  alone, not kept in the project), so nearly the whole window goes to
  res_high_po.
- THD at code 0 is 5.44% at ss cold, almost all third harmonic (5.35%).
  At code 0 every tail carries a quarter of its mid-code current, so the
  signal pairs and the cross-coupled pair run near weak inversion at
  -40 C. Which of them dominates is not shown by a run yet. THD
  falls under 2% from code 16 up (1.96%), and 100 kHz at ss needs a code
  near 40 (1.3 to 1.5%). Code 0 stays under 2% at ss_hot (1.46%) and
  ff_cold (1.62%). The case was listed in ``signoff/pending`` then, and
  the folded-cascode change below closed it (1.47% at ss and code 0).
- The 1% THD stretch is missed at several crossings, as it is at ss.

Rerun after the loop changes
----------------------------

The detector's shunt, its smaller output capacitors and the 10 pF
integrator came after the crossing runs above, which are from commit
cab0dd2. Only the two missed cases were run again, with
``signoff sim crossings/crossings.toml ring --corner ss_hot,ss --at code=0``
on commit 77c451e (whole circuit with the trim logic, extracted sections):

- ss_hot, code 0: 36.8 kHz, settle 203.6 us, THD 1.46 to 1.48%, amplitude
  116.3 to 116.4 mV.
- ss cold, code 0: 45.6 kHz, THD 5.89 to 5.93%, settle 174 us, amplitude
  104.3 mV.

Both stay listed in ``signoff/pending``. The other crossings were not run
again on the changed loop.

Rerun after the folded-cascode change
-------------------------------------

At low codes the folded cascode ran out of standing current, so z clipped
and gave the 5.9% of third harmonic at ss and code 0 (see
``doc/failures.rst``). The section now has three top-load units and seven
folding sinks a side. The ring deck was run again on commit 36392a2 with
``signoff sim crossings/crossings.toml ring --corner C --at code=N
--samples 0`` (``signoff/dunring.toml`` for tt and ff), whole circuit with
the trim logic, extracted sections. The figures before the change come
from the same commands on commit 990719d.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - THD before (%)
     - Settle (us)
     - Supply (uA)
   * - tt, 64
     - 115.3
     - 99.8
     - 0.73
     - 0.83
     - 77
     - 56.6
   * - ff, 64
     - 112.8
     - 88.6
     - 0.60
     - 0.68
     - 35
     - 59.7
   * - ss, 0
     - 47.6
     - 108.7
     - 1.50
     - 5.93
     - 196
     - 31.3
   * - ss, 16
     - 71.2
     - 107.8
     - 1.25
     - 1.98
     - 137
     - 37.3
   * - ss, 32
     - 91.2
     - 107.9
     - 1.14
     - 1.54
     - 129
     - 43.2
   * - ss, 64
     - 124.2
     - 107.8
     - 1.00
     - 1.20
     - 106
     - 54.8
   * - ss, 96
     - 151.0
     - 108.3
     - 0.90
     - 1.03
     - 113
     - 65.9
   * - ss, 127
     - 166.6
     - 107.8
     - 0.84
     - 0.94
     - 73
     - 73.1
   * - ss_hot, 0
     - 37.2
     - 129.0, not settled
     - 1.20
     - 1.48
     - none
     - 31.9
   * - ss_hot, 16
     - 54.9
     - 116.9
     - 0.80
     -
     - 164
     - 38.0
   * - ss_hot, 32
     - 70.0
     - 116.6
     - 0.68
     -
     - 133
     - 44.1
   * - ss_hot, 64
     - 95.3
     - 116.6
     - 0.56
     -
     - 117
     - 56.2
   * - ss_hot, 96
     - 116.7
     - 116.7
     - 0.48
     -
     - 116
     - 68.3
   * - ss_hot, 127
     - 135.2
     - 117.2
     - 0.42
     -
     - 128
     - 80.0
   * - ff_cold, 0
     - 59.2
     - 82.9
     - 1.33
     -
     - 144
     - 32.2
   * - ff_cold, 16
     - 86.3
     - 82.8
     - 1.24
     -
     - 56
     - 38.4
   * - ff_cold, 32
     - 109.1
     - 82.8
     - 1.19
     -
     - 44
     - 44.6
   * - ff_cold, 64
     - 147.5
     - 82.9
     - 1.10
     -
     - 40
     - 56.8
   * - ff_cold, 96
     - 180.2
     - 83.0
     - 1.00
     -
     - 35
     - 69.1
   * - ff_cold, 127
     - 208.7
     - 83.2
     - 0.92
     -
     - 34
     - 80.9

THD is within 2% at every code of the three crossings and within 1% at
tt, ss and ff at mid code, where ss reads 0.99 to 1.00% over the four
outputs. The supply current at tt rises by 1.7 uA.

At code 0 the 0.76 ms record is not settled. A scratch copy of the deck
run to 1.4 ms on the same commit gives the figures below, measured over
the last 0.3 ms like the ring bench.

.. list-table::
   :header-rows: 1

   * - Corner, code 0
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - Settle (us)
   * - ss
     - 47.6
     - 106.8
     - 1.47
     - 196
   * - ss_hot
     - 37.2
     - 115.5
     - 0.99
     - 361
   * - ff_cold
     - 59.2
     - 82.7
     - 1.33
     - 144

Settle at ss_hot and code 0 in the 1.4 ms scratch record is worse than in
the 0.76 ms ring bench on commit 77c451e (361 us against 203.6 us), and in
the 0.76 ms record of this commit the amplitude is still falling
from an overshoot of 144 mV. Probes of the first 150 us (a scratch copy
of the deck on commits 990719d and 36392a2) show why. The ring is not
started by the kick but by the sections' own imbalance as their bias
comes up, while PRE holds VCTL at its preset level. The kick fires when
PRE falls, 48 us after enable at this corner, into a ring that is
already running, and it can land against it. Before the change the
power-up seed had grown to about 25 mV when PRE fell, and after it to
about 10 mV, so the ring reaches its amplitude later and VCTL winds up
further. Changes of the loss pair and of the cross-coupled stack that
raise the ceiling ring gain above its old value at this corner did not
restore the seed (304 and 317 us in the 0.76 ms record). The start-up
work below closed the case.

Mismatch at four crossings, with both uses of IREF
--------------------------------------------------

``make crossings-mismatch`` runs the ring bench at the four crossings that
move res_high_po furthest, with ten fixed-seed mismatch samples, once with
the bench's fixed IREF (``tracking=0``) and once with a bias generator's
IREF, 0.25 V over a res_high_po copied into the pin (``tracking=1``). It
ran on commit 90b09bc, whole circuit with the trim logic, extracted
sections and every other block on its schematic, as ``signoff sim
crossings/crossings.toml ring --corner ss_low_rc,ss_hot,ff_high_rc,ff_cold
--at tracking=0,1 --samples 10``, with ``ff_high_rc`` and ``ff_cold`` also
started in a second command to share the cores. Both were stopped before
the end for lack of time, so ``ff_cold`` has no samples, and some samples
elsewhere did not finish. The figures below are read from the runs that
finished (their ``post.log``). "Working" counts the samples in which all
four outputs are in order with the amplitude inside 80 to 120 mV.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 12 16 10 10 14

   * - Corner
     - IREF
     - Nominal (mV)
     - Samples run
     - Amplitude (mV)
     - THD worst (%)
     - Settle worst (us)
     - Working
   * - ``ss_low_rc``
     - fixed
     - 80.6
     - 10
     - 76.3 to 85.2
     - 1.04
     - 78
     - 2 of 10
   * - ``ss_low_rc``
     - generator
     - 94.8
     - 10
     - 91.0 to 98.9
     - 1.23
     - 86
     - 10 of 10
   * - ``ss_hot``
     - fixed
     - not finished
     - 6 (1, 2, 4, 5, 6, 8)
     - 113.6 to 121.8
     - 0.58
     - 157
     - 5 of 6
   * - ``ss_hot``
     - generator
     - 99.4
     - 0
     -
     -
     -
     -
   * - ``ff_high_rc``
     - fixed
     - 118.9
     - 10
     - 114.9 to 124.1
     - 0.78
     - 133
     - 7 of 10
   * - ``ff_high_rc``
     - generator
     - 99.2
     - 5 (1 to 5)
     - 94.3 to 101.6
     - 0.68
     - 85
     - 5 of 5
   * - ``ff_cold``
     - fixed
     - 83.0
     - 0
     -
     -
     -
     -
   * - ``ff_cold``
     - generator
     - 97.3
     - 0
     -
     -
     -
     -

With the fixed IREF the amplitude leaves 80 to 120 mV at the two
passives-against-transistors crossings and at ``ss_hot``, in 3 to 8
samples of 10, because IREF times R_set moves about 18% there before
mismatch adds its own spread. With the generator's IREF every sample that
ran stays within 90.9 to 101.6 mV. Both misses of the fixed IREF are
listed in ``signoff/pending``.

At ``ss_hot`` with the fixed IREF the nominal run and samples 3, 7, 9 and
10 did not finish. signoff ended the nominal run at its time limit, and a
lone rerun of it (``signoff sim crossings/crossings.toml ring --corner
ss_hot --at tracking=0 --samples 0``) had used more than 8 CPU minutes when
it was stopped, against about 3 minutes for a ring run. The same nominal
run on commit 36392a2, before the detector and OTA change, finished with
116.6 mV. The ``peakdet``, ``preset``, ``ota``, ``ota_preset`` and
``cmfb`` benches at ``ss_hot`` on 90b09bc meet every row. The cause is not
found, and the case is listed in ``signoff/pending``.

The outputs' common mode in the nominal runs is 0.31 V at ``ss_low_rc``,
0.34 V at ``ff_cold`` and 0.48 V at ``ff_high_rc`` with the fixed IREF,
and 0.37 to 0.40 V with the generator's.

Start-up at the crossings
-------------------------

The start-up work (the ring held until PRE ends, a kick into the -45 degree
mode, the integrator held on the clamp, PRE timed from the OTA's bias, and
every line driven while EN is low) was run at every crossing at codes 0,
64 and 127 with the fixed IREF. The table below comes from
``signoff sim crossings/crossings.toml ring --corner
ss,ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --at code=0,64,127 --at
tracking=0 --samples 0`` on a clean clone of commit 5358891, with PRE timed
on 1.4 pF. The whole circuit is simulated with the sections extracted and
every other block on its schematic. The highest envelope is
``ringmeas.py``'s ``overshoot_mv``, counted from enable, and settle is
enable to 90% of the settled amplitude, held after. At ``ss_hot`` and mid
code the run now finishes in about 6 minutes (review case O1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - Settle (us)
     - Highest envelope (mV)
     - Outputs working
   * - ``ss``
     - 0
     - 47.6
     - 106.9 to 106.9
     - 1.48
     - 144
     - 105.5
     - 4
   * - ``ss``
     - 64
     - 124.2
     - 107.6 to 107.6
     - 1.00
     - 97
     - 106.5
     - 4
   * - ``ss``
     - 127
     - 166.6
     - 107.9 to 107.9
     - 0.84
     - 86
     - 107.1
     - 4
   * - ``ss_hot``
     - 0
     - 37.2
     - 115.5 to 115.5
     - 0.99
     - 176
     - 115.3
     - 4
   * - ``ss_hot``
     - 64
     - 95.3
     - 116.2 to 116.2
     - 0.55
     - 123
     - 116.2
     - 4
   * - ``ss_hot``
     - 127
     - 135.1
     - 116.4 to 116.4
     - 0.41
     - 120
     - 116.2
     - 4
   * - ``ff_hot_low``
     - 0
     - 43.3
     - 86.2 to 86.2
     - 0.71
     - 46
     - 110.5
     - 4
   * - ``ff_hot_low``
     - 64
     - 110.9
     - 87.4 to 87.4
     - 0.58
     - 30
     - 141.4
     - 4
   * - ``ff_hot_low``
     - 127
     - 157.4
     - 87.6 to 87.6
     - 0.43
     - 28
     - 155.3
     - 4
   * - ``ff_cold``
     - 0
     - 59.2
     - 82.7 to 82.7
     - 1.33
     - 107
     - 82.2
     - 4
   * - ``ff_cold``
     - 64
     - 147.4
     - 82.9 to 83.0
     - 1.11
     - 25
     - 95.0
     - 4
   * - ``ff_cold``
     - 127
     - 208.7
     - 83.2 to 83.2
     - 0.93
     - 24
     - 105.3
     - 4
   * - ``ss_low_rc``
     - 0
     - 60.5
     - 80.5 to 80.5
     - 0.99
     - 136
     - 79.2
     - 4
   * - ``ss_low_rc``
     - 64
     - 156.3
     - 80.6 to 80.7
     - 0.97
     - 50
     - 80.3
     - 4
   * - ``ss_low_rc``
     - 127
     - 209.1
     - 80.9 to 80.9
     - 0.89
     - 27
     - 80.5
     - 4
   * - ``ff_high_rc``
     - 0
     - 36.2
     - 117.2 to 117.2
     - 1.33
     - 102
     - 116.9
     - 4
   * - ``ff_high_rc``
     - 64
     - 90.3
     - 118.3 to 118.3
     - 0.73
     - 50
     - 116.3
     - 4
   * - ``ff_high_rc``
     - 127
     - 127.9
     - 118.6 to 118.6
     - 0.49
     - 46
     - 118.1
     - 4

Every case oscillates with its four outputs in order and within 80 to
120 mV. At ``ff_hot_low`` the preset had not settled when PRE fell, 16 us
after enable at 1.62 V, and codes 64 and 127 overshot to 141.4 and
155.3 mV. Commit 296a332 times PRE on 2.2 pF. Development runs of the same
deck on scratch copies of that circuit, one case at a time, gave:

.. list-table::
   :header-rows: 1

   * - Case, PRE on 2.2 pF
     - Settle (us)
     - Highest envelope (mV)
   * - ``ff_hot_low``, code 127
     - 40
     - 112.0
   * - ``ss_hot``, code 0
     - 203
     - 115.5
   * - ``ss_low_rc``, code 0
     - 140
     - 80.5
   * - ``ff``, code 0
     - 187
     - 88.6

The longer PRE starts the ring later, so settle at ``ss_hot`` and code 0
moves from 176 to 203 us, over the specification's 200 us. It is listed in
``signoff/pending`` with both figures. The same sweep on a clean clone of
commit 296a332 was started and stopped before it finished, to leave the
machine to the CI run. After the CI run, ``signoff sim
crossings/crossings.toml ring --corner ff_hot_low,ff_cold,ff_high_rc --at
code=0,64,127 --at tracking=0 --samples 0`` on that clone gave:

.. list-table::
   :header-rows: 1

   * - Case, PRE on 2.2 pF
     - Settle (us)
     - Highest envelope (mV)
   * - ``ff_hot_low``, codes 0, 64, 127
     - 180, 46, 40
     - 87.4, 97.5, 112.0
   * - ``ff_high_rc``, codes 0, 64, 127
     - 126, 115, 92
     - 115.5, 117.2, 117.9
   * - ``ff_cold``, codes 0, 64
     - 121, 54
     - 82.7, 92.7

Every one of these has its four outputs working. ``ff_cold`` at code 127
had not finished when these notes were written, and ``ss``,
``ss_hot`` and ``ss_low_rc`` at codes 64 and 127 were not run on this
circuit.

The mismatch runs at the crossings (``make crossings-mismatch``) were not
run again on that circuit. The section on them above comes from commit
90b09bc, and the section below has them on commit aa3d9a4.

Sweep and mismatch on commit aa3d9a4
------------------------------------

Commit aa3d9a4 has the start-up circuit of 296a332 and sets ngspice's
truncation tolerance for decks with XSPICE devices to 3 (``xtrtol=3``).
The logic's bridges had lowered it to 1 and doubled every ring
run (``doc/failures.rst``, "Ring runs with the logic took 1.7 times as
long"). Both make targets ran on that commit, whole circuit with the trim
logic, sections extracted and every other block on its schematic:
``make crossings`` (blocks, then the ring at codes 0, 64 and 127) and
``make crossings-mismatch``. The make target for the blocks stopped on
the block miss below before it reached the ring, so the ring sweep ran as
its own command, ``signoff sim crossings/crossings.toml ring --corner
ss,ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --at code=0,64,127
--samples 0``. The make target now runs both commands and fails at the
end if either failed.

Blocks
~~~~~~

Every own row of the blocks is met at every crossing except one. The
ring gain at the -45 degree point with VCTL at its ceiling reads 1.099
at ``ss_hot`` and code 127, against at least 1.1, so the margin for
start-up there is 0.1% short. It is listed in ``signoff/pending``. At the
other 17 cases the same gain is 1.16 to 1.44. The OTA's phase margin is
at least 59.5 degrees, the preset follower's at least 58.3 degrees, the
CMFB's at least 54.1 degrees, and the detector balances within 99.97 to
100.55 mV.

Ring sweep with the fixed IREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - Settle (us)
     - Highest envelope (mV)
     - Outputs working
   * - ``ss``
     - 0
     - 47.6
     - 106.9 to 106.9
     - 1.48
     - 163
     - 106.4
     - 4
   * - ``ss``
     - 64
     - 124.2
     - 107.5 to 107.5
     - 0.99
     - 140
     - 107.1
     - 4
   * - ``ss``
     - 127
     - 166.6
     - 107.9 to 107.9
     - 0.84
     - 124
     - 106.4
     - 4
   * - ``ss_hot``
     - 0
     - 37.2
     - 115.5 to 115.5
     - 0.99
     - 200
     - 115.5
     - 4
   * - ``ss_hot``
     - 64
     - 95.3
     - 116.2 to 116.2
     - 0.55
     - 150
     - 116.1
     - 4
   * - ``ss_hot``
     - 127
     - 135.1
     - 116.4 to 116.4
     - 0.41
     - 145
     - 116.4
     - 4
   * - ``ff_hot_low``
     - 0
     - 43.3
     - 86.1 to 86.2
     - 0.71
     - 177
     - 87.4
     - 4
   * - ``ff_hot_low``
     - 64
     - 110.9
     - 87.4 to 87.4
     - 0.58
     - 46
     - 97.7
     - 4
   * - ``ff_hot_low``
     - 127
     - 157.4
     - 87.6 to 87.6
     - 0.42
     - 39
     - 111.6
     - 4
   * - ``ff_cold``
     - 0
     - 59.2
     - 82.7 to 82.7
     - 1.33
     - 119
     - 82.7
     - 4
   * - ``ff_cold``
     - 64
     - 147.4
     - 83.0 to 83.0
     - 1.11
     - 55
     - 89.4
     - 4
   * - ``ff_cold``
     - 127
     - 208.7
     - 83.2 to 83.2
     - 0.92
     - 34
     - 96.2
     - 4
   * - ``ss_low_rc``
     - 0
     - 60.5
     - 80.5 to 80.5
     - 0.99
     - 139
     - 80.5
     - 4
   * - ``ss_low_rc``
     - 64
     - 156.3
     - 80.6 to 80.6
     - 0.96
     - 80
     - 79.3
     - 4
   * - ``ss_low_rc``
     - 127
     - 209.1
     - 80.9 to 80.9
     - 0.89
     - 38
     - 80.9
     - 4
   * - ``ff_high_rc``
     - 0
     - 36.2
     - 117.2 to 117.2
     - 1.33
     - 126
     - 116.0
     - 4
   * - ``ff_high_rc``
     - 64
     - 90.3
     - 118.2 to 118.3
     - 0.73
     - 111
     - 117.6
     - 4
   * - ``ff_high_rc``
     - 127
     - 127.9
     - 118.6 to 118.6
     - 0.48
     - 90
     - 117.8
     - 4

Every row of the crossings is met: four outputs working in every case,
settle at most 199.85 us (``ss_hot``, code 0) and the highest envelope at
most 117.8 mV (``ff_high_rc``, code 127). Settle at ``ss_hot`` and code 0
meets 200 us by 0.15 us. The same case read 203 us with the truncation
tolerance at 1 (scratch copy of 296a332), and the tolerance moved settle
figures by 1 to 2 us in the development runs behind it, so this case has
no margin in fact.

The same command also ran every case with the generator's IREF
(``tracking=1``), because rows of ``signoff/dunring.toml`` ask for it.
There every case at codes 64 and 127, and at code 0 at the other four
crossings, works with 94.6 to 98.0 mV, at most 190 us of settle and at
most 112.5 mV of envelope. At code 0 the ring runs
near 32 kHz at ``ss_hot`` and ``ff_high_rc``, where the generator's IREF
falls with the hot, high res_high_po, so the 0.3 ms window of
``ringmeas.py`` holds fewer than ten cycles and gives no figures. The same
records read with a 0.375 ms window (a scratch analysis, not a row) give
four outputs working at 32.3 and 31.1 kHz with 98.4 to 98.6 and 96.8 mV,
but settle in 285 and 223 us. No row covers code 0 with the generator's
IREF. We note it for the standby work, whose wake time depends on it.

Mismatch at four crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

Ten fixed-seed samples at mid code with each use of IREF. "Working" counts
samples with all four outputs in order inside 80 to 120 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF
     - Samples finished
     - Working
     - Amplitude (mV)
     - THD, worst (%)
     - Settle, worst (us)
     - Highest envelope (mV)
     - Phase error, worst (deg)
   * - ``ss_low_rc``
     - fixed
     - 10 of 10
     - 5
     - 77.8 to 82.5
     - 1.04
     - 90
     - 81.7
     - 0.77
   * - ``ss_low_rc``
     - generator
     - 10 of 10
     - 10
     - 92.4 to 96.7
     - 1.21
     - 80
     - 96.7
     - 0.72
   * - ``ss_hot``
     - fixed
     - 10 of 10
     - 10
     - 113.2 to 118.6
     - 0.60
     - 163
     - 117.5
     - 0.56
   * - ``ss_hot``
     - generator
     - 10 of 10
     - 10
     - 93.1 to 99.3
     - 0.52
     - 204
     - 99.0
     - 0.60
   * - ``ff_high_rc``
     - fixed
     - 10 of 10
     - 9
     - 115.3 to 120.8
     - 0.80
     - 135
     - 120.7
     - 0.53
   * - ``ff_high_rc``
     - generator
     - 10 of 10
     - 10
     - 94.0 to 100.4
     - 0.68
     - 135
     - 99.6
     - 0.56
   * - ``ff_cold``
     - fixed
     - 9 of 10
     - 9
     - 80.2 to 84.9
     - 1.21
     - 60
     - 98.8
     - 0.72
   * - ``ff_cold``
     - generator
     - 9 of 10
     - 9
     - 95.9 to 99.4
     - 1.40
     - 68
     - 111.9
     - 0.68

- Every sample at ``ss_hot`` now finishes, which mends review case O1 for
  the mismatch runs (four samples did not finish on 90b09bc).
- Two samples at ``ff_cold`` did not run: sample 9 with the fixed IREF
  (the initial operating point ended with too many iterations) and sample
  5 with the generator's (time step too small at the initial time point).
  Both stopped before the first time point, because the sections' z nodes
  were held only by leakage while EN was low (``doc/failures.rst``, "No
  initial operating point at ff and -40 C"). Commit c0dc3ff pulls them to
  VSS while EN is low, and ``signoff sim crossings/crossings.toml ring
  --corner ff_cold --at tracking=0,1 --samples 10`` on that commit finished
  every sample with four outputs working: 80.2 to 84.9 mV with the fixed
  IREF and 95.1 to 99.4 mV with the generator's, THD at most 1.40%, settle
  at most 68 us and envelope at most 110.2 mV. The other three crossings
  were not run again on c0dc3ff. The pull-downs are off while EN is high,
  and the ring at tt, ss and ff and at the two worst start-up crossings
  read as on aa3d9a4 within 0.02 us of settle and 0.07 mV of envelope.
- With the fixed IREF the amplitude leaves 80 to 120 mV at ``ss_low_rc``
  (five samples, down to 77.8 mV) and at ``ff_high_rc`` (one sample,
  120.8 mV), as before, because IREF times R_set moves about 18% there.
  Against the 85 to 115 mV of the own row ``amplitude_mismatch`` only one
  sample of 40 is inside. With the generator's IREF every sample stays
  within 92.4 to 100.4 mV.
- With the generator's IREF at ``ss_hot``, samples 2 and 7 settle in 204
  and 202 us against 200 us. That is listed in ``signoff/pending``.
- The highest envelope reaches 120.7 mV in sample 10 at ``ff_high_rc``
  with the fixed IREF. No row bounds the envelope of mismatch samples.

Signal pairs at the crossings
-----------------------------

After the signal pairs were changed to W/L 0.3 on six tail units (see
``doc/failures.rst``, Signal pairs), a few crossing cases were run with
``signoff sim crossings/crossings.toml ring --corner C --at code=N --at
tracking=0 --samples 0``, extracted sections, on commit b6985a8. The first
two rows ran on the first version of the change (commit c9176e6), with the
extra folding sinks on NCM,
which moves the ring's figures very little (0.85 against 0.85% THD at ss
and code 32, 117.5 against 118.6 mV at ff and code 127).

.. list-table::
   :header-rows: 1

   * - Case
     - Settle (us)
     - Highest envelope (mV)
     - THD (%)
   * - ``ff_high_rc``, code 127, first version
     - 64
     - 118.2
     - 0.42
   * - ``ff_cold``, code 127, first version
     - 34
     - 97.3
     - 0.84
   * - ``ff_hot_low``, code 127
     - 37
     - 116.3
     - 0.40
   * - ``ss_hot``, code 0
     - 187
     - 114.1
     - 0.81

At ``ss_hot`` and code 0 the start now settles within 200 us (203 us
before). The ``cmfb`` bench at the five crossings gives at least 54.8
degrees of margin (``ss_low_rc``) and a common-mode ring gain of at most
0.23.

Rerun after the amplitude loop change
-------------------------------------

The amplitude loop change (commit b2c6dfe: the squarer's tail rising with
temperature, Rz of 4 MOhm with 8 pF, Cz of 0.12 pF, a 2.5 pF Miller
capacitor and 1.5 pF on the detector's outputs) was run with ``make
crossings`` on that circuit, nominal runs only, sections extracted and
every other block from its schematic.

Every own row of the blocks is met at every crossing except the section's
ceiling gain, 1.096 at ``ss_hot`` and code 127, which stays listed in
``signoff/pending``; the section itself did not change. The OTA's margin
is at least 69.3 degrees in unity feedback and 63.2 degrees as the preset
follower (both at ``ff_hot_low``), its DC gain at least 55.8 dB, and the
detector balances within 99.97 to 100.53 mV.

The ring with the fixed IREF:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f (kHz)
     - Amplitude (mV)
     - THD (%)
     - Settle (us)
     - Highest envelope (mV)
   * - ``ss``
     - 0
     - 53.5
     - 107.4 to 107.4
     - 1.16
     - 133.3
     - 107.4
   * - ``ss``
     - 64
     - 123.2
     - 107.9 to 107.9
     - 0.69
     - 112.1
     - 107.4
   * - ``ss``
     - 127
     - 161.2
     - 108.2 to 108.2
     - 0.42
     - 117.1
     - 106.6
   * - ``ss_hot``
     - 0
     - 41.4
     - 115.9 to 115.9
     - 0.81
     - 169.2
     - 115.2
   * - ``ss_hot``
     - 64
     - 95.4
     - 116.4 to 116.4
     - 0.39
     - 133.6
     - 114.9
   * - ``ss_hot``
     - 127
     - 132.6
     - 116.6 to 116.6
     - 0.22
     - 140.5
     - 115.1
   * - ``ff_hot_low``
     - 0
     - 47.8
     - 86.9 to 86.9
     - 0.76
     - 121.7
     - 88.7
   * - ``ff_hot_low``
     - 64
     - 112.6
     - 87.7 to 87.7
     - 0.56
     - 45.5
     - 103.4
   * - ``ff_hot_low``
     - 127
     - 159.0
     - 87.8 to 87.8
     - 0.40
     - 38.9
     - 115.3
   * - ``ff_cold``
     - 0
     - 64.7
     - 82.9 to 82.9
     - 1.16
     - 102.4
     - 82.9
   * - ``ff_cold``
     - 64
     - 148.8
     - 83.0 to 83.0
     - 1.03
     - 35.7
     - 83.0
   * - ``ff_cold``
     - 127
     - 209.4
     - 83.2 to 83.2
     - 0.85
     - 33.7
     - 86.7
   * - ``ss_low_rc``
     - 0
     - 67.5
     - 80.7 to 80.7
     - 0.85
     - 113.9
     - 81.6
   * - ``ss_low_rc``
     - 64
     - 154.7
     - 80.7 to 80.7
     - 0.76
     - 66.7
     - 80.6
   * - ``ss_low_rc``
     - 127
     - 202.5
     - 80.9 to 80.9
     - 0.64
     - 53.4
     - 80.7
   * - ``ff_high_rc``
     - 0
     - 39.7
     - 117.5 to 117.5
     - 1.13
     - 145.0
     - 117.5
   * - ``ff_high_rc``
     - 64
     - 91.7
     - 118.4 to 118.4
     - 0.65
     - 96.1
     - 117.9
   * - ``ff_high_rc``
     - 127
     - 129.3
     - 118.7 to 118.7
     - 0.43
     - 80.2
     - 118.3

Every crossing row is met: four outputs working in every case, settle at
most 169.2 us (``ss_hot``, code 0, 199.85 us before) and the highest
envelope at most 118.3 mV (``ff_high_rc``, code 127, 117.8 mV before).
The same command also ran every case with the generator's IREF. Every
case works with 94.7 to 98.1 mV and an envelope of at most 117.9 mV,
except ``ff_high_rc`` at code 0, whose ring runs so slowly that the 0.3 ms
window holds fewer than ten cycles and gives no figures, as before. At
``ss_hot`` and code 0 that IREF settles in 221.4 us, which no row covers
(285 us in the scratch analysis of commit aa3d9a4 above).

The loop bench (``signoff sim crossings/crossings.toml loop --corner
ff_cold,ss_low_rc,ss_hot`` on the same circuit) gives the amplitude loop
65.9 degrees on transistors at ``ff_cold``, 64.7 degrees at ``ss_low_rc``
and 64.1 degrees at ``ss_hot``, with the model within 3.4 degrees.
