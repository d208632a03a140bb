# The carrier's own 3rd and 5th harmonics at the output

**What was seen.** With a clean 2 MHz input (its own harmonics at -92 dBc or below) the gain bench's output carries a
3rd and a 5th harmonic of the carrier. The gain bench prints them now (hd3_dbc, hd5_dbc); read from the gain
bench's records of the earlier gain runs (build/work/lead/gain_tt, gain_ss_cold, gain_ff_hot, mid codes, kit-cell
sequencer) they are -52.6, -46.6 and -60.7 dBc (3rd) and -53.4, -48.7 and -51.7 dBc (5th) at tt, ss_cold and ff_hot:
about as large as what the rejection rows allow for an interferer at 6 or 10 MHz.

**Which mechanism.** Two candidates: the transconductors' nonlinearity, which grows with the square of the input,
and unequal step times of the read-out staircase (phase widths and skews), which is linear and keeps its level in
dBc. The gain deck on the co-simulated sequencer at tt on commit 611c3c8 (/tmp worktree, build/work/v, mid codes)
was run at 100 mV and at 10 mV peak:

| input | gain_db | hd3_dbc | hd5_dbc | run |
|---|---|---|---|---|
| 100 mV | -0.198 | -55.7 | -54.2 | g100 |
| 10 mV | -0.186 | -57.8 | -59.9 | g10 |

A nonlinearity would have dropped both by 20 dB. They fell by 2.1 and 5.7 dB, so most of each harmonic is linear:
the staircase's own timing, which the held-tap read-out turns into 3rd and 5th harmonics wherever the eight steps
are not equally long. The rest (a few dB at 100 mV) is the transconductors' compression, which also shows as 0.012
dB less gain at 100 mV.

**What lowers it.** Equal phase widths and slots (the phase generator's seven-tap window and the drivers' edges at
every corner), which is also what the model's phase skews will carry. The rows do not bound these harmonics; they are
printed beside the gain.
