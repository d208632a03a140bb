NAVPF gain bench: 2 MHz passband gain and active current of the whole circuit, mid trim codes
* From en low through the sequencer (bias, CMFB, phases with assist), 100 mV peak differential at 2 MHz.
* The figures come from benches/post.py over whole carrier periods over the window below: gain_db (output over the
* input pins, differential) and iact_ua (mean current of vdda and vddd, the bench reference excluded).
* The window: the assist ends about 6.4 us after en rises (0.2 us); the output then lies within about 2% of its final
* amplitude and closes in with the 3.2 us time constant of the 100 kHz bandwidth, so one time constant later the
* error is under 1% (0.07 dB) (doc/notes/bench-length.md). The window is two carrier periods.
.include include/fixture.sp
.include include/seq_cells.sp
* The window (10 to 11 us) is given once, in the gain bench's post command in signoff/navpf.toml.
.save v(inp) v(inn) v(outp) v(outn) i(vdda) i(vddd)
.save v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.tran 5n 11u
.control
run
set wr_singlescale
wrdata gain.txt v(inp)-v(inn) v(outp)-v(outn) i(vdda) i(vddd)
wrdata phases.txt v(xdut.phase_en) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.endc
.end
