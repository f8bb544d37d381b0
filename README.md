# dunring

dunring is a microwatt four-phase sine source for the inductive and capacitive
sensing peripheral of a microcontroller, built at transistor level in SKY130
with 1.8 V devices. Four buffered differential outputs lie 45 degrees apart
near 100 kHz, each driving 5 pF. The oscillator is a resistorless active-C
ring of four VDBA all-pass sections, each -45 degrees, closed by one crossed
wire. The amplitude is held at 100 mV peak differential by a slow loop that
steers a negative conductance in every section, so the waveform is never
clipped and its distortion is set by the transconductors' linearity. A 7-bit
current DAC over a fixed 24-LSB offset sets every section's Gm, and so the
frequency.

## Block diagram

```
 IREF 1 uA --> dac: bias, (24 + code) x 10 nA per section, VCM and VSETP/VSETN in res_high_po
                 | ISEC1..4, IFIX1..4
                 v
 in1 = -out4 -> [vdba 1] -> [vdba 2] -> [vdba 3] -> [vdba 4] -> out4 (crossed back to in1)
                  |  out1      |  out2      |  out3      |  out4      OUT1P..OUT4N, 5 pF each
                  +------------+------------+------------+--> peakdet (sum of squares) --+
                                                  VSETP/VSETN --> replica cells -------+
                                                                                      v
                        VCTL (negative conductance of every section) <-- ota with PI network,
                                                                         preset and clamp
 EN --> kick: PRE to the PI preset, then one current pulse from z1+
 out4 --> slicer --> SLICE
```

| Block | Cell | What it does |
|---|---|---|
| Ring section | `cells/vdba.sp` | Two lvt PMOS pairs into a folded cascode, 2 pF MIM coupling capacitors from each input to the opposite z node, NMOS followers to w, CMFB, a loss pair and a VCTL-steered cross-coupled pair |
| Ring | `cells/ring.sp` | Four sections and the crossed closing wire |
| Bias and DAC | `cells/dac.sp` (written by `cells/dac.py`) | IREF mirrors, the 7-bit binary-weighted DAC over 24 LSB, the res_high_po string for VCM, VSETP and VSETN |
| Detector | `cells/peakdet.sp` | A degenerated PMOS pair per output into resistor loads, then a shared-tail squarer that compares the four outputs with four replica pairs at VSETP/VSETN |
| OTA | `cells/ota.sp` | Two-stage Miller OTA, the integrator of the amplitude loop |
| Slicer | `cells/slicer.sp` | Continuous-time comparator with about 10 mV of hysteresis on out4 |
| Kick | `cells/kick.sp` | PRE pulse after EN, then a short current pulse from z1+ |
| Core | `cells/dunring_core.sp` | All of the above with the PI network, the VCTL preset and clamp |

## Ports of dunring_core

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | in | 1 uA into the pin |
| EN | in | 1 starts the ring, 0 removes all bias |
| CODE6..CODE0 | in | DAC code, 64 is mid code |
| OUT1P..OUT4N | out | four differential sines, 45 degrees apart, common mode 0.40 V |
| SLICE | out | logic clock from out4 |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
`signoff run signoff/dunring.toml` on commit 85b1a83. The ring rows run the
whole core from enable at mid code (64) at each corner: tt (1.8 V, 27 C),
ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C). Rows
with samples take ten fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Outputs working (function_tt, function) | 4 of 4 | 4 | 4 | 4 |
| Supply current (idd) | at most 65 uA, tt only | 53.1 uA | 51.6 uA | 53.9 uA |
| Frequency at mid code (f_mid) | 80 to 180 kHz | 122.6 kHz | 132.2 kHz | 119.5 kHz |
| Phase spacing error, 10 samples (phase_spacing) | at most 3 deg | 0.85 deg | 1.13 deg | 0.70 deg |
| THD of each output (thd) | at most 2% | 0.66% | 0.89% | 0.57% |
| Amplitude (amplitude) | 80 to 120 mV | 98.8 mV | 104.0 mV | 90.9 mV |
| Amplitude, 10 samples (amplitude_mismatch, own row) | 80 to 120 mV | 92.7 to 108.7 mV | 97.7 to 110.7 mV | 81.1 to 105.4 mV |
| Enable to 90% of amplitude (settle) | at most 200 us | 80 us | 127 us | 41 us |
| Miller OTA phase margin (ota_pm) | at least 55 deg | 73.2 deg | 94.0 deg | 74.0 deg |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 62.8 deg | 63.8 deg | 61.1 deg |
| THD, stretch | at most 1% | 0.66% | 0.89% | 0.57% |
| Phase spacing, stretch | at most 1 deg | 0.85 deg | 1.13 deg, missed | 0.70 deg |

Supply current at ss and ff is printed by the same ring runs and is not a
row. The model, trim, trim logic and flow rows are not built yet and stand
in `signoff/pending`, with the parts of the specification still to come.
The review tests of `doc/design_review.rst` are rows of the project's own,
run at tt, and all are met; their figures are in the sign-off report
(`build/signoff/dunring/spec/table.md` after `make check`).

The mismatch samples judge only phase spacing and amplitude. In the same
samples of the same run, read from their records with `benches/ringmeas.py`,
THD reached 1.98% and the settle time 229 us in one sample at ss, so those
two figures have little margin with mismatch at ss.

Every feedback loop is shown stable: the Miller OTA in unity feedback
(`ota`), each section's common-mode loop (`cmfb`, and `cm_ring_gain` for the
common mode around the four sections). The amplitude loop's margin comes with
the model. No block is self-biased; all bias comes from IREF through the DAC.

## Use

Two commands do all the work on a machine that has the tools below:

```
make ring            # the whole core from enable at mid code, at tt (CORNER=ss, TEMP=-40, VDD=1.62 override)
make check           # measurement tests, then signoff run on signoff/dunring.toml, then the pending list
```

Both install the Python packages they import (numpy, pytest) when they are
missing. `make section`, `make ota`, `make cmfb`, `make peakdet`,
`make ring_ceiling`, `make ring_floor` and `make section_thd` run the block
benches the same way.

The project needs `signoff`, the sign-off command that judges every row of
the specification (see `signoff help`). Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which `make check` prints. It also needs
ngspice, the SKY130 PDK under `$PDK_ROOT` and Python 3 with numpy.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels above (`dac.sp` is written by `dac.py`) |
| `benches/` | ngspice decks, and `ringmeas.py`, the ring's measurement |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the project's own measurement code |
| `doc/` | design review table and design failure notes |
