# Sequencer held in preset after a power-down with the reference stopped

## Symptom

In the Icarus smoke testbench (tests/rtl/smoke_tb.sv, behavioural loop), the reference was stopped while the loop was locked, the PLL was powered down, and it was then enabled again with fb_clk held low. The sequencer went through BIAS to PRESET and stayed there, so the search never started and cal_fail was never set.

## Cause

The refmon trip was cleared only in the fb_clk domain, when the synchronised armed signal fell. The reference had stopped first, so refmon tripped, and pd then stopped the ring before refmon saw armed fall. With fb_clk stopped the trip stayed set, and the sequencer leaves PRESET only when the trip is clear, because a release with refmon still tripped would hold cp_en low. A ring that fails to start would hang the sequencer in the same way.

## Fix

armed now clears the trip flop asynchronously, so the sequencer clears refmon by itself when it takes cp_en low, with or without fb_clk. The clear is released only when armed rises at the next release, and by then the flop and its input are both low, so the release cannot upset it. The quiet-edge counter keeps its fb_clk reset and restarts from the next fb_clk edge. The smoke testbench now powers down with the reference stopped and then enables the PLL with fb_clk stopped; every search window then reads 0, the search ends at band 7 and cal_fail is set 229 cycles after the enable.
