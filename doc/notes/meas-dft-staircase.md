# Passband gain read through a 64-point grid

**What failed.** The first measurement code interpolated every record onto 64 points a carrier period before its
DFT. The output of NAVPF is a staircase of eight steps a period with edges of about 1 ns, and a grid of 64 points
aliases its harmonics into the fundamental. On the first circuit's gain run at tt it read -0.366 dB where 128 to
8,192 points all gave -0.419 dB (a review rerun of that bench).

**Cause.** A staircase's harmonics near 16 MHz and 32 MHz fold onto the grid's alias bands; the error depends on
where the edges fall against the grid, so it also moves with the corner and with any shift of the start.

**Fix.** `tone` in meas/navpf_meas.py integrates the simulator's own points exactly, linear between points, times
exp(-j 2 pi f t), so no sampling grid is involved. tests/test_meas.py holds an 8-step staircase with 1 ns edges,
offset from any grid, whose fundamental is known in closed form (sinc(pi/8) sinc(pi f t_edge) with its phase):
the integral meets it to 1e-9 and the old 64-point grid misses it by about 4e-4. On a 4 us whole-circuit record at
tt (build/work/cost, window 3 to 4 us) the integral read -3.0735 dB, 8,192 points -3.0736 dB and 64 points
-3.1014 dB.
