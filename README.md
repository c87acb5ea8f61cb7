# Mentune

Mentune is a hard macro for SKY130 (sky130A kit): one I-or-Q baseband channel filter of a zero-IF
multi-standard receiver. It is a fully differential fourth-order Butterworth Gm-C low-pass with a
10 MHz cutoff and unity DC gain, running from 1.8 V (1.7 to 1.9 V, -40 to 85 C). Every
transconductor is one cell after Lo and Hung: a pseudo-differential NMOS pair with triode-MOS
source degeneration, whose gate voltage VTUNE sets the transconductance and so the cutoff, with
its output common mode held by feedforward (a replica of the input CM current, subtracted at the
outputs) and feedback (a difference pair comparing each output with VCM). A constant-gm reference,
current-mirror distribution and a 5-bit res_high_po tuning string bias it; it has a power-down and
a sequenced wake-up (a SystemVerilog sequencer on a 20 MHz clock).

This release holds the whole specification: the circuit on transistors, closed at the typical,
slow-cold, fast-hot and slow-hot corners with the transconductor drawn in Magic and simulated from its
extracted layout; a Verilog-A model of the filter checked against the transistors at every
corner; the wake-up sequencer with its self-checking Icarus testbench, reset test and OpenROAD
flow; the planted faults; and the datasheet (`doc/datasheet.md`). What is not met is listed, with
its figures, in `signoff/pending`.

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
             (* gm_cell_in, the others gm_cell)                            (1 pF/side; VCM exported)
 mentune_seq (SystemVerilog, 20 MHz): en -> bias_en; N_BIAS = 16 cycles -> cm_hold low; N_CM = 11 cycles -> ready
```

## Results

The table gives every row of `signoff run signoff/mentune.toml` as `.ci/run` ran it on a clean
clone of b208e80 on 2026-12-26 (the circuits of this landing). Each figure is marked by its source. **Extracted** means the
transistor filter with both transconductor cells (gm_cell, gm_cell_in) extracted from their
layout (Magic, capacitance) and bias_ref, bias_dist and tune_dac from their schematics with
estimated wire loads. **Model** is the Verilog-A model, and **logic** the sequencer. Each corner
runs at its own trim code: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high), ff_hot
(ff, 1.9 V, 85 C, R and C low) and ss_hot (ss, 1.7 V, 85 C, R and C high), the corner that needs
the most overdrive and so the top of the tuning range. The mismatch rows use 30 fixed-seed
samples at tt at the typical code 15. Noise is from .noise.

| row | limit | tt | ss_cold | ff_hot | ss_hot | source | status |
|---|---|---|---|---|---|---|---|
| cutoff (MHz) | 9.8 .. 10.2 | 10.095 | 10.047 | 9.888 | 10.065 | extracted | met |
| cutoff mismatch, sigma/mean | <= 1.5 % | 0.77 % | | | | extracted | met |
| output offset, sigma (mV) | <= 8 | 3.93 | | | | extracted | met |
| IM3, 2 x 50 mV at 4 / 4.5 MHz (dBc) | <= -40 (stretch -50) | -65.5 | -62.5 | -66.6 | -67.0 | extracted | met (stretch met) |
| output noise 100 kHz .. 10 MHz (uVrms) | <= 350 | 248 | 211 | 295 | 235 | extracted | met |
| wake-up to CM within 10 mV and ready (us) | <= 2 | 1.48 | 1.48 | 1.48 | 1.48 | extracted, logic | met |
| power (mW) | <= 12 at tt | 9.18 | | | | extracted | met |
| power-down current (uA), stretch | <= 3 at ff_hot | | | 0.73 | | extracted | met (stretch) |
| function: 1 MHz gain (dB) | -1 .. 1 at tt | +0.07 | | | | extracted, logic | met |
| function: 40 MHz rejection (dB) | >= 40 | 48.2 | 48.1 | 49.1 | 48.4 | extracted, logic | met |
| CM step overshoot, worst node pair (%) | <= 20 | 14.6 | 16.4 | 13.7 | 12.8 | extracted | met |
| reference start-up (us) | <= 1 | 0.39 | 0.45 | 0.48 | 0.60 | schematic | met |
| model cutoff against the transistors | <= 3 % | 0.48 % | 0.10 % | 0.59 % | 1.29 % | model, extracted | met |
| sequencer testbench failures, reset-test unknowns | 0, 0 | 0, 0 | | | | logic | met |
| sequencer setup and hold slack, slow and fast, 5 % derate (ns) | >= 0 | 4.39, 0.16 | | | | logic (routed) | met |
| sequencer routing violations | 0 | 0 | | | | logic (routed) | met |
| trim code (project row) | 2 .. 29 | 15 | 19 | 8 | 28 | extracted | met |
| DC gain, worst of VCM and +-20 mV at 1.7 and 1.9 V (dB; project row) | -0.5 .. 0.5 | +0.21 | +0.36 | +0.11 | +0.09 | extracted | met |
| Butterworth deviation 100 kHz .. 10 MHz (dB; project row) | <= 0.5 | 0.17 | 0.01 | 0.30 | 0.12 | extracted | met |
| model Butterworth deviation (dB; project row) | <= 0.5 | 0.34 | 0.20 | 0.47 | 0.21 | model | met |
| CM shift, worst node pair (mV/uA; project row) | <= 3.4 | 2.53 | 2.18 | 2.81 | 3.09 | extracted | met |
| VTUNE overshoot after a tuning-current step (%; project row) | <= 20 | 5.3 | 0.03 | 12.3 | 0.03 | extracted | met |
| CM loop phase margin, worst node pair (deg; project row) | >= 50 | 70.5 | 68.0 | 72.2 | 70.3 | extracted | met |
| node-pair CM under mismatch, 3 sigma bounds (mV; project rows, a1 / b1 / a2 / out) | -7.5 .. 7.5 | -4.0..5.9 / -3.8..3.9 / -4.1..5.0 / -5.8..5.0 | | | | extracted | met |
| CM error at ready, worst node pair (mV; project row) | <= 10 | 0.001 | 0.127 | 0.019 | 0.020 | extracted, logic | met |
| VTUNE error at ready (mV; project row) | <= 1 | 0.0003 | 0.102 | 0.004 | 0.092 | extracted, logic | met |
| hold: node pairs released 100 mV apart, after 20 ns (mV; project row) | <= 1 | 0.0001 | 0.0029 | 0.0001 | 0.0001 | extracted | met |
| hold switch's junctions, largest forward bias over power-down and wake-up (mV; project row) | <= 300 | 65 | 103 | 58 | 72 | extracted, logic | met |
| current-source headroom, min Vds/Vdsat (project row, 1.7 and 1.9 V) | >= 1.4 | | 1.61 (1.7 V), 2.66 (1.9 V) | 0.86 (1.7 V), 1.64 (1.9 V) | | extracted | open (pending) |
| node-pair CM at the trimmed code and code 29, at rest and at the output peaks (mV; project row) | <= 10 | | 3.7 (1.7 V), 5.2 (1.9 V) | 3.7 (1.7 V), 4.3 (1.9 V) | | extracted | met |

The drawn cell has its own configuration, `signoff/gm_cell.toml` (kind analog): Magic and KLayout
DRC with zero errors, a netgen LVS match for gm_cell and gm_cell_in, and the cell's DC gain,
extracted, at each corner's trimmed VTUNE (38.5, 39.8 and 37.0 dB at tt, ss_cold and ff_hot; at
least 35 dB). Its result is SIGNOFF PASS (2026-12-26).

Planted faults, each a patch applied to a copy, are caught as follows:

| fault | kind | caught by |
|---|---|---|
| the reference's start-up device tied off | circuit | bias_startup |
| biquad2 given biquad1's capacitors | circuit | butterworth |
| the CMFB pairs' D-side devices left out of gm_cell and gm_cell_in | circuit | cm_shift (no figure: every node pair far below VCM) |
| gm_cell's CMFB pairs drawn with 2 um fingers instead of 8 | circuit | cm_shift (4.4 to 5.7 mV/uA at tt, ss_cold and ff_hot; no figure at ss_hot, node A 12.4 mV off VCM) |
| biquad1's node-B MIM side with its digits transposed | circuit, moves a model figure | model_butterworth |
| the D diode's source stripe on D's own track | layout | LVS |
| the enable synchroniser bypassed | logic | seq_bench (the testbench's failures) |

`signoff run --release` was not tried on this landing. The source headroom row is missed at
ff_hot, 1.7 V, and stands in the pending list with design budgets and the cell's layout redraw,
and `make crossings` has not been rerun on these circuits (only the trim bench was run at the
crossings), so the macro is not released. The last release
try (2026-12-24, on earlier circuits) ended in SIGNOFF PASS on `signoff/gm_cell.toml` and SIGNOFF
FAIL on `signoff/mentune.toml`, on the CM step overshoot at ss_cold, which has been met since.

The data sheet, `doc/datasheet.md`, gives every figure with its run, the tuning code against
cutoff, the wake-up timing, the mismatch split, the model and the layout.

## Views

A user integrates the following views.

| view | file |
|---|---|
| xschem symbol of the macro | `xschem/mentune.sym` (checked against the netlist's port order by `tests/symbol.test`) |
| SPICE of the macro | `netlist/mentune.spice`, `netlist/biquad.spice` and the leaf cells `build/xschem/*.spice` |
| extracted transconductor | `build/signoff/mentune/cells/gm_cell/flat.spice` after `make test` |
| GDS of the drawn cell | `build/layout/gm_cell.gds`, `build/layout/gm_cell_in.gds` |
| Verilog-A model | `model/mentune.va`, compiled into `build/model/mentune.osdi` |
| sequencer RTL | `rtl/mentune_seq.sv` |
| sequencer gate netlist and GDS | `build/flow/results/sky130hd/mentune_seq/base/` after `make flow` |

## Build and test

    make          # netlists every xschem leaf cell, draws gm_cell and gm_cell_in (build/layout),
                  # compiles the sequencer for d_cosim and the Verilog-A model
    make test     # tcltest cases of the measurement code, then `signoff run` on each configuration in
                  # signoff/, then the open list signoff/pending

Targets outside `make test` are listed below.

| target | what it runs |
|---|---|
| `make optables` | operating-point tables |
| `make mc300` | 300 mismatch samples and the per-block split of the cutoff and offset spread |
| `make mc-cm` | the node pairs' CM under 30 mismatch samples at ss_cold and ff_hot |
| `make -j4 crossings` | each block's shortest bench at the six crossing corners of `tools/crossings.toml` |
| `make model-records` | the model's cutoff over all codes, IM3 against amplitude and noise density, three corners |
| `make seq-tb` | the sequencer's Icarus testbench by hand |
| `make flow` | the sequencer through the stock OpenROAD flow |
| `tclsh tools/plots.tcl` | the datasheet's plots, from the sign-off run and the model records (gnuplot) |
| `make doc/gm_cell_layout.png` | the drawn cell, Magic under Xvfb with netpbm |

The project needs `signoff`, the machine's sign-off command (`signoff help`), besides ngspice
(with XSPICE d_cosim), xschem, Magic, KLayout, Netgen, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts (`$FLOW_HOME`), OpenVAF, Tcl and the sky130A kit under `$PDK_ROOT`.
Its last line is the verdict: only **SIGNOFF PASS** is signed off. This release ends in SIGNOFF
OPEN for `signoff/mentune.toml`: every failing item is on the pending list.

## Files

- `xschem/` leaf cells: `gm_cell.sch` and `gm_cell_in.sch` (generated by `tools/gen_gm_cell.tcl`),
  `bias_ref.sch` and `bias_dist.sch` (generated by `tools/gen_bias_cells.tcl`), `tune_dac.sch`
  (generated by `tools/gen_tune_dac.tcl`)
- `layout/gm_cell.tcl` the Magic script that draws gm_cell and gm_cell_in; `layout/gm_cell_png.tcl`
  their picture
- `netlist/` the hand-written SPICE above the cells: `biquad.spice`, `mentune.spice` (with the
  typical corner's trim code, `mentune_tt_code`)
- `xschem/mentune.sym` the macro's symbol
- `rtl/mentune_seq.sv` the wake-up sequencer; `mk/seq.mk` compiles it for ngspice's d_cosim;
  `tb/mentune_seq_tb.sv` its self-checking testbench; `flow/` its OpenROAD configuration and SDC
- `model/mentune.va` the Verilog-A model; `mk/model.mk` compiles it; `tcl/model.tcl` its
  characterisation
- `tools/records.tcl` (model records summary), `tools/plots.tcl` (datasheet plots)
- `benches/` decks and command benches; `tcl/meas.tcl` (measurement code), `tcl/trim.tcl` (the trim
  search), `tcl/bench.tcl` (what the command benches share); `tools/mc_split.tcl` (mismatch split)
- `tests/` tcltest cases (`tests/cases/` their inputs), among them `tests/devices.test`, which
  holds every built netlist and every device the layout script places to the kit devices that the
  product may use (`tcl/devices.tcl`); `tests/faults/` planted faults
- `signoff/` the configurations, the copy of the locked limits, `pending`
- `doc/datasheet.md` the datasheet and its plots, `doc/design_review.rst` the review table (R1 to
  R22 and the second review's cases) with the crossings, `doc/failures.md` design failures

## References

- T.-Y. Lo and C.-C. Hung, *1V CMOS Gm-C Filters: Design and Applications*, Springer, 2009.
- T.-Y. Lo, C.-C. Hung, M. Ismail, "A wide tuning range Gm-C filter for multi-mode CMOS
  direct-conversion wireless receivers", IEEE JSSC 44(9), 2009.
- M. C. S. de Oliveira, *Reconfigurable Filters in CMOS Technology for Multi-Standard RF Receiver
  Circuits* (bachelor's thesis, in Portuguese), Unipampa, 2017, chapter 5.
