# mitwake-pixelfront

mitwake-pixelfront is the analog readout channel of one pixel of a hybrid
photon-counting X-ray imaging chip for medical use, built on the 1.8 V devices of
SKY130. Holes from the detector bump are integrated by a P-cascode charge-sensitive
preamplifier, shaped by a CR-RC shaper that peaks near 95 ns, and compared against
a global threshold by a trimmed continuous-time comparator. The channel is power
pulsed: with `en` low it sleeps and draws leakage only, and it counts again within
4 us of `en`. A production tester checks each channel through its charge-injection
test mode, which a SystemVerilog sequencer runs.

```
            vinj_lo vinj_hi  strobe
                 |     |       |
               [injector]      |                                 trim[4:0]  vth
                   | Cinj      |                                     |       |
 in (bump) --------+--[preamp]--pre--C1--[shaper]--shp--------[comparator]------ hit --> [sequencer] --> sdo
 (Cdet, leakage)       Cf | Rf          C2 | R2                     |
                          |                |                        |
 en ----------------------+----------------+--[bias: beta multiplier, start-up, cascoded mirrors]
```

| block | file | function |
|---|---|---|
| bias | `circuits/bias.spice` | beta-multiplier reference with start-up branch and enable, cascoded mirror outputs, a buffered reference `ref_shp` for a column (divider cut in sleep; the third core no longer takes it) and the wake timer that raises `ready` |
| preamp | `circuits/preamp.spice` | P-cascode charge-sensitive amplifier, Cf of six units, continuous PFET reset of five segments, sleep park and fast reset with its release timer |
| shaper | `circuits/shaper.spice` | a copy of the preamplifier's reset (C1 of thirteen Cf units and two strings of reset segments) into an n-type input pair whose reference is sampled from `in` during the wake-up, a mirror load, C2 and two reset segments as feedback through a divider between copies of `shp` and the reference, each lifted by two thresholds, and a drawn load on `shp` |
| injector | `circuits/injector.spice` | Cinj switched between two levels by equal-area transmission gates |
| core | `circuits/core.spice` | preamp, shaper and injector |
| comparator | `circuits/comparator.spice` | two-stage comparator with output inverter, `hit` held low until `ready` |
| trim_dac | `circuits/trim_dac.spice` | 5-bit binary current DAC on one side of the first-stage load |
| channel | `circuits/channel.spice` | bias, core and comparator |
| sequencer | `rtl/sequencer.sv` | test-mode logic: settle, N strobes, hit count, shift-out |
| model | `model/channel.sv` | real-number model of the channel, its parameters fitted to block runs by `benches/model.py` |

The datasheet is [`doc/datasheet.rst`](doc/datasheet.rst).

## Results

Every figure below comes from `signoff run signoff/channel.toml` and `signoff run
signoff/core.toml` (`make signoff`) at commit 24aed91, at the five corners of the
specification's ranges: tt; ss at 1.7 V at 0 C (ss_cold, passives high) and 70 C
(ss_hot, passives low); ff at 1.9 V at 0 C (ff_cold, passives high) and 70 C
(ff_hot, passives low). Both configurations end `SIGNOFF OPEN` with the pending rows
below, every failing item in `signoff/pending`. The core (preamplifier, shaper,
injector) is drawn by `layout/core.py`, and every bench that holds it simulates its
extracted netlist with wiring capacitance. The bias block and the comparator are
still schematic with estimated wire loads. signoff's own row lines say "on the
schematic" for the channel's rows, because not every cell of that configuration is
drawn, but the run folders' netlists hold the extracted core. The worst value over
the corners and the `at` conditions of each row is given, with where it occurred.

| row | limit | figure | where | source |
|---|---|---|---|---|
| ENC at 80 fF, 1 nA, from the woken state | 250 e or less | 175.4 e (160.3 to 175.4) | ss_hot | extracted core |
| ENC, stretch | 150 e or less | 175.4 e, missed | ss_hot | extracted core |
| peaking time, 1 fC | 70 to 130 ns | 79.6 to 108.8 ns | ss_hot, ff_cold | extracted core |
| peaking time of the core alone (`signoff/core.toml`) | 70 to 130 ns | met at every corner | | extracted core |
| linearity, 0.4 to 4 fC, 0 and 1 nA | 3% or less | 1.44% (0.09 to 1.44) | ss_hot, 1 nA | extracted core |
| undershoot after the peak, 1 and 4 fC, 0 and 1 nA (own row) | 5% or less | 4.53% | ss_hot, 4 fC, 1 nA | extracted core |
| overshoot after the return (own row) | 2% or less | 0% | | extracted core |
| one pulse of 0.4 to 4 fC, one count (own row) | 0 off | 0 | | extracted core |
| ten 1 fC pulses 0.5 us apart, hits (own row) | 10 | 10 | | extracted core |
| height lost in that train (own row) | 5% or less | 1.63% | ff_hot, 1 nA | extracted core |
| baseline at 1 nA against 0 nA (own row) | 3 mV or less | 19.9 mV (12.1 to 19.9), missed | ff_cold | extracted core |
| baseline from 4 us to 1 ms after a wake-up (own row) | 3 mV or less | 2.43 mV (0.39 to 2.43) | ff_cold, 0 nA | extracted core |
| wake-up, long and 2 us sleep, 0 and 1 nA | 4 us or less | 3.71 us (2.22 to 3.71) | ff_cold, 0 nA | extracted core |
| hits during wake-up (own row) | 0 | 0 | | extracted core |
| post-wake gain error (own row) | 3% or less | 0.77% (0.22 to 0.77) | ss_cold, 1 nA | extracted core |
| awake power | 100 uW or less | 72.4 uW | tt | extracted core |
| sleep current | 200 nA or less | 28.8 nA | ff_hot | extracted core |
| threshold dispersion after trim, 30 samples | 120 e or less | 166.2 e (1,358 e before trim), missed: one sample outside the DAC | tt | extracted core |
| trim range, codes to spare | 0 codes or more | -2.93, missed | tt, sample 18 | extracted core |
| ideal trim code, mean and three sigma | -0.5 to 31.5 | -11.0 to 39.7, missed | tt | extracted core |
| whole channel counting, typical and every corner | 0 count errors | 0 | | extracted core |
| 1 fC injected by the datasheet's recipe, against a 1 fC detector charge (own row) | 0.98 to 1.02 fC | 1.014 fC (CI run at 789143f, Cinj 6.4 fF) | tt, 1 nA | extracted core |
| `shp` after a strobe edge with equal levels (own row) | 1 mV or less | 0.18 mV | ff_cold, 1 nA | extracted core |
| preamplifier phase margin, 0 and 80 fF | 60 deg or more | 84.8 deg | ss_cold, 0 fF | extracted core |
| shaper phase margin | 60 deg or more | 84.6 deg | ss_hot | extracted core |
| bias start-up, enable edge, supply ramp, re-enables after 0.2 to 30 us | 1 us or less | 0.38 us | ss_cold | schematic (bias) |
| drawn core area (goal) | 5000 um2 or less | 20356 um2, missed | | layout |
| model's peak at 1 fC against the transistors | 5% or less | 0.36% (0.12 to 0.36) | tt | model and extracted core |
| model's wake-up (own row) | 4 us or less | 3.65 us (2.18 to 3.65) | ff_cold | model |
| sequencer bench around the model | 0 failures | 0 | | Icarus Verilog |
| sequencer outputs unknown after reset | 0 | 0 | | Icarus Verilog |
| first run after a reset held from time zero (own row) | 0 errors | 0 | | Icarus Verilog |
| sequencer setup slack, 5% derate | 0 ns or more | 36.7 ns | slow Liberty | routed, sky130hd |
| sequencer hold slack, 5% derate | 0 ns or more | 0.138 ns | fast Liberty | routed, sky130hd |
| sequencer route violations | 0 | 0 | | routed, sky130hd |

The fifth drawing of the core holds no level in the shaper's currents: its n-type
pair compares `g` with a reference sampled from `in` during the wake-up, its mirror
sits on its own diode, and the feedback returns through a divider between copies of
`shp` and of that reference, each lifted by the difference of two thresholds, so
its operating point follows its devices at every corner. Its output mirror is short
and wide and its C2 sets about 80 mV/fC at tt, so the linearity holds within 1.44%
at the five corners and 2.27% at ff, 1.7 V, 70 C. Its routing keeps `g` clear of
the strobe and of the swinging nets: a strobe edge alone moves `shp` by 0.18 mV or
less, and a 1 fC test charge reads as 1.014 fC of detector charge at tt. The
baseline stays within 2.43 mV of its level 4 us after `en` to the end of a 1 ms
exposure at every corner, and the channel counts within 3.71 us. The core passes
DRC in KLayout and Magic and matches its schematic in LVS, and the four planted
faults are caught. Open, with their causes and attempts in `doc/design_notes.rst`:
the baseline's shift with leakage, the ideal trim code's spread (one of 30 samples
now falls outside the DAC, so the dispersion after trim and the trim range miss),
the benches that still start from the solver's operating point (and the wake-up,
noise and trim benches, whose first wake-up starts at the awake levels of the held
gates), and the core's area. `make crossings` on this core (`doc/crossings.rst`) meets the linearity at
every crossing, but misses the drift at two crossings and the wake-up of two of six
mismatch samples at two others; at ss, 1.7 V, 0 C with passives low the baseline
after a wake-up depends on the sleep before it, and the wake-up there fails.
`signoff/pending`, which CI prints, lists every item not met or not built.

The CI run at ca8fc99, at three corners, took 14 min 39 s on 8 cores and 97 CPU minutes. The time of
each bench below is summed over its runs from the run folders' file times, with
every run one single-threaded process; the benches run side by side, so a time
here includes waiting for a core and adds up to more than the CPU time.

| bench | runs | minutes |
|---|---|---|
| `channel` | 6 | 67.9 |
| `trim` | 30 | 52.4 |
| `linearity` | 6 | 11.7 |
| `wakeup` | 6 | 6.6 |
| `model` | 3 | 3.5 |
| `noise` | 3 | 1.4 |
| `pulse` | 3 | 1.3 |
| `startup`, `flow`, `baseline`, `single_count`, `rate`, `logic`, `shape` and the rest | 43 | 5.9 |

## Use

The project needs the tools of the machine image: ngspice 45 with its XSPICE code
models and the Icarus co-simulation library, Icarus Verilog, Yosys with `read_slang`,
the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this
workplace. `signoff run` judges every row of the specification and ends with one
verdict line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

On a fresh machine, the whole channel with its sequencer at the typical corner:

    make channel

The tests that CI runs (sequencer build, unit tests, `signoff run` on every
configuration in `signoff/`):

    make test

`make bench BENCH=pulse CORNER=ss_cold` runs one bench at one corner while
designing.

`make layout` draws the core into `build/layout/core.gds` with `layout/core.py`,
which runs under `$PYTHON_EXE` (a Python with the `klayout` module) and takes its
device cells from the kit's generators in Magic. `make layout-png` renders it into
`doc/core_layout.png`. The GDS is never committed.

![core layout](doc/core_layout.png)

`make model-params` fits the model at the typical corner and writes
`model/params_tt.txt`, which the sequencer bench uses. `make scurves` scans the
threshold on the model through the sequencer and fits the s-curves
(`doc/scurves.rst`). `make curves` simulates the datasheet's curves outside CI
(`datasheet/curves.toml`) and `make plots` draws them into `doc/` with matplotlib
from `requirements.txt`.

`make crossings` runs the shortest benches outside CI at the crossings of process,
supply, temperature and passives that the specification's ranges allow
(`crossings/channel.toml`); the last run is recorded in `doc/crossings.rst`.

## Verification

`signoff/channel.toml` is a configuration of kind models. It includes the locked
rows in `signoff/channel.limits.toml` and lists the leaf cells `core`, `bias` and
`comparator` with their schematic files. The core's cell also names its layout, so
every bench that holds the core simulates its extracted netlist (capacitance
only), while the bias and the comparator stay schematic with estimated wire loads.
`signoff/core.toml` (kind analog) holds the drawn core alone: DRC in KLayout and
Magic, LVS, extraction, the peaking of a 1 fC pulse of the extracted core biased by
the bias block's schematic (`core_pulse`), and the core's area as a goal. Every bench is a plain ngspice deck in
`benches/`, except the trim search, which is a Python command bench that simulates
the channel through the headers that signoff gives it. The detector in every bench
is 80 fF, a 5 ns current pulse of holes and a leakage of up to 1 nA that carries its
2qI shot noise in `.noise`.

| bench | row | what it measures |
|---|---|---|
| `noise` | enc | `.noise` at `shp` from 1 kHz to 10 GHz over the gain of a 1 fC transient in the same deck, with and without the shot noise of the leakage, from the woken state: a wake-up from sleep sets the held gates' levels, the transient starts from them, and `.noise` ties each held gate to its level through 1 GH |
| `pulse` | peaking | time from the start of the 1 fC current pulse to the peak of `shp`, with amplitude and baseline |
| `linearity` | linearity | peaks at 0.4, 1, 1.5, 2, 3 and 4 fC against their least-squares line |
| `wakeup` | wake_up, wake_hits, wake_gain_error | from the enable edge to the hit of a 1 fC pulse sent once `shp` is within 3 mV of its final value and `ready` is high, threshold at 0.5 fC, worst of a long sleep (the operating point with `en` low) and a 2 us sleep from the awake state; its awake runs start from the levels the long-sleep wake-up leaves on the held gates (`benches/held.spice`); also the rising edges of `hit` before the charge, and the pulse's peak against the settled gain |
| `drift` | baseline_drift | `shp` averaged over 0.5 us ending 4 us after `en` against its average at the end of a 1 ms exposure, after a wake-up from sleep with no charge and the comparator held off |
| `power` | awake_power | supply power of the settled awake channel, each block on its own supply sense |
| `sleep` | sleep_current | average supply current with `en` low, from a transient |
| `trim` | threshold_dispersion, trim_range | per mismatch sample, from the levels its own wake-up leaves on the held gates: gain, switching level at codes 0, 16 and 31, code chosen from them, threshold at that code |
| `channel` | function_typical, function_corners | whole channel and sequencer in test mode from sleep, three strobes at 2 fC and three at 0.1 fC |
| `preamp_loop` | preamp_stability | return ratio of the preamplifier loop from two AC current injections |
| `shaper_loop` | shaper_stability | return ratio of the shaper loop from two AC current injections |
| `startup` | bias_startup | reference current within 2% of its final value, worst of an enable edge, a 1 us supply ramp counted from the ramp's end (from its start printed as `from_ramp_start_us`) and re-enables after sleeps of 0.2, 1, 3, 10 and 30 us from the awake state |
| `core_pulse` | core_peaking (`signoff/core.toml`) | peaking and gain of a 1 fC pulse at the output of the extracted core alone, with its comparator load |
| `shape` | undershoot, overshoot | over 5.5 us after a 1 or 4 fC pulse at 0 and 1 nA, the lowest point below the baseline and the highest above it once `shp` has come back, in percent of the peak |
| `inject` | inject_charge, inject_pedestal | a 1 fC detector charge; the strobe up and down with the two injection levels equal (its pedestal); a step of the levels of 1 fC over the datasheet's Cinj, injected by the strobe's rising edge, over the detector charge's peak |
| `model` | model_agreement, model_wake_up | fits the model's parameters to an `.ac` run of the channel (preamplifier and shaper transfer, injector), a wake-up transient from sleep, a `.noise` run and the comparator's switching levels at codes 0, 16 and 31; runs the model in Icarus Verilog and compares its peak at 1 fC with a transient of the transistors (both through `pixelfront.pulse`); the model's wake-up as in `wakeup` |
| `logic` | sequencer_bench, sequencer_reset, sequencer_reset_count | the self-checking bench of the sequencer around the model in Icarus Verilog (`tests/cases/sequencer_model_tb.sv`), the reset test with every input unknown (`tests/cases/sequencer_reset_tb.sv`), and the count of the first run after a reset held low from time zero (`tests/cases/sequencer_reset_count_tb.sv`) |
| `flow` | sequencer_setup, sequencer_hold, sequencer_route | the sequencer through the stock OpenROAD flow on sky130hd (`flow/sequencer/run.py`) at the slow and fast Liberty corners, then timed with a 5% derate |

The sequencer runs inside the whole-channel bench through ngspice's `d_cosim` with
Icarus Verilog. The peak finder (`pixelfront/pulse.py`) and the s-curve fit
(`pixelfront/scurve.py`) are tested with pytest on pulses and error functions whose
answer is known. The noise of the channel is an estimate from `.noise`, because
ngspice has no periodic noise analysis and its devices are silent in transient.

Four planted faults are `[[fault]]` entries. `tests/faults/startup_sense_node.patch`
moves the sleep discharge of the start-up sense node onto the wrong node of the
bias, which `bias_startup` catches. `tests/faults/wake_timer_cap.patch` draws the
wake timer's capacitor at twice its area, so `ready` and with it the model's
wake-up come late, which `model_wake_up` catches at every corner. `tests/faults/body_contact.patch`
leaves out the contact from each guard ring to its body pin in `layout/core.py`,
which LVS catches. `tests/faults/sequencer_hit_clear.patch` clears the sequencer's
hit flag from `busy` instead of `strobe`, which the sequencer bench catches.

The design review of the plan and of the first cut is kept in
`doc/design_review.rst`, the design failures met on the way in
`doc/design_notes.rst`, and the core's estimated area in `doc/core_area.rst`
(printed by `scripts/core_area.py`).
