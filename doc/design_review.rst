Design review
=============

Mentune's plan was reviewed six times: the plan itself (R1 to R9), the landed first cut (R10 to
R17), the revised plan (R18 to R22), the released design (R23 to R30) and the work planned from
it (R31 to R35), and the release work (R36 to R45, of which R36 to R38 are built here); R28 and R29, the cell's layout, are not built yet and stand in signoff/pending. A second reading of the plan added two cases of its own
(S1, S2). Each finding below was shown by a worked case or a run; the table gives its severity,
the fix built into the design and the test or run that covers it, with that run's figure.

Unless a row says otherwise, figures of R1 to R22 come from ``signoff run signoff/mentune.toml`` as run by
``.ci/run`` on a clean clone on 2026-12-24 (the release commit of that step), and figures of R23
to R35 from ``signoff run signoff/mentune.toml`` on the circuits of that landing (2026-12-25), and
figures of R36 to R38 from ``.ci/run`` on a clean clone of 81fa0fc (2026-12-25, this landing's
circuits), with both transconductor cells extracted from their layout (``parasitics = "c"``) and
every other block simulated from its schematic, at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
R and C high) and ff_hot (ff, 1.9 V, 85 C, R and C low), each at that corner's own trim code.
Crossing figures come from ``make crossings`` (section 2) and the per-block mismatch split from
``tools/mc_split.tcl`` on the 30 samples of the sign-off run (section 3); the 300-sample run
(``make mc300``, 2026-12-24) gives 0.610 % and 3.94 mV, split in ``doc/datasheet.md``, section 8.

1. Review table
---------------

The severities are: high (a locked row fails or the circuit stops working), medium (a row is
met only by chance or at one corner), low (a figure or a bench misleads).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - R1
     - VTUNE referred to ground instead of the degeneration's source: at one code fc spans 0.67x to 1.5x over corners, more than the string reaches.
     - high
     - tune_dac stacks its string on a replica half-cell (input device at VCM, degeneration units on VTUNE), so the overdrive is ITUNE x R_tap.
     - trim_code row: codes 16 / 21 / 9 at tt / ss_cold / ff_hot; crossings 5 to 28 (section 2).
   * - R2
     - The bias chain sets the cutoff spread: sigma(IREF) of 2 to 4 % moves fc one for one.
     - high
     - Reference pair and mirror of 300 um2 units with degenerated 70.6 / 68.2 / 72.2 degOS mirror (bias_ref), ITUNE mirror of 1024 um2 (bias_dist).
     - cutoff_mismatch row: 0.56 % sigma/mean over 30 samples (limit 1.5 %). bias_mc: sigma(IREF) 0.55 % (30 samples), 0.63 % (100); sigma(ITUNE/IREF) 0.35 %.
   * - R3
     - Offset roll-up of eight cells: sqrt(8) x 2.5 mV, 7.1 mV at the output.
     - medium
     - Cell offset budget 1.4 mV with large output sources in halves and their own resistors.
     - offset row: 4.08 mV sigma over 30 samples (limit 8). Cell alone 1.34 mV over 60 samples (gm_cell_mc deck, tt).
   * - R4
     - The constant-gm current spreads 6 to 16 uA, not +-25 %.
     - medium
     - IREF left uncompensated; mirrors and sources sized for both ends; the cell's output sources follow a replica of the main current.
     - startup bench IREF: 10.0 / 6.15 / 16.0 uA (tt / ss_cold / ff_hot at 1.7 V); crossings 6.15 to 16.0 uA.
   * - R5
     - Headroom at ff, 85 C, 1.7 V: sources in triode, cell gain 20 dB, 0.8 dB loss a biquad.
     - high
     - Output 70.6 / 68.2 / 72.2 degOS at L = 4 um, replica-set source current, VCM 0.95 V.
     - dc_gain row at 1.7 and 1.9 V: +0.11 to +0.35 dB; crossings at most +0.44 dB (ss_lowrc_hv). Cell DC gain 37.2 dB at ff_hot (gm_cell.toml).
   * - R6
     - The input cell's gain follows the input CM: +-50 mV gives +-1.3 dB.
     - medium
     - VCM exported; input CM range VCM +-20 mV; degeneration overdrive of 0.4 V or more lowers the slope.
     - dc_gain row, worst over VCM and VCM +-20 mV at 1.7, 1.8 and 1.9 V: +0.11 to +0.35 dB.
   * - R7
     - Start-up and wake-up benches would pass a stuck circuit.
     - high
     - startup prints no value unless the final IREF is in 5..18 uA; wakeup none unless the final CM is within 30 mV of VCM; tests of flat signals.
     - Planted fault bias_ref_startup_gate_grounded: caught by the faults check of the CI run; tcltest cases settle_time-5, first_above-3, step_response-6.
   * - R8
     - ready from fixed counts can precede settling.
     - high
     - Counts N_BIAS = 16 and N_CM = 11: ready at 1.48 us, 1.2 times the slowest VTUNE settling to 1 mV over corners and crossings (1.21 us at ff_highrc_lv).
     - ready_cm row: at most 0.006 mV; ready_vtune row: at most 0.015 mV. The crossings ran with N_CM = 8 (ready at 1.33 us): at most 0.43 mV of VTUNE error (ff_highrc_lv).
   * - R9
     - At ff_hot the trimmed degeneration nears saturation and IM3 degrades.
     - medium
     - Degeneration overdrive at the drain end of at least 0.4 V at every trimmed code (units W = 1.7, L = 3).
     - im3 row: -67.3 / -64.7 / -68.7 dBc (stretch row -50 met). Overdrive at trim 0.55 / 0.41 / 0.66 V (two biquads, ideal bias).
   * - R10
     - cmstep ran at the typical code and read a slow drift as overshoot; a cell without CMFB would read 0 %.
     - high
     - cmstep is a command bench at the trimmed code, from a settled operating point, with final taken after the tail and a steadiness check; it prints cm_shift_mv_per_ua, held by the project row cm_shift.
     - cm_shift row: 8.2 / 7.2 / 8.9 mV/uA (limit 10). Planted fault gm_cell_cmfb_removed: caught by the faults check of the CI run (cm_shift 11.95 mV/uA at tt; 8.64 at ss_cold, where no code trims and cmstep steps the typical code; 8.99 at ff_hot; cmstep on patched copies). cm_stability: see R13.
   * - R11
     - The wake-up chain is slow: VTUNE a high-impedance tap, mirror gates charged by 10 uA, node pairs parked at VDD in hold.
     - high
     - VTUNE driver (time constant 13 to 17 ns into 6 pF), start boosts on the bias lines and on each cell's 70.6 / 68.2 / 72.2 degOS bias node, CM loops running during hold.
     - wakeup row: 1.48 us at every corner (limit 2, budget 1.6); tune_dac_dc: VTUNE within 1 mV 0.17 to 0.24 us after ITUNE settles.
   * - R12
     - The output devices make most of the noise: the row needs k = 1.24 with no margin.
     - high
     - k = 1.35 (g = 337 uS), source and sink noise power cut by 53 % against the first cut.
     - noise row: 245 / 203 / 287 uVrms (limit 350, budget 320). The output devices' share is still 61 % (pending, gm_cell_output_noise_share).
   * - R13
     - Weak CM loops: node pairs +12 / -13 / +50 mV off VCM, and the DC gain leans on the error.
     - high
     - CMFB on every node pair with the sources following the main current, so the sinks carry only a margin.
     - Node-pair CM error within 5.4 mV of VCM (two biquads, ideal bias); wakeup cm_final_err_mv notes. cm_stability row: 13.2 / 20.8 / 13.7 % at tt / ss_cold / ff_hot; ss_cold is missed after three attempts (pending).
   * - R14
     - Cell DC gain 33 dB and input-CM slope leave no room for the DC gain row.
     - medium
     - Output 70.6 / 68.2 / 72.2 degOS at L = 4 um; degeneration overdrive of 0.4 V or more; each biquad's g1 is gm_cell_in, 1.5 % stronger, which centres the DC loss.
     - Cell DC gain 38.6 / 40.0 / 37.2 dB (gm_cell.toml, extracted); dc_gain row met (R5).
   * - R15
     - Typical code 8 of 31; top codes starve the cells at ss_cold 1.9 V.
     - high
     - String re-centred (typical code 16); sources follow the main current; VCM from the reference.
     - trim_code row 16 / 21 / 9; crossings 5 (ss_lowrc_hv) to 28 (ff_highrc_lv), all inside 2..29.
   * - R16
     - The offset row met only within its sampling error (7.74 mV).
     - medium
     - Cell offset 1.34 mV (budget 1.4).
     - offset row 4.08 mV over 30 samples; the 300-sample run (make mc300, 2026-12-24) gives 3.94 mV.
   * - R17
     - No per-block breakdown of the cutoff spread; the reference's pair is 14 um2.
     - medium
     - mc prints each sample's IREF, ITUNE, VTUNE, VCM and IB1..IB8 as notes; tools/mc_split.tcl splits the spread; the pair and mirror are 300 um2 units.
     - tools/mc_split.tcl on the 30 samples of the sign-off run (section 3): IREF 0.350 %, cells and capacitors 0.322 % of 0.56 %.
   * - R18
     - 40 dB of cell gain does not fit at ff, 85 C, 1.7 V.
     - medium
     - Target 35 dB there with the DC loss centred by gm_cell_in.
     - Cell DC gain 35.9 dB at ff, 85 C, 1.7 V (gm_cell_op deck, schematic); dc_gain row at ff_hot 1.7 V +0.12 dB.
   * - R19
     - A string fed from its top needs 1.8 to 2.0 V at ff, 85 C.
     - high
     - ITUNE steered into the selected tap through its own switch, the tap sensed through a second switch.
     - tune_dac_dc: ITUNE pin at most 1.63 V at ff_hot_lv (65 mV below VDD) and 1.34 V at ss_cold_hv.
   * - R20
     - An open-loop hold lets node A run to a rail.
     - high
     - CM_HOLD only equalises each node pair; the CM loops run during hold.
     - ready_cm row at most 0.023 mV; wakeup cm_err_at_ready notes of every node pair.
   * - R21
     - Re-centring alone does not keep the top codes alive at ss_cold 1.9 V.
     - high
     - VCM 0.95 V from a Vgs multiplier on the reference (0.93 to 1.00 V over corners, +-2.2 mV over 1.7 to 1.9 V).
     - dc_gain row at ss_cold 1.9 V met; crossing ss_cold_hv: code 20, 9.98 MHz.
   * - R22
     - The fc sigma roll-up gave the cells the wrong weight.
     - medium
     - Cell Gm sigma budget 0.4 %.
     - Cell Gm sigma 0.076 % over 60 samples (gm_cell_mc deck, tt); cutoff_mismatch 0.55 %.
   * - S1
     - Butterworth passband between 1 MHz and the cutoff is not held by any locked row.
     - medium
     - trim prints bw_dev_db; the project row butterworth holds it to 0.5 dB.
     - butterworth row 0.07 / 0.15 / 0.02 dB; planted fault biquad2_caps_swapped: caught by the faults check of the CI run at every corner.
   * - S2
     - Wake-up measured at the typical code rather than the code in use.
     - medium
     - wakeup and function call the trim search first.
     - wakeup at codes 16 / 21 / 9; crossings at their own codes.
   * - R23
     - The output sources lose their bias at ss_cold: MNY at Vds 0.122 V against Vdsat 0.102 V, the sinks at half their current, the D pole slow.
     - high
     - Every 70.6 / 68.2 / 72.2 degOS degeneration at 0.6 of its length (a source half 1.0 kohm), so VBP sits at 0.190 V at the trimmed code and 0.158 V at code 29 (ss_cold, 1.7 V).
     - MNY Vds/Vdsat 1.90 at the trimmed code and 1.49 at code 29 (was 1.31 and 0.97; operating points, schematic, ss_cold). Its 4:1 ratio reads 3.79 at code 29, 5 % low (pending, source_bias_mirror_ratio). optable rows: see R24.
   * - R24
     - optable asked for a removed device and printed nothing a row reads.
     - medium
     - optable takes its device list from the schematic netlists and finds each device in the extracted cells; rows source_headroom and swing_cm at ss_cold and ff_hot, 1.7 and 1.9 V.
     - source_headroom row: 1.39 (ss_cold) and 0.86 (ff_hot) at 1.7 V, 2.70 and 1.65 at 1.9 V, missed at 1.7 V and pending (MNY of gm_cell_in; bias_dist MTU at code 29). swing_cm row: 3.8 / 4.2 mV at ss_cold and 6.9 / 8.8 mV at ff_hot (1.7 / 1.9 V), met.
   * - R25
     - cm_shift passed the CMFB-removed fault at two corners; cmstep folded the VTUNE step into the CM overshoot and never checked the CM before a step.
     - medium
     - cmstep prints no overshoot or shift unless every node pair is within VCM +-10 mV before its step; VTUNE has its own figure and row (vtune_stability); cm_shift at most 7 mV/uA, from the worst met corner (5.68 at ff_hot) with margin.
     - Fault gm_cell_cmfb_removed (MA2 and MB2 left out): node pairs 320 to 430 mV below VCM at ff_hot, no cm_shift figure, so the row fails (cmstep on a patched copy; faults check of the CI run at every corner). cm_shift row 5.17 / 4.50 / 5.66 mV/uA at tt / ss_cold / ff_hot; vtune_stability row 3.5 / 0.003 / 10.0 %.
   * - R26
     - The CM_HOLD equaliser (nfet_01v8, W 1, L 0.15) never conducts near VCM.
     - high
     - Transmission gate of nfet_01v8_lvt (14/0.15) and pfet_01v8_lvt (56/0.35) with its own inverter; at most 339 ohm at every corner by hand check (R31).
     - hold row (every pair released 100 mV apart with CM_HOLD high, largest difference after 20 ns): 127.7 mV with the old switch at tt; 0.0001 / 0.0002 / 0.0001 mV at tt / ss_cold / ff_hot with the new switch (extracted cells).
   * - R27
     - CI cost 186 CPU-minutes, mostly transients and the repeated trim search.
     - medium
     - Transients cut to their windows with 2 ns steps where the figures allow, one operating point per trim code, KLU for the mismatch AC; each cut checked at tt and ss_cold, and at three corners for wakeup (doc/failures.md, 52).
     - Not met: .ci/run on a clean clone of d87599a took 57 min 54 s on 8 cores (324 CPU-minutes; spec rows 2388 s, faults 1045 s) against 20 minutes and 100 CPU-minutes; the new optable runs (four, each a trim search and about twelve operating points with gmin stepping) and cmloop came in with this landing (pending ci_time).
   * - R30
     - The CM loops were never designed as loops: node A's step overshot 20.8 % at ss_cold, and under mismatch the node pairs reached +-14 mV at 3 sigma.
     - high
     - cmloop breaks each node pair's loop at its CMFB sense; CMFB pairs at W = 8; g2 and g3 sense one side of node A each; part of each node's MIM goes to VSS at the same differential value (doc/failures.md, 48 and 49).
     - cm_stability row 5.7 / 7.1 / 4.5 % at tt / ss_cold / ff_hot (was 13.2 / 20.8 / 13.7); cm_loop_pm row 78.7 / 77.7 / 77.7 deg, DC loop gain at least 21 dB (A nodes) and 38 dB (B nodes); cm_mismatch rows, 3 sigma bounds over 30 samples: a1 -5.5 to 8.6, b1 -7.2 to 9.1, a2 -5.2 to 7.2, out -7.9 to 9.7 mV.
   * - R31
     - A plain transmission gate of nfet_01v8 and pfet_01v8 stays off at VCM at ss_cold.
     - high
     - Low-Vt devices after a hand check of Vt with body effect (in the schematic's note).
     - hold row at the three corners (R26).
   * - R32
     - Changed sources break the planted faults.
     - medium
     - The CMFB-removed fault rebuilt on the new generator and layout, leaving out MA2 and MB2, because a layout without MA1 and MB1 cannot be extracted (doc/failures.md, 51).
     - Faults check of the CI run: 5 of 5 faults caught (CI run of d87599a, faults check 1045 s): bias_startup, butterworth, cm_shift (the CMFB fault, no figure at every corner), model_butterworth and seq_tb; the layout D short by LVS in signoff/gm_cell.toml.
   * - R33
     - Headroom judged only at 1.9 V and at rest.
     - medium
     - optable at ss_cold and ff_hot, 1.7 and 1.9 V, at rest and at the +-125 mV output peaks.
     - See R24.
   * - R34
     - A release before the crossings are rerun.
     - medium
     - make crossings rerun on the released circuits before a release.
     - Not done in this landing: the crossings stand as run on the earlier cell, and crossings_released_cell stays in signoff/pending; the release is not tried before they are rerun.
   * - R35
     - Shorter benches checked at one corner can hide slow tails.
     - medium
     - Each cut checked at tt and ss_cold, wakeup and cmstep at three corners.
     - doc/failures.md, 52: t_wake_us 1.47611 us at ss_cold before and after; cmstep at 2.9 us against 4.65 us: overshoot within 0.006 % and shift equal at tt, ss_cold and ff_hot.

   * - R36
     - The CM_HOLD gate is built from nfet_01v8_lvt and pfet_01v8_lvt, outside the device list; a plain gate of nfet_01v8 and pfet_01v8 reads 36 kohm at ss_cold with its n-well at VDD.
     - high
     - MSEQP, a pfet_01v8 of 160/0.15 in n-wells of its own on VW, which follows VCM while EN is high and VDD while it is low, beside an nfet_01v8 of 14/0.15 (1.04 kohm at ss_cold at 0.93 V by hand check); every device of the netlists that make builds and of the layout script held to the list by tests/devices.test (doc/failures.md, 60).
     - hold row 0.00014 / 0.0029 / 0.00012 mV and new hold_junction row (largest forward bias of the switch's junctions over power-down and wake-up, at most 300 mV) 65 / 100 / 80 mV at tt / ss_cold / ff_hot; tests/devices.test failed on the low-Vt devices before the change and passes after; LVS of both cells (signoff/gm_cell.toml, SIGNOFF PASS).
   * - R37
     - The node pairs' CM had little margin: cm_shift 4.1 to 6.4 mV/uA against 7, 8.8 mV at the output peaks at ff_hot, 1.9 V, and 9.7 mV at 3 sigma under mismatch.
     - high
     - gm_cell's CMFB at twice its gm (pairs of 16/2 at 12 uA, tails of 80/2) with the tail reference held at the tails' Vds by a replica pair; gm_cell_in's CMFB at half of gm_cell's, so node A's loop has one and a half times node B's gain; biquad 2's node MIMs to VSS; MIMs recounted for the cells' added load (doc/failures.md, 54 to 57).
     - cm_shift row tightened to 3.4 mV/uA: 2.56 / 2.22 / 2.82 mV/uA at tt / ss_cold / ff_hot (was 5.17 / 4.50 / 5.66); cm_stability 14.5 / 16.3 / 13.7 % (was 5.7 / 7.1 / 4.5); cm_loop_pm 70.6 / 68.2 / 72.2 deg; cm_mismatch rows tightened to +-7.5 mV: 3 sigma bounds over 30 samples at tt a1 -4.9..5.3, b1 -5.7..5.9, a2 -6.0..7.1, out -6.1..7.1 mV; swing_cm 3.8 / 5.3 mV at ss_cold and 3.6 / 4.2 mV at ff_hot, 1.7 / 1.9 V, at the trimmed code and code 29 (was 3.8 / 4.2 and 6.9 / 8.8). make mc-cm, 3 sigma bounds at ss_cold a1 -6.0..3.7, b1 -6.0..4.9, a2 -7.0..5.4, out -6.3..6.1 mV; at ff_hot (at the untrimmed code 16, with the CM at rest near +2.8 mV) a1 -2.7..8.1, b1 -4.9..7.3, a2 -3.9..9.9, out -5.4..8.7 mV, beyond +-7.5 (signoff/pending).
   * - R38
     - The CMFB-removed fault is caught only because cmstep prints no figure.
     - medium
     - A second fault, gm_cell's CMFB pairs and their replica drawn with 2 um fingers instead of 8, which halves the pairs' gm and keeps D balanced; two other candidates left node A over 10 mV from VCM (doc/failures.md, 58).
     - Scratch cmstep on the patched copy (extracted): cm_shift 5.19 / 4.39 / 5.75 mV/uA at tt / ss_cold / ff_hot, every node pair within 8.3 mV of VCM, so the figure is printed and above 3.4; faults check of the CI run: cm_shift 4.39 to 5.74 mV/uA over the three corners, all three above the row, so the fault is caught with a printed figure; the CMFB-removed fault still fails the row with no figure, and 6 of 6 faults are caught.
   * - R46
     - ss, 85 C, 1.7 V, R and C high: 9.75 MHz at code 31.
     - high
     - Units 1.85 um wide; steeper string below code 29 (doc/failures.md, 61).
     - trim row, CI run of b208e80: ss_hot code 28, 10.065 MHz.

2. Crossings
------------

``make crossings`` ran each block's shortest bench at the six crossings of
``tools/crossings.toml``: ss at -40 C with 1.9 V (ss_cold_hv), ff at 85 C with 1.7 V (ff_hot_lv),
ss devices with low R and C at -40 C (ss_lowrc, 1.7 and 1.9 V) and ff devices with high R and C
at 85 C (ff_highrc, 1.7 and 1.9 V), 24 runs, all of which finished. Most runs used the extracted
cells with the CMFB pairs at W = 4 and the sequencer with N_CM = 8 (ready at 1.33 us), as before
the last two changes of this release; the trim and wake-up runs at ss_cold_hv were rerun with the
released W = 3 cells and N_CM = 11 (ready at 1.48 us). No block stopped working and no row was missed, so no corner was added; the
slowest VTUNE settling (1.21 us to 1 mV at ff_highrc_lv) set the sequencer's counts (R8). The CM
step bench (cmstep) was not run at the crossings.
The table below gives the figures of the rows that those benches feed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Trim code, fc (MHz)
     - DC gain (dB)
     - Butterworth (dB)
     - VTUNE at code 31 (V)
     - Wake-up (us)
     - At ready: CM, VTUNE (mV)
   * - ss_cold_hv
     - 0.49
     - 20, 10.00
     - +0.35
     - 0.18
     - 1.330
     - 1.48
     - 0.010, 0.020
   * - ff_hot_lv
     - 0.60
     - 10, 9.97
     - +0.12
     - 0.04
     - 1.623
     - 1.33
     - 0.053, 0.177
   * - ss_lowrc_lv
     - 0.40
     - 6, 10.03
     - +0.36
     - 0.05
     - 1.451
     - 1.33
     - 0.003, 0.006
   * - ss_lowrc_hv
     - 0.29
     - 5, 9.98
     - +0.44
     - 0.06
     - 1.455
     - 1.33
     - 0.000, 0.001
   * - ff_highrc_lv
     - 0.53
     - 28, 9.97
     - +0.09
     - 0.09
     - 1.598
     - 1.33
     - 0.060, 0.430
   * - ff_highrc_hv
     - 0.39
     - 27, 9.96
     - +0.10
     - 0.10
     - 1.655
     - 1.33
     - 0.008, 0.037

3. Mismatch split
-----------------

The split below comes from ``tclsh tools/mc_split.tcl`` on the 30 samples of the sign-off run
(tt, typical code). The cutoff's spread is taken apart by least squares on each sample's IREF,
ITUNE/IREF and VTUNE residual, and the offset by biquad.

::

    Cutoff spread over 30 samples at tt (sigma/mean, %), split by least squares on each sample's
    IREF, ITUNE/IREF and VTUNE residual (VTUNE less its fit on ln ITUNE):
      total                             0.558
      reference (IREF)                  0.350
      ITUNE mirror                      0.205
      tune_dac (replica, driver)        0.209
      cells and capacitors (the rest)   0.322
    Output offset over 30 samples (sigma, mV):
      total                             4.076
      biquad 1 (its output)             2.491
      biquad 2 (added)                  2.942

