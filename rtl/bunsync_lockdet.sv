module bunsync_lockdet #(
  parameter int WINDOW      = 16,
  parameter int WINDOWS     = 3,
  parameter int PERSIST     = 64,
  parameter int COUNT_WIDTH = 9
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   active,
  input  logic                   inhibit,
  input  logic                   fault,
  input  logic                   inwin,
  output logic                   edge_request,
  output logic                   close_request,
  input  logic                   count_valid,
  input  logic [COUNT_WIDTH-1:0] count,
  output logic                   locked,
  output logic                   lost,
  output logic                   persist
);

  localparam int PHASE_WIDTH = $clog2(WINDOW);
  localparam int GOOD_WIDTH  = $clog2(WINDOWS + 1);

  logic inwin_ref;

  bunsync_sync inwin_sync (
    .clk(clk), .rst_n(rst_n), .d(inwin), .q(inwin_ref)
  );

  logic                   started;
  logic [PHASE_WIDTH-1:0] phase;
  logic [5:0]             misses;
  logic [5:0]             misses_closed;
  logic [GOOD_WIDTH-1:0]  good;
  logic [7:0]             errors;

  wire miss    = started && !inwin_ref;
  wire closing = started && phase == PHASE_WIDTH'(WINDOW - 1);
  wire exact   = count == COUNT_WIDTH'(WINDOW);
  wire clean   = exact && misses_closed == '0;

  wire [5:0] misses_now = misses + {5'd0, miss};

  // error cycles since the last clean window
  // A window with a count error adds all of its cycles, less those already added for
  // inwin low. A clean window leaves only the misses of the window that is still open.
  logic [8:0] errors_next;

  always_comb begin
    errors_next = {1'b0, errors} + {8'd0, miss};
    if (count_valid) begin
      if (clean)
        errors_next = {3'd0, misses_now};
      else if (!exact)
        errors_next = errors_next + 9'(WINDOW) - {3'd0, misses_closed};
    end
    if (errors_next > 9'd255)
      errors_next = 9'd255;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started       <= 1'b0;
      phase         <= '0;
      misses        <= '0;
      misses_closed <= '0;
      good          <= '0;
      errors        <= '0;
      edge_request  <= 1'b0;
      close_request <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      persist       <= 1'b0;
    end else if (!active) begin
      started       <= 1'b0;
      phase         <= '0;
      misses        <= '0;
      misses_closed <= '0;
      good          <= '0;
      errors        <= '0;
      edge_request  <= 1'b0;
      close_request <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      persist       <= 1'b0;
    end else begin
      edge_request  <= 1'b0;
      close_request <= 1'b0;
      lost          <= 1'b0;

      // window cadence, back to back from release
      if (!started) begin
        started      <= 1'b1;
        edge_request <= 1'b1;
      end else begin
        phase <= phase + 1'b1;
        if (closing) begin
          edge_request  <= 1'b1;
          close_request <= 1'b1;
        end
      end

      if (closing) begin
        misses_closed <= misses_now;
        misses        <= '0;
      end else begin
        misses <= misses_now;
      end

      // persistence
      errors  <= errors_next[7:0];
      persist <= errors_next >= 9'(PERSIST);

      // clean windows in a row
      if (miss)
        good <= '0;
      else if (count_valid)
        good <= !clean ? '0 : good == GOOD_WIDTH'(WINDOWS) ? good : good + 1'b1;

      // lock flag
      if (locked && (miss || fault || inhibit || (count_valid && !exact))) begin
        locked <= 1'b0;
        lost   <= !inhibit;
      end else if (!locked && !miss && !fault && !inhibit && count_valid && clean
                   && good == GOOD_WIDTH'(WINDOWS - 1)) begin
        locked <= 1'b1;
      end
    end

endmodule
