NAVPF wake bench: carrier on, a 2 us power-down, en high again (design review R4 and R11)
* en rises at 0.2 us and the bank fills through the assist; en falls at 10.2 us for 2 us (the equalisers empty the
* bank's differential state); en rises at 12.2 us. The figures (benches/post.py wake) are the time from that last
* rise of en to the output's 2 MHz amplitude staying within 1% of its final value (the last 2 us), and the time of
* ready: ready_margin_us is positive only when ready rises after the output has settled.
.include include/fixture.sp
.param t_off=10.2u t_on=12.2u
.save v(inp) v(inn) v(outp) v(outn) v(ready)
.tran 5n 38.2u
.control
run
wrdata wake.txt v(inp)-v(inn) v(outp)-v(outn) v(ready)
.endc
.end
