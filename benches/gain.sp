NAVPF gain bench: active current of the whole circuit while filtering, mid trim codes, sequencer as kit cells
* From en low through the sequencer, 100 mV peak differential at 2 MHz through 100 ohm a side.
* The window (6 to 7 us, in the post command) starts 0.7 us after the assist ends (5.3 us), where the supply current
* has settled (doc/notes/ci-budget.md); benches/post.py prints the current and the mid-code gain over it. The gain
* rows are read after trim, in the production bench.
.include include/fixture.sp
.include include/seq_cells.sp
.save v(inp) v(inn) v(outp) v(outn) i(vdda) i(vddd)
.save v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.tran 5n 7u
.control
run
set wr_singlescale
wrdata gain.txt v(inp)-v(inn) v(outp)-v(outn) i(vdda) i(vddd)
wrdata phases.txt v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.endc
.end
