Records outside CI
==================

Some runs are too long for CI. They are benches of ``records/records.toml``,
which includes the sign-off configuration, and are run by hand with
``signoff sim``. Each record below names the command and the commit.

Trim on transistors
-------------------

The ``trim_full`` bench runs the whole circuit (``benches/trim_full.sp``)
with TRIM high from enable until DONE, 36 ms in all, with the trim logic in
d_cosim and the four sections extracted. It prints the time of DONE after
EN, the code on the CODE pins at the end, and the ring frequency over 100
sliced cycles after DONE.

The record was started at tt with ``signoff sim records/records.toml
trim_full --corner tt --samples 0`` on commit 9c7fac5, whose loop filter
still had the 20 pF integrator and whose ring decks used a 50 ns step. It
had not finished when this note was written, so no figure of it is given
here.

Noise estimate
--------------

The ``noise`` bench estimates one section's output noise from ``.noise``,
because ngspice has no periodic noise analysis. The datasheet gives the
figures and their limits.

At tt, ``signoff sim records/records.toml noise --corner tt --samples 0``
on commit ba586ca printed an output noise density of 256 nV/sqrt(Hz) at
100 kHz, 36.1 uV rms from 90 to 110 kHz, and 293 nV/sqrt(Hz) referred to
the input (schematic deck, extracted section). A lone res_high_po of
3.91 kOhm in the same deck gave 8.05 nV/sqrt(Hz), its thermal noise, so the
kit's poly resistors are noisy in ``.noise``. Only tt was run.
