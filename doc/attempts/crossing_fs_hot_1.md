# Crossing fs, 1.71 V, 85 C, attempt 1: narrower input follower

The input follower went from W = 3 to W = 2 (lvt, L = 0.5, both halves), so it runs at
1.5 times the density and BUF, H and OUT move up together. The figures come from the
levels bench on a scratch configuration as `make crossings` writes it (fs, 1.71 V, 85 C,
extracted core), at -FS in track:

| Mode | Figure | W = 3 | W = 2 | Change |
|---|---|---|---|---|
| scan | BUF | 0.653 V | 0.708 V | +56 mV |
| scan | H | 0.089 V | 0.138 V | +49 mV |
| scan | OUT | 0.322 V | 0.355 V | +32 mV |
| scan | m1_margin_v | -0.042 V | -0.001 V | +41 mV |
| scan | I_S | 5.10 uA | 5.38 uA | |
| low power | BUF | 0.528 V | 0.561 V | +33 mV |
| low power | H | 0.049 V | 0.074 V | +25 mV |
| low power | OUT | 0.230 V | 0.239 V | +9 mV |
| low power | m1_margin_v | -0.058 V | -0.043 V | +15 mV |
| low power | I_S | 1.20 uA | 1.34 uA | |

I_S is 5.72 and 1.51 uA at +FS in scan and low-power mode, so the tail sink still loses
6 % and 11 % of its current at -FS. m1_headroom reads -0.043 V against 0.05 V, so the
crossing is still missed. The lift is about half as large in low-power mode, where the
follower carries 3 uA and sits further down in moderate inversion, and that is the mode
that sets the worst figure. OUT rises less than H there because M1 is already out of
saturation and its Vsg falls as H rises.

It did help a little, so the change was also run at the locked corners and at the top of
the range. Each figure is from `signoff sim` on the extracted core (sf, 1.71 V, -20 C and
the crossing from scratch configurations):

| Bench | Corner | W = 3 | W = 2 |
|---|---|---|---|
| sfdr_scan | ss_cold | 67.2 dB | 70.3 dB |
| sfdr_lp | ff_hot | 74.4 dB | 83.3 dB |
| sfdr_lp | fs, 1.71 V, 85 C | 29.1 dB | 31.4 dB |
| m1_headroom | ss_cold | 0.519 V | 0.541 V |
| BUF at +FS, scan | ss_cold | 1.400 V | 1.438 V |
| BUF at +FS, scan | sf, 1.71 V, -20 C | 1.447 V | 1.484 V |
| OUT at +FS, scan | sf, 1.71 V, -20 C | 1.529 V | 1.562 V |

Both SFDR rows gain at the locked corners, as the mode level shift records found for
W = 2 units, but the top of the range pays. BUF at sf, 1.71 V, -20 C comes to 0.226 V
under VDD, and OUT to 0.148 V. The other benches (acq, droop, pedestal, phase, power,
stability) were not run.

Not kept. The crossing still misses m1_headroom by 93 mV and sfdr_lp there stays near 30
dB, and BUF at sf, 1.71 V, -20 C gives up 37 of its 63 mV of room. The input follower is
back at W = 3. The SFDR gains at ss_cold and ff_hot are worth a look on their own, with
the rest of the benches run.
