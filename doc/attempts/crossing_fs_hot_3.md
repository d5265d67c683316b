# Crossing fs, 1.71 V, 85 C, attempt 3: a PMOS diode in the fold bias

X sits at ncas - Vgs(M3), and ncas is the stack of two lvt NMOS diodes MB3 and MB2, so X
rises with a slow NMOS by about one Vgs. M1's margin is OUT - X - Vdsat, and OUT rises
with the PMOS Vsg of the input follower and of M1 and falls with the NMOS Vgs of the
sampler. At fs both terms work against M1. The upper diode MB2 was replaced with an lvt
PMOS diode (W = 0.5, L = 0.5, body on its source, from ncas down to nrep) so that X rises
with a slow PMOS and falls with a fast one, which should halve the process terms in M1's
margin. The change was made in a scratch netlist of the output buffer.

A lone copy of the bias stack at half I_O (0.5 uA, scratch, no other devices) set the
width. W = 0.5 keeps ncas within 30 mV of the old stack at tt, but the PMOS diode moves
much more with process than the NMOS did:

| ncas at 85 C | tt | fs | sf | ff | ss |
|---|---|---|---|---|---|
| NMOS diode, W = 8 | 0.770 V | 0.844 V | 0.696 V | 0.717 V | 0.823 V |
| PMOS diode, W = 0.5 | 0.740 V | 0.613 V | 0.871 V | 0.605 V | 0.881 V |

Levels bench on the fs, 1.71 V, 85 C scratch configuration, extracted core:

| Mode | Figure | NMOS diode | PMOS diode |
|---|---|---|---|
| scan | m1_margin_v at -FS | -0.042 V | 0.108 V |
| scan | sink_margin_v | 0.108 V | -0.081 V |
| low power | OUT at -FS | 0.230 V | 0.001 V |
| low power | m1_margin_v at -FS | -0.058 V | -0.045 V |
| low power | sink_margin_v | 0.112 V | -0.084 V |

X fell by about 0.19 V, which is far more than the 0.06 V the output buffer's sink can give
up at this crossing. In scan mode M1 is back in saturation, but the sink MSKP is not. In
low-power mode OUT sits at 0.001 V at every input level, so the output buffer has lost its
operating point. The stack copy also puts ncas 0.11 V lower at ff, 85 C, where the sink has
only 44 mV of margin at ff_hot. Not kept, and not run at the locked corners.

## How far the chain must move

At the crossing and -FS, the figures of the original circuit (levels, extracted core) are:

| Mode | BUF | H | T | OUT | m1_margin_v | I_S at -FS / +FS |
|---|---|---|---|---|---|---|
| scan | 0.653 V | 0.089 V | 0.086 V | 0.322 V | -0.042 V | 5.10 / 5.72 uA |
| low power | 0.528 V | 0.049 V | 0.049 V | 0.230 V | -0.058 V | 1.20 / 1.51 uA |

Where M1 is still saturated (mid-scale and +FS), X plus M1's Vdsat reads 0.35 V in scan
mode and 0.27 V in low-power mode, and OUT - H is 0.20 and 0.12 V. For 0.05 V of margin,
OUT must reach about 0.40 and 0.32 V, so H must reach about 0.20 V at -FS in both modes.
That is a rise of 0.11 V in scan mode and 0.15 V in low-power mode. M1 sets the figure. The
tail sink is a lone copy of 24 units of W = 2, L = 2 with a BSIM Vdsat of 70 and 54 mV at
its +FS current (scratch, fs, 85 C), so the same 0.05 V of margin needs T at 0.12 and 0.10
V, a rise of only 35 and 55 mV.

The top of the range is set by sf, 1.71 V, -20 C (scratch configuration) and ss_cold
(`signoff sim`), +FS, end of track, original circuit:

| Corner | Mode | BUF | VDD - BUF | OUT | VDD - OUT |
|---|---|---|---|---|---|
| sf_cold | scan | 1.447 V | 0.263 V | 1.529 V | 0.181 V |
| sf_cold | low power | 1.352 V | 0.358 V | 1.421 V | 0.289 V |
| ss_cold | scan | 1.400 V | 0.310 V | 1.324 V | 0.386 V |
| ss_cold | low power | 1.302 V | 0.408 V | 1.213 V | 0.497 V |

With BUF held 0.2 V under VDD, the chain can rise by 63 mV at sf_cold in scan mode. The
input follower of attempt 1 (W = 2) lifted BUF by 37 mV there in scan mode and H by only
25 mV at the crossing in low-power mode, so the lift lands where it is least needed. The
crossing needs 0.15 V in low-power mode, and the same sizing would lift scan mode at
sf_cold by about 0.2 V, three times the room. No single sizing of the chain fits both
ends.

The other handle is X, which rises with a slow NMOS. The sink leaves 0.11 V of margin at
the crossing, so X can come down there by about 0.06 V, but the sink has only 37 mV at sf,
85 C and 44 mV at ff_hot, so X must not move at either. A fold bias whose X falls with a
slow NMOS alone would still leave low-power mode about 50 mV short at the crossing, and
that would have to come from a lift of low-power mode alone (the mode level shift records
found that low-power mode can go up by about 30 mV). Neither has been tried.
