# Whole-circuit benches ran with the input at 0 V common mode

**What failed.** The first whole-circuit runs at tt gave a passband gain of -7.7 dB (trim bench, 2 MHz run) and
-21.7 dB (gain bench), with an output envelope that wandered instead of settling. A short diagnostic run of the
analog blocks and the phase generator showed the input pins at a mean of -0.5 mV, the bank's capacitors around
0 V and the taps near 0 V, where the transconductors' PMOS pairs and the input switches do not work as designed.

**Cause.** The fixture fed each input side from `v... dc 0.5 sin(0 A F)`. A transient takes a SIN source's own
offset (here 0), not its dc value, so the 0.5 V common mode held only at the operating point and vanished at the
first time step.

**Fix.** The common mode is the first tone source's sine offset, `sin(0.5 A F)` (benches/include/fixture.sp);
the other tone sources in series keep offset 0.
