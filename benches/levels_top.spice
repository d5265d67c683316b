* wacsf top level for the levels bench, with 0 V sources on nets between leaves
.subckt wacsf VDD VSS INP INN CLK MODE IBIAS OUTP OUTN
Xinbuf VDD FOLLOWER_VSS INP INN BUFP BUFN RBUFP_SOURCE RBUFN_SOURCE VBPI wacsf_inbuf
Xgate VDD VSS BUFP BUFN RBUFP RBUFN GP_SOURCE GN_SOURCE LP LN TRK TRKB MODE VBNL wacsf_gate
Xcore CORE_VDD VSS GP GN LP LN HP HN HLD HLDB VBNS wacsf_core
Xoutbuf VDD VSS HP HN OUTP OUTN VBPO VBNO XP XP XN XN wacsf_outbuf
Xbias VDD VSS IBIAS MODE VBPI VBNS VBNL VBPO VBNO wacsf_bias
Xphase VDD VSS CLK TRK TRKB HLD HLDB wacsf_phase

* Current probes, each from a leaf's pin to the net of spice/wacsf.spice
* The four followers' drains are the input buffer's only path to VSS, R_L is the
* only load on RBUF, the tail leaves through G in hold, and the two samplers'
* drains are the core's only load on VDD.
VFOLLOWERS FOLLOWER_VSS VSS 0
VRBUFP RBUFP_SOURCE RBUFP 0
VRBUFN RBUFN_SOURCE RBUFN 0
VGP GP_SOURCE GP 0
VGN GN_SOURCE GN 0
VCORE CORE_VDD VDD 0

* Estimated wire loads, one a net between leaves. A drawn block drops the
* ones its extraction now carries.
CWBUFP BUFP VSS 10f
CWBUFN BUFN VSS 10f
CWRBUFP RBUFP VSS 10f
CWRBUFN RBUFN VSS 10f
CWGP GP VSS 5f
CWGN GN VSS 5f
CWLP LP VSS 5f
CWLN LN VSS 5f
CWOUTP OUTP VSS 15f
CWOUTN OUTN VSS 15f
CWTRK TRK VSS 10f
CWTRKB TRKB VSS 10f
CWHLD HLD VSS 10f
CWHLDB HLDB VSS 10f
CWVBPI VBPI VSS 20f
CWVBNS VBNS VSS 20f
CWVBNL VBNL VSS 20f
CWVBPO VBPO VSS 20f
CWVBNO VBNO VSS 20f

* The drawn core's extraction brings the hold nodes' wiring, and the p-well to
* deep n-well junction of each sampler well as a fixed 7 fF or so to VDD (Magic's
* 0.12 fF/um2). The kit's pw2dn model gives about 24 fF at this bias, so the rest
* is added here. Its leakage (about 1.2 pA at 85 C, 5 uV over a 4 us hold) is left out.
CDWP HP VDD 17f
CDWN HN VDD 17f
.ends
