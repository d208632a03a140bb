# Rin block deck: vectors lost between operating points

**What failed.** The first run of benches/blocks/rin.sp stopped with "vector vl is not available" and "no
assignment found" on every trim code.

**Cause.** Each `op` in a .control block opens a new plot; vectors made with `let` before it (the logic level
and the R tables) stay in the old plot and are not visible from the new one. The deck also read the parameter
vddd as a vector, which it is not.

**Fix.** The logic level is read once from a source set to {vddd} and kept in a string variable; the R tables
and the figures are made in the `const` plot, which every plot sees.
