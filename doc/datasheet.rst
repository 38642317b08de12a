mitwake-pixelfront datasheet
============================

mitwake-pixelfront is the analog readout channel of one pixel of a hybrid
photon-counting X-ray imaging chip, on the 1.8 V devices of SKY130. Holes from the
detector bump are integrated by a P-cascode charge-sensitive preamplifier with a
continuous PFET reset, shaped by a CR-RC shaper that peaks near 100 ns and cancels
the preamplifier's decay with a copy of its feedback, so that a pulse returns
to its baseline with under 5% of undershoot and a 2 Mcps train keeps its height, and
compared with a global threshold by a continuous-time comparator with a 5-bit
trim. The channel is power pulsed: with ``en`` low it draws leakage only, and it
counts again within 4 us of ``en``. A charge injector and a test-mode sequencer
let a production tester fire a known charge N times and read back the count.

.. image:: core_layout.png
   :width: 40%

The figure above is the drawn core (preamplifier, shaper and injector), 84.5 by
240.8 um (``make layout`` at 24aed91). The bias and the comparator are schematics.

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
     - the baseline of ``shp`` (0.72 to 1.13 V over the five corners, ``pulse``
       bench of the signoff run at 24aed91, solver's operating point, extracted
       core) plus the static switching level above it; the threshold in charge
       comes from a threshold scan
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
     - 0.4 V and 0.4 V plus the charge over Cinj (6.4 fF at tt and 5.1 to 7.9 fF
       over the five corners with the MIM's spread, fitted by the ``model`` bench
       of the signoff run at 24aed91, extracted core). At tt a 1 fC step by this
       recipe reads as 1.014 fC of detector charge, and at every corner a strobe
       edge with equal levels moves ``shp`` by 0.18 mV or less (``inject`` bench,
       CI run at 789143f, extracted core)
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
signoff/channel.toml`` and ``signoff run signoff/core.toml`` at commit 24aed91.
"Extracted" means the core's extracted layout with the bias and comparator as
schematics; "model" means the real-number model with its parameters from block runs
of the same corner. The gain comes from the ``pulse`` bench of that run.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - figure
     - where
     - source

   * - ENC at 80 fF, 1 nA, from the woken state
     - 250 e rms or less
     - 160.3 to 175.4 e
     - worst at ss_hot
     - extracted
   * - peaking time, 1 fC
     - 70 to 130 ns
     - 79.6 to 108.8 ns
     - ss_hot, ff_cold
     - extracted
   * - peaking time of the core alone
     - 70 to 130 ns
     - met at every corner
     - 
     - extracted
   * - gain at ``shp``, 1 fC
     - 60 to 100 mV/fC (budget)
     - 65.1 to 92.6 mV/fC
     - ss_cold, ff_hot
     - extracted
   * - linearity, 0.4 to 4 fC, 0 and 1 nA
     - 3% or less
     - 0.09 to 1.44%
     - ss_hot, 1 nA
     - extracted
   * - undershoot after the peak, 1 and 4 fC
     - 5% or less
     - 4.53%
     - ss_hot, 4 fC
     - extracted
   * - overshoot after the return
     - 2% or less
     - 0%
     - 
     - extracted
   * - rising edges of ``hit`` from one pulse of 0.4 to 4 fC, 0.2 fC threshold
     - exactly 1
     - 1
     - 0 and 1 nA
     - extracted
   * - hits from ten 1 fC pulses 0.5 us apart, 0.5 fC threshold
     - 10
     - 10
     - 0 and 1 nA
     - extracted
   * - height lost in that train
     - 5% or less
     - 1.63%
     - ff_hot
     - extracted
   * - baseline at 1 nA against 0 nA
     - 3 mV or less
     - 12.1 to 19.9 mV, not met
     - ff_cold
     - extracted
   * - baseline from 4 us to 1 ms after a wake-up
     - 3 mV or less
     - 0.39 to 2.43 mV
     - ff_cold, 0 nA
     - extracted
   * - wake-up, long and 2 us sleep, 0 and 1 nA
     - 4 us or less
     - 2.22 to 3.71 us
     - ff_cold, 0 nA
     - extracted
   * - first pulse after a wake-up against the settled gain
     - 3% or less
     - 0.22 to 0.77%
     - ss_cold, 1 nA
     - extracted
   * - awake power
     - 100 uW or less
     - 72.4 uW
     - tt
     - extracted
   * - sleep current
     - 200 nA or less
     - 28.8 nA
     - ff_hot
     - extracted
   * - threshold dispersion after trim
     - 120 e rms
     - 166.2 e (1,358 e before trim), not met: one sample outside the DAC
     - tt, 30 samples
     - extracted
   * - trim range, codes to spare at the worst sample
     - 0 codes or more
     - -2.93 codes, not met
     - tt, sample 18 of 30
     - extracted
   * - ideal trim code, mean and three sigma
     - -0.5 to 31.5
     - -11.0 to 39.7, not met
     - tt, 30 samples
     - extracted
   * - counting errors, whole channel with the sequencer
     - none
     - 0
     - 0 and 80 fF
     - extracted
   * - phase margin, preamplifier, 0 and 80 fF
     - 60 deg or more
     - 84.8 deg
     - ss_cold, 0 fF
     - extracted
   * - phase margin, shaper
     - 60 deg or more
     - 84.6 deg
     - ss_hot
     - extracted
   * - reference start-up, after any sleep
     - 1 us or less
     - 0.38 us
     - ss_cold
     - schematic (bias)
   * - model peak at 1 fC against the transistors
     - 5% or less
     - 0.12 to 0.36%
     - worst at tt
     - model and extracted
   * - model wake-up
     - 4 us or less
     - 2.18 to 3.65 us
     - worst at ff_cold
     - model
   * - core area
     - 5000 um2 (goal)
     - 20,356 um2, not met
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

The shaper cancels the preamplifier's decay with a copy of its feedback (C1 of
twelve Cf units with two strings of the reset's segments), so the pulse returns
to its baseline with 4.53% undershoot or less and no overshoot at 1 and 4 fC, one
pulse of 0.4 to 4 fC gives one rising edge of ``hit`` at a threshold 0.2 fC over
the baseline, and ten 1 fC pulses 0.5 us apart all count, none more than 1.63%
below the first, at every corner (signoff run at 24aed91, extracted core). The gain
is 65.1 to 92.6 mV/fC and linear within 1.44% from 0.4 to 4 fC at the five corners
with 0 and 1 nA, and within 2.27% at ff, 1.7 V, 70 C with passives low (``make
crossings``, same circuits). The figures below are of the second drawing (bipolar pulse,
undershoot 20 to 36%) and are kept until they are made again.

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

The baseline of ``shp`` follows the corner: it is 0.72 V at ss_cold and 1.13 V at
ff_hot (``pulse`` bench, signoff run at 24aed91, extracted core), because the
shaper holds it a fixed number of threshold differences under ``in``, which sits
an input device's gate voltage under ``vdd``. ``vth`` is therefore best taken from
the same supply and temperature as the exposure. Over 30 mismatch samples at tt,
each woken from sleep, the switching level spreads 1,358 e before trim and 166.2 e
after it (``trim`` bench, same run): one sample, 3.1 sigma under the mean before
trim, needs a code 2.9 codes below the DAC and stays untrimmed by that much; the
other 29 are within it. The ideal code's mean plus and minus three sigma reaches
-11.0 to 39.7 codes, so the DAC's range does not cover the expected spread
(Limitations). The s-curves below were made with the model of the second
drawing of the core.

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
start-up bench), the park of ``pre`` is released and the fast reset across Cf is
opened by timers in the core, and the filters of the preamplifier's bias gates are
cut. While the fast reset is closed the shaper samples its reference from ``in``,
and holds it for the exposure. The comparator holds ``hit`` low until ``ready``,
and a wake-up fires no hit at the five corners, 0 and 1 nA (at one crossing it
does: Limitations). The first charge that
arrives after the wake-up is within 0.77% of the settled gain, and a 1 fC pulse
crosses the 0.5 fC threshold 2.22 to 3.71 us after ``en`` (signoff run at 24aed91,
extracted core). From 4 us after ``en`` to the end of an exposure of 1 ms the
baseline stays within 2.43 mV of its level at 4 us at every corner, 0 and 1 nA
(``drift`` bench, same run); exposures longer than 1 ms are not characterised. The
figure below shows ``shp`` after ``en`` at three corners with 1 nA leakage (``make
curves``, extracted core, circuits of commit 5313132, the second drawing), with a
1 fC pulse 3.7 us after ``en``.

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

- A photon during the wake-up can set the baseline for the whole exposure: the
  shaper samples its reference from ``in`` during the wake-up and holds it, so a
  charge that arrives while the sample closes moves the held baseline. Under a
  beam the channel must therefore be woken with the beam off.
- The ``shp`` baseline of a pixel with 1 nA of leakage sits 12.1 to 19.9 mV from
  that of a pixel with none, because the leakage shifts ``pre`` and the pole-zero
  copy carries that shift into the shaper's feedback; a global threshold sees it
  as a leakage-dependent offset.
- The ideal trim code's spread (-11.0 to 39.7 codes as mean and three sigma at tt)
  is wider than the DAC: one of the 30 samples needs a code 2.9 codes below it,
  which takes the dispersion after trim to 166.2 e against 120 e. Most of the
  untrimmed spread is that of ``in``, which ``shp`` follows.
- The figures other than the wake-up, the drift, the noise and the trim come from
  benches that start from the solver's operating point, not from a woken state.
  The wake-up, noise and trim benches take the operating point meant as the
  sleep one before a ``reset`` applies ``alterparam awake = 0``, so their first
  wake-up starts with the held gates at the awake levels, not from sleep.
- Over mismatch and at the crossings of ``doc/crossings.rst`` (``make crossings``
  on this core): at ff, 1.7 V, 70 C and at ss, 1.7 V, 0 C with passives low the
  baseline moves 4.1 and 8.4 mV between 4 us and 1 ms after ``en``; of six
  mismatch samples with 1 nA, two take 4.99 us to wake at ss, 1.7 V, 70 C with
  passives high and two 5.37 us at ff, 1.9 V, 70 C with passives high.
- At ss, 1.7 V, 0 C with passives low the baseline after a wake-up depends on
  the sleep before it: the shaper samples its reference from ``in`` while ``in``
  settles, and how far ``in`` has to settle depends on how long the channel
  slept. After a 2 us sleep the baseline sits lower than after a long sleep, so
  a channel with one ``vth``, set 0.5 fC over the baseline of a long-sleep
  wake-up, does not count a 1 fC pulse after a 2 us sleep, at 0 and 1 nA: the
  wake-up there fails (on this drawing in a run of the whole channel from the
  sleep operating point, extracted core; likewise on the fourth drawing, where
  with 1 nA ``hit`` also fired once during a long-sleep wake-up as ``ready``
  rose while ``shp`` was still coming down).
- Over mismatch at tt the wake-up of some samples exceeds 4 us, because
  ``ready``, from the bias block's wake timer, comes late: over six samples it
  rises 2.07 to 3.68 us after ``en`` with a sigma of 0.6 us, and each sample's
  wake-up follows it (2.13 to 3.77 us, ``make crossings`` on this core).
- The drawn core is 20,356 um2 against a goal of 5,000 um2.
- Supply rejection is not characterised: the input device's source is on
  ``vdd``, so ripple enters as (Cdet + Cf) / Cf at ``in``.
- Only the model's peak at 1 fC is held to the transistors; its pulse shape
  follows the fitted transfer of the new shaper, with the copy's zero, and its
  wake-up takes the woken baseline from runs that start awake.
- The model's comparator has no delay or bandwidth. On a train of 1 fC pulses
  0.5 us apart at a 0.5 fC threshold it fires on nine of ten at tt, while the
  transistors fire once, although the pulses agree within 3 mV; with its noise
  term it also gives several edges on a slow crossing (design notes).
