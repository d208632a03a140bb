# Model against transistors

The real-number model (model/navpf_model.sv) was run with parameters from the block decks at the corner's own
supply and temperature, at the codes that CI run 16 chose, and read by the production bench's own measures. The
transistor figures are CI run 16's.

## Runs

- Block decks: `signoff sim signoff/navpf.toml blk_rin --corner C --out build/work/mdl/rin_C`, and likewise
  blk_gm, blk_tia and blk_phasegen; `signoff sim signoff/bank.toml blk_bank --corner C --out build/work/mdl/bank_C`
  (the bank on its extraction).
- Model: benches/model_run.py wrote build/work/mdl/model_C/params.txt from those logs and ran the wake, 6 MHz,
  10 MHz and band runs there (build/work/mdl/model_C/NAME/NAME.txt).

## Figures at tt

| figure | model | transistors |
|---|---|---|
| gain (dB) | -0.077 | -0.130 |
| wake (us) | 7.11 | 7.69 |
| bw (kHz) | 99.2 | 101.4 |
| rej500 (dB) | 18.28 | 18.01 |

The model reads 0.053 dB above the transistors at tt.
