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
 EN --> kick: every z+ tied to its z- and the integrator preset during PRE, then one kick into the -45 degree mode
 out4 --> slicer --> SLICE
```

| Block | Cell | What it does |
|---|---|---|
| Ring section | `cells/vdba.sp`, drawn by `layout/vdba.tcl` | Two lvt PMOS pairs into a folded cascode, 2 pF MIM coupling capacitors from each input to the opposite z node, NMOS followers to w with fixed and code-scaled sinks, CMFB with common-mode bypass capacitors, a loss pair and a VCTL-steered cross-coupled pair, every tail a unit of ISEC |
| Ring | `cells/ring.sp` | Four sections and the crossed closing wire |
| Bias and DAC | `cells/dac.sp` (written by `cells/dac.py`) | IREF mirrors, the 7-bit binary-weighted DAC over 24 LSB, the res_high_po string for VCM and the four setpoint taps; while EN is low every bias line is pulled to VDD and every bit line to VSS |
| Detector | `cells/peakdet.sp` | A degenerated PMOS pair per output into resistor loads, then a shared-tail squarer that compares the four outputs with four replica pairs driven as the ring's outputs stand at one instant; the squarer's tail current rises with temperature, which holds down the loop gain at -40 C |
| OTA | `cells/ota.sp` | Two-stage Miller OTA, the integrator of the amplitude loop; its first stage's output goes to the loop filter's hold |
| Loop filter | `cells/loopfilter.sp` | PI network, the preset with its own buffered level, an upper VCTL clamp that copies the steering pair, a lower clamp, a switch that holds the integrator while the upper clamp has the OTA's output, and a reset of the integrator and VCTL while EN is low |
| Slicer | `cells/slicer.sp` | Continuous-time comparator with about 10 mV of hysteresis on out4 |
| Kick | `cells/kick.sp` | PRE after EN, timed from the OTA's bias, with every section's z+ tied to its z- until it ends, then a short current pulse from z1+, z2+ and z4- in the ring's -45 degree pattern |
| Core | `cells/dunring_core.sp` | All of the above |
| Top level | `cells/dunring.sp` | The core and the trim logic, which ngspice runs in Icarus through d_cosim, with sky130_fd_sc_hd buffers on every logic input and output |

## Ports of dunring

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | in | 1 uA into the pin, fixed or from a bias generator (see below) |
| EN | in | 1 starts the ring, 0 removes all bias |
| CLK32K | in | 32.768 kHz reference clock of the trim logic |
| RST_N | in | asynchronous reset of the trim logic, low active |
| TRIM | in | 1 runs the frequency search after EN, 0 applies CODE_IN |
| CODE_IN6..CODE_IN0 | in | stored DAC code, 64 is mid code |
| CODE6..CODE0 | out | DAC code in use |
| DONE | out | frequency search finished |
| OUT1P..OUT4N | out | four differential sines, 45 degrees apart, common mode near 0.40 V (0.31 to 0.48 V over the crossings) |
| SLICE | out | slicer output from out4, the logic's ring clock |

The core, `dunring_core`, has the same analog ports, with CODE6..CODE0 as
inputs and no logic ports. The bridges into and out of the logic switch at
half the supply, and every logic pin passes through a sky130_fd_sc_hd__buf_1,
so the DAC sees a kit gate's edges and the slicer drives a kit gate's input.

## Reference current

The amplitude is IREF times R_set, a res_high_po string in the DAC, so it
depends on how IREF is made. A fixed 1 uA, as the testbenches feed it, lets
the amplitude follow res_high_po, which moves about 18% at the crossings of
the specification's ranges. A bias generator that makes IREF as a voltage
over a res_high_po cancels R_set, so the amplitude holds near 100 mV, while
the mid-code frequency spreads wider and the trim takes it back. The ring
decks take both (`.param tracking=0` or `1`, in `benches/iref.sp`), and the
own row amplitude_tracking holds the second within 90 to 110 mV. The
datasheet gives both uses' figures over corners and crossings, so that an
integrator can choose.

## Start-up and EN low

While EN is low every bias line into the blocks is pulled to VDD and every
DAC bit line to VSS, so no mirror is left with its gate on a node that only
leakage holds. The integrator's plates and VCTL are pulled to VSS, the kick's
delay capacitor is discharged, and every section's z+ is tied to its z- and
pulled to VSS, so no z node is left to leakage. The supply current is then leakage (row idd_en_low, printed at tt, ss and
ff).

When EN rises the sequence is the same after any time low, so every wake is
a cold start:

- PRE rises at once and lasts until a copy of the OTA's bias (about 50 nA)
  has charged 2.2 pF past VDD - |Vtp| (the preset bench prints its length as tpre_us). During PRE the
  OTA follows VREP, the integrator's far plate sits on the preset level
  (VCM - 30 mV), and the sections stay tied, so the ring cannot start from
  the imbalance of its own bias coming up.
- When PRE falls, the ties open and the kick draws a short pulse of charge
  from z1+, z2+ and z4- in the ratio 1 : 2/3 : 2/3. That is the -45 degree
  mode at one instant, so the ring starts in its wanted mode at some tens of
  mV.
- The loop then raises VCTL while the amplitude is low. If the upper clamp
  takes the OTA's output, the OTA's first stage falls and a switch ties PIN
  to VREP, so the integrator holds what it has and leaves the clamp as soon
  as the amplitude arrives. In normal operation PIN equals VREP and the
  switch carries no current.

The own rows start_overshoot (codes 0 and 127), restart_overshoot and
restart_settle (EN low for 20 us once the ring has settled) bound the
highest envelope of any output at 120 mV and the second start at 200 us.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit f5700fc
with an empty HOME, which runs `signoff run` on `signoff/dunring.toml` and
`signoff/vdba.toml`. It gave SIGNOFF OPEN for `signoff/dunring.toml`, where
only `amplitude_mismatch`, listed in `signoff/pending`, fails, and SIGNOFF
PASS for `signoff/vdba.toml`. The whole run took 45.3 minutes on 8 cores,
over the 30 minutes that CI aims at. The 42 ring runs alone took 217 CPU
minutes. On the same machine and the same day, the ring bench at ss with
its code and IREF cases took 365 s on the circuit of commit 8599695 and
346 s on this one, so the new loop bench (12 CPU minutes) is the only part
that this circuit adds. The CI run of commit e0e6e96 took 24.7 minutes.
Every row of the specification is met. The datasheet (`doc/datasheet.rst`)
holds the same figures for every row, with the netlist each one comes from
and its plots. The ring rows run the whole
circuit, `dunring`, with the trim logic in Icarus through d_cosim, TRIM low
and CODE_IN at mid code (64), from enable for 0.76 ms at each corner: tt
(1.8 V, 27 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R
and C). Its four sections are the drawn section's extracted netlist
(capacitance only), and every other block is simulated from its schematic.
Rows with samples take ten fixed-seed mismatch samples at each corner.
signoff's own report says "on the schematic" for the whole-circuit rows
because most of their blocks are schematics.

| Row | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| Outputs working (function_tt, function) | 4 of 4 | 4 | 4 | 4 | ring |
| Supply current (idd) | at most 65 uA, tt only | 62.3 uA | | | ring |
| Frequency at mid code (f_mid) | 80 to 180 kHz | 116.5 kHz | 123.2 kHz | 114.5 kHz | ring |
| Phase spacing error, 10 samples (phase_spacing) | at most 3 deg | 0.71 deg | 0.82 deg | 0.66 deg | ring |
| THD of each output (thd) | at most 2% | 0.62% | 0.69% | 0.57% | ring |
| Amplitude (amplitude) | 80 to 120 mV | 99.7 mV | 107.9 mV | 88.6 mV | ring |
| Enable to 90% of amplitude (settle) | at most 200 us | 84 us | 112 us | 46 us | ring |
| Miller OTA phase margin (ota_pm) | at least 55 deg | 84.8 deg | 76.7 deg | 69.4 deg | schematic |
| Amplitude loop phase margin (amp_loop_pm) | at least 45 deg | 63.2 deg | 61.3 deg | 56.3 deg | model |
| Frequency after the trim search (trim) | 98 to 102 kHz | 100.4 kHz | 100.3 kHz | 99.6 kHz | model |
| Ring at the code found (code_transfer) | 95 to 105 kHz | 100.0 kHz | 99.7 kHz | 99.0 kHz | ring |
| Model against ring, mid code and code found (model_agreement) | at most 3% | 0.35% | 0.62% | 0.67% | model and ring |
| CMFB phase margin (cmfb_pm) | at least 45 deg | 59.3 deg | 59.7 deg | 58.1 deg | extracted section |
| Trim logic testbench failures (logic_bench) | 0 | 0 | | | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL |
| Flow violations (route) | 0 | 0 | | | gates |
| Slack, slow and fast Liberty, 5% derate (slack_slow, slack_fast) | at least 0 ns | 0.167 ns, 0.125 ns | | | gates |
| Section -45 degree point at mid code (vdba f45) | 80 to 180 kHz | 116.7 kHz | 127.1 kHz | 113.3 kHz | extracted section |
| Area of the drawn section (area) | reported | 33,201 um2 (392.2 x 84.7 um) | | | layout |
| THD, stretch | at most 1% | 0.62% | 0.69% | 0.57% | ring |
| Phase spacing, stretch | at most 1 deg | 0.71 deg | 0.82 deg | 0.66 deg | ring |

The trim search on the model lands within 0.4% of 100 kHz at every
corner, and the ring on transistors runs within 1.1% of 100 kHz at the code
found (codes 45, 38 and 46 at tt, ss and ff). The project's own rows, from
its design review, are in the datasheet. One is missed and listed in
`signoff/pending`:

| Own row | Limit | tt | ss | ff |
|---|---|---|---|---|
| THD with mismatch (thd_mismatch) | at most 1.5% | 0.83% | 0.98% | 0.64% |
| THD at the code found (thd_trimmed) | at most 1% | 0.69% | 0.82% | 0.63% |
| Amplitude with mismatch (amplitude_mismatch) | 85 to 115 mV | 96.8 to 103.7 mV | 105.5 to 111.9 mV | 84.5 to 93.1 mV, missed |
| Amplitude with a bias generator's IREF (amplitude_tracking) | 90 to 110 mV | 97.4 mV | 95.8 mV | 97.9 mV |
| Settle with mismatch (settle_mismatch) | at most 200 us | 106 us | 125 us | 57 us |
| Highest envelope from enable, codes 0 and 127 (start_overshoot) | at most 120 mV | 99.4 mV | 107.4 mV | 118.1 mV |
| Highest envelope over a start and a restart after 20 us low (restart_overshoot) | at most 120 mV | 105.5 mV | 118.1 mV | 103.1 mV |
| Second enable to 90% of amplitude (restart_settle) | at most 200 us | 82 us | 113 us | 45 us |
| OTA preset follower, detector and ring as loads (ota_preset_pm) | at least 55 deg | 75.7 deg | 96.1 deg | 63.4 deg |
| Amplitude loop margin on transistors, mid code (amp_loop_pm_circuit) | at least 45 deg | 66.3 deg | 58.0 deg | 58.9 deg |
| The same at ss, 1.98 V and -40 C (amp_loop_pm_circuit_high_supply) | at least 45 deg | | 52.5 deg | |
| Model's margin at ss, 1.98 V and -40 C (amp_loop_pm_model_high_supply) | at least 45 deg | | 52.7 deg | |
| Model's margin less the transistors' (amp_loop_model_margin, and _high_supply at ss, 1.98 V) | -5 to 5 deg | -3.2 deg | 0.0 and 0.2 deg | -0.6 deg |
| Model's loop gain over the transistors' at their crossover (amp_loop_model_gain, and _high_supply) | 0.85 to 1.15 | 0.96 | 0.93 and 0.93 | 0.96 |
| Supply with EN low, logic pins static (idd_en_low) | printed | 1.0 nA | 0.8 nA | 8.6 nA |
| Loaded section against the ring, codes 0, 64, 127 (section_loaded_f) | at most 2% | | 0.09% to 0.20% | |

Two own rows stand close to their limits. The start at ff and code 127
peaks at 118.1 mV, because the signal pairs no longer compress the ring
gain as the amplitude passes 100 mV (`doc/failures.rst`, Signal pairs).
The restart bench peaks at 118.1 mV at ss in the cycles after EN falls,
which we trace to the z pull-downs taking the common mode down while the
ring still runs (`doc/failures.rst`, "Disable transient of the z
pull-downs").

The drawn section passes the kit's DRC decks (KLayout and Magic's full
rules), matches its schematic in LVS (109 devices, 12 ports) and has a LEF
view that signoff checks. The four planted faults (two in circuits, one in
the layout, one in the logic) are each caught.

The crossing corners, the code extremes and the mismatch runs at the
crossings with both uses of IREF are recorded in `doc/crossings.rst`. The
blocks and the ring at codes 0, 64 and 127 were last run on the amplitude
loop change (commit b2c6dfe), with extracted sections and every other
block from its schematic: at every crossing and code the ring starts
with four outputs working, settles within 169.2 us (ss, 85 C, code 0) and
peaks at most at 118.3 mV, and the loop bench gives 64.1 to 65.9 degrees
at `ss_hot`, `ss_low_rc` and `ff_cold`. The mismatch runs at the
crossings were last run on commit aa3d9a4, with the ff, -40 C samples again
on c0dc3ff, and every sample finished there. Still listed in
`signoff/pending` are the amplitude with mismatch and the fixed IREF at the
crossings (77.8 to 120.8 mV, which the bias generator's IREF holds within
92.4 to 100.4 mV), two samples at ss, 85 C with the generator's IREF that
settle in 202 and 204 us, both from those mismatch runs, and the section's
ceiling gain of 1.096 at ss, 85 C and code 127.

With the trim logic in the deck through d_cosim, ngspice lowers its
truncation tolerance from 7 to 1, which doubled the Newton iterations of
every ring run. The logic's devices hold no analog state, so the
configuration sets `xtrtol=3`, which keeps the figures within 0.003
percentage point of THD and 2.2 us of settle of those at 1 and runs 2.5
times faster (`doc/failures.rst`). The ring decks run 0.76 ms with a
100 ns maximum step, and every simulation uses KLU. Against 1 ms runs with
a 50 ns step, f moved by 0.03%, the amplitude by at most 0.4% and THD by
about 0.01 percentage point.

Every feedback loop that the benches can break is shown stable: the Miller
OTA in unity feedback (`ota`) and as the preset follower (`ota_preset`),
each section's common-mode loop (`cmfb`), and the common mode around the
four sections (`cm_ring_gain`). The amplitude loop's margin is taken on the
model (`amp_loop_pm`) and on transistors by injection at VCTL (`loop`). No block is self-biased; all bias comes from IREF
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
found code while EN and TRIM stay high. A stored or held code gives 100 kHz
only near the supply and temperature at which the search ran, because the
frequency at a fixed code follows temperature and supply (the mid-code
frequencies in the datasheet's Reference current section). Run the search
again after either has moved.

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

The reset test (`tb/dunring_trim_reset.sv`) keeps every input known and
runs two copies of the logic. The first starts with EN and TRIM high,
applies RST_N with the clocks stopped and then running, and releases it.
The second starts with EN and TRIM low and CODE_IN at 64, takes a RST_N
pulse of 4 us before the first reference edge, with EN and TRIM rising
inside it, and is watched through the pulse and 40 reference cycles after
it. The test prints `reset_unknown`, the number of output bits of both
copies seen as X or Z. Note that a reset held low from time zero never
triggers an asynchronous clear in simulation, so RST_N falls after time
zero in both cases. The search domain is also cleared by the reference
domain's reset, because a RST_N pulse taken while EN or TRIM is low gives
the search's own clear no falling edge.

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
  constant tau and a delay, and VCTL is held between its clamps. A is the
  amplitude at which the detector balances its replica, not the designed
  100 mV.
- The loop gain is T(s) = (kp + ki/s) exp(-s delay)/(1 + s tau)
  (dsigma/dVCTL) A/s, with dsigma/dVCTL taken 20 mV either side of the
  settled VCTL, and its phase margin is the model's `amp_pm_deg`.
- SLICE toggles every half period while the amplitude is above the slicer's
  hysteresis.

The model bench (`model/modelbench.py`, bench `model`) takes every parameter
from block runs at the corner it is given, through the netlists that signoff
supplies:

| Parameter | Block run |
|---|---|
| bias at code 0, each bit's share, compression at codes 0 to 127 in steps of 16 | the DAC alone, loaded by the sections' bias diodes |
| frequency at 8 bias points, envelope growth at 9 VCTL points | one extracted section in place with the next one as its load, AC, 56 + 7 runs, then 2 runs 20 mV either side of the settled VCTL |
| A, the balance amplitude | detector, OTA and loop filter with the ring's outputs held at one instant, DC, amplitude stepped from 70 to 140 mV |
| kp, ki, tau, delay, VPRE | the same circuit at the balance amplitude with the amplitude modulated, AC, fitted from 10 Hz to 100 kHz |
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
controller run at the same frequency (`amp_pm_table_deg`).

The loop bench (`model/modelbench.py --loop`, bench `loop`) holds the
model's loop against the transistors'. It breaks the loop at VCTL in the
whole core at mid code (`benches/loop_gain.sp`, extracted sections): the
sections' steering gates take the loop filter's VCTL plus twelve tones of
0.7 mV from 4 to 64 kHz, the loop filter keeps a replica of their gate
load, and T = -VCTL(filter)/VCTL(sections) is read at each tone over
250 us of the settled loop. The same bench repeats the model's block runs
at the corner and prints both margins (`pm_circuit_deg`, `pm_model_deg`),
their difference (`pm_error_deg`) and the model's loop gain over the
transistors' at their crossover (`loop_gain_ratio`). Rows hold these at
tt, ss and ff and at ss with 1.98 V, where the detector's gain, and so
the crossover, is highest.

`make model` runs the bench at one corner (CORNER, TEMP and VDD as for
`make ring`). `make trim` runs the same bench into `build/trim/`, since the
trim search on the model and the ring at the code found are part of it. The
33 ms trim on transistors with the logic in d_cosim is run outside CI by
`signoff sim records/records.toml trim_full --corner tt`, and recorded in
`doc/records.rst`.

## Use

These commands do the work on a machine that has the tools below:

```
make ring            # the whole circuit from enable at mid code, at tt (CORNER=ss, TEMP=-40, VDD=1.62 override)
make model           # the model bench at one corner: block runs, the model's trim search, the ring at mid code and at the code found
make trim            # the same bench into build/trim/, for its trim search and the ring at the code found
make loop            # the amplitude loop's gain on transistors by injection at VCTL, against the model's
make layout          # the drawn section into build/layout/vdba.gds and vdba.lef, and its picture into doc/vdba_layout.png
make check           # measurement tests, the layout, signoff run on both configurations, then the pending list
```

`make ring` and `make check` install the Python packages they import (numpy,
pytest) when they are missing, and compile the trim logic with Icarus
Verilog into `build/dunring_trim.vvp`, which the ring deck loads through
d_cosim. `make section`, `make ota`, `make ota_preset`,
`make cmfb`, `make peakdet`, `make preset`, `make ring_ceiling`,
`make ring_floor`, `make section_thd`, `make section_loaded`, `make restart` and `make enlow` run the other benches the same way,
and the ring deck takes another code as `.param code` (for example
`signoff sim signoff/dunring.toml ring --at code=127`) and the bias
generator's IREF as `.param tracking=1`. `make crossings` runs the benches
at the crossing corners outside CI, and `make crossings-mismatch` runs the
ring there with ten mismatch samples and both uses of IREF
(`doc/crossings.rst`).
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
| `benches/` | ngspice decks, their shared stimulus, IREF and load includes, `ringmeas.py`, the ring's measurement, and `section_loaded.py`, the loaded section bench |
| `signoff/` | the two sign-off configurations (`dunring.toml` for the whole circuit, `vdba.toml` for the drawn section), their locked limits and the pending list |
| `crossings/` | the configuration that adds the crossing corners, for `make crossings` |
| `model/` | the real-number model of the ring and its amplitude loop, the model bench `modelbench.py` and the trim run on the model |
| `records/` | the configuration of runs too long for CI (the trim on transistors, the noise estimate), recorded in `doc/records.rst` |
| `tb/` | the trim logic's testbench, its reset test and `run.sh`, which runs both |
| `flow/` | the OpenROAD flow script of the trim logic, its configuration, constraints, hooks and report reader |
| `tests/` | tests of the project's own measurement code and flow report reader, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plot script and generated figures, design review table, design failure notes, crossing runs and the layout picture |
