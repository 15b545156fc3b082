# Sequencer netlist in the hold bench

The first hold runs of signoff/holdsw.toml stopped at every corner with
"unknown subckt: ... wakeseq", although the bench runs the analog part alone
(sequencer=0 in the fixture). ngspice resolves every subcircuit instance on
both sides of an .if inside a subcircuit before it drops the false side, so
the sequencer of the whole macro on the other side must be defined. A small
deck with an undefined subcircuit in the false side of an .if stopped in the
same way.

The configuration now includes build/netlist/wakeseq.spice with the other
schematics. signoff/apf.toml lists wakeseq among its cells, so its benches
never met this.
