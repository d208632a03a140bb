NAVPF power-down bench: supply current with en low and clk16 running with 1 ns edges (design review R3)
* en stays low for the whole run; the carrier is on. The current is the mean of vdda and vddd over the last 2 us,
* after the state has settled (a transient, not an operating point); the bench reference has its own supply.
.include include/fixture.sp
.param t_en=1
.save i(vdda) i(vddd)
.tran 5n 3u
.control
run
wrdata pd.txt i(vdda) i(vddd)
.endc
.end
