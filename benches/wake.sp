NAVPF wake bench: carrier on, a power-down of 2 us, en high again (design review R4 and R11)
* The run opens in power-down just after a stretch of filtering: each of the 16 bank capacitors starts from the
* voltage that a 100 mV peak carrier leaves on it (path k at 0.5 +- 0.05 cos(k x 45 deg)), while en is low for
* 2 us (the equalisers must empty the bank's differential state); en rises at 2 us, with the carrier on all along.
* (Starting from the bank's state stands in for simulating the first stretch of filtering: in power-down nothing
* but the bank's capacitors holds any state, as every flop is reset and every bias line clamped.)
* The figures (benches/post.py wake) are the time from that rise of en to the output's 2 MHz amplitude staying
* within 1% of its final value (the last 2 us, when the residue is about 0.1%), and the time of ready:
* ready_margin_us is positive only when ready rises after the output has settled.
.include include/fixture.sp
.include include/seq_cells.sp
.param t_en=2u
.ic v(xdut.xbank.cp0)=0.55 v(xdut.xbank.cn0)=0.45
.ic v(xdut.xbank.cp1)=0.535355 v(xdut.xbank.cn1)=0.464645
.ic v(xdut.xbank.cp2)=0.5 v(xdut.xbank.cn2)=0.5
.ic v(xdut.xbank.cp3)=0.464645 v(xdut.xbank.cn3)=0.535355
.ic v(xdut.xbank.cp4)=0.45 v(xdut.xbank.cn4)=0.55
.ic v(xdut.xbank.cp5)=0.464645 v(xdut.xbank.cn5)=0.535355
.ic v(xdut.xbank.cp6)=0.5 v(xdut.xbank.cn6)=0.5
.ic v(xdut.xbank.cp7)=0.535355 v(xdut.xbank.cn7)=0.464645
.save v(inp) v(inn) v(outp) v(outn) v(ready)
.save v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.tran 5n 18u
.control
run
set wr_singlescale
wrdata wake.txt v(inp)-v(inn) v(outp)-v(outn) v(ready)
wrdata phases.txt v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.endc
.end
