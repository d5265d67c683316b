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


A second review read the circuit with the core drawn and the model built, ran held-out
cases at other bins, levels and crossings, and tried a new user's first command. Its cases
that this circuit answers follow. Cases 28, 29, 36 and 37 concern the drawn core, the
sampler's turn-off in hold and the leaves still to be drawn, and stay open in
signoff/pending until those are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - fs, 1.71 V, 85 C at -FS. H sat at 0.05 to 0.09 V, M1 had -0.058 V of margin and
       SFDR fell to 34.7 dB in scan mode and 29.0 dB in low-power mode, while sf, 1.71 V,
       -20 C left only 63 mV under BUF. The input follower's Vsg spreads by 0.4 V over the
       process skews and temperature, and the sampler's Vgs adds to it.
     - blocks SFDR at a process skew inside the specification's ranges
     - The bias block adds a boost to VBPI where a fast PMOS meets a slow NMOS. A copy of
       the input follower whose Vsg is a sampler copy's Vgs carries several times more
       current there, and the excess over a fixed threshold is copied into the VBPI diode.
       It is off at tt, ss, sf and ff.
     - signoff/wacsf_skew.toml (M1 0.122 V and SFDR 60.2 and 61.8 dB at fs, 1.71 V, 85 C, BUF 0.252 V under VDD at sf, 1.71 V, -20 C), make crossings
   * - 27
     - Track, tt, both modes. L's sink left saturation below about -0.15 V, so the current
       L drew from BUF moved by 6 % of the follower's current in low-power mode and 1.4 %
       in scan mode, with a knee near -FS.
     - risks SFDR
     - L's network hangs from a follower of its own on the same input (RBUFP, RBUFN), so
       the signal follower carries no part of I_L in track.
     - levels (I_L and I_F at -FS, 0 and +FS), sfdr_scan and sfdr_lp (85.3 and 76.8 dB at tt, against 68.0 and 68.2 dB before at the same tolerance)
   * - 30
     - A fresh clone. `make function` stopped because the core's layout was not built, and
       it would have run the 10 mismatch samples.
     - blocks a new user
     - function and levels build the netlists and the layout, and `make function` runs tt
       alone without mismatch samples.
     - the README's two commands on a fresh clone with an empty HOME (times in the README)
   * - 31
     - The SFDR decks ran at reltol = 1e-4. A -6 dBFS record at tt read its third harmonic
       3.4 dB high, and the low-power full-scale figure read 0.9 dB low.
     - limits any SFDR figure above about 75 dB
     - The SFDR decks and the model bench's transistor record run at reltol = 1e-6, where
       every figure moves by 0.09 dB or less for ten times smaller (design notes).
     - sfdr_scan, sfdr_lp, model
   * - 32
     - The tail-bias fault read 36.9 dB on the transistors and 61.6 dB on the model refitted
       from them. No fitting run sees a sampler that stays partly on in hold.
     - minor
     - The README and the datasheet say what the model cannot represent.
     - model_agreement (the fault is caught there)
   * - 33
     - A follower whose Vsg is pinned to an NMOS Vgs carries 0.27 uA at sf and -20 C and
       21 uA at fs and 85 C, so BUF collapses in hold at ss_cold and at the sf skew.
     - blocks rows at a locked corner
     - The reference current stays the followers' floor. The boost only adds current above
       a threshold that the sensing copy passes at fs alone, and it grows only with that copy's current.
     - every locked row, signoff/wacsf_skew.toml
   * - 34
     - L = BUF - ΔV is 0.04 to 0.10 V at -FS, so no sink under L stays saturated while L
       hangs from the signal follower, and the knee in BUF is worth -55 to -58 dBc of third
       harmonic.
     - risks SFDR and model agreement
     - As case 27. L's knee now loads its own follower. The third harmonic fell from
       about -68 dBc to -85.3 dBc in scan mode and -76.8 dBc in low-power mode at tt.
     - levels, sfdr_scan, sfdr_lp, model_agreement
   * - 35
     - Going from 10 to 4 uA lowers the follower's Vsg by about 0.1 V, so a mode change
       moves BUF, G and L by about 0.1 V under any bias scheme that keeps the follower's
       density apart between modes.
     - recorded
     - The boost is off at tt, so the shift there is unchanged. At fs and 85 C, where it is
       on, the same addition in both modes narrows the shift (56 mV on BUF and 66 mV on OUT there, against 100 and 110 mV at tt).
     - levels, mode_level_shift in signoff/pending
   * - 38
     - Scratch runs at fs, 1.71 V, 85 C: scaling the follower's source 1.7 times left M1 at
       +0.032 V and SFDR at 47.6 dB, and 1.7 times at tt would put low-power power at
       41.2 uW.
     - shows the size of the fix
     - The boost gives 2.04 uA into the VBPI diode at fs, 1.71 V, 85 C, 16 uA more in each
       follower, and nothing at tt, where it costs only its sensing copies' 0.6 uA.
     - signoff/wacsf_skew.toml, power


A third review ran the circuit with the boost and L's own follower at ten more process,
supply and temperature points, with 20 mismatch samples at each skew and on other records
of the model. A reading of the amended plan then summed lone-device operating points at
the skews, and a scratch run tried the wider output sink alone. Their cases follow. The
figures in the last column come from the extracted core at the corner named, in the CI
run on commit 27f826c, or from make crossings, the 20-point sweep and the scratch runs
that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - At fs, 1.71 V, 85 C over mismatch samples 11 to 30, M1's margin had a worst of
       0.075 V, and that sample read 54.8 dB of SFDR in scan mode.
     - blocks the SFDR row at a process skew under mismatch
     - The fold bias lowers X to a few UT above the output sink's own Vdsat (case 52), and
       the boost's sampler copy is four units, which narrows the boost's spread under
       mismatch from 1.40 to 2.42 uA to 1.60 to 2.32 uA.
     - skew_m1_headroom_mc, 10 samples at fs_skew: least 0.161 V. sfdr_scan on samples 2
       and 3, the two with the least margin, reads 64.0 and 65.1 dB.
   * - 40
     - SFDR follows M1's margin at fs (60.2 dB at 0.122 V, 69.7 dB at 0.189 V), and the
       row held M1 only to 0.05 V.
     - a row that admits a near-miss
     - m1_headroom holds 0.15 V at the locked corners and skew_m1_headroom 0.2 V at the
       skews, both halves.
     - m1_headroom (least 0.251 V, ff_hot), skew_m1_headroom (0.208 V, fs_skew),
       sfdr_scan and sfdr_lp at fs_skew (67.8 and 67.3 dB, against 60.2 and 61.8 dB)
   * - 41
     - Power at fs, 1.71 V, 85 C was 181.8 uW in scan mode and 120.7 uW in low-power
       mode, and power was reported at tt alone.
     - low-power mode draws three times its typical power on an fs die
     - The boost keeps its size, and the margin comes from the bottom of the chain, so
       power at fs does not grow. doc/power.md gives power at every corner and skew at both
       supplies.
     - skew_power_scan and skew_power_lp (180.9 and 119.9 uW at fs_skew), make
       power-table
   * - 42
     - The output sink under X had 36 to 48 mV of Vds - Vdsat at the hot corners, and no
       row covered it.
     - risks gain and SFDR at hot corners
     - The sinks and the VBNO diode are eight times wider at the same current, and the fold
       bias keeps X above the sink's own Vdsat.
     - sink_headroom and skew_sink_headroom (least 0.054 V at fs, 1.89 V, -20 C in the
       20-point sweep, 0.0549 V at the fs_cold crossing)
   * - 43
     - levels read the P half alone, and its currents came from lone copies that draw
       their own mismatch.
     - a figure that misses its worst case
     - levels reads M1, the sink and BUF in both halves, and takes L's, the tails' and the
       followers' currents through 0 V sources in its own copy of the top level, which
       make check compares with spice/wacsf.spice. The boost and its sensor are the bias
       block's own devices.
     - levels, skew_m1_headroom_mc (the N half was the worse in 3 of 10 samples on the
       old circuit)
   * - 44
     - The model and the transistors were 0.67 dB apart in SFDR at tt but compared HD2 with
       HD3, and at -9 dBFS the model's HD3 read 13.6 dB low.
     - the agreement row compares different spurs and holds at one amplitude
     - The model bench prints HD2 and HD3 of both records with their signed differences.
       The model's track time constant has fourth- and sixth-power level terms and its
       moving samples a fifth-order term, all fitted from the same 24 samples, so each
       harmonic follows the transistors from full scale to -9 dBFS.
     - model: HD2 +1.2 and HD3 -3.0 dB at tt (the HD3 goal of 2 dB stays open in
       signoff/pending with three attempts), within 1.5 dB at ss_cold and ff_hot; design
       notes (-9 dBFS)
   * - 45
     - CI took 33.7 min and 195 CPU-minutes on the review's machine, with the model bench
       and its fault as the critical path.
     - CI would not finish on a 2-core machine in 120 min
     - Shorter time steps where the design notes' tolerance checks allow them (function,
       phase, acq_lp, feedthrough, pedestal), each checked against a run ten times
       tighter. The 64-point records keep their settings.
     - the README's CI figures (854 s of wall clock and 78 CPU-minutes on 8 cores,
       commit 0f30f41, with 77 to 106 CPU-minutes in three earlier runs)
   * - 46
     - The kit's process Monte Carlo can't run this circuit.
     - recorded
     - Process spread is judged at the five process corners and the crossings.
     - make crossings, the 20-point sweep in the design notes
   * - 47
     - 60 uW in low-power mode at fs hot and 0.2 V of M1 margin contradict each other when
       the margin comes from the boost.
     - a target that contradicts another
     - The boost keeps its size, and power at fs may not grow.
     - skew_power_scan, skew_power_lp
   * - 48
     - A boost that grows with temperature has no power to grow into (36 uA more a
       follower for 78 mV).
     - a route that can't reach the target
     - The margin comes from the bottom of the chain.
     - skew_m1_headroom
   * - 49
     - The tail sink's compliance does not enter M1's margin, and the output sink's Vdsat
       of about 0.15 V let X fall only 57 mV.
     - the named routes fall short as written
     - The output sinks are 48 units and the VBNO diode 8 units (eight times wider), so the
       sink's Vdsat is 0.055 to 0.072 V at 85 C.
     - sink_headroom, skew_m1_headroom
   * - 50
     - A per-mode boost would move BUF by 0.24 V at a mode change at fs hot.
     - worsens the mode shift
     - The boost stays the same in both modes.
     - levels, mode_level_shift in signoff/pending
   * - 51
     - Power was judged at 1.71 V only, and the boost's sensor carried 0.73 uA against its
       0.75 uA threshold at ff, 1.89 V, 85 C.
     - recorded, a hazard for any change to the boost
     - doc/power.md gives both supplies. levels prints the sensor's current beside its
       threshold, and the four-unit sampler copy lowers the sensor to 0.62 uA there.
     - make power-table, levels (boost_sensor_ua, boost_threshold_ua)
   * - 52
     - X follows ncas - Vgs(M3), and ncas was two stacked lvt diodes, so a wider sink
       alone left M1 at 0.122 V at fs hot.
     - the named route falls short without the bias
     - ncas is one unit of M3 (W = 1, L = 0.5) over four sink units in triode, at about
       15 times M3's density, and M3 is 50 of the same units, so X sits a few UT above the
       sink's Vdsat at every process.
     - levels: X from 0.094 to 0.151 V over the 20-point sweep, within 6 mV over the five
       processes at each temperature. M1 0.208 V at fs_skew.
   * - 53
     - Read against the phase table, no document said how long the input must stay still
       after CLK falls; a multiplexer moving then is partly sampled.
     - a wrong held value
     - README and datasheet: still until 20 ns after CLK falls.
     - droop_mux
