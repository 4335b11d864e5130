module bunsync_regs (
  input  logic       cfg_clk,
  input  logic       cfg_rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  output logic       power_down,
  input  logic       ref_alive,
  input  logic       fb_alive,
  input  logic       ref_lost_fb,

  input  logic       ref_clk,
  input  logic       ref_rst_n,
  output logic       ref_enable,
  output logic [1:0] ref_mode,
  output logic       ref_override,
  output logic [2:0] ref_override_band,
  output logic       ref_restart,
  input  logic       ref_locked,
  input  logic       ref_searching,
  input  logic       ref_cal_fail,
  input  logic [2:0] ref_band,
  input  logic       ref_lock_lost,
  input  logic       ref_off
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [5:0] STATUS_RESET = 6'b100_000;

  // apb access
  wire setup  = psel && !penable;
  wire access = psel && penable;
  wire known  = paddr == CTRL || paddr == STATUS;

  assign pready  = 1'b1;
  assign pslverr = access && !known;

  logic [6:0] ctrl;
  logic       restart_wanted;
  logic       lock_lost;
  logic [5:0] mirror;
  logic [7:0] ctrl_hold;
  logic       ctrl_busy;
  logic       ctrl_dirty;

  wire write_ctrl   = access && pwrite && paddr == CTRL;
  wire write_status = access && pwrite && paddr == STATUS;

  wire enable = ctrl[0];

  // status as read
  logic refmon_lost;
  logic status_locked;
  logic status_ref_lost;

  bunsync_sync refmon_sync (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .d(ref_lost_fb), .q(refmon_lost)
  );

  assign status_locked   = mirror[0] && !power_down && ref_alive && fb_alive && !refmon_lost;
  assign status_ref_lost = !ref_alive || refmon_lost;

  wire [7:0] ctrl_read   = {restart_wanted || (ctrl_busy && ctrl_hold[7]), ctrl};
  wire [7:0] status_read = {mirror[5:3], lock_lost, status_ref_lost, mirror[2:1], status_locked};

  always_ff @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n)
      prdata <= 8'h00;
    else if (setup && !pwrite)
      prdata <= paddr == CTRL ? ctrl_read : paddr == STATUS ? status_read : 8'h00;

  // ctrl hand-over to ref_clk
  // The whole word is held stable while the request toggle crosses, so that ref_clk never
  // sees a mix of old and new fields. A write made during a hand-over is sent after it.
  logic ctrl_request;
  logic ctrl_ack;
  logic ctrl_request_ref;
  logic ctrl_seen;
  logic off_pending;
  logic sequencer_off;

  bunsync_sync ctrl_ack_sync (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .d(ctrl_seen), .q(ctrl_ack)
  );

  bunsync_sync off_sync (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .d(ref_off), .q(sequencer_off)
  );

  // power-down
  // enable = 0 raises power_down at once. It falls only after a word with enable = 0 has
  // reached ref_clk and the sequencer is off, and a word with enable = 1 is sent only after
  // that. pd is then always released by the sequencer with its whole bias-up count, even
  // when enable is set again before ref_clk has seen it cleared.
  wire off_in_flight = ctrl_busy && !ctrl_hold[0];

  always_ff @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      ctrl           <= '0;
      restart_wanted <= 1'b0;
      off_pending    <= 1'b0;
      power_down     <= 1'b1;
      ctrl_hold      <= '0;
      ctrl_request   <= 1'b0;
      ctrl_busy      <= 1'b0;
      ctrl_dirty     <= 1'b0;
    end else begin
      if (ctrl_busy && ctrl_ack == ctrl_request)
        ctrl_busy <= 1'b0;

      if (!ctrl_busy && (ctrl_dirty || restart_wanted || off_pending)
          && !(enable && !off_pending && power_down)) begin
        ctrl_hold      <= {restart_wanted, ctrl[6:1], enable && !off_pending};
        ctrl_request   <= !ctrl_request;
        ctrl_busy      <= 1'b1;
        ctrl_dirty     <= off_pending && enable;
        restart_wanted <= 1'b0;
        off_pending    <= 1'b0;
      end

      if (write_ctrl && !pwdata[0])
        power_down <= 1'b1;
      else if (enable && !off_pending && !off_in_flight && sequencer_off)
        power_down <= 1'b0;

      if (write_ctrl) begin
        ctrl       <= pwdata[6:0];
        ctrl_dirty <= 1'b1;
        if (pwdata[7])
          restart_wanted <= 1'b1;
        if (!pwdata[0])
          off_pending <= 1'b1;
      end
    end

  bunsync_sync ctrl_request_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(ctrl_request), .q(ctrl_request_ref)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_seen         <= 1'b0;
      ref_enable        <= 1'b0;
      ref_mode          <= 2'd0;
      ref_override      <= 1'b0;
      ref_override_band <= 3'd0;
      ref_restart       <= 1'b0;
    end else begin
      ref_restart <= 1'b0;
      if (ctrl_request_ref != ctrl_seen) begin
        ctrl_seen         <= ctrl_request_ref;
        {ref_override_band, ref_override, ref_mode, ref_enable} <= ctrl_hold[6:0];
        ref_restart       <= ctrl_hold[7];
      end
    end

  // status hand-over to cfg_clk
  wire [5:0] status_word = {ref_band, ref_cal_fail, ref_searching, ref_locked};

  logic [5:0] status_hold;
  logic       status_request;
  logic       status_busy;
  logic       status_ack;
  logic       status_request_cfg;
  logic       status_seen;

  bunsync_sync status_ack_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(status_seen), .q(status_ack)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      status_hold    <= STATUS_RESET;
      status_request <= 1'b0;
      status_busy    <= 1'b0;
    end else if (status_busy) begin
      if (status_ack == status_request)
        status_busy <= 1'b0;
    end else if (status_word != status_hold) begin
      status_hold    <= status_word;
      status_request <= !status_request;
      status_busy    <= 1'b1;
    end

  bunsync_sync status_request_sync (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .d(status_request), .q(status_request_cfg)
  );

  always_ff @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      status_seen <= 1'b0;
      mirror      <= STATUS_RESET;
    end else if (status_request_cfg != status_seen) begin
      status_seen <= status_request_cfg;
      mirror      <= status_hold;
    end

  // lock_lost, sticky
  // Loss events come as a toggle from ref_clk. A refmon trip is taken as well, because
  // ref_clk may not run again to report it.
  logic lost_toggle;
  logic lost_toggle_cfg;
  logic lost_toggle_seen;
  logic refmon_lost_seen;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      lost_toggle <= 1'b0;
    else if (ref_lock_lost)
      lost_toggle <= !lost_toggle;

  bunsync_sync lost_sync (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .d(lost_toggle), .q(lost_toggle_cfg)
  );

  always_ff @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      lost_toggle_seen <= 1'b0;
      refmon_lost_seen <= 1'b0;
      lock_lost        <= 1'b0;
    end else begin
      lost_toggle_seen <= lost_toggle_cfg;
      refmon_lost_seen <= refmon_lost;
      if (lost_toggle_cfg != lost_toggle_seen || (refmon_lost && !refmon_lost_seen && mirror[0]))
        lock_lost <= 1'b1;
      else if (write_status && pwdata[4])
        lock_lost <= 1'b0;
    end

endmodule
