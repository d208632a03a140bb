# Phase generator: ratioed latches lost their writes and their clear

**What failed.** The first hand-made ring flop held each latch with a weak keeper inverter (W 0.42 um, L 1 um) that
every write had to overpower, and cleared the slave with a PMOS that had to overpower the keeper. At tt the ring
never started: d0 reached only 1.14 V through the master's pass gate while the keeper pulled the other way, so no
one ever entered the ring (26 order errors, build/work/pg/b1_tt). With the keeper replaced by a clocked feedback
pass gate but the slave clear still a plain PMOS (W 1 um, hvt) against the feedback inverter's NMOS, the operating
point at ss_cold settled with q7 high and its clear fighting the feedback: p7 stood high from t = 0 (idle_high_count
23, build/work/pg/b2_ss_cold).

**Cause.** A 1 um NMOS is not weak at 1.8 V: out of velocity saturation it carries about as much as the hvt PMOS
and pass gate that must beat it. The clear PMOS at ss_cold (hvt, -40 C) carried less than the feedback NMOS
through its pass gate, so both states of the slave were solutions of the operating point.

**Fix.** Each latch holds through a feedback pass gate that is open only while its input pass gate is shut, so no
write fights anything. The clear still works by ratio, but against a feedback device made weak on purpose: the
slave's feedback NMOS is 0.5 um long and the master's feedback PMOS 0.35 um, against a 1 um hvt PMOS and a 0.42 um
NMOS clear. The ring then started at every corner and cleared at once with phase_en low (build/work/pg/b3_*).
