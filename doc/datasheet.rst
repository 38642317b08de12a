mitwake-pixelfront datasheet
============================

mitwake-pixelfront is the analog readout channel of one pixel of a hybrid
photon-counting X-ray imaging chip, on the 1.8 V devices of SKY130. Holes from the
detector bump are integrated by a P-cascode charge-sensitive preamplifier with a
continuous PFET reset, shaped by a CR-RC shaper that peaks near 95 ns and cancels
the preamplifier's decay with an exact copy of its feedback, so that a pulse returns
to its baseline without undershoot and a 2 Mcps train keeps its height, and
compared with a global threshold by a continuous-time comparator with a 5-bit
trim. The channel is power pulsed: with ``en`` low it draws leakage only, and it
counts again within 4 us of ``en``. A charge injector and a test-mode sequencer
let a production tester fire a known charge N times and read back the count.

.. image:: core_layout.png
   :width: 40%

The figure above is the drawn core (preamplifier, shaper and injector), 83.9 by
219.0 um (``make layout`` at c68f641). The bias and the comparator are schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level or range
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.7 to 1.9 V
     - analog supply and ground
   * - ``en``
     - input
     - CMOS, 0 or ``vdd``; low while the supply comes up
     - channel awake when high, asleep when low; the channel counts after ``en``
       rises with the supply settled
   * - ``in``
     - input
     - about 1.3 V, set by the input device
     - detector bump, holes (positive charge)
   * - ``vth``
     - input
     - the baseline of ``shp`` (0.80 to 1.29 V over the corners where the loop
       closes and 0.29 V at ss_hot, ``pulse`` bench at 5a3d44f, solver's operating
       point, extracted core) plus the static switching level
       above it; the threshold in charge comes from a threshold scan
     - global threshold; ``hit`` is high while ``shp`` exceeds it less the pixel's
       trimmed offset
   * - ``trim0`` to ``trim4``
     - input
     - CMOS
     - trim code, ``trim4`` the most significant bit; 16 is the middle
   * - ``strobe``
     - input
     - CMOS
     - a rising edge injects Q = Cinj (``vinj_hi`` - ``vinj_lo``) as holes, a falling
       edge the opposite charge
   * - ``vinj_lo``, ``vinj_hi``
     - input
     - 0.4 V and 0.4 V plus the charge over Cinj (6.6 fF at tt, fitted by
       ``make model-params`` at 39ab187, extracted core)
     - injection levels from the tester
   * - ``hit``
     - output
     - CMOS
     - high while the shaped pulse is above the threshold; held low until the channel
       has settled after ``en``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.7 to 1.9 V
   * - junction temperature
     - 0 to 70 C
   * - detector capacitance
     - 0 to 80 fF (ENC stated up to 160 fF)
   * - detector leakage
     - 0 to 1 nA, holes
   * - signal charge
     - 0.4 to 4 fC linear, holes

Characteristics
---------------

The figures are the worst over the five corners tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, 0 C, passives high), ss_hot (ss, 1.7 V, 70 C, passives low), ff_cold (ff,
1.9 V, 0 C, passives high) and ff_hot (ff, 1.9 V, 70 C, passives low) and over each
row's detector capacitance and leakage. They come from ``signoff run
signoff/channel.toml`` and ``signoff run signoff/core.toml`` at commit 5a3d44f
(circuits and layout of 1a68aca), except the model rows, which come from the CI
run of commit e58d5ff (same circuits). "Extracted" means the core's
extracted layout with the bias and comparator as schematics; "model" means the
real-number model with its parameters from block runs of the same corner. The gain
comes from the ``pulse`` bench of that run. At ss_hot the shaper's DC loop is open
and the channel does not count (Limitations), so several rows are given for the
other four corners and for ss_hot apart.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - figure
     - where
     - source
   * - ENC at 80 fF, 1 nA, from the woken state
     - 250 e rms or less
     - 164.8 to 211.1 e
     - worst at ss_hot
     - extracted
   * - peaking time, 1 fC
     - 70 to 130 ns
     - 97.2 to 123.2 ns
     - worst at ff_cold
     - extracted
   * - peaking time of the core alone
     - 70 to 130 ns
     - met at every corner
     - 
     - extracted
   * - gain at ``shp``, 1 fC
     - 60 to 100 mV/fC (budget)
     - 69.5 to 86.9 mV/fC; 51.1 mV/fC at ss_hot
     - ff_cold, ss_cold
     - extracted
   * - linearity, 0.4 to 4 fC, 0 and 1 nA
     - 3% or less
     - 0.46 to 1.62%; 120 and 3,032% at ss_hot, not met
     - tt, 1 nA
     - extracted
   * - undershoot after the peak, 1 and 4 fC
     - 5% or less
     - 3.51%
     - tt, 4 fC
     - extracted
   * - overshoot after the return
     - 2% or less
     - 0.82%
     - ff_hot, 4 fC
     - extracted
   * - rising edges of ``hit`` from one pulse of 0.4 to 4 fC, 0.2 fC threshold
     - exactly 1
     - 1 at four corners; one pulse gives none at ss_hot, not met
     - 0 and 1 nA
     - extracted
   * - hits from ten 1 fC pulses 0.5 us apart, 0.5 fC threshold
     - 10
     - 10 at four corners; 0 at ss_hot, not met
     - 0 and 1 nA
     - extracted
   * - height lost in that train
     - 5% or less
     - 1.24%
     - tt
     - extracted
   * - baseline at 1 nA against 0 nA
     - 3 mV or less
     - 17.2 to 43.1 mV, not met
     - ss_hot
     - extracted
   * - baseline from 4 us to 1 ms after a wake-up
     - 3 mV or less
     - 0.02 to 21.3 mV, not met
     - ff_cold, 1 nA
     - extracted
   * - wake-up, long and 2 us sleep, 0 and 1 nA
     - 4 us or less
     - 2.37 to 3.92 us at tt, ss_cold and ff_hot; 4.19 us at ff_cold and no count at ss_hot, not met
     - ff_cold, 1 nA
     - extracted
   * - first pulse after a wake-up against the settled gain
     - 3% or less
     - 2.03 to 3.54%, not met
     - tt, 0 nA
     - extracted
   * - awake power
     - 100 uW or less
     - 69.3 uW
     - tt
     - extracted
   * - sleep current
     - 200 nA or less
     - 31.4 nA
     - ff_hot
     - extracted
   * - threshold dispersion after trim, trim range
     - 120 e rms, 0 codes to spare
     - no value: from their woken state, 7 of 30 samples have no switching level within the trim's reach, not met
     - tt, 30 samples
     - extracted
   * - counting errors, whole channel with the sequencer
     - none
     - 0 at four corners; 3 at ss_hot, not met
     - 0 and 80 fF
     - extracted
   * - phase margin, preamplifier, 0 and 80 fF
     - 60 deg or more
     - 80.9 deg
     - ff_cold, 0 fF
     - extracted
   * - phase margin, shaper
     - 60 deg or more
     - 97.0 deg; no unity-gain crossing at ss_hot, not met
     - tt
     - extracted
   * - reference start-up, after any sleep
     - 1 us or less
     - 0.38 us
     - ss_cold
     - schematic (bias)
   * - model peak at 1 fC against the transistors
     - 5% or less
     - 0.28 to 0.64%; no value at ss_hot, not met
     - worst at tt
     - model and extracted
   * - model wake-up
     - 4 us or less
     - 2.32 to 4.07 us, not met; no value at ss_hot
     - worst at ff_cold
     - model
   * - core area
     - 5000 um2 (goal)
     - 18,377 um2, not met
     - 
     - layout

ENC and wake-up also have stretch goals of 150 e and 1.5 us, which are missed.
The curves in the two sections below were made with the circuits of the second
drawing of the core (commit 5313132) and are not yet made again for this one;
the text gives this core's figures where the CI run has them.

Detector and leakage
--------------------

The noise grows with the detector capacitance at about 0.2 e/fF at tt (figure
below, ``make curves``, extracted core, 1 nA, circuits of commit 5313132). The
leakage shifts ``pre`` by about the reset's resistance times the leakage (7.3 MOhm
small-signal at tt, from the model fit of ``make model-params`` at 39ab187; 7.6 mV
at 1 nA at tt in the ``shape`` bench). The linearity
and wake-up rows hold at 0 and 1 nA.

.. image:: curve_enc.png
   :width: 60%

Pulse shape and linearity
-------------------------

The shaper cancels the preamplifier's decay with an exact copy of its feedback (C1
of twelve Cf units with two strings of the reset's segments), so the pulse returns
to its baseline with 3.5% undershoot or less and 0.8% overshoot or less at 1 and
4 fC, one pulse of 0.4 to 4 fC gives one rising edge of ``hit`` at a threshold
0.2 fC over the baseline, and ten 1 fC pulses 0.5 us apart all count, none more
than 1.24% below the first, at every corner but ss_hot (signoff run at 5a3d44f,
extracted core). The gain is 69.5 to 86.9 mV/fC and linear within 1.62% from 0.4
to 4 fC there; at ss_hot the loop is open (Limitations). The figures below are of
the second drawing (bipolar pulse, undershoot 20 to 36%) and are kept until they
are made again.

.. image:: curve_pulse.png
   :width: 60%

.. image:: curve_linearity.png
   :width: 60%

Threshold and trim
------------------

A pixel fires when ``shp`` - ``vth`` exceeds the pixel's offset, set by the trim
code. With ``vth`` at the baseline of ``shp`` plus Q times the gain, the
comparator's static switching level sits Q fC above the baseline at code 16. A
shaped pulse fires only once its peak exceeds ``vth`` by several millivolts,
because the comparator needs that overdrive for the tens of nanoseconds that the
peak lasts. The least charge that fires therefore lies above Q, and a pulse whose
peak is only a little above ``vth`` does not fire. The threshold in charge comes
from a threshold scan on the transistors, not from this sum. The trim step is
about -2.8 mV a code at tt (a higher code lowers the switching level; ``make
model-params`` at 39ab187, extracted core).

The baseline of ``shp`` follows the supply: it is 198 to 205 mV higher at 1.9 V
than at 1.7 V (``baseline`` bench, CI run at 9e47774, extracted core), so ``vth``
is best taken from the same supply. It also follows the temperature: at tt it is
1014.7 mV at 0 C and 845.0 mV at 70 C, -2.42 mV per degree, about 13,000 e of
threshold over the range (``pulse`` bench at the corners tt_0c and tt_70c of
``crossings/channel.toml``, solver's operating point, extracted core at 1a68aca).
``vth`` must therefore be set at the operating temperature. The trim over mismatch is not characterised for this
core: from the woken state, 7 of 30 mismatch samples at tt have no switching level
within the trim's reach, and the rest spread from -41,000 to +25,000 e before trim
(CI run at ca8fc99, extracted core; Limitations). The s-curves below were
made with the model of the second drawing of the core.

Threshold scans on the model through the sequencer (``make scurves``, model
parameters from block runs at tt) give s-curves whose width matches the
transistor ENC (``doc/scurves.rst``).

.. image:: curve_scurves.png
   :width: 60%

Power pulsing
-------------

``en`` must be low while the supply comes up. The wake-up sequence starts from
the sleep state, so a channel powered up with ``en`` already high can settle away
from its woken level and then does not count a 1 fC pulse; with ``en`` low through
the supply's ramp, a wake-up after it counts.

With ``en`` low every branch is cut and ``pre`` is parked at ``vdd``; ``shp`` is
not parked and sits wherever its cut branches leave it (0.19 V at ss_cold, 1.65 V
at tt, model block runs).
After ``en`` rises the reference settles within 1 us (0.38 us at worst from the
start-up bench), the park of ``pre`` and ``shp`` is released and the fast reset
across Cf opened by timers in the core, the held gates' bypasses are cut, and
``ready`` rises about 2.7 us after ``en`` at tt (``make model-params`` at 39ab187,
wake-up transient, extracted core). During the wake-up the shaper's trim and
reference are sampled and then held. The comparator holds ``hit`` low
until ``ready``, so at the nominal draw a wake-up fires no hit at tt, ss_cold,
ff_cold and ff_hot, 0 and 1 nA; at ss_hot and over mismatch samples it does
(Limitations). The first charge that arrives after the wake-up is 2.03 to 3.54%
over the settled gain of the woken channel, and a 1 fC pulse crosses the 0.5 fC
threshold 2.37 to 3.92 us after ``en`` at tt, ss_cold and ff_hot and 4.12 to
4.19 us at ff_cold (signoff run at 5a3d44f, extracted core; 3% and 4 us are the
rows, open in Limitations). Once woken the baseline keeps moving for the whole
exposure, by up to 21.3 mV from 4 us to 1 ms after ``en`` (ff_cold, 1 nA; 3.1 to
3.2 mV at tt; same run), so the exposure over which it stays within 3 mV of its
level 4 us after ``en`` is not stated for this core. The figure below shows ``shp`` after ``en`` at three corners with 1
nA leakage (``make curves``, extracted core, circuits of commit 5313132), with a 1
fC pulse 3.7 us after ``en``.

.. image:: curve_wake.png
   :width: 60%

Test mode
---------

The sequencer (``rtl/sequencer.sv``) runs from the tester's clock (20 MHz, 50 ns
period) and counts the hits of N injections.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - input
     - tester clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``start``
     - input
     - a rising edge starts a run while idle; ignored while busy
   * - ``n_strobes[7:0]``
     - input
     - strobes in a run, 0 to 255
   * - ``hit``
     - input
     - from the comparator
   * - ``shift``
     - input
     - shifts the count out while idle
   * - ``strobe``
     - output
     - to the injector
   * - ``busy``
     - output
     - high from ``start`` until the last strobe has ended
   * - ``sdo``
     - output
     - most significant bit of the count

A run is:

1. Raise ``en`` and wait until the channel is ready (4 us).
2. Set ``vinj_lo``, ``vinj_hi``, ``vth`` and ``n_strobes``, and pulse ``start``. The
   count is cleared.
3. The sequencer waits 80 clock periods, then fires ``n_strobes`` strobes, each
   40 periods high and 40 low (4 us a strobe at 20 MHz).
4. A hit during a strobe's high phase sets a flag, which is held clear while
   ``strobe`` is low; the flag is synchronised by two flip-flops and counted once a
   strobe, so a comparator that chatters counts once. The count saturates at 255.
5. When ``busy`` falls, hold ``shift`` high for eight clock periods and read
   ``sdo`` before each rising edge, most significant bit first.

The flag is set by a rising edge of ``hit``, so a hit that is already high when
the strobe rises is not counted. The falling strobe injects the opposite charge,
and its pulse rings back above the baseline: at 2 fC in the model the comparator
fires again in the low phase at a 0.5 fC threshold. The sequencer does not count
these, but anything else that watches ``hit`` during the low phase does.

The sequencer's self-checking bench around the model (``tests/cases/sequencer_model_tb.sv``)
covers charges above, near and below the threshold, a chattering comparator,
N of 0 and 255, saturation, the shift-out and a start during a run, with no
failure; the reset test with every input unknown leaves no output unknown, and
after a reset held low from time zero the first run counts every strobe. The flag
is cleared by the ``strobe`` register, which the reset clears, so it is clear while
``rst_n`` is low. The stock OpenROAD flow on sky130hd (``flow/sequencer/run.py``,
20 MHz) routes it with no DRC or antenna violation; with a 5% derate the worst
setup slack is 36.7 ns (ss, 100 C, 1.6 V Liberty) and the worst hold slack
0.138 ns (ff, -40 C, 1.95 V) (``flow`` bench in the CI run at e4f93c9).

Model
-----

``model/channel.sv`` is a real-number SystemVerilog model of the channel. The
preamplifier is an ideal amplifier with Cf and the reset as a line of five RC
segments across it, followed by one pole; the shaper is ``-k s / ((1 + c1 s +
c2 s^2) (1 + tau s))``; the wake-up follows the measured reference, release,
settling and ``ready`` times; the comparator fires when ``shp`` plus a seeded noise
term, correlated over the shaper's natural time, exceeds the trimmed threshold.
The ``model`` bench fits these parameters at each corner to an ``.ac`` run of the
extracted core, a wake-up transient, a ``.noise`` run and the comparator's
switching levels at codes 0, 16 and 31, then compares the model's peak at 1 fC
with a transient of the transistors. ``model/params_tt.txt`` holds the parameters
at tt (``make model-params``).

Limitations
-----------

The following are not met or not built, and are listed in ``signoff/pending``:

- At ss_hot (ss, 1.7 V, 70 C, passives low) the shaper's output sits at 0.29 V,
  under its level shift's follower, so its DC loop is open: the gain is 51 mV/fC
  and not linear, no 1 fC pulse fires the comparator after a wake-up, ``hit``
  fires once during the wake-up, and the whole channel miscounts. At ss, 1.7 V,
  70 C with passives high the loop closes at a baseline near 0.6 V, but slowly:
  the wake-up takes 5.0 and 5.5 us at 0 and 1 nA, the 1 fC peaking time is 132 ns
  and the ENC 261 e (``make crossings``). At ff_cold the wake-up takes 4.19 us.
- A photon during the wake-up can set the baseline for the whole exposure: the
  shaper samples its reference and trim during the wake-up and holds them, and a
  2 fC pulse in the last 0.9 us before the sample is cut moves the held baseline
  by 27 to 457 mV (design review, part six, DC7, scratch runs on the extracted
  core of 1a68aca). Under a beam the channel must therefore be woken with the
  beam off.
- The baseline drifts during an exposure: from 4 us to 1 ms after ``en`` it moves
  by up to 21.3 mV at ff_cold, 11.5 mV at ff_hot and 3.2 mV at tt, because the
  shaper's trim gate, held on its capacitor after the wake-up, leaks through its
  off switch.
- The ``shp`` baseline of a pixel with 1 nA of leakage sits 17 to 43 mV from that
  of a pixel with none, because the shaper's input follows ``pre``'s level and the
  level shift multiplies its shift by three; a global threshold sees it as a
  leakage-dependent offset.
- The first pulse after a wake-up is up to 3.54% over the settled gain (tt, no
  leakage), because the baseline is still rising by up to 3 mV when the charge
  arrives. The shaper's trim is sampled during the wake-up and held; over 30
  mismatch samples at tt its held levels leave the woken baseline anywhere over
  several hundred millivolts, and 7 samples have no switching level within the
  trim's reach, so the trim is not characterised over mismatch for this core.
  The figures other than the wake-up and the trim come from benches that start
  from the solver's operating point, whose baseline at tt sits 25 mV above the
  woken one, with a 2% lower gain.
- The channel fails over mismatch. Of six mismatch samples of the ``wakeup``
  bench at tt with 1 nA, two wake with ``shp`` at 0.17 and 0.20 V and never
  count, even at a 0.5 fC threshold set from their own baseline and gain, and
  fire ``hit`` once during the wake-up; the other four count 3.27 to 3.87 us
  after ``en`` (``wake_up_samples`` in ``crossings/channel.toml``, extracted core
  at 1a68aca).
- At ss, 1.7 V, 0 C with resistors and capacitors low the same samples fail the
  same way: two wake with ``shp`` at 0.11 and 0.12 V and a gain of 13 mV/fC, no
  charge fires the comparator, and ``hit`` fires once during the wake-up; a
  third fires ``hit`` once during the wake-up and then counts. The nominal draw
  there wakes in 3.02 us (same run). At every crossing of ``doc/crossings.rst``
  (``make crossings`` on this core) two of six samples never count, except at ff,
  1.9 V, 70 C with passives high, where five of six take 4.3 to 5.35 us.
- The drawn core is 18,377 um2 against a goal of 5,000 um2.
- Supply rejection is not characterised: the input device's source is on
  ``vdd``, so ripple enters as (Cdet + Cf) / Cf at ``in``.
- Only the model's peak at 1 fC is held to the transistors; its pulse shape
  follows the fitted transfer of the new shaper, with the copy's zero, and its
  wake-up takes the woken baseline from runs that start awake.
- The model's comparator has no delay or bandwidth. On a train of 1 fC pulses
  0.5 us apart at a 0.5 fC threshold it fires on nine of ten at tt, while the
  transistors fire once, although the pulses agree within 3 mV; with its noise
  term it also gives several edges on a slow crossing (design notes).
- In one of six mismatch samples at tt ``ready`` rises while ``shp`` is still
  about 49 mV above its level, so a low threshold fires during the wake-up
  (``model`` bench over six samples; design review, DC3).
