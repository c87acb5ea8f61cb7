* ==================================================================================================
* seq_cosim.inc: sequencer in d_cosim for plain decks
* ==================================================================================================
* In a plain deck run by signoff, $ROOT is the project's root and signoff links the vvp file
* into the run folder. ngspice lowers the case of sim_args: a command bench writes the .model
* line itself with a lower-case path of its own (a link ./seq.vvp in $SIGNOFF_DIR).

.subckt mentune_seq_cosim VDD VSS EN_A BIAS_EN CM_HOLD READY

* The RTL in Icarus; d_cosim's ports follow the module's: inputs clk rst_n en, outputs
* bias_en cm_hold ready.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mentune_seq.vvp"] delay=10p
aseq [clk rst_n en] [bias_en_d cm_hold_d ready_d] seq_rtl

* 20 MHz clock, 50 % duty cycle.
.model seq_clk d_osc cntl_array=[-1 1] freq_array=[20Meg 20Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
aclk VSS clk seq_clk

* Power-on reset: low from 5 ns to 100 ns, then high. ivlng passes an input to Icarus only when
* it changes, so a reset low from t = 0 would reach the RTL at the first clock edge (25 ns); a
* falling edge is needed. At 75 ps it fell among the steps that ngspice rejects while the supplies
* start, and the Icarus shim stopped with "time reversal"; at 5 ns the start is over.
vpor por_a VSS pwl(0 {vdd} 5n {vdd} 5.05n 0 100n 0 100.2n {vdd})
apor [%vd(por_a VSS)] [rst_n] seq_in

* The bench's enable, compared with VDD/2.
aen [%vd(EN_A VSS)] [en] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Outputs: 0 to {vdd} with 200 ps edges, each through 1 kohm to its pin.
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p
adac [bias_en_d cm_hold_d] [bias_en_v cm_hold_v] seq_out
* READY is for measurement only (no pin of the macro): a 2 ns edge into 100 fF. With a 200 ps edge
* into a bare node the solver rejected steps at ready's edge and the Icarus shim stopped with
* "time reversal" (function bench, ss_cold and ff_hot).
.model seq_out_meas dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=2n t_fall=2n
adacr [ready_d] [ready_v] seq_out_meas
rbias bias_en_v BIAS_EN 1k
rcm cm_hold_v CM_HOLD 1k
rready ready_v READY 1k
cready READY VSS 100f

.ends mentune_seq_cosim
