# The model's harmonics, attempt 1: a cubic and a quadratic time constant

The first model carried the tracked cubic, a cubic pedestal (with the held samples' own
cubic from a full-scale sine at 0.31 of the sampling rate) and a time constant quadratic
in the level. On sfdr_scan's record at tt (model bench, circuit of commit 1aeac49,
extracted core) its largest spur was HD2 at -85.9 dBc, against the transistors' HD3 at
-85.3 dBc, so the 0.67 dB between the two SFDRs compared different harmonics. At -9 dBFS
the model's HD3 read -104.8 dBc against -91.2 dBc on the transistors, because a pure
cubic falls 18 dB where the transistors' HD3 falls 6 dB.
