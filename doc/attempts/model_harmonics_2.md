# The model's harmonics, attempt 2: fifth order and a bent time constant

The delay fit of the same 24 held samples at 0.31 of the sampling rate takes the first,
second, fourth and sixth powers of the level, and the in-phase part the second, third and
fifth (design notes, the model's third harmonic over amplitude). On the circuit of commit
1aeac49 at tt (model bench on commit 2d6eac6, extracted core) HD2 came within +0.98 dB and
HD3 within -1.85 dB at full scale, and within -0.88 and +0.45 dB at -9 dBFS. With the
output buffer's fold bias and the boost's four-unit sampler copy (model bench at tt on
commit b7e372e, extracted core) the same fit reads HD2 -87.3 against -88.5 dBc (+1.2 dB)
and HD3 -90.5 against -87.5 dBc (-3.0 dB), with model_agreement at 0.39 dB.
