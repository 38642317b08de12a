Design review
=============

The plan of the channel was reviewed before any circuit existed, by reviewers who
had no part in it and who worked concrete cases through it. A second reading of the
plan added three cases. Each finding below has the failing case, its severity, the
fix taken and the bench or run that covers it. Figures quoted under "covered by"
name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ``pfet_01v8`` has a threshold near 1.0 V, so a standard-threshold input
       device puts ``in`` at 0.6 to 0.9 V and leaves no room at ``pre`` for 4 fC at
       ss_cold, and a PMOS comparator pair at 0.6 V leaves its tail 0 to 80 mV.
     - high
     - Input device and feedback devices are ``pfet_01v8_lvt`` with a
       standard-threshold device in series that is off in sleep. The comparator
       pair is ``nfet_01v8``.
     - ``linearity`` at every corner (4 fC inside the swing); preamp and
       comparator operating points at ss_cold and ff_hot in the design notes
   * - DR2
     - A reset PFET in weak inversion saturates at Ut/Rf, below the 1 nA leakage,
       so ``pre`` runs to the cascode floor.
     - high
     - Rf of 15 to 30 MOhm in moderate or strong inversion, Cf about 20 fF,
       gate from a replica at the level of ``in``.
     - ``linearity`` and ``noise`` with 1 nA at every corner; ``in - pre``
       against leakage in the design notes
   * - DR3
     - The shaper's feedback PFET with both ends near 0.5 V and its gate at 0 V is
       off, so the shaper input has no DC path.
     - high
     - Degenerated shaper input at about 0.9 V, feedback ``pfet_01v8_lvt`` with
       its gate from a replica at the ``shp`` level.
     - ``pulse`` baseline at every corner, ``shaper_loop``
   * - DR4
     - A fast ``pre`` step of 49 mV/fC on an undegenerated gate slews the stage and
       compresses the peak above about 60 mV.
     - high
     - Source degeneration widens the input's linear range beyond the full-scale
       step.
     - ``linearity`` at every corner, 0.4 to 4 fC
   * - DR5
     - After a long sleep with 1 nA, ``in`` floats up and ``pre`` rails, and
       recovery through Rf alone takes 6 to 20 us.
     - high
     - In sleep ``pre`` is parked at VDD and a switch across Cf joins ``in`` to
       ``pre``. The switch opens about 0.5 us after the bias settles.
     - ``wakeup`` at every corner with 0 and 1 nA
   * - DR6
     - With the planned capacitors the gain at ``shp`` is 60 to 75 mV/fC, not
       120 to 200 mV/fC, so the trim step in electrons was sized wrongly.
     - medium
     - Cf about 20 fF, C1/C2 about 4, trim step sized from the real gain.
     - ``pulse`` (gain) at every corner, ``trim`` (step and untrimmed spread)
   * - DR7
     - Both shaper time constants follow R x C of the passives, whose spread of 1.9
       exceeds the 1.86 of the 70 to 130 ns window.
     - medium
     - Typical peaking near 95 ns and one time constant taken off the poly
       resistor.
     - ``pulse`` at every corner; ``make crossings`` with res and cap against
       the transistor corners (``doc/crossings.rst``)
   * - DR8
     - The bias budget held only the reference core, while the output branches add
       4 to 5 uA.
     - low
     - Reference of 0.25 to 0.5 uA, every output branch counted.
     - ``power`` reports the bias, core and comparator currents apart

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ENC and peaking time bind on the extracted core, but the configuration of
       kind models simulates the schematic. A schematic that peaks at 126 ns can
       pass while the extracted core peaks at 134 ns.
     - high
     - The core's cell in ``signoff/channel.toml`` has its ``layout`` key, so
       ``noise``, ``pulse`` and every other bench of the channel run on the
       extracted core at all three corners, and ``signoff/core.toml`` holds the
       core's own peaking row.
     - ``signoff run signoff/channel.toml`` and ``signoff run signoff/core.toml``
       in CI, on the extracted core (CI run at 4a95c74: ENC 125.4 to 152.5 e,
       peaking 84.0 to 118.6 ns, the core alone 79.0 to 111.2 ns)
   * - R2
     - A comparator that chatters near threshold toggles a hit flip-flop twice
       within a clock period, so the strobe counts 0, or twice if the crossings
       are far apart.
     - medium
     - The hit flag is set by ``hit`` and held clear while ``strobe`` is low, so
       each strobe counts at most once whatever the comparator does.
     - ``tests/cases/sequencer_chatter_tb.sv`` under pytest (chatter within a
       clock period, two crossings in one strobe, a 3 ns pulse, activity between
       strobes); ``channel`` (function)
   * - R3
     - A 1.2 mV step over 32 codes covers only 2.4 sigma each side of a 500 e
       spread, and 30 fixed samples can pass ``trim_range`` while 1.6% of pixels
       cannot be trimmed.
     - medium
     - Trim step raised to about 2 mV, and the range held to 4 sigma of the ideal
       code on each side of its mean.
     - ``trim`` prints each sample's ideal code and step, and the project's row
       ``trim_code_reach`` holds the mean ideal code plus and minus 4 sigma
       inside the DAC (4.4 to 24.6 codes over 30 samples at tt, schematic, in
       the run that the README's results name)

Review of the first cut
-----------------------

The landed first cut was read again, netlists, benches and waveforms, with short
runs of its own blocks at one corner each. Every locked row was met on the
schematic at tt, ss_cold and ff_hot, yet the cases below fail where no row
looked. The plan was revised for them and the revision reviewed in turn (AR1 to
AR5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - At ss_cold the reference does not restart after a sleep of 0.2 to 10 us
       from the awake state, because the start-up kick senses ``vcasn``, which
       nothing discharges in sleep. A 1 fC pulse 3.5 us after ``en`` gives no
       hit. At tt, sleeps of 0.2 to 1.3 us restart 2.4 to 3.5 us late.
     - high
     - ``vcasn`` is pulled to ground while ``en`` is low, so every wake-up starts
       the kick from the same state.
     - ``startup`` (worst of enable edge, supply ramp and re-enables after 0.2,
       1, 3, 10 and 30 us of sleep); ``wakeup`` (worst of a long sleep and a
       2 us sleep)
   * - FC2
     - The comparator fires twice on every wake-up, as the parked ``shp`` falls
       through the threshold and again while the baseline settles.
     - high
     - The bias makes ``ready`` from a wake timer, and the comparator holds
       ``hit`` low until it.
     - ``wakeup`` counts the rising edges of ``hit`` before the charge; project
       row ``wake_hits``
   * - FC3
     - A bipolar, ringing pulse: 45% undershoot at 0.67 us for 1 fC, and a
       second pulse 500 ns later at 55% of the first. The preamplifier's decay
       reaches ``shp`` uncancelled.
     - high
     - An exact copy of the feedback (C1 of twelve Cf units and two strings of
       five reset segments on the reset gate) carries the decay into ``g`` with
       a DC path, onto a p-type input pair whose offset, and the level shift's,
       a trim device takes up during the wake-up and holds (design review of
       the drawn core, AR7; design notes, third drawing of the core). The
       series-capacitor attempts stay recorded in the design notes.
     - ``shape``; project rows ``undershoot`` and ``overshoot`` at 1 and 4 fC,
       0 and 1 nA, every corner, extracted core
   * - FC4
     - No estimated wire loads on the core's nets. With 5 to 8 fF on each, the
       ss_cold peaking moves from 126.4 to 134.4 ns.
     - high
     - Marked loads on ``in``, ``pre``, ``fold``, ``g``, ``fg`` and ``shp``, which
       the drawn core's extracted wiring has since replaced.
       The integrating load is a pair of gate capacitors instead of a MIM,
       whose corner ran with the slow transistors, and the peaking is 82.0 to
       113.2 ns (schematic, CI run at 2473c52).
     - ``pulse`` at every corner
   * - FC5
     - The shaper's 5.2 MOhm baseline divider alone needs 5,700 to 9,200 um2,
       so the core is about 7,000 um2 before routing.
     - high
     - The divider moves to the bias block, cut in sleep and buffered onto
       ``ref_shp``. The core's estimated area is kept in ``doc/core_area.rst``.
     - ``doc/core_area.rst``; the drawn core's area, a goal of
       ``signoff/core.toml``, which the drawn core misses (18,333 um2 in the CI run at d27e846
       for the first drawing, 12,227 um2 in the CI run at 4a95c74 for the second,
       open in ``signoff/pending`` with three recorded attempts); ``trim`` in the run that the README's
       results name
   * - FC6
     - At ss_cold the preamplifier's held load gate sits 28 mV below its line
       8 us after ``en``, while the noise, pulse and linearity benches start
       from the operating point.
     - medium
     - The mirror gate bypasses are switched hard by the filter timers and
       cut only after the release has settled.
     - ``wakeup`` compares its post-wake gain with the settled gain; project
       row ``wake_gain_error``
   * - FC7
     - The trim search made its mismatch-free header by a regular-expression
       swap that changed nothing, without a word, if the header's line changed.
     - low
     - ``pixelfront.trim.mismatch_free`` fails unless it finds exactly one
       mismatch switch.
     - ``tests/test_trim.py``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AR1
     - A pole-zero copy straight across C1 sits across 0.3 to 0.65 V of DC,
       saturates, and drives its current into R2, so ``shp`` loses its
       baseline.
     - high
     - The copy is in series with a large MIM and carries no DC current. Its
       precharge during the wake-up is still open (FC3).
     - ``shape`` and ``pulse`` at 0 and 1 nA; ``wakeup``
   * - AR2
     - The reset device is a distributed RC line at the shaping frequencies, so
       a lumped or length-scaled copy stops matching it near 100 ns.
     - medium
     - The copy is parallel strings of the reset device's own segments, with the
       same gate line.
     - ``shape`` once the network lands; ``noise`` on the extracted core later
   * - AR3
     - The CI budget was nearly spent before the new benches.
     - medium
     - Benches kept as short as their figures allow; the README keeps the CPU
       time of each bench from the last CI run.
     - CI wall time printed by ``.ci/run``
   * - AR4
     - A 5 MOhm divider on ``ref_shp`` draws 380 nA in sleep, or settles a
       column's 1.6 pF in 11 us when gated.
     - medium
     - Divider cut in sleep, follower enabled by ``en`` with a boosted tail
       until ``ready``.
     - ``sleep``, ``wakeup``
   * - AR5
     - Four sigma of a 500 e spread at 100 mV/fC is 32 mV, beyond the 31 mV half
       range of a 2 mV step.
     - low
     - Step checked against the spread and gain of the mismatch run of the
       revised circuits.
     - ``trim_range`` and ``trim_code_reach``

Review of the drawn core
------------------------

A review of the drawn core's netlists and waveforms as a photon counter (part four)
and of the plan's answer to it (part five). The fixes are those of the third drawing
of the core; the design notes keep the failures met on the way, and the figures of
the landed circuits are those of the CI run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DC1
     - One photon, two counts: at ff_hot a 4 fC pulse takes ``pre`` down
       211 mV, ``pre`` returns 31 mV past its baseline and ``shp`` rings back
       24.6 mV above its own, so ``hit`` rises twice at a threshold 20 mV over
       the baseline. The reset line's channel is about seven times Cf.
     - high
     - Cf of six units and a reset line of five segments, so the line's channel
       is about 1.4 times Cf; the decay is then cancelled in the shaper (FC3).
     - project row ``single_count`` (one rising edge of ``hit`` for one pulse of
       0.4, 1, 2 and 4 fC, threshold 0.2 fC over the baseline, 0 and 1 nA, every
       corner); ``pre_return_pct`` printed by ``shape``
   * - DC2
     - Counts lost at 2 Mcps: ten 1 fC pulses 0.5 us apart at the 0.5 fC
       threshold give 1 or 2 hits, each pulse riding on the undershoot of the
       one before.
     - high
     - The decay cancelled by the exact copy of the feedback with a DC path
       (FC3, AR7).
     - project rows ``rate_hits`` (ten of ten) and ``rate_height_loss`` (5% or
       less), 0 and 1 nA, every corner
   * - AR6
     - A chain that blocks DC returns the main lobe's area as a slow
       undershoot: 7 to 15 pF of MIM for the train rows, and about 40 mV of
       baseline walk at a steady 2 Mcps whatever the time constant.
     - high
     - No series capacitor and no restorer: the copy has a DC path. The
       AC-coupled shaper with the new preamplifier was run for the record
       (design notes, choice of the decay cancellation) and lost 21 to 40% of
       the height in the train.
     - ``rate_height_loss``
   * - AR7
     - An exact copy with a DC path has no level to land on: an offset between
       ``g`` and ``pre`` drives current through the copy into the feedback,
       and the leakage moves ``shp`` by 18 to 25 mV.
     - high
     - ``g`` sits at ``pre``'s level on a p-type lvt pair; during the wake-up
       ``g`` and the pair's other input are tied to ``pre`` and a trim device
       on ``shp`` takes up the stage's offsets, held when the wake-up's filter
       timer cuts. Eight mismatch samples of the unsampled stage had put the
       baseline anywhere from 0.10 to 1.11 V. The leakage shift stays: with
       the copy carrying no current ``shp`` follows ``pre``'s level through
       the level shift's divider, 17.2 to 20.8 mV at 1 nA (CI run at 9e47774).
     - project row ``baseline_leakage`` (3 mV), open in ``signoff/pending``
       with its attempts; ``supply_shift_mv`` printed by ``baseline``; 4 fC in
       ``linearity`` at ss_cold (1.7 V)
   * - AR8
     - The line's ring-back starts when its channel passes about 1.8 times Cf;
       the larger Cf and the copy slow the shaper and cost noise, and the
       plan's noise payback was wrong.
     - high
     - Cf of about 40 fF with a five-segment line; ENC budget 200 e and awake
       power budget 75 uW; the peaking centred on the extracted core with the
       copy's capacitance included.
     - ``pre_return_pct`` printed by ``shape``; ``enc``, ``peaking``,
       ``core_peaking``, ``awake_power``; ``preamp_stability`` and
       ``shaper_stability``


Findings on the landed channel
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LF1
     - With ``rst_n`` low from time zero the hit flag's clear had no edge, so the
       first run counted two of three strobes.
     - low
     - The flag cleared by the ``strobe`` register.
     - project row ``sequencer_reset_count``
   * - LF2
     - At ss, 1.7 V, 70 C with passives high the shaper's output sits at 0.6 V and
       its loop slows: wake-up 5.0 to 5.5 us, peaking 132 ns, ENC 261 e.
     - high
     - An n-type pair on a reference sampled from ``in``, lifts of two thresholds, a
       mirror on its own diode and a drawn load on ``shp``. The benches had set every
       corner's supply to 1.8 V; they now take the corner's.
     - ``wakeup``, ``pulse``, ``noise`` at ``ss_hot_rc_high`` in ``make crossings``
   * - LF3
     - The held trim gate leaks through its off switch, so the woken baseline
       drifts up to 21 mV over a 1 ms exposure.
     - high
     - No held level sets the shaper's currents: mirror on its own diode, sinks on
       an RC filter that is never cut, release ramp latched to vdd once its
       switches are off.
     - project row ``baseline_drift``
   * - LF4
     - Linearity 4.62% at ff, 1.7 V, 70 C with 1 nA: feedback segments and output
       mirror compress the top.
     - high
     - Output mirror w=8 l=2; C2 2.5 um; C1 twelve units.
     - ``linearity``, also in ``make crossings``
   * - LF5
     - The strobe's line passed ``g``: 15.8 mV per edge, 1 fC injected read 0.85 fC.
     - high
     - Spines clear of apart nets' lines; ``g`` kept quiet.
     - project rows ``inject_charge``, ``inject_pedestal``
   * - LF6
     - Docs claimed wake-up met at ss_cold_rc_low, and omitted late ``ready`` over
       mismatch at tt.
     - medium
     - Both stated in the crossings, Limitations and pending.
     - ``wake_up_samples`` in ``make crossings``
   * - LF7
     - Docs said long- and 2 us-sleep baselines agree at ss_cold_rc_low; the
       ``wakeup`` bench's first ``op`` follows ``alterparam awake = 0`` without a
       ``reset``, so its long sleep starts at awake levels.
     - medium
     - Docs say it fails.
     - pending row ``crossing-wake``

