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
 IREF 1 uA --> dac: bias, (24 + code) x 10 nA per section, VCM and a four-tap setpoint string in res_high_po
                 | ISEC1..4, IFIX1..4
                 v
 in1 = -out4 -> [vdba 1] -> [vdba 2] -> [vdba 3] -> [vdba 4] -> out4 (crossed back to in1)
                  |  out1      |  out2      |  out3      |  out4      OUT1P..OUT4N, 5 pF each
                  +------------+------------+------------+--> peakdet (sum of squares) --+
                                     VSETAP..VSETAN --> replica pairs -----------------+
                                                                                      v
                        VCTL (negative conductance of every section) <-- ota with loopfilter:
                                                                         PI network, preset, clamps
 EN --> kick: PRE to the preset, then one current pulse from z1+
 out4 --> slicer --> SLICE
```

| Block | Cell | What it does |
|---|---|---|
| Ring section | `cells/vdba.sp`, drawn by `layout/vdba.tcl` | Two lvt PMOS pairs into a folded cascode, 2 pF MIM coupling capacitors from each input to the opposite z node, NMOS followers to w with fixed and code-scaled sinks, CMFB with common-mode bypass capacitors, a loss pair and a VCTL-steered cross-coupled pair, every tail a unit of ISEC |
| Ring | `cells/ring.sp` | Four sections and the crossed closing wire |
| Bias and DAC | `cells/dac.sp` (written by `cells/dac.py`) | IREF mirrors, the 7-bit binary-weighted DAC over 24 LSB, the res_high_po string for VCM and the four setpoint taps |
| Detector | `cells/peakdet.sp` | A degenerated PMOS pair per output into resistor loads, then a shared-tail squarer that compares the four outputs with four replica pairs driven as the ring's outputs stand at one instant |
| OTA | `cells/ota.sp` | Two-stage Miller OTA, the integrator of the amplitude loop |
| Loop filter | `cells/loopfilter.sp` | PI network, the preset with its own buffered level, an upper VCTL clamp that copies the steering pair, and a lower clamp |
| Slicer | `cells/slicer.sp` | Continuous-time comparator with about 10 mV of hysteresis on out4 |
| Kick | `cells/kick.sp` | PRE pulse after EN, then a short current pulse from z1+ |
| Core | `cells/dunring_core.sp` | All of the above |
| Top level | `cells/dunring.sp` | The core and the trim logic, which ngspice runs in Icarus through d_cosim, with sky130_fd_sc_hd buffers on every logic input and output |

## Ports of dunring

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | in | 1 uA into the pin |
| EN | in | 1 starts the ring, 0 removes all bias |
| CLK32K | in | 32.768 kHz reference clock of the trim logic |
| RST_N | in | asynchronous reset of the trim logic, low active |
| TRIM | in | 1 runs the frequency search after EN, 0 applies CODE_IN |
| CODE_IN6..CODE_IN0 | in | stored DAC code, 64 is mid code |
| CODE6..CODE0 | out | DAC code in use |
| DONE | out | frequency search finished |
| OUT1P..OUT4N | out | four differential sines, 45 degrees apart, common mode 0.40 V |
| SLICE | out | slicer output from out4, the logic's ring clock |

The core, `dunring_core`, has the same analog ports, with CODE6..CODE0 as
inputs and no logic ports. The bridges into and out of the logic switch at
half the supply, and every logic pin passes through a sky130_fd_sc_hd__buf_1,
so the DAC sees a kit gate's edges and the slicer drives a kit gate's input.

## Results

Every figure below comes from `signoff run signoff/dunring.toml` on commit
cab0dd2 (the whole-core runs and the block benches), except the rows marked
vdba, which come from `signoff run signoff/vdba.toml` on the same commit, and
the two ring benches marked ``*``, which were run again by `signoff sim` on
commit 3c26470 after their decks were mended (`signoff sim signoff/dunring.toml ring_floor ring_ceiling --corner tt,ss,ff`). The ring rows run the whole core
from enable at mid code (64) at each corner: tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high R and C) and ff (1.98 V, 85 C, low R and C). Rows with samples
take ten fixed-seed mismatch samples at each corner.

The ring deck has since moved from the core to the top level, `dunring`, so
the trim logic now runs in Icarus beside the transistors. We ran it at tt
and ss with `signoff sim signoff/dunring.toml ring --samples 0`, with TRIM
low and a registered stand-in for the trim logic that passes CODE_IN to
CODE. Both runs read back code 64 from the CODE pins at the end. The
figures stay within the solver's step of the core's, which at tt come from
the same command on commit 10bd50c and at ss from the table below:

| Figure | tt, core | tt, top level | ss, core | ss, top level |
|---|---|---|---|---|
| f_mid | 114.96 kHz | 114.96 kHz | 123.7 kHz | 123.73 kHz |
| Amplitude | 99.8 mV | 99.8 mV | 107.2 mV | 107.3 mV |
| THD | 0.82% | 0.82% | 1.18% | 1.18% |
| Settle | 73.4 us | 75.6 us | 139 us | 144.5 us |

ff and the mismatch samples have not been run on the top level yet. Once
any XSPICE instance is in the deck, ngspice resolves every kit gate's edge
(the slicer's, the flip-flop's and the buffers') where the plain deck stepped
over them at 50 ns, so a ring run at tt takes about 300 CPU seconds against
176 s for the core alone (27,100 time points against 20,400, both runs side
by side on one machine).

The four ring sections are simulated from the drawn section's extracted
netlist (capacitance only), placed in the schematic ring level with its
estimated wire loads. Every other block is simulated from its schematic.
Rows of one section alone (vdba, and the section rows of the project) are
extracted. signoff's own report says "on the schematic" for the whole-core
rows because most of their blocks are schematics.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Outputs working (function_tt, function) | 4 of 4 | 4 | 4 | 4 |
| Supply current (idd) | at most 65 uA, tt only | 54.8 uA | | |
| Frequency at mid code (f_mid), extracted sections | 80 to 180 kHz | 115.0 kHz | 123.7 kHz | 111.9 kHz |
| Phase spacing error, 10 samples (phase_spacing), extracted sections | at most 3 deg | 0.78 deg | 0.94 deg | 0.67 deg |
| THD of each output (thd) | at most 2% | 0.82% | 1.18% | 0.67% |
| Amplitude (amplitude) | 80 to 120 mV | 99.8 mV | 107.2 mV | 89.1 mV |
| Enable to 90% of amplitude (settle) | at most 200 us | 73 us | 139 us | 64 us |
| Miller OTA phase margin (ota_pm) | at least 55 deg | 68.0 deg | 85.2 deg | 56.6 deg |
| CMFB phase margin (cmfb_pm), extracted section | at least 45 deg | 61.7 deg | 62.2 deg | 60.5 deg |
| Section -45 degree point at mid code (vdba f45), extracted | 80 to 180 kHz | 115.5 kHz | 128.6 kHz | 111.2 kHz |
| Area of the drawn section (vdba) | reported | 26,318 um2 (320.6 x 82.1 um) | | |
| THD, stretch | at most 1% | 0.82% | 1.18%, missed | 0.67% |
| Phase spacing, stretch | at most 1 deg | 0.78 deg | 0.94 deg | 0.67 deg |

The drawn section passes the kit's DRC decks (KLayout and Magic's full
rules) with no error and matches its schematic in LVS (97 devices, 12
ports). The model, trim and code transfer rows are not built yet and stand
in `signoff/pending`, with the other parts of the specification still to
come. The trim logic's rows are given in the next section.

Rows of the project's own, from the same runs:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Amplitude, 10 samples (amplitude_mismatch) | 80 to 120 mV | 91.9 to 104.0 mV | 101.2 to 110.6 mV | **77.0** to 94.6 mV, missed |
| THD, 10 samples (thd_mismatch) | at most 2% | 0.67 to 0.94% | 1.09 to 1.53% | 0.49 to 0.79% |
| Settle, 10 samples (settle_mismatch) | at most 200 us | 56 to 76 us | 113 to 155 us | 44 to 74 us |
| Detector balance, 40 to 220 kHz (detector_balance) | 99 to 101 mV | 100.04 to 100.19 mV | 100.02 to 100.59 mV | 99.81 to 100.04 mV |
| Detector shift with 20 mV of common mode (detector_cm) | at most 6% | 0.07% | 0.07% | 0.11% |
| Floor ring gain, codes 0, 64, 127 (section_floor_gain), extracted | at most 0.9 | 0.71 | 0.66 | 0.81 |
| Ceiling ring gain, codes 0, 64, 127 (section_ceiling_gain), extracted | at least 1.1 | 1.24 | 1.19 | 1.30 |
| -135 degree mode at the ceiling (section_mode_135), extracted | below 1 | 0.70 | 0.65 | 0.78 |
| One section's THD at the ceiling (section_thd), extracted | at most 0.3% | 0.11% | 0.13% | 0.10% |
| Common-mode ring gain (cm_ring_gain), extracted | below 1 | 0.23 | 0.22 | 0.24 |
| Outputs in order, VCTL at its ceiling (ring_ceiling_order) ``*`` | at most 3 deg | 0.005 deg | 0.006 deg | 0.005 deg |
| Decay, VCTL at its floor (ring_floor_decay) ``*`` | at most 0.5 | 2.3e-7 | 6.2e-8 | 3.0e-4 |
| Slicer against the ring (slice) | at most 1% | 0.014% | 0.003% | 0.003% |
| OTA DC gain with its loads (ota_dc_gain) | at least 50 dB | 65.7 dB | 79.1 dB | 54.4 dB |
| OTA as preset follower, margin (ota_preset_pm) | at least 55 deg | 67.8 deg | 80.5 deg | 60.9 deg |
| Steering share on the upper clamp (clamp_reach) | at least 90% | 95.3% | 99.8% | 93.0% |
| VCTL above VCM on the upper clamp (clamp_windup) | at most 400 mV | 265 mV | 366 mV | 268 mV |
| VCTL above VCM at PRE fall (preset_vctl) | -250 to 400 mV | 138 mV | 302 mV | 62 mV |
| VCTL above VCM 5 us later (preset_release) | -250 to 400 mV | 242 mV | 338 mV | 183 mV |
| VCM error at PRE fall (preset_vcm) | within 20 mV | -1.1 mV | -0.6 mV | -0.4 mV |

The floor, ceiling and -135 degree rows show the worst of the three codes.
amplitude_mismatch is missed at ff, where the setpoint resistor already
puts the nominal amplitude at 89 mV and the detector's mismatch spread is
about 2.6% sigma; it stands in `signoff/pending` with its attempts. The
crossing corners and the code extremes are recorded in `doc/crossings.rst`,
where two cases are missed: settle at ss, 85 C and code 0 (204 us), and THD
at ss, -40 C and code 0 (5.44%). Both are listed in `signoff/pending`.

Every feedback loop that the benches can break is shown stable: the Miller
OTA in unity feedback (`ota`) and as the preset follower (`ota_preset`),
each section's common-mode loop (`cmfb`), and the common mode around the
four sections (`cm_ring_gain`). The amplitude loop's margin is taken on the
model (`amp_loop_pm`). No block is self-biased; all bias comes from IREF
through the DAC.

## Trim logic

The trim logic (`rtl/dunring_trim.sv`) finds the DAC code that puts the ring
at 100 kHz by a successive-approximation search against the 32.768 kHz
reference. An 11-bit Gray counter clocked by SLICE runs freely and is
cleared by RST_N. The CLK32K domain samples it through two-flop
synchronisers, and a window's count is the modulo difference between the
samples at its start and its end, 128 reference cycles apart. A stopped ring
therefore reads 0, and nothing crosses from the reference domain into the
slicer domain.

A search starts whenever EN and TRIM are both high. It waits 16 reference
cycles for the amplitude to settle, then tries each bit from the MSB. The bit
is set, the ring gets 4 cycles to settle, its cycles are counted for 128
reference cycles, and the bit is cleared if the count is above 391
(100.1 kHz). A last count at code + 1, saturated at 127, keeps whichever of
the two codes lies nearer 391, and a tie keeps the lower code. Code 0 is
never counted, so when every bit is cleared its count is taken as 391 and
code 0 is kept. DONE rises 1074 reference cycles (33 ms) after EN and TRIM
are both high. CODE shows the trial code during the search and holds the
found code while EN and TRIM stay high.

EN, TRIM and RST_N hold the search in reset through a reset synchroniser. A
drop of any of them, however short, clears DONE at once and puts CODE_IN on
CODE, and a new search starts from scratch when EN and TRIM are high again.
We show CODE_IN while EN is low with TRIM high as well, because the ring is
off and any search in progress is lost. RST_N resets the slicer domain and
the reference domain asynchronously, and each is released by its own
synchroniser.

| Port | Direction | Description |
|---|---|---|
| clk32k | in | 32.768 kHz reference |
| rst_n | in | asynchronous reset of both clock domains |
| en | in | ring enabled |
| trim | in | 1 runs the search, 0 passes CODE_IN to CODE |
| slice | in | slicer output, one rising edge per ring cycle |
| code_in[6:0] | in | stored code |
| code[6:0] | out | code to the DAC |
| done | out | search finished |

### Testbench and reset test

`make logic` runs `tb/run.sh`, which builds the testbench around the
real-number model of the ring (`model/dunring_model.sv`) in Icarus and runs
these cases:

- flat rings at 0, 30, 100, 150 and 300 kHz, each through a full search, and
  six more seeds at 100 and 300 kHz;
- rings that stop in the middle of a window at 30, 100 and 300 kHz;
- the typical model parameters (`tests/cases/model_typical.txt`) with two
  seeds, where the first search must reach a ring frequency within 2% of
  100 kHz and the sequences below follow.

The testbench counts slicer edges itself, with no crossing, and every window
count must lie within one of its count. A window with no slicer edge must
read exactly 0. The testbench also follows the search with its own copy of
the algorithm and checks CODE in every window and at DONE. The first
reference edge falls at a seeded random time in every run. Flat rings use the
typical parameters with a flat `curve_f_khz`, written to the run folder. At
0 kHz the model's frequency is undefined and its slicer never starts.

The sequences are TRIM dropped after DONE while CODE_IN moves, EN dropped
mid-search with TRIM high, EN and TRIM each dropped mid-search for less than
a reference cycle, TRIM dropped mid-search, RST_N dropped mid-search and EN
dropped after DONE. After each drop DONE must be low at once and CODE must
follow CODE_IN while the search is held off. The next search must take the
full 1070 to 1078 reference cycles and find the code of the first search.
The bench prints `failures`, the number of checks that failed.

The reset test (`tb/dunring_trim_reset.sv`) keeps every input known, applies
RST_N with the clocks stopped and then running, releases it, and prints
`reset_unknown`, the number of output bits seen as X or Z. Note that reset
is applied as a falling edge, because a level held low from time zero never
triggers an asynchronous reset in simulation.

The planted fault `tests/faults/gray_to_binary_bit.patch` breaks one bit of
the Gray-to-binary conversion. On a patched copy of commit 8e437bf the
testbench printed `failures = 225`.

### Flow

`make flow` runs `flow/run.sh`, which takes `dunring_trim` through the stock
OpenROAD flow on sky130_fd_sc_hd from an empty `build/flow`. The flow repairs
and times two corners, slow (`ss_n40C_1v60`) and fast (`ff_100C_1v95`), the
cell libraries nearest the IP's own ss and ff corners, with a derate of 0.95
early and 1.05 late. CLK32K is constrained at 30.518 us and SLICE at 2 us,
shorter than the 3.3 us of the fastest ring that the counter must follow.
The two clocks are asynchronous, and EN, TRIM, CODE_IN and RST_N are false
paths. The script prints `violations`, the sum of the detailed router's DRC
count, the antenna nets, the slew, capacitance, fanout, setup and hold
violation counts of the final report and the flow's KLayout DRC count. It
also prints the worst of setup and hold at each corner after extraction, from
a report that the flow's final step writes. The flow's LVS is not run,
because its `make lvs` fails as installed.

| Row | Limit | Result |
|---|---|---|
| Testbench failures (logic_bench) | 0 | 0 |
| Unknown outputs after reset (logic_reset) | 0 | 0 |
| Routing, antenna, electrical and DRC violations (route) | 0 | 0 |
| Worst slack at the slow corner (slack_slow) | at least 0 ns | 0.164 ns, hold |
| Worst slack at the fast corner (slack_fast) | at least 0 ns | 0.124 ns, hold |

These figures come from `signoff sim signoff/dunring.toml logic` and
`signoff sim signoff/dunring.toml flow` on commit 0938082. The block has 102
flip-flops and 6,530 um2 of cells in a 144.9 x 144.9 um die. Setup slack is
above 1,994 ns in both clock domains. The trim logic has not been simulated
as gates or with the transistor ring.

## Real-number model

`model/dunring_model.sv` stands in for the ring wherever a record is too long
for transistors, such as the 33 ms trim search. It reads like its equations:

- The section bias at a code is the DAC's offset plus the share of every set
  bit, each taken from the DAC alone, and then the compression that the DAC
  shows at high codes (`bias_at`).
- The ring frequency at a bias is the loaded section's -45 degree point at
  the VCTL where the section's gain is one, so the settled negative
  conductance is in it. Between bias points the curve is read as a power law
  (`frequency_at_bias`). The ideal Gm tan(pi/8)/(2 pi C) is not used.
- The envelope grows as dA/dt = sigma(VCTL) A, with sigma = ln(g)/tau_g from
  the section's gain g and group delay tau_g at its -45 degree point. sigma
  is scaled with the frequency in use.
- The detector, OTA and PI network act as VCTL = VPRE - (kp e + ki
  integral of e), where e is the amplitude error behind a low-pass of time
  constant tau, and VCTL is held between its clamps.
- The loop gain is T(s) = (kp + ki/s)/(1 + s tau) (dsigma/dVCTL) A/s, and
  its phase margin is the model's `amp_pm_deg`.
- SLICE toggles every half period while the amplitude is above the slicer's
  hysteresis.

The model bench (`model/modelbench.py`, bench `model`) takes every parameter
from block runs at the corner it is given, through the netlists that signoff
supplies:

| Parameter | Block run |
|---|---|
| bias at code 0, each bit's share, compression at codes 0 to 127 in steps of 16 | the DAC alone, loaded by the sections' bias diodes |
| frequency at 8 bias points, envelope growth at 7 VCTL points | one extracted section in place with the next one as its load, AC, 56 + 7 runs |
| kp, ki, tau, VPRE | detector, OTA and loop filter with the ring's outputs held at one instant and their amplitude modulated, AC, fitted from 10 Hz to 30 kHz |
| VCTL clamps | the same circuit with the amplitude 30% low and 30% high |
| PRE length | the kick alone from EN |

The bench writes the parameters with their sources to `model_params.txt`,
runs the trim search on the model with `rtl/dunring_trim.sv` in Icarus
(`model/trim_run.sv`), and then runs the core on transistors
(`benches/ring_code.sp`, extracted sections) at mid code and at the code the
search found. It prints `amp_pm_deg`, `f_trim_khz` (model at the code found),
`f_code_khz` (transistors at the code found), `f_error_pct` (model against
transistors at both codes) and `thd_trimmed_pct` for each output at the code
found. It also prints the margin taken straight from the AC data of the
controller run (`amp_pm_table_deg`), which agrees with the model's within
5 degrees.

`make model` runs the bench at one corner (CORNER, TEMP and VDD as for
`make ring`). `make trim` runs the same bench into `build/trim/`, since the
trim search on the model and the ring at the code found are part of it. The
33 ms trim on transistors with the logic in d_cosim is run outside CI by
`signoff sim records/records.toml trim_full --corner tt`, and recorded in
`doc/records.rst`.

## Use

Three commands do all the work on a machine that has the tools below:

```
make ring            # the whole circuit from enable at mid code, at tt (CORNER=ss, TEMP=-40, VDD=1.62 override)
make layout          # the drawn section into build/layout/vdba.gds and its picture into doc/vdba_layout.png
make check           # measurement tests, the layout, signoff run on both configurations, then the pending list
```

`make ring` and `make check` install the Python packages they import (numpy,
pytest) when they are missing, and compile the trim logic with Icarus
Verilog into `build/dunring_trim.vvp`, which the ring deck loads through
d_cosim. `make section`, `make ota`, `make ota_preset`,
`make cmfb`, `make peakdet`, `make preset`, `make ring_ceiling`,
`make ring_floor` and `make section_thd` run the block benches the same way,
and the ring deck takes another code as `.param code` (for example
`signoff sim signoff/dunring.toml ring --at code=127`). `make crossings` runs
the benches at the crossing corners outside CI (`doc/crossings.rst`).
`make logic` runs the trim logic's testbench and reset test, and `make flow`
its OpenROAD flow.

The datasheet, `doc/datasheet.rst`, takes its figure table and plots from
signoff output folders through `doc/plots.py`, which needs matplotlib
(`python3 -m pip install matplotlib`). CI does not install it and does not
run the script. Its measurements live in `doc/datasheet.py`, which needs only
numpy and is tested with the rest. One section's noise estimate comes from
the noise bench of `records/records.toml`
(`signoff sim records/records.toml noise --corner tt --samples 0`).

The project needs `signoff`, the sign-off command that judges every row of
the specification (see `signoff help`). Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which `make check` prints. It also needs
ngspice with its Icarus bridge (ivlng), Magic and KLayout, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with numpy, and for the trim logic and the model
Icarus Verilog, Yosys and OpenROAD with its flow scripts under `$FLOW_HOME`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels above (`dac.sp` is written by `dac.py`) |
| `rtl/` | the trim logic and `dunring_trim_cosim.sv`, which gives it the one input and one output vector that d_cosim needs |
| `layout/` | `vdba.tcl`, the Magic script that draws the section, and `snapshot.py`, which writes its picture |
| `benches/` | ngspice decks, and `ringmeas.py`, the ring's measurement |
| `signoff/` | the two sign-off configurations (`dunring.toml` for the whole circuit, `vdba.toml` for the drawn section), their locked limits and the pending list |
| `crossings/` | the configuration that adds the crossing corners, for `make crossings` |
| `model/` | the real-number model of the ring and its amplitude loop, the model bench `modelbench.py` and the trim run on the model |
| `records/` | the configuration of runs too long for CI (the trim on transistors, the noise estimate), recorded in `doc/records.rst` |
| `tb/` | the trim logic's testbench, its reset test and `run.sh`, which runs both |
| `flow/` | the OpenROAD flow script of the trim logic, its configuration, constraints, hooks and report reader |
| `tests/` | tests of the project's own measurement code and flow report reader, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plot script and generated figures, design review table, design failure notes, crossing runs and the layout picture |
