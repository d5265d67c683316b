# Crossing fs, 1.71 V, 85 C, attempt 2: narrower output device

The output buffer's input device M1 (lvt PMOS, L = 0.75, both halves) went from W = 40 to
W = 20, so its Vsg rises and OUT sits higher above H while X stays where it is. The
input follower was back at W = 3. Levels bench on the fs, 1.71 V, 85 C scratch
configuration, extracted core, -FS in track:

| Mode | Figure | W = 40 | W = 20 | Change |
|---|---|---|---|---|
| scan | OUT | 0.322 V | 0.361 V | +38 mV |
| scan | m1_margin_v | -0.042 V | -0.026 V | +16 mV |
| low power | OUT | 0.230 V | 0.250 V | +21 mV |
| low power | m1_margin_v | -0.058 V | -0.046 V | +12 mV |

BUF, H, T and I_S did not move, so the tail sink loses the same 11 % (scan) and 21 % (low
power) of its current at -FS as before. M1's own Vdsat rises with its density and takes
back more than half of the extra Vsg, which leaves m1_headroom at -0.046 V. OUT also rises
at the top of the range, where the output buffer's source MUPP has 0.18 V left at sf,
1.71 V, -20 C and +FS.

Not kept. The change did too little at the crossing to be worth running at the locked
corners, so sfdr_scan and sfdr_lp were not run for it.
