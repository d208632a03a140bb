NAVPF sequencer block deck: the synthesised netlist as kit-cell transistors, output edges after en and the clear
.include ../../build/seq/navpf_seq.spice
vdd vddd 0 {vddd}

* STIMULUS
* 16 MHz bench clock with 1 ns edges through 50 ohm; en high from 0.2 us to 16 us
vclk clk_s 0 pulse(0 {vddd} 10n 1n 1n 30.25n 62.5n)
rclk clk_s clk16 50
ven en_s 0 pwl(0 0 200n 0 201n {vddd} 16u {vddd} 16.001u 0)
ren en_s en 50
xseq clk16 en gclk bias_en cmfb_en phase_en assist ready vddd 0 navpf_seq

* LOADS
* The phase generator's clock input and the analog blocks' enable inputs (estimates)
cgclk gclk 0 20f
cbias bias_en 0 10f
ccmfb cmfb_en 0 10f
cph phase_en 0 20f
cas assist 0 20f
crdy ready 0 10f

.save v(vddd) v(bias_en) v(cmfb_en) v(phase_en) v(assist) v(ready)
.control
* Default tolerances and the whole-circuit benches' 5 ns step
tran 5n 16.5u
meas tran vsup find v(vddd) at=100n
let v50 = 0.5*vsup
meas tran bias_s when v(bias_en)=$&v50 rise=1
meas tran cmfb_s when v(cmfb_en)=$&v50 rise=1
meas tran phase_s when v(phase_en)=$&v50 rise=1
meas tran assist_on_s when v(assist)=$&v50 rise=1
meas tran assist_off_s when v(assist)=$&v50 fall=1
meas tran ready_s when v(ready)=$&v50 rise=1
meas tran ready_off_s when v(ready)=$&v50 fall=1
meas tran phase_off_s when v(phase_en)=$&v50 fall=1

* Times after en rises (200 ns) in us. The clear after en falls (16 us) in ns: a negative one means that an
* output dropped with en still high.
let t_bias_us = (bias_s - 200n) * 1e6
let t_cmfb_us = (cmfb_s - 200n) * 1e6
let t_phase_us = (phase_s - 200n) * 1e6
let t_assist_us = (assist_off_s - assist_on_s) * 1e6
let t_ready_us = (ready_s - 200n) * 1e6
let t_clear_ns = (ready_off_s - 16u) * 1e9
let t_phase_clear_ns = (phase_off_s - 16u) * 1e9
print t_bias_us t_cmfb_us t_phase_us t_assist_us t_ready_us t_clear_ns t_phase_clear_ns
.endc
.end
