NAVPF wake run of the production bench: carrier on, a power-down of 2 us, en high again, trimmed codes
* Each bank capacitor starts from the voltage that a 100 mV carrier leaves on it, and en is low for 2 us, so the
* equalisers must empty the bank's differential state before the wake-up. In power-down nothing else holds state.
* benches/trim.py adds the chosen codes and reads the final amplitude and gain over the last 2 us (26 to 28 us).
.include include/fixture.sp
.include include/seq_cosim.sp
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
.tran 5n 28u
.control
run
set wr_singlescale
wrdata wake.txt v(inp)-v(inn) v(outp)-v(outn) v(ready)
wrdata phases.txt v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.endc
.end
