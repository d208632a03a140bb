# Bias settling against the sequencer's wait

**What failed.** With the constant-gm core the bias lines settle in 1.41 us (tt), 1.75 us (ss_cold) and 1.16 us
(ff_hot) after bias_en (bias block deck, t_settle_us), against 0.56 us before. The sequencer still enables the
common-mode loop 16 gclk cycles (1 us) after bias_en and the phases 0.5 us later, so at ss_cold the summing amplifier
and the transconductors start before their bias has settled. No row fails, but the wake-up at ss_cold grew from
11.8 to 13.6 us and ready now rises only 0.59 us after the output has settled (wake bench, CI run 7).

**Cause.** The core starts from its start-up branch and then charges the two 0.2 pF gm lines and the 43 units' gates
from a current of a few microamperes; a stronger start device only reached 1.70 us at ss_cold.

**Fix still to make.** Either the wait grows to cover the ss_cold settling (CMFB_AT = 32, as the plan first had,
with READY_AT moved by the same 16 cycles so that ready keeps its margin), or the core charges its lines faster.
Either change moves every whole-circuit bench's timing, so it comes with a CI run of its own. Listed in
signoff/pending as bias_wait.
