* Sequencer as the kit's cells drawn as transistors (synthesised netlist, make seq): for benches that measure
* supply current.
.include ../../build/seq/navpf_seq.spice
