module bunsync_clkmon #(
  parameter int LIMIT = 31
) (
  input  logic cfg_clk,
  input  logic cfg_rst_n,
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic ref_alive,
  output logic fb_alive
);

  // Each monitor sends a toggle round the watched clock domain and back. A sampled toggle
  // would alias at some ratios of cfg_clk to the watched clock, and a round trip never does.
  // The first request is a 1, so that a clock is reported alive only after a real round trip.
  logic [1:0] clocks;
  logic [1:0] resets;
  logic [1:0] alive;

  assign clocks    = {fb_clk, ref_clk};
  assign resets    = {fb_rst_n, ref_rst_n};
  assign ref_alive = alive[0];
  assign fb_alive  = alive[1];

  for (genvar i = 0; i < 2; i++) begin : monitor
    logic       request;
    logic       echo;
    logic       answer;
    logic [4:0] idle;
    logic       seen;

    bunsync_sync out_sync (
      .clk(clocks[i]), .rst_n(resets[i]), .d(request), .q(echo)
    );

    bunsync_sync back_sync (
      .clk(cfg_clk), .rst_n(cfg_rst_n), .d(echo), .q(answer)
    );

    always_ff @(posedge cfg_clk or negedge cfg_rst_n)
      if (!cfg_rst_n) begin
        request <= 1'b1;
        idle    <= '0;
        seen    <= 1'b0;
      end else if (answer == request) begin
        request <= !request;
        idle    <= '0;
        seen    <= 1'b1;
      end else if (idle == 5'(LIMIT)) begin
        seen <= 1'b0;
      end else begin
        idle <= idle + 1'b1;
      end

    assign alive[i] = seen;
  end

endmodule
