# wacsf design notes

Each design failure met on the way, with its cause and fix. Figures come from the
schematic (leaf netlists with estimated wire loads) unless a note says otherwise.

## Mirror ratios off by up to 90 %

The first bias block set its ratios with devices of different widths and lengths
(a 0.5 um wide leg against a 2 um wide diode, L = 1 against L = 4). At tt the tail sink
gave 7.9 uA for 6 uA in scan mode and 2.9 uA for 1.5 uA in low-power mode, and the input
buffer sources 6.8 uA for 10 uA. Narrow-width and short-channel effects do not scale.
Every mirror now uses one unit device (W = 2, L = 2) with a multiplier, and each mode
switches whole legs of units, so the ratios hold to a few percent (5.8, 1.5 and 9.9 uA).
The 1/8 legs of the output-buffer lines are two units in series.

## Input follower in weak inversion left no room under H

A wide lvt follower (W = 20, L = 0.5) kept the mode change of BUF near 35 mV but put BUF
only about 0.42 V above the input at tt. H then sat at 0.06 V at ff_hot and -FS, inside the
tail stack. A narrower follower (W = 3, L = 0.5) in moderate inversion lifts the whole chain
by about 0.14 V, so H stays at 0.23 V there in scan mode and 0.17 V in low-power mode.
The cost is that a mode change now moves BUF by about 110 mV and H by about 65 mV,
more than the 40 mV the plan allows. This is listed with the levels.

## Signal-dependent pedestal from the steering device and a large sampler

With M_S at W = 16, L = 0.5 and the hold-side steering device at W = 6, L = 0.5, the held
differential H had 61 dB SFDR against 72 dB while tracking, and the held swing was 3.5 %
larger than the tracked one. At the sampling edge the steering device dumps its channel
charge onto H, and that charge depends on H (about 25 fF of gate). On top, G falls to a
clipped floor whose depth depends on BUF, and the sampler's gate-to-body capacitance
(accumulated, on H) couples that fall onto H. M_S is now W = 2, L = 0.15 (lvt) and the
hold-side steering device two units of W = 1, L = 0.15, which brought the held H to 73 dB at 47 kHz and
72 dB near Nyquist at tt (scratch runs of the H node alone, ideal clocks).

## Well junction model stopped the operating point

The kit's parasitic p-well to deep n-well diode, placed on each hold node, drove every
node to NaN in the operating point, and in a transient it made the function bench crawl
(stopped after 17 minutes). The junction is now a fixed 24 fF estimate in the top level,
and its leakage, well under 1 pA by the review's estimate, is left out of the droop figure.

## Low-power held samples looked 0.58 % off

The first function post script searched the aperture delay only from 0 to 40 ns. In
low-power mode the hold node lags BUF by about 22 ns (6 uA less tail, 1 pF), so the best
fit lay below zero and the search stopped at its edge, which read as 0.58 % tracking error.
The search now runs from -100 to 100 ns and finds -30 ns, with 0.019 % residual. A pure
delay is no error of a track-and-hold, and the residual is still judged in full.

## Low-power droop was the output buffer still settling

At ss_cold and 85 C the droop bench read 0.43 mV at ±FS in low-power mode, against
0.4 mV. The held nodes moved by only 0.06 mV over the window. The rest was the output
buffer, which at 1/8 of its scan current settled from the sampling pedestal (about 2 % of
the held swing, so 8 mV differential at full scale) with a tail that still ran 0.5 us after
the edge. A longer steering device made it worse (0.46 mV), which ruled out its leakage.
The output buffer's bias lines now drop by 4 rather than 8 in low-power mode (two units in
series, twice over), so the droop reads 0.10, 0.13 and 0.09 mV at tt, ss_cold and ff_hot
(85 C), for 32.3 uW in low-power mode at tt. The loop keeps at least 71.5 degrees.

## Gate drop short of 0.9 V at ff_hot

The first level table read I_S R_G = 0.88 V at ff_hot and -FS in scan mode. The low
resistance corner takes 9 % off R_G, and the tail sink gives a little less current at
the bottom of the range, where its drain sits low. A full-scale multiplexer step during
hold needs 0.4 V on top of the 0.5 V that keeps the sampler off, so R_G went from 166 to
175 um (and the low-power segment from 498 to 525 um, R_L from 996 to 1050 um). The
gate_drop row now reads 0.93 V at ff_hot and 0.96 to 1.07 V at tt.

## Mode change moves the levels by more than 40 mV

The plan allows a mode change to move the levels by 40 mV. With the input follower in
moderate inversion (see above) the level table at tt reads 110 mV on BUF, 44 mV on H and
155 mV on OUT, because the follower, the sampler and the output device each change their
current by a different ratio (3, 4 and 4). Every row holds in both modes at every corner,
and m1_headroom covers the output device, so nothing fails. The converter sees its input
common mode move from 0.93 V to 0.81 V, which it must tolerate or the buffer must be
re-centred. This stays open in signoff/pending.
