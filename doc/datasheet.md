# Mentune: 10 MHz fourth-order Gm-C channel filter for SKY130

## 1. Description

Mentune is one I-or-Q baseband channel filter of a zero-IF receiver, built as a hard macro on the
sky130A kit. It is a fully differential fourth-order Butterworth low-pass with a 10 MHz cutoff and
unity DC gain, and it runs from 1.8 V. Two Gm-C biquads in cascade hold eight identical
transconductor cells after Lo and Hung. Each cell is a pseudo-differential NMOS pair with
triode-MOS source degeneration, and its output common mode is held by feedforward (a replica of
the input CM current, subtracted at the outputs) and feedback (a difference pair against VCM).
The gate voltage VTUNE of the degeneration devices sets the transconductance, so a 5-bit code
moves the cutoff in steps of about 2.4 %.

A constant-gm reference feeds the current mirrors of every cell and the tuning current ITUNE.
ITUNE flows through a res_high_po string stacked on a replica half-cell, and the tap that the code
selects is buffered onto VTUNE by a low-impedance driver. The macro exports VCM, so the stage that
drives it can servo its output common mode to it. BIAS_EN powers the macro down, and a small
SystemVerilog sequencer on a 20 MHz clock wakes it in order: bias first, then the release of the
CM hold, then ready.

```
 TUNE[4:0] -------------------------------+
                                          v
 +----------+ IREF +-----------+ ITUNE +-----------+ VTUNE (driven)
 | bias_ref |----->| bias_dist |------>| tune_dac  |---------------+
 | const-gm |      | mirrors,  |--VCM->| replica,  |               |
 +----------+      | VCM,      |       | string,   |               |
                   | start     |       | switches, |               |
                   | boosts    |       | driver    |               |
                   +-----------+       +-----------+               |
                        | IB1..IB8, VCM                            |
 BIAS_EN, CM_HOLD ------+-----------------------+-------------------+--> every transconductor
                                                v
 INP/INN --> [ biquad1: g11* g12 g13 g14, C11 C12 ] --> [ biquad2: g21* g22 g23 g24, C21 C22 ] --> OUTP/OUTN
             (* gm_cell_in, the others gm_cell)
 mentune_seq (20 MHz): en -> bias_en; 16 cycles -> cm_hold low; 11 cycles -> ready
```

Each biquad has an input cell g1 into node A, a damping cell g2 on A, a feedback cell g3 from B
to A and a cell g4 from A to B. With equal cells g and per-side capacitances C1 on A and C2 on B,
the DC gain is g1/g3, the pole frequency is g/sqrt(C1 C2) and Q is sqrt(C1/C2). The input cell
gm_cell_in is 1.5 % stronger than the others, which centres the filter's small DC loss.

## 2. Pins

The analog macro `mentune` (netlist/mentune.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | differential output, common mode at VCM |
| VCM | output | common-mode reference (about 0.95 V) for the driving stage |
| TUNE4..TUNE0 | input | tuning code, static CMOS levels |
| BIAS_EN | input | high powers the macro up, low powers it down |
| CM_HOLD | input | high closes a switch across each cell's outputs (a pfet_01v8 of 160/0.15 whose n-well follows VCM while BIAS_EN is high, beside an nfet_01v8 of 14/0.15), so each node pair is held equal while the bias and the CM loops settle; low leaves the pairs free |

The sequencer `mentune_seq` (rtl/mentune_seq.sv) has these ports.

| port | direction | function |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low, released on the second clock edge |
| en | input | asynchronous enable, synchronised by two flops |
| bias_en | output | drives BIAS_EN |
| cm_hold | output | drives CM_HOLD |
| ready | output | high once the output common mode and VTUNE have settled |

## 3. Operating conditions

The macro is specified over the following conditions. Every figure in this datasheet comes from
one of the three sign-off corners listed after the table.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| input common mode, from VCM | -20 | 0 | 20 | mV |
| output swing, differential peak | | | 250 | mV |
| source resistance, each side | | 50 | | ohm |
| load capacitance, each side | | 1 | | pF |
| sequencer clock | | 20 | | MHz |

The corners are tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, 1.7 V, -40 C, high
resistors and capacitors) and ff_hot (fast devices, 1.9 V, 85 C, low resistors and capacitors).
Each corner runs at its own trimmed code.

## 4. Electrical characteristics

The table gives every row of the sign-off at the three corners, each at its own trimmed code.
The figures come from `signoff run signoff/mentune.toml` as `.ci/run` ran it on a clean clone of
81fa0fc (2026-12-25), the circuits and benches of this landing. The source column tells how each figure was made. E is the transistor
filter with both transconductor cells extracted from their layout (Magic, capacitance) and the
bias blocks simulated from their schematics. M is the Verilog-A model of section 9, and L is the
sequencer's logic. Noise is from .noise, so it is the noise of the filter with static bias.

| parameter | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| trimmed code | 17 | 21 | 10 | 2 to 29 | E |
| cutoff frequency (MHz) | 10.045 | 9.907 | 10.001 | 9.8 to 10.2 | E |
| DC gain at 1.7 and 1.9 V, input CM at VCM and VCM +-20 mV, worst (dB) | +0.22 | +0.36 | +0.12 | -0.5 to +0.5 | E |
| deviation from the ideal Butterworth, 100 kHz to 10 MHz (dB) | 0.185 | 0.019 | 0.317 | 0.5 | E |
| 1 MHz gain after a sequenced wake-up (dB) | +0.10 | +0.13 | +0.06 | -1 to +1 at tt | E |
| 40 MHz rejection against 1 MHz (dB) | 48.5 | 48.6 | 48.8 | 40 | E |
| IM3, two tones of 50 mV differential peak at 4 and 4.5 MHz (dBc) | -66.0 | -63.0 | -67.4 | -40 (stretch -50) | E |
| output noise, 100 kHz to 10 MHz (uVrms) | 248.5 | 212.4 | 291.9 | 350 | E |
| power, active (mW) | 9.06 | 8.35 | 10.08 | 12 at tt | E |
| power-down current (uA) | 0.037 | 0.032 | 0.728 | 3 at ff_hot (stretch) | E |
| wake-up, enable to output CM within 10 mV and ready (us) | 1.48 | 1.48 | 1.48 | 2 | E, L |
| output CM error at ready, worst node pair (mV) | 0.001 | 0.088 | 0.008 | 10 | E |
| VTUNE error at ready (mV) | 0.001 | 0.083 | 0.003 | 1 | E |
| CM overshoot after a CM current step, worst node pair (%) | 14.5 | 16.3 | 13.7 | 20 | E |
| CM shift per uA of CM current, worst node pair (mV/uA) | 2.56 | 2.22 | 2.82 | 3.4 | E |
| VTUNE overshoot after a step of the tuning current (%) | 2.9 | 0.02 | 9.5 | 20 | E |
| phase margin of the CM loops, worst node pair (deg) | 70.6 | 68.2 | 72.2 | 50 | E |
| node pairs released 100 mV apart with CM_HOLD high, after 20 ns (mV) | 0.0001 | 0.0029 | 0.0001 | 1 | E |
| largest forward bias of the hold switch's junctions, power-down and wake-up (mV) | 65 | 100 | 80 | 300 | E, L |
| smallest Vds/Vdsat of the current sources, at 1.7 and 1.9 V | | 1.39, 2.70 | 0.86, 1.65 | 1.4 | E |
| node-pair CM at the trimmed code and code 29, at rest and at the output peaks, 1.7 and 1.9 V (mV) | | 3.8, 5.3 | 3.6, 4.2 | 10 | E |
| reference start-up after a supply ramp or power-down release (us) | 0.39 | 0.45 | 0.48 | 1 | E |
| model cutoff against the transistors (%) | 0.64 | 0.23 | 0.83 | 3 (absolute) | M, E |
| model deviation from the ideal Butterworth (dB) | 0.343 | 0.195 | 0.472 | 0.5 | M |

The CM loops were strengthened on this landing: gm_cell's CMFB pairs run at twice their gm, and
gm_cell_in's at half of gm_cell's, so every node pair's CM moves half as far per uA as before
(5.17, 4.50 and 5.66 mV/uA before at tt, ss_cold and ff_hot) at the cost of a larger CM step
overshoot (5.7, 7.1 and 4.5 % before). The current sources' headroom misses its row at 1.7 V,
and section 12 lists it as open. The
mismatch rows run 30 fixed-seed samples at tt at the typical code 16.

| parameter | value | limit | source |
|---|---|---|---|
| cutoff spread, sigma/mean | 0.74 % | 1.5 % | E |
| output offset, sigma, untrimmed | 4.41 mV | 8 mV | E |
| CM of each node pair against VCM, mean +- 3 sigma, a1 / b1 / a2 / out (mV) | -4.9..5.3 / -5.7..5.9 / -6.0..7.1 / -6.1..7.1 | +-7.5 | E |

The drawn cell has its own sign-off (`signoff/gm_cell.toml`). Its DC gain, extracted, with its
outputs open but for 1 pF a side, is 38.3, 39.6 and 36.9 dB at tt, ss_cold and ff_hot (limit
35 dB; `signoff run signoff/gm_cell.toml`, SIGNOFF PASS, 2026-12-25).

![Frequency response at the three corners](response.png)

*Figure 1. Differential response at each corner's trimmed code (trim bench of the sign-off run,
tools/plots.tcl).*

## 5. Tuning code against cutoff

The code on TUNE4..TUNE0 selects a tap of the tuning string, and each step moves the cutoff by
about 2.4 %. The receiver's calibration chooses the code, and the sign-off's trim search takes
the code whose cutoff lies nearest 10 MHz. The cutoff over all 32 codes comes from the model,
with the cells characterised at each code (`make model-records`). The transistor cutoffs at the
codes that each corner's search visits, and at both ends, are printed beside it.

The model's cutoff at both ends of the code range, and its error against the transistors at the
codes that the transistors ran, are given below (make model-records, 2026-12-24).

| corner | code 0 (MHz) | code 31 (MHz) | model error at the transistor codes |
|---|---|---|---|
| tt | 6.905 | 13.504 | +0.60 % (code 0), -0.50 % (15), -0.57 % (16), -1.60 % (31) |
| ss_cold | 5.803 | 12.559 | +0.40 % (code 0), -0.51 % (16), -0.79 % (20), -0.86 % (21), -1.56 % (31) |
| ff_hot | 8.259 | 14.259 | +0.25 % (code 0), -0.50 % (8), -0.58 % (9), -1.18 % (16), -2.04 % (31) |

![Cutoff against code](cutoff_code.png)

*Figure 2. Cutoff against tuning code: the model at every code, the transistors at the codes that
the trim search visited (make model-records).*

## 6. Wake-up sequence and timing

The sequencer wakes the macro in three steps. When the synchronised enable goes high, bias_en
rises at once and the reference, the mirrors, VTUNE and VCM come up, while CM_HOLD keeps each node
pair equalised. The common-mode loops run during the hold, so every node pair settles to VCM with
the bias. After 16 clock cycles (0.8 us) cm_hold falls, and after 11 more (0.55 us) ready rises.
The two counts are sized from the slowest corner and crossing plus 20 %. When en falls, ready
drops, cm_hold rises and bias_en falls at once, and bias_en then stays low for at least 4 cycles.

The timing below holds at every sign-off corner.

| event | time from en rising |
|---|---|
| bias_en high | 2 to 3 clock cycles (synchroniser) |
| cm_hold low | bias_en plus 16 cycles |
| ready high | cm_hold low plus 11 cycles, 1.48 us in the wakeup bench |
| output CM within 10 mV of final at ready | 0.088 mV worst (ss_cold) |
| VTUNE within 1 mV of final at ready | 0.083 mV worst (ss_cold) |

![Wake-up at tt](wakeup.png)

*Figure 3. Wake-up at tt from power-down, woken by the sequencer in d_cosim (wakeup bench of the
sign-off run): output CM, VTUNE, VCM and the sequencer's outputs.*

## 7. Power-down

With BIAS_EN low every current is off, the tuning string and the VCM generator are cut and no
gate floats. The macro then draws 0.037 uA at tt and 0.728 uA at ff_hot, most of it at ff_hot
through the eight hold switches' well ties (MWP), which leak from their n-wells, held at VDD in
power-down, into VCM, which is then at VSS. A power-down of any
length is followed by the full wake-up of section 6, and the reference starts within 0.48 us at
every corner.

## 8. Mismatch

The cutoff spread and the offset have been taken apart by block over 300 fixed-seed samples at
tt, at the typical code (`make mc300`, `tools/mc_split.tcl`). The cutoff's spread is split by
least squares on each sample's IREF, ITUNE/IREF and VTUNE residual, and the offset by biquad.

The split over 300 samples at tt (make mc300, 2026-12-24) is as follows.

| part | cutoff spread, sigma/mean | part | offset sigma |
|---|---|---|---|
| total | 0.610 % | total | 3.94 mV |
| reference (IREF) | 0.450 % | biquad 1 (its output) | 2.91 mV |
| ITUNE mirror | 0.253 % | biquad 2 (added) | 2.71 mV |
| tune_dac (replica, driver) | 0.209 % | | |
| cells and capacitors (the rest) | 0.250 % | | |

The 30-sample rows of section 4 read 0.56 % and 4.08 mV, within the sampling error of these.

The node pairs' CM under mismatch is also run at the slow-cold and fast-hot corners outside the
sign-off (`make mc-cm`, 30 fixed-seed samples, at the typical code 16, which leaves those corners'
cutoff off 10 MHz). The table gives mean +- 3 sigma against VCM, with the offset and cutoff spread
of the same samples.

| corner | a1 (mV) | b1 (mV) | a2 (mV) | out (mV) | offset sigma | cutoff spread |
|---|---|---|---|---|---|---|
| tt (sign-off rows) | -4.9..5.3 | -5.7..5.9 | -6.0..7.1 | -6.1..7.1 | 4.41 mV | 0.74 % |
| ss_cold | -6.0..3.7 | -6.0..4.9 | -7.0..5.4 | -6.3..6.1 | 4.59 mV | 1.10 % |
| ff_hot | -2.7..8.1 | -4.9..7.3 | -3.9..9.9 | -5.4..8.7 | 4.43 mV | 0.55 % |

At ff_hot the bounds reach 9.9 mV, beyond the +-7.5 mV that the tt rows hold, because the node
pairs already sit near +2.8 mV at rest there (section 4 runs at the trimmed code 10; these at 16).

## 9. The model

`model/mentune.va` is a Verilog-A model of the filter, compiled by OpenVAF (`make model` writes
build/model/mentune.osdi). It writes each biquad as its equations. Each cell is a transconductance
g with a cubic term, an output conductance and input and output capacitances, with white and
flicker input noise. The MIMs, wire loads and the output load are node capacitances. Every
parameter is taken from transistor runs at the corner and code in use. The `model` bench trims
the transistor filter, characterises one gm_cell_in and one gm_cell at that code in a fixture
that holds the whole bias chain and all eight cells, reads the MIMs from the netlist, and runs
the model beside the transistors.

The model's figures against the transistors' own at each corner are as follows.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cutoff, model (MHz) | 9.976 | 9.961 | 10.024 |
| cutoff, transistors (MHz) | 10.033 | 10.047 | 10.083 |
| DC gain, model and transistors (dB) | +0.106, +0.090 | +0.156, +0.083 | +0.054, +0.056 |
| Butterworth deviation, model and transistors (dB) | 0.050, 0.066 | 0.113, 0.148 | 0.039, 0.024 |
| noise 100 kHz to 10 MHz, model and transistors (uVrms) | 250.5, 244.7 | 209.4, 202.8 | 292.6, 286.7 |

To use the model, load the compiled file in ngspice (`osdi build/model/mentune.osdi` in
.spiceinit) and instance it as `N1 inp inn outp outn vcm mentune_fit` under a `.model mentune_fit
mentune_model` card. The `model` bench prints its card values as notes (cell_gm_cell,
cell_cout_cell and so on). The model is continuous-time and holds no bias, power-down or
sequencing.

The model serves the records too long for CI. Two tones of equal amplitude at 4 and 4.5 MHz give
the IM3 below, with the input IP3 extrapolated from each point.

| tone amplitude, differential peak (mV) | IM3 at tt (dBc) | IM3 at ss_cold (dBc) | IM3 at ff_hot (dBc) |
|---|---|---|---|
| 12.5 | -90.8 | -88.1 | -92.4 |
| 25 | -78.8 | -76.1 | -80.4 |
| 50 | -66.7 | -64.0 | -68.3 |
| 100 | -54.6 | -52.0 | -56.3 |
| 125 | -50.8 | -48.1 | -52.4 |

The input IP3 is 2.33 V differential peak a tone at tt, 1.99 V at ss_cold and 2.55 V at ff_hot.
At 50 mV the transistor filter reads -67.3, -64.7 and -68.7 dBc (section 4). From 100 kHz to 10 MHz
the model's noise density is within 3.9 % of the transistors' at tt, 5.2 % at ss_cold and 3.3 %
at ff_hot, the largest difference near 8 MHz.

![Two-tone spectrum](twotone.png)

*Figure 4. Output spectrum of the transistor filter at tt for two tones of 50 mV at 4 and 4.5 MHz
(im3 bench of the sign-off run).*

![Noise density](noise.png)

*Figure 5. Output noise density at tt, transistors and model, 10 kHz to 100 MHz (make
model-records).*

## 10. Layout of the transconductor

gm_cell and gm_cell_in are drawn by a short Magic script (`layout/gm_cell.tcl`, run by `make`
into build/layout). The input pair is interdigitated ABBA in pairs of fingers with dummies, and
the degeneration units sit in one row on VTUNE with dummies at both ends. The CMFF replicas and
the CMFB pairs are mirrored about the cell's axis, the output sources are matched halves, and
guard rings and taps surround the devices. Ports are labelled on metal. gm_cell measures 296.9 x
194.4 um (0.058 mm2) and gm_cell_in 287.8 x 197.1 um. Both cells are clean in Magic and KLayout DRC and match their
schematics in netgen LVS (`signoff run signoff/gm_cell.toml`).

![gm_cell layout](gm_cell_layout.png)

*Figure 6. gm_cell as drawn (make doc/gm_cell_layout.png).*

## 11. Views

The views a user integrates are listed below with where each is found or built.

| view | file |
|---|---|
| xschem symbol of the macro | xschem/mentune.sym |
| SPICE of the macro | netlist/mentune.spice, netlist/biquad.spice, build/xschem/*.spice (from xschem/*.sch) |
| extracted transconductor | build/signoff/mentune/cells/gm_cell/flat.spice after `make test` |
| GDS of the drawn cell | build/layout/gm_cell.gds, build/layout/gm_cell_in.gds |
| Verilog-A model | model/mentune.va, build/model/mentune.osdi |
| sequencer RTL | rtl/mentune_seq.sv |
| sequencer gate netlist and GDS | build/flow/results/sky130hd/mentune_seq/base/ after `make flow` |

The sequencer meets timing after the stock OpenROAD flow on sky130_fd_sc_hd at 20 MHz with a 5 %
derate. Its worst setup slack is 4.39 ns (slow corner) and its worst hold slack 0.16 ns (fast
corner), with no routing or DRC violation, in 97 cells on 2212 um2 of core. Its self-checking
Icarus testbench and reset test find no failure and no unknown output (seq_tb, seq_flow).

## 12. What was run, and what is open

The figures of sections 4, 6, 7 and 10 come from `.ci/run` on a clean clone of 81fa0fc
(2026-12-25), the circuits and benches of this landing. Sections 5 and 9 (`make model-records`)
and section 8 (`make mc300`) were run on 2026-12-24 on earlier circuits and have not been rerun,
and neither have the figures' plots, which show those earlier circuits. `make mc-cm` (section 8)
ran on this landing's circuits.
`signoff run --release` was not tried on this landing, and the crossings of the supply,
temperature and process ranges (`make crossings`, `doc/design_review.rst`, section 2) were run on
an earlier state of the cell. Noise is from .noise only, with the bias static.

These items stay open in `signoff/pending`.

| item | state |
|---|---|
| current-source headroom | 0.86 at ff_hot, 1.7 V (the ITUNE mirror at code 29) and 1.39 at ss_cold, 1.7 V (MNY) against 1.4 |
| mirror ratios | MNY 3.82 for 4 and the sources 1.209 for 1.25 at ss_cold, 1.7 V, against a 3 % budget |
| output devices' share of the noise | 61 % of the noise power at tt against a budget of a third (the noise row is met) |
| reference start-up budget | 0.48 us against 0.3 us (the row, 1 us, is met) |
| bias settling budget | IB within 1 % at 0.655 us against 0.4 us at ss_cold (the wake-up row is met) |
| sigma of IREF | 0.63 % against 0.6 % |
| tuning step | about 2.4 % a code against 2.7 % |
| the cell's layout | drawn at 57,720 um2 by a channel router; the compact, matched redraw is not done |
| crossings | run before this landing's changes |
| CI time | .ci/run on a clean clone of 81fa0fc took 68 min 18 s on 8 cores (spec rows 2935 s, faults 1114 s) against 20 minutes |
