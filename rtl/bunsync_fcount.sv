module bunsync_fcount #(
  parameter int WIDTH = 9,
  parameter int GRACE = 8
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             edge_request,
  input  logic             close_request,
  output logic             valid,
  output logic [WIDTH-1:0] count,

  input  logic             fb_clk,
  input  logic             fb_rst_n
);

  // window marks
  // A 2-bit gray mark advances on the falling reference edge after each request. Rising
  // reference edges are avoided because the fb_clk edges sit there in lock.
  logic [1:0] mark;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      mark <= 2'b00;
    else if (edge_request)
      mark <= {mark[0], ~mark[1]};

  // fb_clk counter
  // Every mark change seen in the fb_clk domain closes one window and opens the next, so
  // windows can run back to back. The held count and the echoed mark change together.
  logic [1:0]       mark_fb;
  logic [1:0]       mark_seen;
  logic [WIDTH-1:0] running;
  logic [WIDTH-1:0] held;

  bunsync_sync #(.WIDTH(2)) mark_sync (
    .clk(fb_clk), .rst_n(fb_rst_n), .d(mark), .q(mark_fb)
  );

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      mark_seen <= 2'b00;
      running   <= '0;
      held      <= '0;
    end else if (mark_fb != mark_seen) begin
      mark_seen <= mark_fb;
      held      <= running;
      running   <= WIDTH'(1);
    end else if (running != '1) begin
      running <= running + 1'b1;
    end

  // return to ref_clk
  // A count is taken only when the echo changes to the mark of the closing edge, so an echo
  // that is late, or left over from before a stop of fb_clk, is never read as a new count.
  logic [1:0] echo;
  logic [1:0] echo_last;
  logic       waiting;
  logic [3:0] elapsed;

  bunsync_sync #(.WIDTH(2)) echo_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(mark_seen), .q(echo)
  );

  wire returned  = waiting && echo != echo_last && echo == mark;
  wire late       = waiting && elapsed == 4'(GRACE - 1);

  // held is stable from two ref_clk cycles before the echo is seen until the next window closes
  assign valid = returned || late;
  assign count = returned ? held : '0;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      echo_last <= 2'b00;
      waiting   <= 1'b0;
      elapsed   <= '0;
    end else begin
      echo_last <= echo;

      if (edge_request && close_request) begin
        waiting <= 1'b1;
        elapsed <= '0;
      end else if (valid) begin
        waiting <= 1'b0;
      end else if (waiting) begin
        elapsed <= elapsed + 1'b1;
      end
    end

endmodule
