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
2.6 times the time points here, whatever the events' timing; the co-simulation waits for a cure of that, not of
its bridges.
