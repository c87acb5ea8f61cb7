# Design failures met, with cause and fix

Each entry: what failed, why, what was changed. Figures name the run (bench and corner) that
showed them; "scratch" means a design run outside the sign-off configuration.

## gm_cell
1. **Output CM 60 to 370 mV low with a PMOS-diode CMFF mirror.** The first CMFF put the replica
   pair's drains on a PMOS diode, at VDD - |Vgs,p| = 0.41 V (pfet_01v8's long-channel |Vt| is about
   1.0 V at tt): the replica ran 9 % low and the CMFB pair's reference side had Vds below zero.
   Fix: fixed PMOS output sources, and the replica's current subtracted at the outputs through an
   NMOS mirror from node D, which sits at about 0.8 V (scratch AC/OP runs at tt).
2. **Degeneration units of W/nf = 0.625 to 1.25 um at L = 1 with nf > 1 stopped ngspice** ("Dsub is
   negative", fatal) in scratch runs without `ngbehavior=hsa`. Fix: each unit is its own instance
   (which also gives each unit its own mismatch draw).
3. **Cell noise 47 nV/rtHz (differential, 1 MHz) against a 20 nV/rtHz budget**; flicker noise
   of the small degeneration units and of the D mirror dominates below a few MHz (scratch .noise,
   run without signoff's `ngbehavior=hsa`; with it the same cell read 51 nV/rtHz).
   Attempt 1: units lengthened from L = 1 to L = 1.5 (same W/L): 39 nV/rtHz in the same scratch
   setting; the filter's noise row is still missed (noise bench, tt: 400 uVrms, then 440 uVrms after
   failure 6's fix). Attempt 2 is entry 24 below. Open.
4. **Common-mode oscillation at about 12 MHz, 0.5 to 1 V peak to peak, on the biquad nodes** when
   the D mirror was lengthened to L = 3 or 4 against flicker noise: the D node's pole fell into the
   CM loops (two inverting cells in a loop are positive feedback for CM). Fix: MND/MOP kept at
   L = 2 (scratch transient of the filter, tt, ss_cold and ff_hot: no oscillation).
5. **CM step overshoot 42 % (cmstep, tt)** on node pairs driven by three cells, whose CMFB loops add.
   Fix: CMFB pair narrowed from W = 20 to W = 4 (L = 1): 11.6 % (cmstep, tt).
6. **The cells ran out of current at the top codes at 1.9 V** (trim, tt at 1.9 V: code 31 gave a
   1.9 MHz "cutoff"): VCM is 0.555 VDD, so Vs and the main current rise with the supply, past the
   160 uA output sources. Fix: 200 uA output sources (trim, tt at 1.7/1.8/1.9 V: codes 11/10/10).

## bias_ref and bias_dist
7. Two series weak PMOS both gated by ENB left a floating node between them, which coupling drove
   to -9.9 V with false currents. Fix: the upper device's gate goes to VSS.
8. A start-up device from VP to VN held the two nodes equal at ss_cold, where |Vtp| + Vtn is about
   1.75 V, more than VDD: the reference stuck at 0.24 uA with start-up on. Fix: the start-up pulls VP
   to VSS.
9. Trapezoidal integration gave +-6 uA false supply-current offsets for microseconds after EN edges.
   Fix: the startup bench uses `method=gear`.
10. A 0.42 x 20 um pfet stopped ngspice at ss (BSIM4 "Pclm not positive"). Fix: L = 15.
11. After EN rose, the start-up node X recharged too slowly. Fix: X is precharged high in
    power-down (MXP), and ME cuts the start-up path while EN is low.

## tune_dac
12. At ss_cold, VTUNE near 0.99 V left both halves of each transmission gate near threshold with the
    n-well at VDD: code 0 took over 2 us to settle. Fix: each selector's PMOS well on its output
    (0.53 us).
13. Wider TG PMOS (W = 8 or 16) settled slower, through junction capacitance that only ITUNE charges.
    Fix: W = 5 PMOS, W = 0.5 NMOS.
14. A 2.85 um wide string added poly-to-substrate capacitance (0.65 us). Fix: 1.41 um pairs (0.55 us).
15. Minimum-length inverters leaked 0.4 uA at ff_hot in power-down. Fix: L = 0.5 on the inverters and
    pull-downs (66 pA).
16. With gm_cell's degeneration units at L = 1.5, VTUNE's load is about 2.9 times the first
    estimate: VTUNE settles to 1 mV in 0.95 us at tt (tune_dac_dc). Open: the wake-up rows judge it.

## Measurement code, benches and the sequencer
17. `meas::cross_3db` read a fourth-order cutoff 0.6 % low on a 20-points-a-decade grid (a straight
    line in log f through the bend). Fix: a cubic through the four nearest points, and the
    half-power level 10 log10(2) dB; four Butterworth test cases caught it.
18. Tests appended after `cleanupTests` ran outside tcltest's totals, and `tests/all.tcl` counted
    three failing cases as passed. Fix: the cases moved before `cleanupTests`, and `all.tcl` also
    counts each `==== NAME FAILED` header.
19. The mc bench's AC run after its transient gave no response (-521 dB): a PWL enable source's DC
    value is its value at t = 0, so the operating point was the power-down one. Fix: the enable
    sources carry a DC value of their awake level.
20. Icarus saw no reset until the first clock edge at 25 ns, leaving cm_hold low at power-up: ivlng
    passes an input only when it changes. Fix: the power-on reset falls at 75 ps.
21. The Icarus shim of d_cosim stopped the function bench with "time reversal" at ready's edge
    (ss_cold, ff_hot): ngspice rejected a step across one of the shim's output events. Fix: READY, a
    measurement node, gets 2 ns edges into 100 fF; the message still appears, so the function bench
    notes it and checks instead that BIAS_EN, CM_HOLD and ready hold their awake levels over its
    window (function bench, ss_cold: -0.49 dB, 49.4 dB).

## Found in the sign-off run of this release, not mended yet (in signoff/pending)
22. The output CM of the filter's nodes sits +12 mV (tt), -13 mV (ss_cold) and +50 mV (ff_hot) from
    VCM (wakeup bench, cm_final_err_mv): the CMFF replica is set for tt and the CMFB gain, kept low
    for the CM loops' phase margin, does not take out the corners' spread. At ff_hot the wake-up
    row has no value.
23. VTUNE is a string tap of tens of kohm loaded by 16 degeneration gates: the CM release of the
    wake-up and a CM current step both kick it through the gates' capacitance, and it recovers in
    about 0.3 us (wakeup: 20.5 mV at ready at ss_cold; cmstep: 79 % at ss_cold from the slow tail).
    A VTUNE buffer is the planned fix.
24. Noise attempt 2: the per-device .noise summary (scratch, with `ngbehavior=hsa`, tt) put MOP's
    flicker first and MPP's thermal noise next. Fix: 1 kohm of res_high_po under MPP/MPN and MOP/MON,
    with matching resistors under MPB, MPD and MND: cell input noise at 1 MHz from 51 to 40 nV/rtHz,
    filter noise from 440 to 361 uVrms at tt (sign-off run). 2 kohm under MOP halved its share again
    but cut the CM loop gain so that the output CM drifted +-60 mV over the codes. Open (pending).
25. At ss_cold with 1.9 V (the dc_gain row's supply combination) the trim finds no cutoff: IREF, and
    so the output sources, are at their lowest while VCM = 0.555 VDD raises the main current. Open
    (pending, dc_gain).
26. The cutoff spread under mismatch is 2.39 % against 1.5 % (mc, 30 samples, tt): the reference's
    current sets ITUNE and so fc one for one, and its pair and mirror are far from 0.4 %. The bias
    cells' mirror units had been mult= copies, which share one mismatch draw and so read a smaller
    area than drawn; they are now fingers of one device. Open (pending, cutoff_mismatch).

## Second cut: corners, mismatch and the drawn cell

Entries 23 to 26 above were mended in this cut by the VTUNE driver (23), the k = 1.35 cell with
replica-tracked output sources (24, 25) and the larger reference (26); the figures of the fixes
are in `doc/design_review.rst`.

27. **bias_ref start-up of 2.5 us at ss_cold** once its pair and mirror were enlarged to 100 um2 or
    more for sigma(IREF): the loop's slow mode is gate area against current. A level-shifted PMOS
    diode made it 2.1 us and the loop three times more sensitive to mismatch. Fix: degenerated
    PMOS mirror and a 13.3 uA core with eight 300 um2 NMOS units (startup bench: 0.45 us at
    ss_cold, sigma(IREF) 0.55 % over 30 samples, bias_mc). Still over the 0.3 us budget.
28. **Start boost of the bias lines hung half on for 0.5 us** when its sensor threshold was 85 % of
    the line current, and a 2/0.5 boost device spiked ITUNE to 100 uA. Fix: threshold at 65 %,
    boost devices 1/0.5 (bias_settle, ss_cold: ITUNE within 1 % at 0.65 us).
29. **tune_dac bench hang: the tap driven to 10 V** by an ideal ITUNE source once the string was cut
    at power-down. Fix: the bench feeds ITUNE from a PMOS mirror with real compliance.
30. **VTUNE driver wake-up of 0.85 us**: its bias came from VCM, and its first stage slewed 1 V
    through the Miller capacitor. A boost triggered from the fold node rang in a limit cycle.
    Fix: bias from VDD through a switched resistor, a small comparator that helps only while the
    tap is 30 mV above VTUNE, and a tail below the PMOS source current (at ss_cold both fold
    nodes had collapsed, 0.68 us). tune_dac_dc: 0.24 us to 1 mV after ITUNE at ss_cold.
31. **gm_cell sink resistors of 10, 3.1 and 2.2 kohm** (against output-device noise) limited the
    sinks below the source current at the top codes: the filter latched (node A low, B high) or
    oscillated in CM. Capacitors from the outputs to D made ss_cold unstable, and sinks at
    L = 1.5 overshot 40 % at ss_cold. Kept: 1.8 kohm and L = 1. The output devices' noise share
    stays near 61 % (pending).
32. **Latched operating point at the top of the VTUNE range at 1.7 V** (tt above 1.75 V, ss_cold
    above 1.55 V, VTUNE sweep of the two biquads with ideal bias). Those VTUNE values lie beyond
    each corner's top code (tune_dac_dc: 1.55 V at tt, 1.32 V at ss_cold).
33. **Metal3 minimum area** (Magic and KLayout DRC) on spines of nets with a single track.
    Fix: every spine at least 0.6 um long.
34. **The first cut's 79 % CM overshoot at ss_cold was a measurement fault**: the old cmstep took
    the last sample of a still-drifting node as final, at the typical code. The command bench at
    the trimmed code, with final taken after the tail settles, read 4.7 % on the first-cut cell
    at ss_cold (cmstep, scratch run on the first-cut tree).
35. **mc gave no cutoff in 29 of 30 samples** (sign-off run): the AC's operating point failed
    Newton, gmin and source stepping, and ngspice's fallback, a transient operating point, takes
    each PWL source at time 0, where BIAS_EN is low, so the macro sat in power-down (-334 dB).
    Fix: benches/mc.sp holds BIAS_EN high and CM_HOLD low from t = 0 before its AC (alter of
    the PWL sources). The trim search's decks have static enables and were not affected.
36. **With the cells extracted the cutoff fell about 5 % and Q1 rose to 0.589** (two biquads with
    ideal bias, tt, VTUNE 1.288 V): the drawn cells' wiring loads biquad 1's node A most. Fix: the
    MIMs refitted in three AC runs with the extracted cells (Q1 0.541, Q2 1.308, both f0 at
    10.0 MHz); butterworth row 0.05 dB at tt afterwards (a sign-off run during this work).
37. **gm_cell_in with a 3 % core over-centred the DC gain**: +0.32 dB at VCM against -0.22 dB with
    equal cells (trim bench, tt, extracted); the core's current and CMFF move with it, so 3 % of
    width gave about 6 % of g1. Fix: a 1.5 % core.
38. **CM step overshoot of 24.5 % at ss_cold with the extracted cells** where the schematic cells
    read 17.1 % (cmstep, CMFB pairs W = 4): biquad 1's node A, loaded by three cells' CMFB, rings
    more once the cells' wiring capacitance is in. CMFB pairs at W = 3 read 20.65 %. Open
    (pending, cm_stability, three attempts).
39. **Sequencer counts sized from the three corners (N_CM = 8, ready at 1.33 us) were 1.10 times
    the slowest VTUNE settling found at the crossings** (1.21 us to 1 mV at ff, 85 C, 1.7 V, high
    R and C; make crossings). Fix: N_CM = 11, ready at 1.48 us.
40. **The planted CMFB fault was no clean catch**: with the CMFB pairs left out, cm_shift reads
    11.95 mV/uA at tt (limit 10), but at ss_cold the node pairs latch, the trim search finds no
    cutoff and cmstep ended in an error, which the faults check counts as a crash, not a catch.
    Fix: cmstep steps a filter that no code trims at the typical code, with a note; the faulted
    filter then reads 8.64 mV/uA at ss_cold and 8.99 at ff_hot (code 31), and the row fails at tt
    (cmstep on patched copies at each corner).

## The model, the sequencer's bench and flow
41. **The noise bench read no density once it ran inside the trim search's ngspice session**
    (noise, tt): a session numbers its plots across analyses, so the spectrum of the first noise
    run after four AC runs was not `noise1`. Fix: the density is read from the plot before the
    integrated noise (`setplot previous`); 244.67 uVrms at tt, as in the run on its own.
42. **The OpenROAD flow hung in Yosys's abc** with TERM unset or dumb (as CI runs it) and a long
    TMPDIR. Fix: `make flow` and the seq_flow bench set TERM=xterm and TMPDIR=/tmp for the flow.
43. **The kernel killed an ngspice run for memory** in a scratch sign-off run with the trim search
    in a session: each bench kept its idle session (1.5 to 2 GB with the extracted cells) beside
    its main run, so eight benches held sixteen macros. Fix: a batch run ends the bench's session
    first, and the model benches take their transistor noise while the session is still open.
44. **make model-records gave no record at ss_cold**: the bench reached signoff's 30-minute limit,
    because each of the 32 codes of the fixture sweep needs a 45 s operating point at ss_cold.
    Fix: KLU for the fixture's operating points (46); the ss_cold records then ran in 17.5 min.
    That run was made with KLU set for every simulation, the trial of 46; KLU now stands in the
    fixture and trim decks only, and the model's own small decks run on Sparse.
45. **A printed value cut by an ngspice note** (make model-records, ss_cold): a batch run's stdout
    reached the bench through a pipe in blocks, and a note on stderr ("Note: Starting dynamic gmin
    stepping") landed inside `gm_in_c29 = 4.4970...`, so the bench stopped on an unparsed number.
    Fix: batch runs write stdout line by line (stdbuf -oL), as the sessions already did.
46. **CI at 37 minutes against the 30-minute aim** (CI of the previous landing): each AC and noise
    run of the macro begins with an operating point of 20 to 30 s, in which Sparse's Newton
    iteration and dynamic gmin stepping fail before true gmin stepping converges; the model
    fault's three corners run one after another. Fix: KLU in the trim session and the cell
    fixture (operating point and AC in about two thirds of the time, figures equal to nine digits
    at tt; the model bench at tt from 7.4 to 4.0 min); noise stays on Sparse, as ngspice 45 has no
    noise analysis under KLU. KLU as the configuration's option for every run made the two-tone
    transient slower (its first 0.3 us: 73 s on Sparse, not done after 180 s on KLU), so the
    transients stay on Sparse. The sign-off run's
    faults took 10 min instead of 20; its spec rows still take 22 min, most of it transients.
47. **A cheaper bias check hid the CMFB fault**: to save one operating point per code, the trim
    search judged the bias chain by the AC gain at 1 kHz instead of VTUNE and VCM. The filter
    without its CMFB latches at the typical code, so the search stopped there as if the bias had
    not started, cmstep stepped the latched filter, and cm_shift read 8.55 mV/uA: the fault was
    no longer caught (scratch sign-off run). Fix: the operating-point check is back.
48. **Biquad 1's node A overshot 20.77 % after a CM step at ss_cold** (cmstep, extracted cells,
    CI of the previous landing). Three cells' CMFB act on a node with about 2 pF of CM
    capacitance, so its CM loop crossed unity at 26 MHz, close to the D pole (about 40 MHz with
    the extracted wiring on D); a current step into such a loop overshoots even at 62 deg of
    phase margin, because the D pole appears as a zero of the node's CM impedance. Fix: g2 and g3
    each sense one side of node A (four CMFB pairs on A instead of six), and part of every node's
    MIM goes from each side to VSS at the same differential value (A1: 843 fF a side). cmstep,
    extracted: 5.64 / 7.15 / 4.41 % at tt / ss_cold / ff_hot; cmloop at ss_cold: A1 crosses at
    16.6 MHz with 80 deg.
49. **The node pairs' CM under mismatch reached 18 mV at 3 sigma** (output pair, -4.3 +- 4.5 mV;
    scratch operating points with mismatch, 12 fixed seeds, tt, schematic cells), against +-10 mV.
    The CMFB pairs at W = 3 gave the B nodes' loops too little gain against the cells' current
    errors. Attempt 1, kept: W = 8 (1.5 times the loop gain; cm_shift 7.2 to 4.5 mV/uA at
    ss_cold): 3 sigma bounds -10.6 to 7.8 mV (b1) and -11.4 to 9.2 mV (a2) over 14 samples.
    Attempt 2: tails at twice the current with g1's pairs held at balance, so that node A's loop
    keeps its crossing: b1 improved (sigma 3.1 to 2.3 mV on the same seeds) but a2 worsened
    (3.4 to 4.5 mV) and A's CM sat 8.7 mV low at ss_cold. Attempt 3: pairs at W = 16, L = 4
    (half the pairs' offset): the spread did not move, so the pairs' own offset is not the
    dominant term. The row is judged by mc on the extracted cells.
50. **MNY left saturation at ss_cold** (VBP 0.122 V against Vdsat 0.102 V at the trimmed code,
    0.103 V against 0.106 V at code 29), because the PMOS degeneration took 0.19 V of the supply.
    The sinks then carried half their typical current and the D pole slowed. Fix: every PMOS
    degeneration at 0.6 of its length (sources 1.0 kohm a half): VBP 0.190 V at the trimmed code
    and 0.158 V at code 29 (Vds 1.90 and 1.49 Vdsat; scratch operating points, schematic). The
    4:1 mirror still reads 3.79 at code 29 (5 % low), from MNY's channel-length modulation at
    0.16 V against MNX's 0.7 V.
51. **The CMFB-removed fault could not be extracted** once the pairs sensed through SENP and SENN:
    the patch took MA1 and MB1 out of the layout, the only shapes on those ports, and every row
    failed as not measured. Fix: the fault leaves out MA2 and MB2 (the pairs' D side) instead,
    which removes the same feedback. With it the node pairs sit 320 to 430 mV below VCM at
    ff_hot, and cmstep prints no cm_shift figure.
52. **CI cost 186 CPU-minutes** (R27), most of it in transients bound by their maximum step and in
    the trim search that every bench repeats. Cuts, each run old and new on the same circuits
    (extracted cells) with every figure moving by less than its resolution:
    - trim session: one operating point per code (keepopinfo); the AC files of codes 16, 17, 21
      and 22 are byte-equal to the old search at tt and ss_cold;
    - function: window of one 1 MHz cycle from 2 us, transient to 3 us: gain_1mhz_db
      0.0949688 to 0.0949687 (tt), 0.0795969 to 0.0795971 (ss_cold), unchanged at ff_hot;
      rej_40mhz_db unchanged at the three corners;
    - im3: window from 1 us after CM_HOLD falls, transient to 3.8 us, then a 2 ns maximum step:
      im3_dbc -66.9320 to -66.9346 dBc (tt), -64.5274 to -64.5292 dBc (ss_cold); CPU at tt
      1161 to 334 s;
    - wakeup: transient to 2.5 us after en, then a 2 ns maximum step: t_wake_us 1.47611 at
      ss_cold either way, cm_err_at_ready_mv 0.00633 to 0.00633 mV (ss_cold), ready and power
      figures within 2e-6 at tt, ss_cold and ff_hot; CPU at tt 615 to 368 s;
    - mc: the AC after the transient on KLU (33 s instead of 72 s a sample), fc_mhz equal to six
      digits over two samples at tt;
    - trim: the +-20 mV input-CM runs sweep 1 kHz only, gain_dc_db equal to twelve digits.
    The timings were taken on a loaded machine (load 6.5 to 7 on 8 cores); the CI log of this
    landing gives the real figure.
53. **The bias blocks ran out of headroom at the supply's low end** (optable, the earlier bench
    run): at ss_cold, 1.7 V, tune_dac's MBNC sat at Vds 0.133 V against Vdsat 0.146 V (its ratio
    0.42 for 0.5), MPA/MPB read 3.1 to 3.3 for 4 and MNO 8.8 for 6; at ff_hot, 1.7 V, bias_dist's
    ITUNE mirror MTU read 0.63 and MNB 1.38. Fix: tune_dac's bias mirrors built from one finger
    size per type (NMOS 4/6, PMOS 8/2) with a lower cascode gate and a VBN start kick, and
    bias_dist's NMOS copies at W/L = 1 and its ITUNE mirror at W/L = 256 (32 fingers of 16/2).
    Every tune_dac ratio is now within 2.4 % of drawn and every bias_dist and tune_dac device at
    1.9 Vdsat or more, except MTU at ff_hot, 1.7 V, code 29 (0.86 after attempts at 0.63, 0.84
    and 0.86): the code-29 tap sits within about 60 mV of VDD there, which no mirror size can
    fix. At 1024/4 the ITUNE mirror settled in 1.19 us at ss_cold and the ready_vtune row failed
    (3.36 mV), hence L = 2. Costs: IB settles 0.655 us after EN at ss_cold (0.633 before), the
    VTUNE driver's phase margin fell from 67.4 to 63.4 deg (ss_cold) and 54.7 to 53.6 deg
    (ff_hot), and the cutoff spread rose from 0.56 to 0.78 % sigma/mean (30 samples, tt).

## CM loops at twice the gain, and the hold on the kit's standard devices
54. **Node A's CM step overshot 21 % at tt once the CMFB pairs had twice their gm** (pairs of
    16/2 at 12 uA a device, cmstep on the extracted cells: a1 20.7 %, a2 21.4 %, cm_shift 2.64
    mV/uA on node B). Node A carried four sensing pairs (g1's two, one each of g2 and g3), so its
    loop crossed at twice the old frequency, near the cells' D pole. Attempt: g2 and g3 sensing
    VCM on both pairs, which left node A to g1 alone: 1.9 / 3.3 / 1.6 % at tt / ss_cold /
    ff_hot, but see 55 and 57.
55. **Node A's CM sat 9.9 mV below VCM at ss_cold** (cmstep, extracted, g2 and g3 sensing VCM).
    The tails ran 6 % under MNT, whose drain sat at its gate while theirs sat under the pair, and
    at twice the tail current the missing current was twice as large. Node A gathers three cells'
    errors for one cell's loop gain. Fix: MNT's drain held under MXT, a replica of one pair at
    balance with its gate on VCM, so that MNT sees the tails' Vds, and RPD re-centred to 12.40 um
    (the bias_dist-style headroom procedure now reads a reference held under a replica). CM at
    rest afterwards within -1.7 .. 3.5 mV at the three corners.
56. **The output pair's CM step overshot 21.4 % at ss_cold** (cmstep, extracted, after 55). The
    output node carried 0.89 pF of grounded MIM and the 1 pF load a side, the smallest CM
    capacitance of any node, so its loop crossed nearest the D pole. Fix: biquad 2's node B on
    grounded MIMs at the same differential capacitance (wb 5.00, gb 30.40 um): 8.1 % at ss_cold.
57. **With g1's CMFB alone on node A its CM under mismatch was twice node B's** (mc, 30 samples,
    tt, extracted: a1 -8.4 .. 8.9 mV, a2 -10.5 .. 10.6 mV at 3 sigma, b1 -3.9 .. 4.6 mV). The pairs
    of g2 and g3 still inject their offsets into node A while adding no loop gain, and three
    cells' current errors meet one cell's loop. Attempt: g2 and g3 sensing one side each again
    with biquad 2's node A on grounded MIMs (wa 5.00, ga 50.43 um): a2 stable (5.4 / 6.7 %) and
    every pair within 1 mV of VCM at rest, but biquad 1's node A, whose MIM is nearly all
    grounded already, overshot 20.1 % at tt and 25.4 % at ss_cold. Fix: gm_cell_in, which is g1
    only, keeps the CMFB at half (8/2 pairs at 6 uA, MPD 7/12, MPT 1/12, RPD 14.20 um), so node
    A's loop has one and a half times node B's gain (schematic scratch at ss_cold: 9.4 % against
    19.2 % with full pairs). cmstep, extracted: worst overshoot 10.7 / 13.8 / 9.1 % (a1),
    cm_shift 2.56 / 2.20 / 2.82 mV/uA, cmloop 72.1 / 69.0 / 73.9 deg at tt / ss_cold / ff_hot.
58. **Two weak-CMFB faults printed no cm_shift figure.** Pairs and MXT at four times their
    length in both cells: node A 10.6 mV (tt) and 16.4 mV (ff_hot) above VCM, so cmstep
    withheld its figure; pairs and MXT at a quarter of their width in both cells: a1 12.6 mV
    above VCM at ff_hot. The long pairs change the systematic offset from their unequal drain
    voltages, which RPD had centred, and node A gathers it from three cells. Kept: the quarter
    width in gm_cell only (5.19 / 4.39 / 5.75 mV/uA, every pair within 8.3 mV of VCM).
59. **A mismatch run and two optable runs ran the machine out of memory.** signoff runs eight
    mismatch samples at once, each near 1.8 GB, and the kernel killed one optable session
    (ff_hot, 1.7 V), which failed as "ended before its commands did". Nothing was wrong with the
    circuit; the run was repeated alone.
60. **The CM_HOLD gate was built from low-Vt devices**, which the device list does not allow
    (R36). A pfet_01v8 of 56/0.15 reads 59 to 2.4 kohm at ss_cold over VCM of 0.90 to 1.05 V with
    its n-well at VDD, and 5.1 to 0.57 kohm with it on VCM (scratch decks of single devices).
    Fix: MSEQP, a pfet_01v8 of 160/0.15 in n-wells of its own on VW, which follows VCM while EN
    is high, beside an nfet_01v8 of 14/0.15 (1.04 kohm at ss_cold at 0.93 V, 0.36 kohm at its
    1.00 V VCM). 240 um moved the trimmed code up by two, and L = 0.18 doubled the resistance.
    Attempts at the well's tie, judged by the largest forward bias of the switch's junctions over
    power-down and wake-up (wakeup bench, hold_junction row, at most 300 mV), on the cells before
    the CMFB was doubled: wells straight on VCM, 779 mV at power-down at ss_cold (VCM falls in
    30 ns, the pairs in 80 ns); VW floating in power-down, 413 mV (HOLDB's falling edge pulls VW
    down through MSEQP's gates); VW lifted to VDD in power-down (kept), 114 mV at ss_cold but 405
    and 385 mV at tt and ff_hot (VW's charge kicks VCM up at wake-up); PMOS and then NMOS ties to
    the pair in power-down, 355 and 364 mV (too weak near 1 V at ss_cold); the NMOS ties with
    HOLDB the NAND of CM_HOLD and EN, 357 mV at wake-up. On the cells with the doubled CMFB,
    whose pairs and replica load VCM more, the kept design reads 63 / 113 / 72 mV at tt / ss_cold
    / ff_hot. A long MWP (0.42/4, 0.42/1, 0.42/0.5) kept the junctions under 125 mV but left
    VTUNE 2.5 to 5.8 mV off at ready at ss_cold (ready_vtune row, at most 1 mV), and was dropped.
    Costs: 85 fF more a side a cell, the trimmed codes up by one, and 0.73 uA of power-down
    current at ff_hot (was 0.074), through MWP from VW at VDD to VCM at VSS.
61. **Slow devices at 85 C and 1.7 V with R and C high missed the cutoff row**: code 31 gave
    9.746 MHz (trim bench at the corner ss_hot, extracted cells), and 10.086 MHz at 1.9 V. Slow
    devices run hot need the most overdrive (0.91 V at code 31, against 0.42 V at ss_cold's code
    21), the range's top only served them at 1.8 V, and at 1.7 V the tap of code 31 put the ITUNE
    node 98 mV under VDD, where bias_dist's MTU left saturation and the string current fell 4 %.
    The sign-off corners and crossings never trimmed slow devices hot. The same string serves
    ff_hot in a fixed ratio of 1.22 in overdrive, so a higher top also lifts ff_hot's code-29 tap
    into the rail. Fix: more degeneration per volt, so the same g needs less VTUNE, with a
    steeper string below an unchanged code 29. Attempts, by the trim and optable benches:
    units W = 1.8 with 2.96 % a code (0.351 to 0.866 V at tt): ss_hot at code 28 (10.011 MHz),
    but code 29's overdrive rose 3 % and MTU read 0.80 and 1.38 Vdsat at ff_hot, 1.7 and 1.9 V
    (0.86 and 1.65 before), dropped; W = 1.85 with code 29 held and 2.9 % a code: ss_hot at 28
    (10.06 MHz), MTU 0.87 and 1.66, but ff devices at -40 C and 1.9 V with R and C low trimmed at
    code 2, the end of the trim_code row; W = 1.85 with code 29 held and 3.0 % a code (0.335 to
    0.841 V, kept): codes 3 (ff_cold_lowrc_hv) to 28 (ss_hot). Cost: ss_cold now trims at
    0.385 V of degeneration overdrive (0.381 V at 1.9 V), under the 0.4 V floor, against 0.416 V
    before (scratch operating points); the dc_gain row there reads +0.34 and +0.36 dB.
62. **The wider degeneration squeezed MNY at the top codes.** With units of 1.85 um the cells
    draw more current at code 29, VBP fell to 0.137 V at ss_cold, 1.7 V, and gm_cell_in's MNY
    read 1.23 Vdsat at the positive peak (optable), against 1.39 before; the source_headroom row
    was already missed and must not get worse by more than a tenth. Fix: MNX and MNY with fingers
    of 8/4 instead of 4/4 (W = 64 and 256, the same rows of the layout): 1.64 Vdsat at rest at
    code 29 against 1.25, and the 4:1 mirror reads 3.76 against 3.73 (scratch operating points,
    schematic cells).
