wacsf design review
===================

Before design work the plan was worked through case by case, with only the requirements
and the plan to hand: headroom, range, stability and start-up at the worst corners, and
its budgets. Each finding below is a case that failed on paper or in a rough netlist, with
the fix now in the circuit and the run that shows it. Figures in the last column come from
the schematic at tt unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ±FS held in low-power mode at 85 C: a replica with its drain on VDD sat only
       ΔV - 0.4 V below the sampler's track Vgs and leaked up to 1 nA onto H.
     - blocks droop
     - M_C has source, drain and body on H, so it is a gate capacitor with no channel
       path, sized like the sampler (lvt, W = 2, L = 0.15).
     - droop (0.13 mV at ss_cold, 85 C), feedthrough_mc
   * - 2
     - Low-power mode in hold: 1.25 uA per input buffer could not feed I_L and I_S, so BUF
       collapsed and G and L stopped following.
     - blocks the low-power rows
     - I_IN is 10 uA per side in scan and 4 uA in low-power mode, above I_S + I_L plus the
       follower's own current.
     - function, acq_lp, sfdr_lp, power_lp, levels run (BUF in hold)
   * - 3
     - ff_hot at -FS and ss_cold at +FS: the level chain closed only at typical.
     - blocks function and SFDR at the corners
     - Tail sinks in weak inversion under small steering devices, PMOS sources of unit
       devices at 0.25 uA or less, input follower in moderate inversion to lift the chain.
     - function at every corner, make levels
   * - 4
     - 200 kHz full-scale feed-through at the bottom of the range: G and L clipped at
       different BUF levels, so only M_C coupled.
     - risks feedthrough
     - L's stack is one unit of G's steering device over four units of the tail sink, at
       the tail sink's density in scan mode, and I_L R_L = I_S R_G.
     - feedthrough (-81 dB at ss_cold), feedthrough_mc (-72.9 dB), feedthrough_stretch
   * - 5
     - The R_G bypass had no clock. Opened after the steering pair, it would carry the tail
       current and move the sampling instant.
     - risks SFDR and noise
     - wacsf_gate takes TRK and TRKB. The bypass opens on TRK's falling edge and the
       steering pair moves on HLD's rising edge, 3.5 ns later at tt.
     - sfdr_scan, sfdr_lp
   * - 6
     - ff_hot with low resistance: ΔV = 0.66 V left M_S only 0.4 V below its track Vgs
       near Nyquist.
     - risks SFDR at ff_hot
     - ΔV is centred at 1.0 V (175 um of res_high_po with 6 uA, 700 um with 1.5 uA), and
       make levels reads 0.93 V or more at ff_hot, where the resistance is low.
     - gate_drop (0.93 V at ff_hot), sfdr_scan and sfdr_lp at ff_hot
   * - 7
     - ff_hot at -FS: an NMOS shunt driven straight from M1's drain needs 0.375 V, which
       leaves the output buffer's lvt input device in triode.
     - blocks SFDR at ff_hot
     - Folded FVF whose common-gate device is an NMOS (see case 10).
     - m1_headroom, stability, sfdr at ff_hot
   * - 8
     - A MODE change with one NMOS and one PMOS bias line for blocks that scale by 2.5, 4
       and 8.
     - risks the low-power rows
     - One bias line for each ratio: VBPI, VBNS, VBNL, VBPO and VBNO, each switching whole
       legs of unit devices.
     - function (it changes MODE), power_lp
   * - 9
     - ss_cold at +FS: an NMOS-only bypass does not conduct at BUF = 1.41 V, and the
       output rang for 2 us at ff_hot in low-power mode.
     - risks SFDR noise and droop
     - The bypass is a transmission gate. The droop window starts 0.5 us after the edge.
     - sfdr_scan, droop
   * - 10
     - ff_hot at -FS: a common-gate PMOS cannot fold M1's current, because its source X must
       sit above Y, the gate of the NMOS shunt (at least 0.375 V), which leaves M1 about
       25 mV.
     - blocks SFDR at ff_hot
     - The fold uses a common-gate NMOS with its source on X over a current sink and its
       drain on Y under a PMOS source, so X sits near 0.19 V. A scratch operating point of
       one half at ff_hot with H = 0.16 V gave M1 0.14 V of Vsd - Vdsat with this fold,
       and -0.57 V with the PMOS fold, whose output stuck at 1.09 V for any H.
     - m1_headroom (0.22 V at ff_hot), stability
   * - 11
     - A multiplexer step to the opposite full scale during hold raises G by 0.4 V, which a
       ΔV sized for 0.26 V of input movement does not cover, and neither the droop bench
       nor the acq bench moved the input during hold.
     - risks droop in low-power mode at ff_hot
     - ΔV is 0.93 V or more at ff_hot (case 6). The droop bench also steps the input to the
       opposite full scale 20 ns after the sampling edge, judged by the project's own row
       droop_mux.
     - droop_mux (0.14 mV at ff_hot, 85 C), gate_drop
