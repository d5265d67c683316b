# The model's harmonics, attempt 3: twice the held samples in the delay fit

To see whether the HD3 miss of attempt 2 came from fitting nine terms to 24 samples, the
sine run at 0.31 of the sampling rate was lengthened to 51 periods and the fit took 48 held
samples. At tt (model bench, commit 27f826c with that change, extracted core) HD3 read
-90.4 against -87.5 dBc (-2.9 dB) and HD2 +1.2 dB, the same as with 24 samples, so the
miss is not the fit's noise. The change was not kept, because it costs two more
transient runs' time at every corner for nothing.

What is left is most likely the frequency: the in-phase terms of the held samples are
fitted at 0.31 of the sampling rate and applied as static terms at the record's 0.45. A
part that grows with the input's slope would need a second sine frequency in the fit and
a slope input to the model's pedestal, which was not built.
