Threshold scans
===============

``make scurves`` fits the channel model to block runs of the extracted core at tt
(``make model-params``, which writes ``model/params_tt.txt``), then scans the
threshold on the model through the sequencer in Icarus Verilog. Each point fires
100 strobes of the injected charge at a fixed noise seed and reads the count back
through ``sdo``, as a tester would. The hit fraction against ``vth`` is fitted
with ``pixelfront.scurve.fit_scurve`` (falling edge). The 50% point and the width
are converted to electrons through the model's peak law, which is the straight
line of the transistors' peaks at 0.4 and 4 fC (81.9 mV/fC and -2.8 mV at tt).

Run of ``make scurves`` with the model and scripts of commit 936238a and the
parameters in ``model/params_tt.txt`` (fitted to the circuits of commit b481a3f,
extracted core), trim code 16, 17 thresholds over plus and minus four noise
sigmas:

=================  ==================  ===================  ===================
injected charge    50% point           width                source
=================  ==================  ===================  ===================
1 fC (6242 e)      6182 e, +- 7 e      135 e, +- 7 e        model
2 fC (12483 e)     12320 e, +- 7 e     135 e, +- 7 e        model
=================  ==================  ===================  ===================

The transistor ENC of the same run (``.noise`` over the gain of the 1 fC
transient, extracted core at tt, no leakage) is 135.7 e. The model's noise term
is 129.9 e through the slope of the peak law, and the widths are 4% larger,
because the noise is correlated over about 80 ns and the comparator sees the
largest of several values on the pulse top. The 50% points sit 1.0 and 1.3% below
the injected charge. The strobes come every 4 us, and the model's ``shp`` is still
about 2 mV below its baseline when each strobe rises, from the pulse of the strobe
before and the opposite charge of its falling edge (read from the model's
waveform in the sequencer bench), so each pulse starts from a lower level. The plot
is ``doc/curve_scurves.png``.

The scans do not yet cover the untrimmed spread of many pixels, which needs the
mismatch samples of the trim search as model parameters.
