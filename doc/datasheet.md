# Mentune: 10 MHz fourth-order Gm-C channel filter for SKY130

## 1. Description

Mentune is one I-or-Q baseband channel filter of a zero-IF receiver, built as a hard macro on the
sky130A kit. It is a fully differential fourth-order Butterworth low-pass with a 10 MHz cutoff and
unity DC gain, and it runs from 1.8 V. Two Gm-C biquads in cascade hold eight identical
transconductor cells after Lo and Hung. Each cell is a pseudo-differential NMOS pair with
triode-MOS source degeneration, and its output common mode is held by feedforward (a replica of
the input CM current, subtracted at the outputs) and feedback (a difference pair against VCM).
The gate voltage VTUNE of the degeneration devices sets the transconductance, so a 5-bit code
moves the cutoff in steps of about 2.5 %.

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

The macro is specified over the following conditions. The sign-off runs at the four corners
listed after the table; section 5 also gives the trimmed codes at the crossings of these ranges.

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
resistors and capacitors), ff_hot (fast devices, 1.9 V, 85 C, low resistors and capacitors) and
ss_hot (slow devices, 1.7 V, 85 C, high resistors and capacitors), where the cells need the most
overdrive. Each corner runs at its own trimmed code.

## 4. Electrical characteristics

The table gives every row of the sign-off at the four corners, each at its own trimmed code.
The figures come from `signoff run signoff/mentune.toml` as `.ci/run` ran it on a clean clone of
b208e80 (2026-12-26), the circuits and benches of this landing. The source column tells how each figure was made. E is the transistor
filter with both transconductor cells extracted from their layout (Magic, capacitance) and the
bias blocks simulated from their schematics. M is the Verilog-A model of section 9, and L is the
sequencer's logic. Noise is from .noise, so it is the noise of the filter with static bias.

| parameter | tt | ss_cold | ff_hot | ss_hot | limit | source |
|---|---|---|---|---|---|---|
| trimmed code | 15 | 19 | 8 | 28 | 2 to 29 | E |
| cutoff frequency (MHz) | 10.095 | 10.047 | 9.888 | 10.065 | 9.8 to 10.2 | E |
| DC gain at 1.7 and 1.9 V, input CM at VCM and VCM +-20 mV, worst (dB) | +0.21 | +0.36 | +0.11 | +0.09 | -0.5 to +0.5 | E |
| deviation from the ideal Butterworth, 100 kHz to 10 MHz (dB) | 0.175 | 0.012 | 0.299 | 0.117 | 0.5 | E |
| 1 MHz gain after a sequenced wake-up (dB) | +0.07 | +0.10 | +0.04 | +0.08 | -1 to +1 at tt | E |
| 40 MHz rejection against 1 MHz (dB) | 48.2 | 48.1 | 49.1 | 48.4 | 40 | E |
| IM3, two tones of 50 mV differential peak at 4 and 4.5 MHz (dBc) | -65.5 | -62.5 | -66.6 | -67.0 | -40 (stretch -50) | E |
| output noise, 100 kHz to 10 MHz (uVrms) | 248.4 | 211.1 | 295.4 | 235.5 | 350 | E |
| power, active (mW) | 9.18 | 8.54 | 10.13 | 8.02 | 12 at tt | E |
| power-down current (uA) | 0.037 | 0.036 | 0.730 | 0.052 | 3 at ff_hot (stretch) | E |
| wake-up, enable to output CM within 10 mV and ready (us) | 1.48 | 1.48 | 1.48 | 1.48 | 2 | E, L |
| output CM error at ready, worst node pair (mV) | 0.001 | 0.127 | 0.019 | 0.020 | 10 | E |
| VTUNE error at ready (mV) | 0.0003 | 0.102 | 0.004 | 0.092 | 1 | E |
| CM overshoot after a CM current step, worst node pair (%) | 14.6 | 16.4 | 13.7 | 12.8 | 20 | E |
| CM shift per uA of CM current, worst node pair (mV/uA) | 2.53 | 2.18 | 2.81 | 3.09 | 3.4 | E |
| VTUNE overshoot after a step of the tuning current (%) | 5.3 | 0.03 | 12.3 | 0.03 | 20 | E |
| phase margin of the CM loops, worst node pair (deg) | 70.5 | 68.0 | 72.2 | 70.3 | 50 | E |
| node pairs released 100 mV apart with CM_HOLD high, after 20 ns (mV) | 0.0001 | 0.0029 | 0.0001 | 0.0001 | 1 | E |
| largest forward bias of the hold switch's junctions, power-down and wake-up (mV) | 65 | 103 | 58 | 72 | 300 | E, L |
| smallest Vds/Vdsat of the current sources, at 1.7 and 1.9 V | | 1.61, 2.66 | 0.86, 1.64 | | 1.4 | E |
| node-pair CM at the trimmed code and code 29, at rest and at the output peaks, 1.7 and 1.9 V (mV) | | 3.7, 5.2 | 3.7, 4.3 | | 10 | E |
| reference start-up after a supply ramp or power-down release (us) | 0.39 | 0.45 | 0.48 | 0.60 | 1 | E |
| model cutoff against the transistors (%) | 0.48 | 0.10 | 0.59 | 1.29 | 3 (absolute) | M, E |
| model deviation from the ideal Butterworth (dB) | 0.342 | 0.196 | 0.468 | 0.214 | 0.5 | M |

The degeneration units are 1.85 um wide, so slow devices at 85 C reach 10 MHz at 1.7 V (section
5). At ss_cold the trimmed code then runs 0.385 V of degeneration overdrive (scratch operating
point of the schematic cells), under the 0.4 V that the design aims at, and the current sources' headroom misses its row at ff_hot, 1.7 V. Section 12
lists both as open. The mismatch rows run 30 fixed-seed samples at tt at the typical code 15.

| parameter | value | limit | source |
|---|---|---|---|
| cutoff spread, sigma/mean | 0.77 % | 1.5 % | E |
| output offset, sigma, untrimmed | 3.93 mV | 8 mV | E |
| CM of each node pair against VCM, mean +- 3 sigma, a1 / b1 / a2 / out (mV) | -4.0..5.9 / -3.8..3.9 / -4.1..5.0 / -5.8..5.0 | +-7.5 | E |

The drawn cell has its own sign-off (`signoff/gm_cell.toml`). Its DC gain, extracted, with its
outputs open but for 1 pF a side, is 38.5, 39.8 and 37.0 dB at tt, ss_cold and ff_hot (limit
35 dB; `signoff run signoff/gm_cell.toml`, SIGNOFF PASS, 2026-12-26).

![Frequency response at tt, ss_cold and ff_hot](response.png)

*Figure 1. Differential response at the trimmed code of tt, ss_cold and ff_hot (trim bench of the
sign-off run, tools/plots.tcl).*

## 5. Tuning code against cutoff

The code on TUNE4..TUNE0 selects a tap of the tuning string, whose overdrive rises 3.0 % a code.
The cells' input gm compresses this, so each step moves the cutoff by 2.5 % at tt, 2.8 % at
ss_cold, 2.4 % at ff_hot, 3.0 % with fast devices cold and 2.0 % with slow devices hot, between
each trimmed code and its neighbour (trim bench of the sign-off run of section 4, and of the
crossing runs below for fast devices cold). The receiver's calibration chooses the code. A code
holds the cutoff within 2 % only near the temperature and supply at which it was chosen, so the
calibration is repeated when either changes. The sign-off's trim search takes the code whose cutoff
lies nearest 10 MHz. The range is set by the two ends of the
specification's ranges: fast devices at -40 C and 1.9 V with R and C low trim lowest, and slow
devices at 85 C and 1.7 V with R and C high trim highest, with the ITUNE node 0.15 V under VDD
(scratch operating point of the schematic cells at code 28).

The trimmed codes at the corners and at the crossings of the specification's ranges are given
below (trim bench, extracted cells; the sign-off run of section 4 for its corners at both
supplies, `signoff sim tools/crossings.toml trim` for the crossings).

| corner or crossing | code, cutoff at 1.7 V | code, cutoff at 1.9 V |
|---|---|---|
| tt (typical devices, 27 C) | 15, 9.996 MHz | 14, 9.922 MHz |
| ss_cold (ss, -40 C, R and C high) | 19, 10.047 MHz | 18, 9.993 MHz |
| ff_hot (ff, 85 C, R and C low) | 10, 10.070 MHz | 8, 9.888 MHz |
| ss_hot (ss, 85 C, R and C high) | 28, 10.065 MHz | 27, 10.065 MHz |
| ss devices, -40 C, R and C low | 6, 10.026 MHz | 5, 9.979 MHz |
| ff devices, 85 C, R and C high | 25, 9.956 MHz | 25, 10.107 MHz |
| ff devices, -40 C, R and C low | 4, 10.048 MHz | 3, 9.975 MHz |

The cutoff over all 32 codes comes from the model, with the cells characterised at each code
(`make model-records`). The transistor cutoffs at the codes that each corner's search visits,
and at both ends, are printed beside it. The model's cutoff at both ends of the code range, and
its error against the transistors at the codes that the transistors ran, are given below (make
model-records, 2026-12-26, on this landing's cells before MNX and MNY were widened, a change that
carries no signal).

| corner | code 0 (MHz) | code 31 (MHz) | model error at the transistor codes |
|---|---|---|---|
| tt | 6.845 | 14.313 | +0.69 % (code 0), -0.40 % (14), -0.48 % (15), -1.79 % (31) |
| ss_cold | 5.804 | 13.598 | +1.30 % (code 0), +0.21 % (15), -0.02 % (18), -0.10 % (19), -1.09 % (31) |
| ff_hot | 8.085 | 15.149 | +0.37 % (code 0), -0.60 % (8), -0.69 % (9), -1.21 % (15), -2.39 % (31) |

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
| output CM within 10 mV of final at ready | 0.127 mV worst (ss_cold) |
| VTUNE within 1 mV of final at ready | 0.102 mV worst (ss_cold) |

![Wake-up at tt](wakeup.png)

*Figure 3. Wake-up at tt from power-down, woken by the sequencer in d_cosim (wakeup bench of the
sign-off run): output CM, VTUNE, VCM and the sequencer's outputs.*

## 7. Power-down

With BIAS_EN low every current is off, the tuning string and the VCM generator are cut and no
gate floats. The macro then draws 0.037 uA at tt and 0.730 uA at ff_hot, most of it at ff_hot
through the eight hold switches' well ties (MWP), which leak from their n-wells, held at VDD in
power-down, into VCM, which is then at VSS. A power-down of any
length is followed by the full wake-up of section 6, and the reference starts within 0.60 us at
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

The 30-sample rows of section 4, on this landing's circuits, read 0.77 % and 3.93 mV.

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

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| cutoff, model (MHz) | 10.047 | 10.037 | 9.829 | 9.935 |
| cutoff, transistors (MHz) | 10.095 | 10.047 | 9.888 | 10.065 |
| DC gain, model and transistors (dB) | +0.075, +0.072 | +0.115, +0.107 | +0.023, +0.025 | +0.081, +0.077 |
| Butterworth deviation, model and transistors (dB) | 0.342, 0.175 | 0.196, 0.012 | 0.468, 0.299 | 0.214, 0.117 |
| noise 100 kHz to 10 MHz, model and transistors (uVrms) | 256.2, 248.4 | 219.0, 211.1 | 304.1, 295.4 | 240.3, 235.5 |

To use the model, load the compiled file in ngspice (`osdi build/model/mentune.osdi` in
.spiceinit) and instance it as `N1 inp inn outp outn vcm mentune_fit` under a `.model mentune_fit
mentune_model` card. The `model` bench prints its card values as notes (cell_gm_cell,
cell_cout_cell and so on). The model is continuous-time and holds no bias, power-down or
sequencing.

The model serves the records too long for CI. Two tones of equal amplitude at 4 and 4.5 MHz give
the IM3 below, with the input IP3 extrapolated from each point.

| tone amplitude, differential peak (mV) | IM3 at tt (dBc) | IM3 at ss_cold (dBc) | IM3 at ff_hot (dBc) |
|---|---|---|---|
| 12.5 | -89.8 | -87.1 | -91.0 |
| 25 | -77.8 | -75.0 | -79.0 |
| 50 | -65.7 | -63.0 | -66.9 |
| 100 | -53.6 | -50.9 | -54.9 |
| 125 | -49.8 | -47.0 | -51.0 |

The input IP3 is 2.20 V differential peak a tone at tt, 1.88 V at ss_cold and 2.36 V at ff_hot
(make model-records, 2026-12-26). At 50 mV the transistor filter reads -65.5, -62.5 and -66.6 dBc
(section 4). From 100 kHz to 10 MHz the model's noise density is within 5.3 % of the
transistors' at tt, 6.3 % at ss_cold and 4.8 % at ff_hot, the largest difference near 8 MHz.
The model records were not run at ss_hot.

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
194.5 um (0.058 mm2) and gm_cell_in 287.8 x 197.3 um. Both cells are clean in Magic and KLayout DRC and match their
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

The figures of sections 4, 6, 7 and 10 come from `.ci/run` on a clean clone of b208e80
(2026-12-26), the circuits and benches of this landing. Sections 5 and 9 (`make model-records`)
ran on this landing's cells before MNX and MNY were widened, and the trim codes of section 5 at
the crossings come from the trim bench alone. Section 8 (`make mc300` on 2026-12-24 and `make
mc-cm` at code 16 on 2026-12-25) was run on earlier circuits and has not been rerun.
`signoff run --release` was not tried on this landing, and `make crossings` (`doc/design_review.rst`,
section 2) was run on an earlier state of the cell. Noise is from .noise only, with the bias static.

These items stay open in `signoff/pending`.

| item | state |
|---|---|
| current-source headroom | 0.86 at ff_hot, 1.7 V (the ITUNE mirror at code 29) against 1.4; met at ss_cold (1.61, MNY) |
| mirror ratios | MNY 3.81 for 4 and the sources 1.209 for 1.25 at ss_cold, 1.7 V, against a 3 % budget |
| output devices' share of the noise | 61 % of the noise power at tt against a budget of a third (the noise row is met) |
| reference start-up budget | 0.48 us against 0.3 us (the row, 1 us, is met) |
| bias settling budget | IB within 1 % at 0.655 us against 0.4 us at ss_cold (the wake-up row is met) |
| sigma of IREF | 0.63 % against 0.6 % |
| tuning step | 2.5 % a code at tt and 2.0 % at ss_hot against 2.7 % |
| degeneration overdrive | 0.385 V at ss_cold's trimmed code against 0.4 V |
| the cell's layout | drawn at 57,765 um2 by a channel router; the compact, matched redraw is not done |
| crossings | `make crossings` run before this landing's changes; only the trim bench ran on these circuits |
| CI time | .ci/run on a clean clone of 1748db0 took 97 min 20 s and 554 CPU-minutes on 8 cores (spec rows 3851 s, faults 1921 s, four corners) against 20 minutes |
