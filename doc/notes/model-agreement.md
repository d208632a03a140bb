# Model against transistors

The real-number model (model/navpf_model.sv) was run with parameters from the block decks at each corner's own
supply and temperature, at the codes that CI run 16 chose (wtc/wto/bwt = 30/29/12 at tt, 30/29/3 at ss_cold,
29/28/24 at ff_hot), and read with the production bench's own measures. The transistor figures are CI run 16's.
The model reads between 0.03 and 0.20 dB above the transistors in 2 MHz gain. The row agree allows 0.5 dB, and we
aimed at 0.15 dB, which ff_hot misses. Half of that miss comes from the conditions of the transconductors' block
deck and the rest from the input resistors' own capacitance, as shown below.

## Runs

- Block decks, one corner at a time, at most two at once:
  `signoff sim signoff/navpf.toml blk_rin --corner C --out build/work/mdl/rin_C`, and likewise blk_gm, blk_tia and
  blk_phasegen; `signoff sim signoff/bank.toml blk_bank --corner C --out build/work/mdl/bank_C` (the bank on its
  extraction). Each log is build/work/mdl/B_C/spec/blk_B/C/run.log.
- Model: benches/model_run.py wrote build/work/mdl/model_C/params.txt from those logs and ran the wake, 6 MHz,
  10 MHz and band runs of the production bench there (build/work/mdl/model_C/NAME/NAME.txt). The wake run was read
  by wake_figures() of benches/trim.py, the others by the same calls as gains() and band_figures() on the record's
  three columns.

## Figures

| figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 2 MHz gain (dB) | -0.077 | -0.130 | -0.121 | -0.152 | -0.439 | -0.636 |
| model minus transistors (dB) | +0.053 | | +0.031 | | +0.197 | |
| wake (us) | 7.11 | 7.69 | 5.20 | 5.18 | 9.30 | 9.92 |
| hr3 (dB) | 68.5 | 65.3 | 69.4 | 63.7 | 72.9 | 68.9 |
| hr5 (dB) | 87.3 | 71.9 | 84.1 | 69.5 | 75.5 | 69.6 |
| bw (kHz) | 99.2 | 101.4 | 100.7 | 102.2 | 98.5 | 101.3 |
| rej500 (dB) | 18.28 | 18.01 | 18.15 | 17.97 | 18.33 | 18.01 |

The gain's drift over the last two 2 us windows is below 0.001 dB at every corner. Neither column of hr3 and hr5
is a settled figure or a bound of one: at 11 us the model's 6 and 10 MHz gains still fall by 0.7 to 2.3 dB and 1.3
to 6.1 dB over the last microsecond, as the transistors' do (note "Harmonic rejection: what sets the residue at
11 us").

One 28 us wake run takes 2.6 to 3.0 CPU-seconds and an 11 us run 1.0 to 1.3 (vvp alone, build/work/mdl/model_C,
the last run of each).

## Placing the tap reset

The phase generator's deck prints the phase width at the 50% level but the gap's margins at the 10% levels, so
the time in which the taps are reset and carry no current (from the gap's start to the next line) is not printed.
The model's gain moves by 0.13 dB for each nanosecond of it. We place the gap's width in the rest of the
non-overlap in the ratio of its two margins. A copy of the deck that signoff ran, with measures at the 50% levels
added (ngspice -b, build/work/mdl/diag_pg50_C), gave the dead time as 2.427, 3.384 and 1.982 ns at tt, ss_cold and
ff_hot, and the rule gives 2.421, 3.380 and 1.992 ns.

Taking the gap's start at its margin to the falling line (t_gap = gap_margin_before_ns), as the equations of the
NAVPF design review (fourth round, V1) appear to, makes the dead time 0.3 to 0.5 ns too long and moves the model by
-0.048, -0.074 and -0.040 dB (build/work/mdl/model_C/gap_at_margin). That reproduces the review's 0.00, -0.05 and
+0.16 dB, so its figure at tt came out closer than ours partly through that offset.

## The miss at ff_hot

We checked the candidate equations and parameters at ff_hot, each with a copy of the deck that signoff ran for
that block (its models, corner and cells), changed as said and run with `ngspice -b` in the folder named:

- Zt at 2 MHz from its low-frequency value and its pole (4694 ohm) is within 0.03% of the deck's own figure at
  2 MHz (4693 ohm), and likewise at tt and ss_cold. The transconductors' gm at 2 and 16 MHz equals their 1 kHz
  figure within 0.02% (build/work/mdl/diag_gm_2mhz_C). The one-pole form and the static gm are sound.
- The phase width and dead time agree with the 50% measures above. The extracted bank loads each phase line with
  90 to 110 fF and the gap line with 6 to 8 fF, to which the top level adds 30 fF, so the phase generator's deck
  (150 and 50 fF) loads them slightly more than the circuit does (build/work/mdl/diag/bank_leak_C, lines.sp).
- The path capacitors leak a few pA (the same folders, dc.sp), far too little to matter.
- blk_gm holds the summing nodes at 0.6 V, while the summing amplifier holds them at 0.628 V at ff_hot (blk_tia
  vsum_v). At ff_hot the trim cells run out of saturation (NAVPF design review, fourth round, U1), so gm depends
  on that voltage. With the summing nodes at vsum_v (build/work/mdl/diag_gm_vsum_C) every tap's gm came out 1.18%
  lower at ff_hot, 0.20% higher at ss_cold and 0.01% higher at tt. With gm scaled by those ratios
  (build/work/mdl/model_C/gm_at_vsum) the model reads -0.076, -0.103 and -0.542 dB, which is +0.054, +0.049 and
  +0.094 dB above the transistors.
- The transconductors and summing amplifier (blk_tia's deck) driven with the held-tap staircases of the model's
  equations at ff_hot gave an output within 0.010 dB of Zt(f0) times the sum of gm times each tap's fundamental at
  100 mV in, and within 0.002 dB at 10 mV (build/work/mdl/diag/ff_hot_100mv and ff_hot_10mv). The summing side
  therefore follows the equations once gm is right.
- The extracted bank with navpf_rin in front of it and ideal phase lines at the model's timing, its paths started at
  the model's steady state (build/work/mdl/diag/bank_steps_ff_hot, 3 us), drifted away from it by -0.48% and
  -1.4 degrees in the taps' phasor from the first period to the sixth, on the way to about -0.9% with the 3.1 us
  envelope time constant. With plain resistors of the rin deck's value in place of navpf_rin the drift was -0.13%
  and -0.24 degrees (bank_steps_ff_hot_ideal_r). At tt the drift with navpf_rin was -0.24% and -0.9 degrees
  (bank_steps_tt).

So the rest of the miss sits in the input resistors. The kit's res_high_po model puts half of each unit's
capacitance to the substrate at either end, so navpf_rin is an RC ladder, and the bank draws charge from it at
every phase edge. Seen from the bank with the pin held, it shows 83 fF at code 12 at tt and 160 fF at code 24 at
ff_hot, where its resistance at 16 MHz is 1.5% and 5% below its DC value (blk_rin's deck with an AC source on bp,
build/work/mdl/diag/rin_ac_C). The rin deck prints only its DC resistance, and the model takes Rin as a plain
resistor.

Two changes would close the gap: the transconductors read with the summing nodes at the summing amplifier's own
operating point, and a figure of navpf_rin's own capacitance with a node for it in the model, which the parameter
list of the NAVPF architecture plan (section 11) does not carry. The first is made (below); the second is not.

## Fix: gm at the summing amplifier's operating point

The production procedure now runs the summing amplifier's deck first and passes its summing-node voltage (vsum_v)
to the transconductors' deck, whose summing sources take it (`.param vsum`, 0.6 V when the deck runs alone as
blk_gm). The codes are chosen from the same figures, so they come from gm at the voltage the circuit sees too.

On the circuit with the trim cells resized and the tails servoed (NAVPF design review, fourth round, U1 and U2),
the production bench at ff_hot (`signoff sim signoff/navpf.toml trim --corner ff_hot`, build/work/lead/trim_ff,
codes 29/29/24) read the transistors' gain as -0.6505 dB and the model's, with gm at 0.6 V, as -0.4397 dB: 0.211 dB
apart, the same gap as before the repairs. The second block stage and the model again at the same codes with gm
at vsum (0.631 V; build/work/lead/agree_ff, a scratch command bench) gave -0.5606 dB: 0.090 dB from the
transistors. At 27 C and 1.8 V the ff process gave the same codes with either voltage (build/work/lead/blkff).

## The bandwidth

The model's bandwidth is 1.5 to 2.8% below the transistors'. The bank's input node (c_bp_off_pf, 0.10 pF) is not
in the model. It charges to the input through Rin during the non-overlap (about 1 ns time constant), and every path
takes its share when its line rises, which acts like a window longer by R times that capacitance (0.95 to 1.21 ns).
With t_rise shortened by that amount the model gave 100.95, 102.37 and 100.41 kHz, within 0.9% of the transistors
(build/work/mdl/model_C/band_input_node), and the same 2 MHz gain at tt (build/work/mdl/model_tt/wake_input_node).
navpf_rin's own capacitance (above) adds to the same effect. The node is left out of the model, because the
parameter list of the NAVPF architecture plan (section 11) does not carry it.

## Record step

The record is written at the model's step (64 points a phase). With the summing amplifier's pole removed, the
output jumps at every tap reset, and linear interpolation between the points read the gain 0.065 dB high
(+0.020 dB in build/work/mdl/model_tt/no_pole against the -0.045 dB that the pole's 0.032 dB implies). With
the pole in place the output is continuous, and 64 points a phase read within 0.001 dB of 512 points at tt (a
copy of the model and testbench with 512 steps a phase, built under /tmp). The same copy moved the 6 and 10 MHz
gains of the runs at tt by 0.0015 and 0.0018 dB, so the input's refresh (four times a step, just ahead of each step)
and the step itself hold the tone gains well within 0.01 dB.
