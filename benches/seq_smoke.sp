seq_smoke: the wake-up sequencer (RTL in d_cosim) driven by an analog enable
* ==================================================================================================
* seq_smoke.sp: sequencer driven by an analog enable
* ==================================================================================================

.include seq_cosim.inc

vdd vdd 0 {vdd}
ven en_a 0 pwl(0 0 200n 0 200.2n {vdd} 3u {vdd} 3.0002u 0 3.1u 0 3.1002u {vdd})
xseq vdd 0 en_a bias_en cm_hold ready mentune_seq_cosim
cbias bias_en 0 1p
ccm cm_hold 0 1p

.save v(en_a) v(bias_en) v(cm_hold) v(ready)
.tran 1n 6u

* Wake-up from the first rising edge of EN_A.
.meas tran t_bias_en_s trig v(en_a) val={vdd/2} rise=1 targ v(bias_en) val={vdd/2} rise=1
.meas tran t_cm_release_s trig v(en_a) val={vdd/2} rise=1 targ v(cm_hold) val={vdd/2} fall=1
.meas tran t_ready_s trig v(en_a) val={vdd/2} rise=1 targ v(ready) val={vdd/2} rise=1
.meas tran t_bias_en_us param='t_bias_en_s*1e6'
.meas tran t_cm_release_us param='t_cm_release_s*1e6'
.meas tran t_ready_us param='t_ready_s*1e6'

* Shut-down: EN_A falling to everything off, all three outputs.
.meas tran t_off_bias_s trig v(en_a) val={vdd/2} fall=1 targ v(bias_en) val={vdd/2} fall=1
* cm_hold rises once at power-on (reset) and once here: its last rise.
.meas tran t_off_cm_s trig v(en_a) val={vdd/2} fall=1 targ v(cm_hold) val={vdd/2} rise=last
.meas tran t_off_ready_s trig v(en_a) val={vdd/2} fall=1 targ v(ready) val={vdd/2} fall=1
.meas tran t_shutdown_ns param='max(t_off_bias_s, max(t_off_cm_s, t_off_ready_s))*1e9'

* Minimum off time: bias_en low from its fall to its second rise, against N_OFF = 4 cycles.
.meas tran t_bias_low_s trig v(bias_en) val={vdd/2} fall=1 targ v(bias_en) val={vdd/2} rise=2
.meas tran t_bias_low_ns param='t_bias_low_s*1e9'
* 1 if bias_en stayed low for 4 cycles (200 ns) less 1 ps of rounding, else 0.
.meas tran off_time_ok param='t_bias_low_s > 200e-9 - 1e-12 ? 1 : 0'

* Second wake-up, from the second rising edge of EN_A.
.meas tran t_rewake_ready_s trig v(en_a) val={vdd/2} rise=2 targ v(ready) val={vdd/2} rise=2
.meas tran t_rewake_ready_us param='t_rewake_ready_s*1e6'

.end
