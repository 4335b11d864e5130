# Operating point of the loop decks

The DC operating point of the whole transistor deck did not converge at tt (gmin and source stepping both failed, with the TSPC dividers' dynamic nodes and the open band capacitors named as singular), and the ring decks of the loop bench failed the same way at ff. The loop bench now starts every deck that holds the ring from rest (uic, supply ramped over 100 ps). In the ring decks vctrl comes from a source and vbp and vbn start at the levels that a DC sweep of the bias generator gives. In the transistor run vctrl starts on C1, and vbp and vbn at the levels that the ring decks measured at that vctrl. The bias generator then settles to within 0.1 % in about 8 ns, against about 20 ns from a cold start, and the loop is released no earlier than 10 ns.

At ff the ring decks then stopped with "Timestep too small" in the first nanosecond. The output buffer drove an open clk_out in those decks, and its last stage on a bare wire load made the node too stiff for the step control. The ring decks now load clk_out with the kit's INVx8 and 20 fF, as the top level does.
