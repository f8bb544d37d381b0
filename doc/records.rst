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

RESULT

Noise estimate
--------------

The ``noise`` bench estimates one section's output noise from ``.noise``,
because ngspice has no periodic noise analysis. The datasheet gives the
figures and their limits.

NOISE
