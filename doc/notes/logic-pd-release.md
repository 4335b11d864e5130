# pd released from cfg_clk with the reference stopped

## Symptom

In the Icarus smoke testbench (tests/rtl/smoke_tb.sv, behavioural loop) the loop was locked, the reference was stopped, and enable was written 0 and then 1 again. pd fell as soon as enable was written 1, with the reference still stopped, and when the reference returned the sequencer was not at the start of its bias-up count.

## Cause

pd was the OR of the inverted enable bit in cfg_clk and the sequencer's own pd. The word with enable = 0 was still waiting for ref_clk to take it, so the sequencer had never gone off, and setting enable again removed the only term that held pd high. A second write made during a hand-over is merged with the first in the same way, so a quick 1, 0, 1 sequence could do the same with the reference running.

## Fix

The register block keeps a power_down flop that a write of enable = 0 sets at once. It is cleared only when enable is 1 again, a word with enable = 0 has reached ref_clk and the synchronised sequencer pd shows the sequencer off. A word with enable = 0 is always sent before a later enable = 1, and the word with enable = 1 is held until power_down has fallen. pd is then held by the sequencer alone and falls at the first edge of its bias-up count. The same smoke case now keeps pd high while the reference is stopped and finds the sequencer in BIAS with its count at 0 when pd falls.
