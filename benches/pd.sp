NAVPF power-down bench: supply current with en low and clk16 running with 1 ns edges (design review R3)
* en stays low for the whole run; the carrier is on. The current is the mean of vdda and vddd over the last 2 us,
* after the state has settled (a transient, not an operating point); the bench reference has its own supply.
.include include/fixture.sp
.include include/seq_cells.sp
.param t_en=1
.save i(vdda) i(vddd)
.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.tran 5n 3u
.control
run
set wr_singlescale
wrdata pd.txt i(vdda) i(vddd)
wrdata phases.txt v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.endc
.end
