# Design notes

Each note records one design failure met while the blocks and benches were built, with its cause and fix, or the design of one block. Every figure in them comes from a schematic simulation in ngspice with the ASAP7 models (pre-layout, nothing extracted), made while that block was designed: the block's own bench under `signoff sim`, or a short deck of the same block, at the corner the note gives. Figures can have moved since, and the benches under `signoff run` are the record. The notes on the control logic (logic-*.md) take their cycle counts from Icarus runs of the RTL with a behavioural loop, as each says.
