`timescale 1ps/1fs

module refmon_tb;

  localparam real REF_PERIOD = 4000.0;

  logic ref_clk = 1'b0;
  logic fb_clk  = 1'b0;
  logic rst_n   = 1'b0;
  logic armed   = 1'b0;
  logic lost;

  bunsync_refmon dut (
    .ref_clk, .ref_rst_n(rst_n), .armed, .fb_clk, .fb_rst_n(rst_n), .lost
  );

  integer failures = 0;

  task automatic expect_true(input logic condition, input string message);
    if (condition)
      $display("pass %s", message);
    else begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // reference
  // stop_after rising edges, then low, or high when stop_high is set
  integer ref_edges  = 0;
  integer stop_after = 0;
  logic   stop_high  = 1'b0;
  real    last_ref   = 0.0;

  always begin
    #(REF_PERIOD / 2);
    if (stop_after == 0 || ref_edges < stop_after) begin
      ref_clk   = 1'b1;
      ref_edges = ref_edges + 1;
      last_ref  = $realtime;
    end
    #(REF_PERIOD / 2);
    if (!(stop_after != 0 && ref_edges >= stop_after && stop_high))
      ref_clk = 1'b0;
  end

  // fb_clk
  // edges at phase after each rising reference edge in lock, with jitter of alternating sign
  real    fb_period = REF_PERIOD;
  real    phase     = 0.0;
  real    jitter    = 0.0;
  logic   sign      = 1'b0;
  real    next_fb   = REF_PERIOD / 2;
  real    fb_times [$];

  always begin
    sign = !sign;
    #(next_fb + (sign ? jitter : -jitter) - $realtime);
    fb_clk = 1'b1;
    fb_times.push_back($realtime);
    #200 fb_clk = 1'b0;
    next_fb = next_fb + fb_period;
  end

  real trip_time;
  always @(posedge lost)
    trip_time = $realtime;

  // fb_clk edges from the one nearest the last reference edge to the trip, both counted
  function automatic integer trip_edge();
    integer count = 0;
    foreach (fb_times[i])
      if (fb_times[i] > last_ref - REF_PERIOD / 2 && fb_times[i] <= trip_time)
        count++;
    return count;
  endfunction

  task automatic restart(input real period, input real offset, input real spread);
    rst_n      = 1'b0;
    armed      = 1'b0;
    stop_after = 0;
    stop_high  = 1'b0;
    fb_period  = period;
    jitter     = spread;
    @(negedge ref_clk);
    next_fb = $realtime + REF_PERIOD / 2 + offset;
    #1000 rst_n = 1'b1;
    #(10 * REF_PERIOD) armed = 1'b1;
    trip_time = 0.0;
    fb_times.delete();
  endtask

  task automatic stop_case(input real offset, input logic high, input string name);
    restart(REF_PERIOD, offset, 0.0);
    #(20 * REF_PERIOD);
    stop_high  = high;
    stop_after = ref_edges + 1;
    #(20 * REF_PERIOD);
    $display("%s: lost on fb_clk edge %0d", name, trip_edge());
    expect_true(lost && trip_edge() <= 4, {name, ": lost by the fourth fb_clk edge"});
  endtask

  task automatic running_case(input real period, input real offset, input real spread,
                              input string name);
    restart(period, offset, spread);
    #(400 * REF_PERIOD);
    expect_true(!lost, {name, ": no trip"});
  endtask

  initial begin
    // stopped reference, fb_clk on either side of the last rising edge
    stop_case( 1.0, 1'b0, "stop low, fb_clk 1 ps after");
    stop_case(-1.0, 1'b0, "stop low, fb_clk 1 ps before");
    stop_case( 1.0, 1'b1, "stop high, fb_clk 1 ps after");
    stop_case(-1.0, 1'b1, "stop high, fb_clk 1 ps before");
    stop_case(250.0, 1'b0, "stop low, fb_clk 250 ps after");
    stop_case(-250.0, 1'b1, "stop high, fb_clk 250 ps before");

    // running reference
    running_case(REF_PERIOD, 0.0, 250.0, "lock, 250 ps alternating jitter");
    running_case(REF_PERIOD, 0.0, 1.0, "lock, 1 ps alternating jitter");
    running_case(REF_PERIOD / 1.47, 0.0, 0.0, "fb_clk at 1.47 times the reference");
    running_case(REF_PERIOD / 2.0, 0.0, 0.0, "fb_clk at twice the reference");
    running_case(REF_PERIOD / 3.4, 0.0, 0.0, "fb_clk at 3.4 times the reference");
    running_case(REF_PERIOD / 3.9, 0.0, 0.0, "fb_clk at 3.9 times the reference");
    running_case(REF_PERIOD / 0.6, 0.0, 0.0, "fb_clk at 0.6 times the reference");
    running_case(REF_PERIOD / 0.3, 0.0, 0.0, "fb_clk at 0.3 times the reference");

    // far above the reference
    restart(REF_PERIOD / 4.5, 0.0, 0.0);
    #(400 * REF_PERIOD);
    expect_true(lost, "fb_clk at 4.5 times the reference trips");

    // disarmed
    restart(REF_PERIOD, 1.0, 0.0);
    armed = 1'b0;
    stop_after = ref_edges + 1;
    #(20 * REF_PERIOD);
    expect_true(!lost, "disarmed with the reference stopped: no trip");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
