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
       path (lvt, W = 2, L = 0.15, see case 14).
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
     - L's stack is a copy of G's hold-side steering device over a sink at the tail
       sink's density in both modes, and I_L R_L = I_S R_G (see case 24).
     - feedthrough (-67.8 dB at tt, -64.8 dB at ss_cold, extracted core), feedthrough_mc
       (-63.7 dB), feedthrough_stretch
   * - 5
     - The R_G bypass had no clock. Opened after the steering pair, it would carry the tail
       current and move the sampling instant.
     - risks SFDR and noise
     - wacsf_gate takes TRK and TRKB. The bypass opens on TRK's falling edge and the
       steering pair moves on HLD's rising edge, 3.5 ns later at tt.
     - sfdr_scan and sfdr_lp for SFDR. They simulate no noise, which the model bench's
       noise estimate covers (model.noise_scan_uv and model.noise_lp_uv, case 19).
   * - 6
     - ff_hot with low resistance: ΔV = 0.66 V left M_S only 0.4 V below its track Vgs
       near Nyquist.
     - risks SFDR at ff_hot
     - ΔV is centred at 1.0 V (175 um of res_high_po with 6 uA, 700 um with 1.5 uA), and
       make levels reads 0.93 V or more at ff_hot, where the resistance is low.
     - gate_drop (now the measured drop, see case 16), sfdr_scan and sfdr_lp at ff_hot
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
     - risks SFDR, noise and droop
     - The bypass is a transmission gate. The droop window starts 0.5 us after the edge.
     - sfdr_scan, droop, and the model bench's noise estimate for noise (case 19)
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
     - droop_mux (0.32 mV at ff_hot, 85 C, extracted core; see case 15), gate_drop

Review of the first circuit
---------------------------

The first circuit was then read as at a design review: its netlists, its waveforms at the
sampling edge, .noise in track, the stability bench, start-up, and cases its own benches
did not run. Every row held. Findings 21 to 25 came from reading the amended plan against
the first circuit with scratch benches of the gate, core and bias blocks. Figures in the
last column come from `signoff run signoff/wacsf.toml` with the core extracted, worst
corner, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The sampling edge at every corner: HLDB fell 0.15 to 0.22 ns before HLD rose, and
       HLD's edge lifted G 68 to 149 mV through the large hold-side device, so the
       unloaded M_S charged H by up to 11 mV per side, with a square-law part.
     - risks SFDR under mismatch and the gain match between modes
     - Break before make with the shortest gap that holds, HLD and HLDB from equal final
       stages with equal loads, and one hold-side device, first W = 0.42 and then
       W = 0.84 for the extracted core's tail wiring.
     - pedestal_departure (0.069 mV at ss_cold, extracted core), phase_break (0.048 ns
       at ff_hot)
   * - 13
     - The phase timing quoted in the schematics was measured by no bench.
     - risks every row at corners
     - The phase bench prints the TRK to HLD gap and the break of the tail current.
     - phase_gap (3.0 ns at ff_hot), phase_break, make crossings
   * - 14
     - At equal bias M_C showed 1.21 to 1.6 times the sampler's gate-to-H capacitance, and
       G and L moved with different slopes in hold, so the cancellation rested on two
       errors offsetting.
     - risks feedthrough once the core's wiring adds coupling
     - M_C is 1.5 um from an AC run at the hold bias, plus 0.5 um for the tail wiring's
       coupling onto H in the drawn core, and L's sink runs at the tail's density in both
       modes. make levels prints both slopes. The core's later cross-coupling fingers
       leave M_C about 0.9 fF over, which it keeps for droop_mux's sake.
     - feedthrough (-67.8 dB at tt), feedthrough_mc (-63.7 dB), core_feedthrough
       (-67.8 dB at tt); before the fingers, with M_C removed the same run read -64.7 dB in
       scan mode and -69.3 dB in low-power mode at tt, against -78.5 and -90.6 dB with it
   * - 15
     - A multiplexer step 20 ns after the edge moved the held output by about 0.25 mV
       before the droop window opened, and droop_mux did not see it.
     - hides a droop error
     - droop_mux compares the step run with the run without it, at the same instants,
       from the step to the end of the low-power hold.
     - droop_mux (0.32 mV at ff_hot, 85 C, extracted core)
   * - 16
     - gate_drop printed I_S R_G from the track current, while BUF - G in hold is smaller,
       because G clips at its tail stack's floor.
     - a row that measured the wrong figure
     - The droop bench measures BUF - G at the end of hold with the step cases, and the
       sampler's worst Vgs - Vth. The row's 0.9 V can't be met at -FS, where BUF itself
       is below it, and stands open with its attempts.
     - gate_drop (0.53 V at ff_hot, out of reach), sampler_vgs_vth_v (-0.38 V at ff_hot)
   * - 17
     - Held values jumped by about 0.075 mV between periods at reltol = 1e-4.
     - risks droop and acquisition figures
     - droop, acq_scan, acq_lp, pedestal and phase run at reltol = 1e-5, which agrees
       with 1e-6 within 0.01 mV at tt.
     - droop, droop_mux, acq_scan, acq_lp, pedestal
   * - 18
     - The stability bench stopped at H = 0.3 V, above the bottom of the range at ff_hot,
       and the output buffer's sink had 43 mV of Vds - Vdsat there.
     - minor
     - The bench covers H from 0.15 V, and make levels prints the sink's margin.
     - stability (71.0 degrees at tt), sink_margin_v in make levels and make crossings
   * - 19
     - Noise in track is about three times kT/C, and kT/C added to the whole .noise would
       count the sampler twice.
     - risks the model's SNDR rows
     - The model bench's noise estimate counts each source once: kT/C of C_H for the
       sampler, .noise of the input buffer and gate block at H in track, and .noise of
       the output buffer at OUT with H held. It is labelled an estimate, because ngspice
       has no periodic noise analysis.
     - model.noise_scan_uv and model.noise_lp_uv from the model bench
   * - 20
     - ngspice settles the phase generator at a false operating point with CLK high, and
       benches that start in hold begin with H at a leakage-set value.
     - minor
     - Every bench discards its first periods, and idle figures come from transients.
     - power, function
   * - 21
     - Make-before-break steering with rail-to-rail switches joins G (about 90 fF) to H
       through the tail node, -4 to -55 mV of pedestal in scratch runs.
     - blocks the pedestal target
     - Break before make kept.
     - phase_break, pedestal_departure
   * - 22
     - ss_cold at +FS: the track-side device is in weak inversion and the hold-side one
       conducts only above about 1.6 V, so a voltage crossing says nothing of the break.
       HLD drove about 77 fF against 20 fF on HLDB.
     - risks SFDR at ss_cold
     - The phase bench judges the break by the two devices' currents at -FS and +FS, and
       HLD and HLDB see matched loads.
     - phase_break
   * - 23
     - A dummy on G acts one gap too late and adds its own channel charge.
     - risks the pedestal
     - No dummy. One minimum hold-side device.
     - pedestal_departure
   * - 24
     - VBNL was not switched by MODE, so L's sink ran at four times G's density in
       low-power mode, and R_L C_L was about five times R_G C_G in scan mode.
     - minor
     - VBNL is a mode-scaled copy of VBNS, and L's sink switches in twelve more units in
       low-power mode. A full copy of G's network matched the time constants too, but
       cost 7 to 20 dB of SFDR (design notes), so R_L C_L is still about five times
       R_G C_G in scan mode.
     - feedthrough, core_feedthrough, make levels (slopes)
   * - 25
     - Layout: mirror-image L wires leave the residual as it is, and 1 fF of G wire onto
       its own H couples about as much as M_S.
     - risks the stretch row
     - Each L wire is drawn as a copy of the G wire that it cancels, and core_feedthrough
       prints the four couplings.
     - core_feedthrough (C(GP-HP) 0.42, C(LN-HP) 0.45, C(GN-HN) 0.41, C(LP-HN) 0.45 fF)

