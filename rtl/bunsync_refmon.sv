module bunsync_refmon #(
  parameter int EDGES = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic armed,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic lost
);

  // reference ticks
  // A 2-bit gray count of reference edges is sampled in place of a single toggle. A toggle
  // sampled once a period with jitter of alternating sign around zero phase error can look
  // constant, while the gray count always advances within two fb_clk edges.
  logic [1:0] ticks;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ticks <= 2'b00;
    else
      ticks <= {ticks[0], ~ticks[1]};

  logic [1:0] ticks_fb;
  logic       armed_fb;

  bunsync_sync #(.WIDTH(2)) ticks_sync (
    .clk(fb_clk), .rst_n(fb_rst_n), .d(ticks), .q(ticks_fb)
  );

  bunsync_sync armed_sync (
    .clk(fb_clk), .rst_n(fb_rst_n), .d(armed), .q(armed_fb)
  );

  // quiet fb_clk edges
  logic [1:0] ticks_seen;
  logic [2:0] quiet;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ticks_seen <= 2'b00;
      quiet      <= '0;
    end else if (!armed_fb || ticks_fb != ticks_seen) begin
      ticks_seen <= ticks_fb;
      quiet      <= '0;
    end else if (quiet != 3'(EDGES - 1)) begin
      quiet <= quiet + 1'b1;
    end

  // trip
  // armed clears lost without fb_clk, because fb_clk may be stopped (power-down, or a ring
  // that does not start) when the sequencer takes the loop back. armed rises again only with
  // lost already low and its input low, so the release of the clear is safe.
  wire clear_n = fb_rst_n && armed;

  always_ff @(posedge fb_clk or negedge clear_n)
    if (!clear_n)
      lost <= 1'b0;
    else if (armed_fb && ticks_fb == ticks_seen && quiet == 3'(EDGES - 1))
      lost <= 1'b1;

endmodule
