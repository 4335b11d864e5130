`timescale 1ps / 1ps

module smoke_tb;

  logic       rst_n = 1'b0;
  logic       cfg_clk = 1'b0;
  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;
  logic       inwin = 1'b0;

  logic [7:0] prdata;
  logic       pready;
  logic       pslverr;
  logic       pd;
  logic       preset;
  logic       cp_en;
  logic [2:0] band;
  logic [1:0] div_sel;
  logic       locked;

  bunsync_ctrl dut (.*);

  // clocks
  logic ref_running = 1'b1;

  always #5000 cfg_clk = !cfg_clk;

  always begin
    #2000 ref_clk = ref_running ? !ref_clk : 1'b0;
  end

  integer cycle = 0;
  always @(posedge ref_clk) cycle++;

  // loop model
  // Bands are 1.25 apart from 2.2 GHz at the preset point and reach 1.35 either way. After
  // release the loop pulls in for a fixed time and then holds fb_clk on the reference edges.
  localparam int PULL_CYCLES = 30;

  typedef enum {FREE, PULL, LOCKED, STUCK} loop_t;

  loop_t  loop = FREE;
  real    drift = 1.0;
  real    fb_period = 4000.0;
  integer jitter = 0;
  integer pull = 0;
  logic   align = 1'b0;

  function automatic real ring_ghz(input logic [2:0] code);
    return 2.2 * drift * (1.25 ** code);
  endfunction

  function automatic integer divide(input logic [1:0] sel);
    return sel == 0 ? 10 : sel == 1 ? 12 : sel == 2 ? 16 : 20;
  endfunction

  always @(preset or band or div_sel or drift)
    if (preset)
      fb_period = 1000.0 * divide(div_sel) / ring_ghz(band);

  always @(negedge cp_en) begin
    loop  = FREE;
    inwin = 1'b0;
  end

  always @(posedge ref_clk) begin
    real target;
    target = 0.25 * divide(div_sel);
    case (loop)
      FREE:
        if (cp_en && !preset) begin
          if (target > ring_ghz(band) / 1.35 && target < ring_ghz(band) * 1.35) begin
            loop      = PULL;
            pull      = PULL_CYCLES;
            fb_period = 0.5 * (fb_period + 4000.0);
          end else begin
            loop      = STUCK;
            fb_period = 1000.0 * divide(div_sel)
                        / (target > ring_ghz(band) ? ring_ghz(band) * 1.35 : ring_ghz(band) / 1.35);
          end
        end
      PULL:
        if (--pull == 0) begin
          loop      = LOCKED;
          fb_period = 4000.0;
          align     = 1'b1;
          inwin     = 1'b1;
        end
      default: ;
    endcase
  end

  integer offset = 0;
  logic   sign = 1'b0;
  logic   fb_stopped = 1'b0;

  always begin
    if (pd || fb_stopped) begin
      fb_clk = 1'b0;
      wait (!pd && !fb_stopped);
    end else if (align) begin
      @(posedge ref_clk);
      align  = 1'b0;
      offset = 0;
      #10 fb_clk = 1'b1;
      #(fb_period / 2) fb_clk = 1'b0;
    end else begin
      integer next;
      sign = !sign;
      next = loop == LOCKED ? (sign ? jitter : -jitter) : 0;
      #(fb_period / 2 + next - offset) fb_clk = 1'b1;
      offset = next;
      #(fb_period / 2) fb_clk = 1'b0;
    end
  end

  // apb
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge cfg_clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge cfg_clk);
    penable <= 1'b1;
    @(posedge cfg_clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge cfg_clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge cfg_clk);
    penable <= 1'b1;
    @(posedge cfg_clk);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // checks
  integer failures = 0;

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s (cycle %0d)", what, cycle);
    end else begin
      $display("pass %s (cycle %0d)", what, cycle);
    end
  endtask

  integer windows = 0;
  integer close_cycle = 0;
  always @(posedge dut.search_close) begin
    windows++;
    if (close_cycle > 0 && cycle - close_cycle < 60)
      $display("window period %0d cycles", cycle - close_cycle);
    close_cycle = cycle;
  end

  time last_ref = 0;
  always @(posedge ref_clk) last_ref = $time;
  always @(negedge cp_en)
    if (!pd && !preset && ref_running == 1'b0)
      $display("cp_en low %0d ps after the last reference edge", $time - last_ref);

  integer releases = 0;
  integer release_cycle = 0;
  wire released = dut.seq_cp_en && !dut.seq_preset;

  always @(posedge released) begin
    releases++;
    release_cycle = cycle;
    $display("release %0d at cycle %0d, band %0d, N %0d", releases, cycle, band, divide(div_sel));
  end

  integer power_cycle = 0;
  always @(negedge pd) power_cycle = cycle;

  integer lock_cycle = 0;
  always @(posedge locked) begin
    lock_cycle = cycle;
    $display("locked at cycle %0d, %0d cycles after release", cycle, cycle - release_cycle);
  end

  integer start;
  integer mark_windows;
  integer mark_releases;
  logic [7:0] status;

  initial begin
    #100000 rst_n = 1'b1;
    #100000;

    // cold start at N = 20
    start = cycle;
    apb_write(4'h0, 8'b0000_0111);
    wait (locked === 1'b1);
    $display("cold start: release %0d cycles after enable, %0d after pd low, %0d windows",
             release_cycle - start, release_cycle - power_cycle, windows);
    expect_true(band == 3'd4, "cold start N = 20 ends in band 4");
    expect_true(release_cycle - start <= 400 - PULL_CYCLES, "cold start release in budget");
    #2000000;
    apb_read(4'h1, status);
    expect_true(status[0] && !status[1] && status[7:5] == 3'd4, "status locked, band 4");

    // new N without a remembered band
    mark_windows = windows;
    apb_write(4'h0, 8'b0000_0001);
    wait (div_sel == 2'd0);
    start = cycle;
    wait (locked === 1'b0);
    wait (locked === 1'b1);
    $display("new N = 10: release %0d cycles after div_sel, %0d windows",
             release_cycle - start, windows - mark_windows);
    expect_true(band == 3'd1, "N = 10 ends in band 1");

    // back to N = 20, band remembered
    mark_windows = windows;
    apb_write(4'h0, 8'b0000_0111);
    wait (div_sel == 2'd3);
    start = cycle;
    wait (locked === 1'b0);
    wait (locked === 1'b1);
    $display("in band N = 20: release %0d cycles after div_sel", release_cycle - start);
    expect_true(windows == mark_windows, "in-band mode change makes no search");
    expect_true(release_cycle - start <= 12, "in-band release within 12 cycles");

    // jitter of alternating sign at the detector
    jitter = 300;
    #4000000;
    expect_true(cp_en && locked, "refmon holds with 300 ps alternating jitter");
    jitter = 0;

    // lost reference
    mark_releases = releases;
    @(posedge ref_clk);
    ref_running = 1'b0;
    #30000;
    expect_true(!cp_en && !locked, "cp_en and locked drop with the reference stopped");
    #30000;
    apb_read(4'h1, status);
    expect_true(status[3] && !status[0], "status shows ref_lost");
    #200000;
    ref_running = 1'b1;
    wait (locked === 1'b1);
    expect_true(releases == mark_releases + 1 && band == 3'd4, "holdover releases at the held band");
    apb_read(4'h1, status);
    expect_true(status[4], "lock_lost is sticky");
    apb_write(4'h1, 8'h10);
    apb_read(4'h1, status);
    expect_true(!status[4] && !status[3], "lock_lost clears on write 1");

    // remembered band out of date
    drift = 0.65;
    mark_windows = windows;
    apb_write(4'h0, 8'b0000_0101);
    wait (div_sel == 2'd2);
    wait (locked === 1'b0);
    wait (locked === 1'b1);
    apb_write(4'h0, 8'b0000_0111);
    wait (div_sel == 2'd3);
    start = cycle;
    wait (locked === 1'b0);
    wait (locked === 1'b1);
    $display("out of date N = 20: release %0d cycles after div_sel, band %0d", release_cycle - start, band);
    expect_true(band == 3'd6, "out-of-date band searched again to band 6");
    expect_true(release_cycle - start + PULL_CYCLES <= 300, "out-of-date relock in budget");

    // band override
    apb_write(4'h0, 8'b0101_1111);
    wait (band == 3'd5 && cp_en);
    apb_write(4'h0, 8'b0110_1111);
    wait (band == 3'd6);
    #1;
    expect_true(preset && !dut.searching, "override presets without a search");
    apb_write(4'h0, 8'b0000_0111);

    // reference too fast for every band
    drift = 0.3;
    apb_write(4'h0, 8'b1000_0111);
    wait (dut.cal_fail === 1'b1);
    expect_true(band == 3'd7, "cal_fail at band 7");
    #4000000;
    apb_read(4'h1, status);
    expect_true(status[2] && !status[0] && !locked, "cal_fail shown and never locked");
    drift = 1.0;

    // power-down with the reference stopped
    apb_write(4'h0, 8'b1000_0111);
    wait (locked === 1'b0);
    wait (locked === 1'b1);
    ref_running = 1'b0;
    #50000;
    apb_write(4'h0, 8'b0000_0110);
    #12000;
    expect_true(pd && !cp_en && !locked, "power-down with the reference stopped");
    apb_write(4'h0, 8'b0000_0111);
    #100000;
    expect_true(pd === 1'b1, "enable again with the reference stopped keeps pd high");
    ref_running = 1'b1;
    wait (dut.seq.state == dut.seq.OFF);
    wait (pd === 1'b0);
    #1;
    expect_true(dut.seq.state == dut.seq.BIAS && dut.seq.timer == 0,
                "pd released by the sequencer at the start of bias-up");
    wait (locked === 1'b1);
    apb_write(4'h0, 8'b0000_0110);
    #200000;
    expect_true(pd && !dut.seq_cp_en, "sequencer off after a power-down");

    // fb_clk stopped: every window reads 0 and the search ends at band 7
    fb_stopped = 1'b1;
    start = cycle;
    apb_write(4'h0, 8'b0000_0111);
    wait (dut.cal_fail === 1'b1);
    $display("fb_clk stopped: cal_fail %0d cycles after enable", cycle - start);
    expect_true(band == 3'd7 && !locked, "fb_clk stopped ends in cal_fail at band 7");
    fb_stopped = 1'b0;

    // target swept across every band at N = 20
    begin
      integer misses;
      integer exact;
      integer nearest;
      real    error;
      real    best;
      misses = 0;
      exact  = 0;
      for (int step = 0; step <= 50; step++) begin
        drift = 0.4 + 0.04 * step;
        mark_releases = releases;
        apb_write(4'h0, 8'b1000_0111);
        wait (releases == mark_releases + 1);
        best = 1.0e9;
        for (int code = 0; code < 8; code++) begin
          error = 6.4 * ring_ghz(3'(code)) - 32.0;
          error = error < 0.0 ? -error : error;
          if (error < best) begin
            best    = error;
            nearest = code;
          end
        end
        error = 6.4 * ring_ghz(band) - 32.0;
        error = error < 0.0 ? -error : error;
        if (band == 3'(nearest))
          exact++;
        else if (error > best + 1.0) begin
          misses++;
          $display("drift %0.2f: band %0d, nearest %0d", drift, band, nearest);
        end
      end
      $display("swept search: %0d of 51 targets end in the nearest band", exact);
      expect_true(misses == 0, "swept search ends within one count of the nearest band");
      drift = 1.0;
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #120000000;
    $display("time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
