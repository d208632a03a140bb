# Simulation cost: the levers measured one at a time

**Set-up.** Each lever was measured alone on the gain deck at tt (mid codes, 100 mV at 2 MHz, en at 0.2 us), with
the kit cells carrying their junction areas. The deck stops at 4 us for ngspice's `rusage` and then runs on to
11 us, so one run gives both the cost (0 to 4 us; the phases run from 1.9 us) and the gain over 10 to 11 us. Every
run was frozen on its own copy of the sources under build/work/cost2 (`signoff sim ... --corner tt`, one thread),
so the blocks that other work was changing at the time did not enter. Gains are the DFT over the simulator's own
points; the 64-point DFT of the first CI run reads about 0.035 dB higher and moves the same way.

| change | CPU s/us (0 to 4 us) | accepted points/us | gain 10 to 11 us, before / after | run |
|---|---|---|---|---|
| none (separate Gm units, transistor sequencer, no bypass) | 160.6 | 2,162 | -0.4351 dB | r1_ref |
| Gm units merged (one instance a tap, m = units) | 122.9 (-23%) | 2,162 | block decks exact (below) | r2_gm |
| device bypass (bypass=1) | 95.6 (-40%) | 2,156 | -0.4351 / -0.4374 dB (with the merged units, r6) | r4_bypass |
| sequencer co-simulated | 160.2 (0%) | 5,832 | -0.4374 / -0.4395 dB (r6 against r5) | r3_cosim |
| Gm merged and bypass | 86.3 (-46%) | 2,157 | -0.4351 / -0.4374 dB | r6_gm_bypass |
| Gm merged, bypass and co-simulation | 104.2 (-35%) | 5,846 | -0.4374 / -0.4395 dB (against r6) | r5_all |

From 4 to 11 us, with the phases running, the reference costs 174.5 s/us and the merged units with bypass 85.4 s/us.
The same deck on the kit's cells without junction areas cost 118 s/us (build/work/cost/base), so the diffusion
that keeps the flops right at ff_hot (NAVPF design review, second round, S6) costs about a third more.

## Gm units merged

Each tap's units are one navpf_gm_unit instance with `units` = 12, 17 and 12, and every device in the unit carries
`m={units} mult={units}` (m on the X line does not reach the kit's devices). A res_high_po with m=12 mult=12 draws
exactly 12 times the DC current of one segment and has 12 times its parasitic capacitance at tt, ss_cold and ff_hot
(build/work/cost/res). All 284 figures that the transconductors' block deck prints (blk_gm) are equal to the printed
digits before and after at tt, ss_cold and ff_hot, and so are those of blk_tia, stab and noise at tt. In the
whole circuit the time steps fall slightly differently: the gain over 3.2 to 4.2 us reads -2.7004 against
-2.7001 dB (r2 against r1), with the same enable times and no phase-order error. The mismatch decks will build
each tap from separate units, since copies made with m share one mismatch draw.

## Device bypass

Bypass keeps the time points (2,156 against 2,162 a microsecond) and cuts the device evaluations. The settled gain
moves by -0.0023 dB (r6 against r1, 11 us each; the merged units are exact, so the whole change is the bypass),
the active current by +0.03%, the power-down current at ff_hot from 0.29568 to 0.29581 uA (pd deck, 3 us), and the
enables and the phase lines are unchanged. The 0.24 dB of doc/notes/sim-cost.md came from unsettled records. A
run at ff_hot to 4.2 us with the merged units, bypass and the transistor sequencer (r7_ffhot, 96 s/us) shows no
phase-order error (overlap, order, missing slot or idle rise) in its 37 phase pulses from 1.9 us, and the
enables at the same times as at tt. The whole-circuit fixture now sets bypass=1.

## Sequencer co-simulated

benches/include/seq_cosim.sp runs the synthesised netlist in Icarus through d_cosim (make cosim) on the kit's
functional models, with a 0.3 ns clock-to-output delay in the flops. The outputs drive the analog blocks through
the cells that drive them on the chip: clkinv_2 for gclk and inv_1 (the output stage of dfrtp_1) for each enable,
each fed the inverted value by a dac bridge with 100 ps edges. Capacitors stand for the pin loads of the cells
that the co-simulation replaces (27 fF on gclk, 56 fF on en).

Against the transistor sequencer alone (15 us, same loads), every enable and ready rises within 0.01 ns (ready at
14.3337 us). The co-simulated gclk lags the transistor one by 0.14 ns at its rising edge and 0.04 ns at its falling
edge, and its edges take 0.36 / 0.34 ns against 0.36 / 0.42 ns. In the whole circuit (r5 against r6) the enables
move by under 0.2 ns, the phase order has no error, and the settled gain differs by 0.002 dB.

The co-simulation does not pay in the whole circuit. Its 692 fewer transistors cut the equations from 8,893 to
5,678 and the CPU per time point 2.7 times, but every clock edge that crosses an XSPICE bridge makes ngspice take
about 2.7 times the time points at the logic's edges. The two cancel (r3 against r1), and on top of the merged units
and bypass the co-simulation adds 21% (r5 against r6). A single adc_bridge watching gclk, added to the transistor
sequencer and the phase generator, took their run from 6,292 to 16,367 accepted points in 3 us. A bridge delay of
1 ps or 200 ps, a d_cosim delay of 1 ps to 0.5 ns, and the clock gate kept as transistors made no difference. So the
whole-circuit benches include benches/include/seq_cells.sp, and a bench moves to the co-simulation by its one
include line once the bridges stop costing time points.

## Runs

All at tt unless named, in build/work/cost2 (sources frozen per run: tree_old is the committed circuit, tree_new
the merged units, tree_cosim the separate units with the co-simulation include):

- r1_ref: tree_old, transistor sequencer, no bypass, 11 us (1,864 s of CPU)
- r2_gm: tree_new, transistor sequencer, no bypass, 4.2 us
- r3_cosim: tree_cosim, co-simulation, no bypass, 4.2 us
- r4_bypass: tree_old, bypass=1, 4.2 us
- r5_all: tree_new, co-simulation, bypass=1, 11 us
- r6_gm_bypass: tree_new, transistor sequencer, bypass=1, 11 us (943 s of CPU)
- r7_ffhot: as r6 at ff_hot, 4.2 us
- pd_b0, pd_b1: pd deck at ff_hot without and with bypass
- seqalone, pg: the sequencer alone (15 us) and with the phase generator (3 us), outside signoff

## Why the bridges cost time points

A further trial (build/work/lead/dclk, the sequencer and the phase generator alone, 2 to 3 us at tt) placed the
events away from the analog cascades: the co-simulation clocked by a digital copy of the bench clock (d_source,
edges exactly at the clock source's breakpoints), the clock gate as transistors, and the flops' delays at 1 ps. It
took 13,770 accepted points against 5,124 with the transistor sequencer, the same as with an adc_bridge on clk16
(13,637). The same transistor run with nothing added but an unconnected d_source clock driving one d_inverter took
13,318. So the mere presence of event-driven instances that switch at the clock rate makes ngspice 45 take about
2.6 times the time points here, whatever the events' timing.

The cause is a setting, not the events. With any XSPICE instance in the circuit, ngspice 45 replaces trtol by the
shell variable xtrtol, whose default is 1 (its log says "Override trtol to 7 for xspice 'A' devices" once xtrtol is
set). The profile deck below with an unconnected d_source at 1 MHz and at 16 MHz took exactly the same 16,318
accepted points (against 5,774 without it, runs e1 and e16); with `set xtrtol=7` before `run` it took 5,774, the
count of the run without any event instance (e1x). The wake and trim benches now co-simulate the sequencer, and
benches/include/seq_cosim.sp sets xtrtol=7 in a control block of its own, which runs before the including deck's.

## Where the cost sits (second round)

A profile deck cut from the trim bench's 2 MHz run at tt (build/work/prof, plain ngspice on one thread, rusage at
1.8 and 3.8 us, phases running from 1.9 us) was run with parts of the logic replaced, for the profile only, by ideal
sources. CPU over 1.8 to 3.8 us:

| run | logic | CPU s/us | accepted points/us | Newton iterations/us |
|---|---|---|---|---|
| p0 | sequencer and phase generator as kit cells (today) | 86 | 1,911 | 13,970 |
| p1 | ideal sequencer outputs, phase generator as kit cells | 39 | 1,677 | 12,570 |
| p2 | ideal sequencer outputs and ideal phase lines | 5.7 | 1,336 | 4,420 |
| p3 | the two logic blocks alone, no analog block | 68 | 1,992 | 14,520 |
| p5 | p1 with a second, idle sequencer (clk16 held low) | 72 | 1,680 | 12,670 |
| p6 | p1 with a second sequencer clocked by clk16 | 83 | 1,813 | 13,380 |

The analog blocks cost under 6 s/us. The logic costs the rest, in proportion to its device count and hardly to its
activity: an idle copy of the sequencer (p5) costs 33 s/us, nearly as much as a clocked one (p6, 44 s/us). Device
bypass skips few evaluations because every time point starts with a predictor iteration that evaluates every
device. So a sequencer with fewer switching flops would save little; one that is not simulated as transistors saves
its whole share. The phase generator raises the Newton iterations per point from 3.3 to 7.5 and one step in four is
rejected, which sets the floor of any run that keeps it as transistors (p1).

## Solver settings (second round)

Each setting alone on the p0 deck, against the same deck at today's settings (o1). The amplitude is the 2 MHz
output over 2.8 to 3.8 us, a record still moving fast (assist on), so it shows any shift strongly:

| setting | CPU 0 to 3.8 us | 2 MHz amplitude | p0 rise times | run |
|---|---|---|---|---|
| today (gear, bypass) | 316 s | 69.027 mV | reference | o1 |
| abstol=1e-10 vntol=1e-5 | 299 s (-5%) | -0.001 dB | +0.04 ns | o2 |
| reltol=2e-3 | 233 s (-26%) | +0.015 dB | -0.3 ns | o3 |
| method=trap | 233 s (-26%) | -0.041 dB | +0.2 ns | o4 |
| chgtol=1e-13 | 186 s (-41%) | +0.223 dB | -0.9 ns | o5 |
| itl4=20 | 328 s (0%) | equal (same points) | equal | o6 |
| maxord=3 | 312 s (-1%) | +0.000 dB | -0.02 ns | o7 |

chgtol moves the phase edges by about a nanosecond and trap moved the settled gain by +0.26 dB (below), so neither
is used. On settled figures (gain bench, 11 us, tt, build/work/lead/v; reference CI run 4, -0.163 dB, drift
0.012 dB, iact 413.9 uA; the kit-cell run took about 14.3 CPU-minutes before. CPU below is each run's wall time on
one thread, with the machine shared):

| sequencer, setting | gain_db | drift | iact_ua | CPU | run |
|---|---|---|---|---|---|
| kit cells, reltol=2e-3 | -0.1731 | 0.012 | 413.68 | 11.9 min | g_cells_rt |
| co-simulated, xtrtol=7 | -0.1617 | 0.016 | 410.25 (no sequencer current) | 9.3 min | g_cosim |
| co-simulated, xtrtol=7, reltol=2e-3 | -0.1613 | 0.011 | 410.29 | 7.0 min | g_cosim_rt |
| co-simulated, xtrtol=7, reltol=2e-3, trap | +0.0989 | 0.028 | 410.06 | 5.2 min | g_cosim_trap_rt |

The co-simulated sequencer moves the settled gain by 0.001 dB and takes 35% off the run; the sequencer's own supply
current (3.6 uA at tt) is then missing, so the gain and pd benches keep the kit-cell sequencer. reltol=2e-3 moves
the gain by 0.010 dB with kit cells and takes a further 17 to 24% off; it is not used, because the benches that
CI's budget holds do not need it (ci-budget.md).

## Third round: the whole-circuit trial

The trial deck is the production bench's 6 MHz run at the tt codes (bwt 13, wtc 30, wto 29), written by deck_body()
of benches/trim.py with every setting of the bench (Gear, KLU, bypass, xtrtol=7, 5 ns step, default tolerances). It
pauses at 2.5 us and ends at 4.2 us (runs a, a3, b and b3 pause at 4.2 us too and go on to 11 us), and at each mark
prints `rusage` and the ngspice process's CPU time from /proc, since ngspice's own analysis time is wall time. p0
first rises at 2.40 us (phase_en at 2.33 us), so the window is 2.5 to 4.2 us. Each run went through `signoff sim
build/work/cost3/trial.toml BENCH --corner tt` into its own folder under build/work/cost3 (named in the table), one
thread, at most two at a time, on the 8 cores shared with other work (load 5 to 9).

| variant | CPU s/us, mean (range) | accepted points/us | rejected/us | Newton iterations/us | phase errors | runs |
|---|---|---|---|---|---|---|
| a: kit-cell phase generator, co-simulated sequencer (today) | 54.7 (47.9 to 61.3) | 2,210 | 574 | 12,600 | 0 | a, a2, a3, a4, a5, g |
| b: as a, the clock gate as transistors | 53.9 (51.0 to 60.6) | 1,861 | 702 | 12,568 | 0 | b, b2, b3, b4 |
| c: ideal phase lines, co-simulated sequencer | 13.2 (10.3 to 16.0) | 1,973 | 176 | 6,882 | 0 | c, c2, c3, c4 |
| d: kit-cell phase generator, ideal sequencer outputs | 46.7 (40.8 to 51.0) | 2,086 | 559 | 11,773 | 0 | d, d2, d3, d4 |
| e: ideal phase lines, ideal sequencer outputs | 11.9 (10.1 to 15.1) | 1,806 | 183 | 5,718 | 0 | e, e2, e3, e4 |
| f: ideal phase lines, clock gate as transistors | 12.9 (11.6 to 14.2) | 1,618 | 295 | 6,870 | 0 | f, f2 |

Repeat runs give the same counts to the point, and their CPU differs by up to 37% (e against e2), because the
machine's load sets the CPU of a Newton iteration (3.6 to 5.0 ms in the a and b runs). We therefore compare the
variants by the counts and by runs made at the same time:

- **Clock gate as transistors (b).** The Newton iterations are equal within 0.3%. The logic clocked from the
  transistor gclk takes 16% fewer accepted points and 22% more rejected ones. Against a run at the same time, b cost
  0.7 to 5.1 CPU-s/us less in the window (four pairs, 3.8% on average), but 0.5 and 1.6 more over 4.2 to 11 us (two
  pairs), and 1.1% less over the whole 11 us. Neither form is measurably cheaper, so the benches keep today's, which
  needs no second build. gclk rises 0.14 ns earlier in b, as the transistor sequencer's does, and the phase lines
  move by 0.12 to 0.16 ns.
- **The co-simulated sequencer's share.** a cost 4.8 and 4.0 CPU-s/us more than d at the same time (pairs a4/d3,
  a5/d4), with 7% more Newton iterations. With ideal phase lines the share is -1.0 to +1.5 CPU-s/us (c3/e3, c4/e4).
  The plan's estimate of about 12 came from two different decks (p1 and g_cosim).
- **The kit-cell phase generator** costs about 41 CPU-s/us (a against c): 1.8 times the Newton iterations, and
  about twice the CPU per iteration.
- **The budget.** The floor with the co-simulated sequencer (c) is 10 to 16 CPU-s/us on this machine, so the lean
  phase generator must stay near 7 CPU-s/us to keep the whole run under 20. On a loaded machine the Newton
  iterations are the steadier figure: 6,882 a microsecond in c against 12,600 in a.

Run to 11 us (a and b, and a3 and b3 with equal figures), the 6 MHz gain over 10 to 11 us reads -67.212 dB (a) and
-66.465 dB (b), still moving 2.40 and 1.64 dB a microsecond. The two do not agree within 0.01 dB. The residue at
-67 dB is too small and too unsettled for such a check: the two pauses alone moved it by 0.105 dB against the same
deck run without them (build/work/trim_tt, -67.317 dB), whose points are equal up to the first pause and three fewer
over the run.

The clock gate variant needs the synthesised netlist less u_clk_gate and u_clk_drv, with gclk an input (Yosys
`delete`, `delete -port`, `expose -input`), compiled with a top like tools/navpf_seq_cosim.v that takes gclk as
its clock input, as `make cosim` compiles tools/navpf_seq_cosim.v. The trial's script builds it under
build/work/cost3/seq, with that top (build/work/cost3/seq/navpf_seq_cosim_gate.v); none of the trial's files is
committed, since the benches keep today's form. Ideal phase lines follow the tt
timing of run a within 0.35 ns (non-overlap 3.3 against 3.4 ns, gap 1.0 against 0.8 ns wide). A new phase generator
netlist goes in by `-D phasegen=PATH`; the script renames its subcircuit and the top level's instance, so the listed
cell's definition is never shadowed. Run g (the committed netlist passed that way) gave exactly run a2's counts.

## The lean phase generator on the same trial

The hand-made generator (spice/navpf_phasegen.spice, 273 MOSFETs) was passed to the trial by `-D phasegen=PATH`
(runs under build/work/cost3). A pair run at the same time gives the fairest CPU figure; the counts repeat exactly.

| run | phase generator, sequencer | CPU s/us, 2.5 to 4.2 us | accepted points/us | rejected/us | Newton iterations/us | ms/iteration |
|---|---|---|---|---|---|---|
| p_ref | kit cells (462), co-simulated | 57.7 | 2,210 | 574 | 12,600 | 4.58 |
| p_new | lean (273), co-simulated | 42.4 | 2,169 | 548 | 11,606 | 3.65 |
| n1 | lean, co-simulated (alone) | 39.2 | 2,169 | 548 | 11,606 | 3.38 |
| n1b | lean, clock gate as transistors | 43.1 | 1,898 | 697 | 12,196 | 3.53 |
| n1d | lean, ideal sequencer outputs | 35.2 | 2,022 | 566 | 10,809 | 3.26 |
| n2dyn | lean with dynamic masters (237), co-simulated | 36.2 | 2,204 | 524 | 11,672 | 3.10 |

The lean generator takes 26% off the whole-circuit microsecond (p_new against p_ref): 20% off the CPU of a Newton
iteration, with 41% fewer devices in the generator, and 8% off the iterations. It still needs 4,700 Newton
iterations a microsecond more than ideal phase lines (6,882, run c), 370 of them in rejected steps, and those set its
cost, not its device count: dropping the masters' feedback (n2dyn, 36 fewer devices, not kept because the ring must
hold every node with the clock stopped) saves 8% of the CPU and no iterations. With its clock gate as transistors
(n1b) the sequencer costs more with the lean generator too, so the benches keep today's co-simulation. The plan's
target of 20 CPU-s a simulated microsecond at tt is missed: it would leave the generator about 7 CPU-s/us above the
floor of run c (13.2), against the 25 to 29 it takes (signoff/pending, sim_cost).
