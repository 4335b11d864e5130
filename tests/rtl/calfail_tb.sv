`timescale 1ps/1fs

module calfail_tb;

  localparam real PERIOD = 4000.0;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       enable    = 1'b0;
  logic       restart   = 1'b0;
  logic       persist   = 1'b0;
  logic       locked    = 1'b0;
  logic       count_valid  = 1'b0;
  logic [8:0] count        = '0;
  logic       window_valid = 1'b0;
  logic [8:0] window_count = '0;
  logic       edge_request, close_request, pd, preset, cp_en, searching, cal_fail;
  logic [2:0] band;
  logic [1:0] div_sel;

  bunsync_seq dut (
    .clk, .rst_n, .enable, .mode(2'd0), .override(1'b0), .override_band(3'd0), .restart,
    .ref_lost(1'b0), .persist, .locked, .edge_request, .close_request, .count_valid, .count,
    .window_valid, .window_count, .pd, .preset, .cp_en, .band, .div_sel, .searching, .cal_fail
  );

  always #(PERIOD / 2) clk = !clk;

  integer failures = 0;

  task automatic expect_true(input logic condition, input string message);
    if (condition)
      $display("pass %s", message);
    else begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // search answers
  // every window counts `fast` when the band is at or above `split`, else `slow`
  integer split = 8;
  integer slow  = 20;
  integer fast  = 40;

  always @(posedge clk)
    if (close_request) begin
      @(negedge clk);
      count_valid = 1'b1;
      count       = 9'(band >= split ? fast : slow);
      @(negedge clk);
      count_valid = 1'b0;
    end

  task automatic cycles(input integer number);
    repeat (number) @(negedge clk);
  endtask

  // start, search and release, with the search ending in band 0 or band 7
  task automatic release_at(input integer end_band);
    enable  = 1'b0;
    persist = 1'b0;
    locked  = 1'b0;
    cycles(2);
    split = end_band == 7 ? 8 : 0;
    enable = 1'b1;
    while (!(cp_en && !preset))
      @(negedge clk);
    expect_true(band == 3'(end_band), $sformatf("search ends in band %0d", end_band));
    persist = 1'b1;
  endtask

  // one lock window of 16 cycles, its count given at the end; returns cal_fail after it
  task automatic window(input integer value, output logic failed);
    cycles(15);
    window_valid = 1'b1;
    window_count = 9'(value);
    @(negedge clk);
    window_valid = 1'b0;
    @(negedge clk);
    failed = cal_fail;
  endtask

  // the window after which cal_fail first reads high, 0 for never
  integer counts [$];
  integer failed_at;

  task automatic run();
    logic failed;
    failed_at = 0;
    for (integer i = 0; i < counts.size(); i++) begin
      window(counts[i], failed);
      if (failed && failed_at == 0)
        failed_at = i + 1;
    end
  endtask

  initial begin
    cycles(4);
    rst_n = 1'b1;

    // count error shrinking by one count every window or two, then exact with phase still out
    release_at(7);
    counts = '{10, 11, 11, 12, 13, 13, 14, 15, 16, 16, 16, 16, 16, 16};
    run();
    expect_true(failed_at == 12, $sformatf("shrinking error: cal_fail after window 12 (%0d)", failed_at));

    // error stuck at four counts
    release_at(7);
    counts = '{12, 12, 12, 12, 12, 12, 12, 12};
    run();
    expect_true(failed_at == 6, $sformatf("stuck error: cal_fail after window 6 (%0d)", failed_at));

    // error of either sign that never falls below two counts, in band 0
    release_at(0);
    counts = '{18, 14, 18, 14, 18, 14, 18, 14};
    run();
    expect_true(failed_at == 6, $sformatf("stuck error in band 0: cal_fail after window 6 (%0d)", failed_at));

    // a plateau of four windows, then a new smallest error
    release_at(7);
    counts = '{11, 12, 12, 12, 12, 12, 13, 13, 13, 13};
    run();
    expect_true(failed_at == 0, $sformatf("plateau of four windows: no cal_fail (%0d)", failed_at));

    // exact counts with the phase still out add nothing to the stall
    release_at(7);
    counts = '{13, 16, 16, 16, 16, 16, 16, 16, 16, 16, 16};
    run();
    expect_true(failed_at == 0, $sformatf("exact windows: no cal_fail before the limit (%0d)", failed_at));

    // the first lock flag ends the rule, and a later persistent error searches
    release_at(7);
    counts = '{12, 14, 16};
    run();
    locked = 1'b1;
    cycles(2);
    locked = 1'b0;
    cycles(2);
    expect_true(!cal_fail && searching, "after the lock flag a persistent error searches");

    // without persistence nothing is judged
    release_at(7);
    persist = 1'b0;
    counts = '{12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12};
    run();
    expect_true(failed_at == 0 && !searching, "no persistence: no cal_fail and no search");
    persist = 1'b1;
    cycles(2);
    expect_true(cal_fail, "persistence after the limit sets cal_fail at once");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
