module bunsync_refmon (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic armed,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic lost
);

  // reference ticks
  // Gray counts of rising and of falling reference edges. In lock the fb_clk edges sit on
  // the rising edges, and the falling edges lie half a reference period from them.
  logic [1:0] rises;
  logic [1:0] falls;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      rises <= 2'b00;
    else
      rises <= {rises[0], ~rises[1]};

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      falls <= 2'b00;
    else
      falls <= {falls[0], ~falls[1]};

  logic armed_fb;

  bunsync_sync armed_sync (
    .clk(fb_clk), .rst_n(fb_rst_n), .d(armed), .q(armed_fb)
  );

  // samples in fb_clk
  // The ticks pass one flop, not a two-flop synchroniser, because a second stage would put
  // the trip after the fourth fb_clk edge. Every flop that uses a sample takes it a whole
  // fb_clk period after it was captured, which is the settling time of a second stage.
  logic [1:0] rises_fb;
  logic [1:0] rises_last;
  logic [1:0] falls_fb [5];

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      rises_fb   <= 2'b00;
      rises_last <= 2'b00;
      for (int i = 0; i < 5; i++)
        falls_fb[i] <= 2'b00;
    end else begin
      rises_fb    <= rises;
      rises_last  <= rises_fb;
      falls_fb[0] <= falls;
      for (int i = 1; i < 5; i++)
        falls_fb[i] <= falls_fb[i-1];
    end

  // empty fb_clk periods
  // In lock the falling count moves in every fb_clk period and is never sampled while it
  // changes, so no period is empty however a rising edge on either side of fb_clk resolves.
  // steady (two falling edges in the two periods before the last but one) means that fb_clk
  // runs at under twice the reference, where one empty period needs a stopped reference.
  // Two empty periods in a row need fb_clk at over four times the reference.
  logic empty_last;

  wire empty  = rises_fb == rises_last && falls_fb[0] == falls_fb[1];
  wire steady = falls_fb[2] == ~falls_fb[4];

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n)
      empty_last <= 1'b0;
    else
      empty_last <= empty;

  // trip
  // armed clears lost without fb_clk, because fb_clk may be stopped (power-down, or a ring
  // that does not start) when the sequencer takes the loop back. armed rises again only with
  // lost already low and its input low, so the release of the clear is safe.
  wire clear_n = fb_rst_n && armed;

  always_ff @(posedge fb_clk or negedge clear_n)
    if (!clear_n)
      lost <= 1'b0;
    else if (armed_fb && empty && (steady || empty_last))
      lost <= 1'b1;

endmodule
