NAVPF gain bench: 2 MHz passband gain and active current of the whole circuit, mid trim codes
* From en low through the sequencer (bias, CMFB, phases with assist), 100 mV peak differential at 2 MHz.
* The figures come from benches/post.py over whole carrier periods from t_meas to t_stop: gain_db (output over the
* input pins, differential) and iact_ua (mean current of vdda and vddd, the bench reference excluded).
* t_meas: the assist ends about 7.9 us after en rises; 3 time constants of the 100 kHz bandwidth (3.2 us) later.
.include include/fixture.sp
.param t_meas=17.5u t_stop=19.5u
.save v(inp) v(inn) v(outp) v(outn) i(vdda) i(vddd)
.tran 5n 19.5u
.control
run
wrdata gain.txt v(inp)-v(inn) v(outp)-v(outn) i(vdda) i(vddd)
.endc
.end
