# Clock-domain crossings of the control logic

| Signal | From | To | Method |
|---|---|---|---|
| rst_n release | asynchronous | cfg_clk, ref_clk, fb_clk | reset synchroniser in each domain |
| ctrl word (7 bits and restart) | cfg_clk | ref_clk | held word, toggle request and acknowledge, each through two flops |
| locked, searching, cal_fail, band | ref_clk | cfg_clk | held word, toggle request and acknowledge, each through two flops |
| lock loss event | ref_clk | cfg_clk | toggle through two flops |
| window mark | ref_clk (falling edge) | fb_clk | 2-bit gray code through two flops |
| window count (9 bits) | fb_clk | ref_clk | held with the echoed mark, read after the 2-bit gray echo passes two flops |
| inwin | asynchronous | ref_clk | two flops |
| reference tick | ref_clk | fb_clk | 2-bit gray code through two flops |
| armed (sequencer cp_en) | ref_clk | fb_clk | two flops, and an asynchronous clear of the refmon trip |
| refmon trip | fb_clk | ref_clk, cfg_clk | two flops in each |
| clock monitor request | cfg_clk | ref_clk, fb_clk | two flops, echoed back to cfg_clk through two flops |
| sequencer pd | ref_clk | cfg_clk | two flops |
| power_down to pd, preset, cp_en, locked | cfg_clk | pins | gate without a clock |
| refmon trip to cp_en, locked | fb_clk | pins | gate without a clock |
