module bunsync_ctrl (
  input  logic       rst_n,
  input  logic       cfg_clk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       inwin,
  output logic       pd,
  output logic       preset,
  output logic       cp_en,
  output logic [2:0] band,
  output logic [1:0] div_sel,
  output logic       locked
);

  localparam int COUNT_WIDTH = 9;

  // resets
  logic cfg_rst_n;
  logic ref_rst_n;
  logic fb_rst_n;

  bunsync_reset_sync cfg_reset (.clk(cfg_clk), .rst_n(rst_n), .rst_n_sync(cfg_rst_n));
  bunsync_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  bunsync_reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_n_sync(fb_rst_n));

  // registers
  logic       seq_pd;
  logic       power_down;
  logic       ref_alive;
  logic       fb_alive;
  logic       ref_lost_fb;
  logic       ref_enable;
  logic [1:0] ref_mode;
  logic       ref_override;
  logic [2:0] ref_override_band;
  logic       ref_restart;
  logic       searching;
  logic       cal_fail;
  logic       lock_flag;
  logic       lock_lost;

  bunsync_regs regs (
    .cfg_clk, .cfg_rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr,
    .power_down, .ref_alive, .fb_alive, .ref_lost_fb,
    .ref_clk, .ref_rst_n,
    .ref_enable, .ref_mode, .ref_override, .ref_override_band, .ref_restart,
    .ref_locked(lock_flag), .ref_searching(searching), .ref_cal_fail(cal_fail),
    .ref_band(band), .ref_lock_lost(lock_lost), .ref_off(seq_pd)
  );

  bunsync_clkmon clkmon (
    .cfg_clk, .cfg_rst_n, .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
    .ref_alive, .fb_alive
  );

  // reference monitor
  logic seq_cp_en;
  logic ref_lost;

  bunsync_refmon refmon (
    .ref_clk, .ref_rst_n, .armed(seq_cp_en), .fb_clk, .fb_rst_n, .lost(ref_lost_fb)
  );

  bunsync_sync refmon_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost_fb), .q(ref_lost)
  );

  // sequencer and its counter
  logic                   seq_preset;
  logic                   lock_valid;
  logic [COUNT_WIDTH-1:0] lock_count;
  logic                   search_edge;
  logic                   search_close;
  logic                   search_valid;
  logic [COUNT_WIDTH-1:0] search_count;
  logic                   persist;

  bunsync_seq #(.COUNT_WIDTH(COUNT_WIDTH)) seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(ref_enable), .mode(ref_mode), .override(ref_override),
    .override_band(ref_override_band), .restart(ref_restart),
    .ref_lost, .persist, .locked(lock_flag),
    .edge_request(search_edge), .close_request(search_close),
    .count_valid(search_valid), .count(search_count),
    .window_valid(lock_valid), .window_count(lock_count),
    .pd(seq_pd), .preset(seq_preset), .cp_en(seq_cp_en), .band, .div_sel,
    .searching, .cal_fail
  );

  bunsync_fcount #(.WIDTH(COUNT_WIDTH)) search_counter (
    .ref_clk, .ref_rst_n,
    .edge_request(search_edge), .close_request(search_close),
    .valid(search_valid), .count(search_count),
    .fb_clk, .fb_rst_n
  );

  // lock detector and its counter
  logic                   lock_edge;
  logic                   lock_close;

  bunsync_lockdet #(.COUNT_WIDTH(COUNT_WIDTH)) lockdet (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .active(seq_cp_en && !seq_preset), .inhibit(cal_fail), .fault(ref_lost), .inwin,
    .edge_request(lock_edge), .close_request(lock_close),
    .count_valid(lock_valid), .count(lock_count),
    .locked(lock_flag), .lost(lock_lost), .persist
  );

  bunsync_fcount #(.WIDTH(COUNT_WIDTH)) lock_counter (
    .ref_clk, .ref_rst_n,
    .edge_request(lock_edge), .close_request(lock_close),
    .valid(lock_valid), .count(lock_count),
    .fb_clk, .fb_rst_n
  );

  // outputs
  // power_down and the refmon trip act on the pins without a clock, so that power-down works
  // with ref_clk stopped and the pumps stop as soon as the reference does.
  assign pd     = power_down || seq_pd;
  assign preset = !power_down && seq_preset;
  assign cp_en  = !power_down && seq_cp_en && !ref_lost_fb;
  assign locked = !power_down && lock_flag && !ref_lost_fb;

endmodule
