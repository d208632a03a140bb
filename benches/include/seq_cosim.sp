* Sequencer co-simulated for the runs that measure no supply current (the production bench): the synthesised
* netlist runs in Icarus and each output reaches the analog blocks through the kit cell that drives it on the chip.
.include ../../build/seq/navpf_seq_cosim.spice

* With event instances present ngspice drops trtol to 1 and takes about three times the time points; this control
* block runs before the including deck's own, so every run with the co-simulation keeps the default 7.
.control
set xtrtol=7
.endc

* The logic sees clk16 only at the simulator's time points, so a 1 ns edge let gclk lag it by 0 to 0.55 ns, a
* different amount each cycle. Runs with the co-simulation give clk16 20 ps edges through the same 20.5 ns crossing.
.param clk_edge=20p clk_delay=20.49n clk_width=31.23n

.subckt navpf_seq clk16 en gclk bias_en cmfb_en phase_en assist ready vddd vss
* threshold at half the logic supply; 1 ps delays (the cell delays stay with the output cells)
.model navpf_seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
* 100 ps edges, about those of a flop's output stage into one cell input
.model navpf_seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* LOGIC
ain [clk16 en] [dclk16 den] navpf_seq_in
aseq [dclk16 den] [~dgclk ~dbias_en ~dcmfb_en ~dphase_en ~dassist ~dready] navpf_seq_logic
aout [dgclk dbias_en dcmfb_en dphase_en dassist dready] [gclk_n bias_en_n cmfb_en_n phase_en_n assist_n ready_n] navpf_seq_out

* OUTPUT CELLS
* the clock driver itself (clkinv_2, as in the netlist) from the inverted clock
xgclk gclk_n vss vss vddd vddd gclk sky130_fd_sc_hd__clkinv_2
* inv_1 has the output stage of dfrtp_1 (N 0.65, P 1.0), whose Q drives each enable on the chip
xbias_en bias_en_n vss vss vddd vddd bias_en sky130_fd_sc_hd__inv_1
xcmfb_en cmfb_en_n vss vss vddd vddd cmfb_en sky130_fd_sc_hd__inv_1
xphase_en phase_en_n vss vss vddd vddd phase_en sky130_fd_sc_hd__inv_1
xassist assist_n vss vss vddd vddd assist sky130_fd_sc_hd__inv_1
xready ready_n vss vss vddd vddd ready sky130_fd_sc_hd__inv_1

* PIN LOADS of the cells that the co-simulation replaces (kit liberty, tt)
* clk16: the clock gate's NAND2 input
cclk16 clk16 vss 2.3f
* en: the gate's other input and 15 flop resets (3.6 fF each)
cen en vss 56f
* gclk: 15 flop clock pins (1.8 fF each)
cgclk gclk vss 27f
.ends navpf_seq
