NAVPF sequencer block deck: the synthesised netlist as kit-cell transistors, en rising after 0.2 us
* Prints the time of each output's rising edge after en, and checks that en low clears them at once.
.include ../../build/seq/navpf_seq.spice
vdd vddd 0 {vddd}
* 16 MHz bench clock with 1 ns edges, through 50 ohm
vclk clk_s 0 pulse(0 {vddd} 10n 1n 1n 30.25n 62.5n)
rclk clk_s clk16 50
ven en_s 0 pwl(0 0 200n 0 201n {vddd} 24u {vddd} 24.001u 0)
ren en_s en 50
xseq clk16 en gclk bias_en cmfb_en phase_en assist ready vddd 0 navpf_seq
* loads: the phase generator's clock input and the analog blocks' enable inputs (estimates)
cgclk gclk 0 20f
cbias bias_en 0 10f
ccmfb cmfb_en 0 10f
cph phase_en 0 20f
cas assist 0 20f
crdy ready 0 10f
.tran 2n 24.5u
.meas tran bias_s when v(bias_en)={vddd/2} rise=1
.meas tran cmfb_s when v(cmfb_en)={vddd/2} rise=1
.meas tran phase_s when v(phase_en)={vddd/2} rise=1
.meas tran assist_on_s when v(assist)={vddd/2} rise=1
.meas tran assist_off_s when v(assist)={vddd/2} fall=1
.meas tran ready_s when v(ready)={vddd/2} rise=1
.meas tran ready_off_s when v(ready)={vddd/2} fall=1
.control
run
* times after en rises (200 ns), in us; the clear after en falls (24 us), in ns
let t_bias_us = (bias_s - 200n) * 1e6
let t_cmfb_us = (cmfb_s - 200n) * 1e6
let t_phase_us = (phase_s - 200n) * 1e6
let t_assist_us = (assist_off_s - assist_on_s) * 1e6
let t_ready_us = (ready_s - 200n) * 1e6
let t_clear_ns = (ready_off_s - 24u) * 1e9
print t_bias_us t_cmfb_us t_phase_us t_assist_us t_ready_us t_clear_ns
.endc
.end
