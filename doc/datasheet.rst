dunring
=======

dunring is a microwatt four-phase sine source for the inductive and
capacitive sensing peripheral of a microcontroller, built at transistor level
in SKY130 with 1.8 V devices. It gives four buffered differential outputs 45
degrees apart at a trimmable 100 kHz, each driving 5 pF.

The oscillator is a resistorless active-C ring of four VDBA all-pass
sections of -45 degrees each, closed by one crossed wire. A slow loop holds
the amplitude at 100 mV peak differential by steering a negative conductance
in every section, so the outputs are never clipped and the distortion is set
by the transconductors' linearity. A 7-bit current DAC over a fixed 24-LSB
offset sets every section's Gm, and so the frequency. A successive
approximation search against a 32.768 kHz reference finds the code for
100 kHz, or a stored code is applied directly.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - IREF
     - in
     - 1 uA into the pin
   * - EN
     - in
     - 1 starts the ring, 0 removes all bias
   * - CLK32K
     - in
     - 32.768 kHz reference clock of the trim logic
   * - RST_N
     - in
     - asynchronous reset of the trim logic, low active
   * - TRIM
     - in
     - 1 runs the frequency search after EN, 0 applies CODE_IN
   * - CODE_IN6..CODE_IN0
     - in
     - stored DAC code, 64 is mid code
   * - CODE6..CODE0
     - out
     - DAC code in use
   * - DONE
     - out
     - frequency search finished
   * - OUT1P..OUT4N
     - out
     - four differential sines 45 degrees apart, common mode near 0.40 V (see Output common mode)
   * - SLICE
     - out
     - comparator output from out4, one rising edge per cycle

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - IREF
     - 1 uA (see Reference current)
   * - CLK32K
     - 32.768 kHz
   * - Load on each output pin
     - 5 pF

We sign off at three corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, poly
resistors and MIM capacitors high) and ff (1.98 V, 85 C, resistors and
capacitors low).

Reference current
-----------------

The amplitude is IREF times R_set, a string of res_high_po units in the
DAC, so the IP can be fed in two ways:

- A fixed 1 uA, as the testbenches feed it through 100 MOhm and 1 pF. The
  amplitude then follows res_high_po, which moves about 18% at the
  crossings of the specification's ranges. The frequency follows only the
  transistors and the MIM capacitors.
- A current made on chip as a voltage over a res_high_po, as most bias
  generators make it. R_set then cancels, and the amplitude holds near
  100 mV everywhere, while the mid-code frequency spreads wider, because
  the section currents now follow the resistor too. The trim covers that
  spread. The testbenches model this use as 0.25 V over a res_high_po of
  the setpoint string's width, copied into the pin (``.param
  tracking=1``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Fixed: amplitude (mV)
     - Fixed: f at mid code (kHz)
     - Fixed: output common mode (V)
     - Generator: amplitude (mV)
     - Generator: f at mid code (kHz)
     - Generator: output common mode (V)
   * - ``tt``
     - 99.7
     - 116.5
     - 0.40
     - 97.4
     - 114.8
     - 0.39
   * - ``ss``
     - 107.9
     - 123.2
     - 0.42
     - 95.8
     - 114.6
     - 0.37
   * - ``ff``
     - 88.6
     - 114.5
     - 0.36
     - 97.9
     - 122.3
     - 0.40
   * - ``ss_low_rc``
     - 80.7
     - 154.7
     - 0.31
     - 95.0
     - 170.4
     - 0.37
   * - ``ss_hot``
     - 116.4
     - 95.4
     - 0.45
     - 97.0
     - 85.1
     - 0.37
   * - ``ff_high_rc``
     - 118.4
     - 91.7
     - 0.48
     - 97.9
     - 81.0
     - 0.40
   * - ``ff_cold``
     - 83.0
     - 148.8
     - 0.34
     - 97.4
     - 165.1
     - 0.40

The corners' figures come from the sign-off run of the ring bench
(|run_table|), and the crossings' from ``make crossings`` on commit
b2c6dfe (nominal runs at code 64 with each IREF, recorded in the note
Crossings). Every figure is from the whole circuit with extracted sections
and every other block on its schematic. With the generator's IREF the
mid-code frequency falls to 81.0 kHz at ``ff_high_rc``, near the 80 kHz
that the specification asks of the fixed IREF at its corners, and the trim
search takes it to 100 kHz as at any other code.

Output common mode
------------------

The outputs sit at the w nodes' common mode, which the CMFB holds at VCM,
and VCM is IREF times a string of narrow res_high_po units. It is 0.36 to
0.42 V at the sign-off corners with the fixed IREF, and 0.31 V (``ss_low_rc``)
to 0.48 V (``ff_high_rc``) at the crossings. With a bias generator's IREF
it stays within 0.37 to 0.40 V. The ring bench prints it as ``out_cm_mv``,
the mean of the eight pins over the last 0.26 ms. A load on the pins must
accept that range.

Use
---

Apply the supply, IREF and CLK32K, and release RST_N. With TRIM low the DAC
takes CODE_IN. When EN rises the sections are held at zero while the
amplitude loop is preset (PRE), and when PRE ends a short kick starts the
ring in its -45 degree mode. The amplitude reaches 90% of its final value
within 200 us, and no output's envelope passes 120 mV on the way. EN low
removes all bias, ties the sections and resets the loop, so every rise of
EN after any time low is the same cold start (bench ``restart``). With EN
low the supply current is leakage only (row ``idd_en_low``).

EN must rise after the supply is inside its range. The preset and kick act
once, while the supply is still rising if EN is tied high, and a start
while the supply ramps overshoots before the loop pulls the amplitude
back.

With EN and TRIM both high the trim logic searches for the code itself. It
waits 16 reference cycles for the amplitude to settle, then tries each DAC
bit from the MSB, counting ring cycles over 128 reference cycles against
391 (100.1 kHz). A last count at code + 1 picks the nearer of the two codes.
DONE rises 1074 reference cycles (about 33 ms) after EN and TRIM are both
high, and CODE then holds the code found, which can be stored and applied
later through CODE_IN with TRIM low. A stored or held code gives 100 kHz
only near the supply and temperature at which the search ran, because the
frequency at a fixed code follows temperature and supply (the mid-code
column under Reference current). Run the search again after either has
moved. A drop of EN, TRIM or RST_N clears DONE at once, puts CODE_IN on
CODE, and a new search starts from scratch.

Figures
-------

The table is written by ``doc/plots.py`` from the runs named under it.

.. include:: datasheet_figures.rst

.. figure:: datasheet_outputs.png

   The four differential outputs over the last two whole cycles of the ring
   bench at tt and mid code, from the whole circuit with the ring sections
   extracted and every other block on its schematic. Drawn by
   ``doc/plots.py`` from |run_outputs|.

.. figure:: datasheet_spectrum.png

   Spectrum of out1 from the same record, a DFT over the whole settled
   cycles of the last 300 us. The marked harmonics are taken without a
   window over exactly those cycles, and the grey trace is windowed to show
   the floor. Drawn by ``doc/plots.py`` from |run_outputs|.

.. figure:: datasheet_code.png

   Frequency against DAC code. The lines are the real-number model at each
   corner, from the parameters that the model bench measured on the blocks.
   The circles are the transistor ring (extracted sections, other blocks on
   their schematics) at mid code and at the code that the model's trim
   search found, which is marked by a cross. The band is 100 kHz +/- 2%.
   Drawn by ``doc/plots.py`` from |run_code|.

.. figure:: datasheet_corners.png

   Amplitude and THD of every output at each corner, nominal and with ten
   fixed-seed mismatch samples, from the ring bench (extracted sections,
   other blocks on their schematics). The dashed lines are the
   specification's limits and the dotted line is the 1% stretch row. Drawn
   by ``doc/plots.py`` from |run_corners|.

Supply current
--------------

The supply current is 62.3 uA at tt, 1.8 V and mid code (row ``idd``,
|run_table|). It is the mean over the whole settled cycles of the ring
bench, with every block enabled, the trim logic's kit buffers included, and
the slicer driving a kit flip-flop. The specification bounds it at tt and
1.8 V only. It follows the code, because every tail in the sections is a
unit of the DAC's current: 35.3 uA at code 0 and 88.7 uA at code 127 at tt
(|run_code|). At the codes that the trim search finds (38 to 47) it stays
under the mid-code figure.

Drawn section
-------------

.. figure:: vdba_layout.png

   The drawn vdba section, written by ``layout/snapshot.py`` (``make
   layout``) from the layout script of commit b6985a8, unchanged since.

The ring section is the drawn block. Its input pairs are interdigitated with
dummies, its tail, loss and folding devices are placed in common centroid,
and its MIM capacitors lie side by side. One section covers 33,201 um2
(392.2 x 84.7 um, bounding box, |run_vdba|), passes the kit's DRC decks in
KLayout and Magic, matches its schematic in LVS, and has a LEF view
(``build/layout/vdba.lef``, written by ``make layout``) that signoff checks. The four sections, the DAC, detector, OTA, loop filter,
slicer, kick and trim logic are not drawn yet, so the IP has no total area.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the figure below is an estimate from ``.noise`` of one
section, not a phase-noise figure of the oscillating ring. The bench
(``benches/noise.sp``, the noise bench of ``records/records.toml``) places
one extracted section with the next section as its load, as in the section
bench, at mid code with VCTL at its floor, because the section must be
stable for ``.noise``. The bench resistors are noiseless, so the figure
holds the section's own devices only. The kit's resistor models carry
isnoisy=0, which ngspice does not act on. A lone res_high_po in the same
bench gives 8.05 nV/sqrt(Hz) for its 3.91 kOhm at tt, its thermal noise, so
the poly resistors of the other blocks are counted too. The section itself
has no resistor.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure at tt, output w+ - w-
     - Estimate
   * - Noise density at 100 kHz
     - 292 nV/sqrt(Hz)
   * - Integrated from 90 kHz to 110 kHz
     - 41.3 uV rms
   * - Noise density at 100 kHz referred to the input
     - 335 nV/sqrt(Hz)

Against 100 mV peak (70.7 mV rms) the band noise of one section is 64.7 dB
down. These figures come from ``signoff sim records/records.toml noise
--corner tt --samples 0`` on commit f5700fc, whose section is that of
commit e0e6e96.

.. figure:: datasheet_noise.png

   Output and input-referred noise density of one section in place, from
   ``.noise`` at tt. Drawn by ``doc/plots.py`` from |run_noise|.

What was not run
----------------

- Mismatch runs only at tt, ss and ff, with ten fixed-seed samples each.
- The crossing corners (ss hot, ff cold, ff hot at low supply, and the
  passives against the transistors) are run outside CI and recorded in the
  note Crossings. The blocks, the whole circuit at codes 0, 64 and 127 and
  the mismatch runs with both uses of IREF ran there on commit aa3d9a4,
  and the ``ff_cold`` samples again on c0dc3ff, before the section's
  signal pairs changed. With the new pairs only a few crossing cases were
  run (note Crossings). The misses there stay open in
  ``signoff/pending``.
- The full 33 ms trim search on transistors is a separate record (the
  trim_full bench of ``records/records.toml``, note Records outside CI).
  In CI the search runs on the real-number model, and the transistor ring
  is then run at the code that it found.
- The ring rows run 0.76 ms from enable with a 100 ns maximum step, which
  CI's time allows. Against development runs of 1 ms with a 50 ns step,
  f moved by 0.03%, the amplitude by at most 0.4% and THD by about 0.01
  percentage point.
- The noise estimate was run at tt only. No phase noise or jitter of the
  ring was simulated.
- No bench starts the ring with EN tied high during a supply ramp. Such a
  start overshoots, so EN must rise after the supply is inside its range.
  A 20 us EN pulse low is the restart bench in CI; shorter pulses
  were not run.
- The amplitude loop's margin on transistors (bench ``loop``) is taken at
  mid code only. Codes 0 and 127 were not run, and the envelope's growth,
  and so the loop gain, scales with the ring frequency.
- Only the ring section is drawn and extracted. Every other block is
  simulated from its schematic with estimated wire loads.
- The trim logic runs as RTL in Icarus beside the transistors. Its gate
  netlist from the OpenROAD flow is not simulated.
- Rows still open stand in ``signoff/pending`` and show in the table as
  missed or not run.

Regenerating the figures
------------------------

The table and the plots are written by ``doc/plots.py`` from signoff output
folders, which it reads only. It needs matplotlib, which CI does not
install. Each folder is given with the command and commit that made it::

   python3 doc/plots.py \
     --run build/signoff/dunring "signoff run signoff/dunring.toml on commit ..." \
     --vdba build/signoff/vdba "signoff run signoff/vdba.toml on commit ..." \
     --data /tmp/noise "signoff sim records/records.toml noise on commit ..."

Further ``--run`` folders fill rows that the first one lacks, and ``--data``
folders add records for the plots only, such as a ring sweep over code
(``signoff sim signoff/dunring.toml ring --at code=N``) or a model run.
