// Bench model of bunsync_sync, compiled by the logic bench in place of rtl/bunsync_sync.sv.
// A bit whose input changed less than WINDOW before the clock edge takes its old or its new
// value at random, as a real first flop may resolve either way, so that a crossing which
// relies on all bits of a word arriving together shows the mix in simulation.
module bunsync_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  // in the bench's time unit of 1 ps
  localparam real WINDOW = 200.0;

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] earlier;
  logic [WIDTH-1:0] latest;
  real              changed [WIDTH];

  for (genvar i = 0; i < WIDTH; i++) begin : bits
    initial begin
      changed[i] = -1.0e12;
      latest[i]  = 1'b0;
      earlier[i] = 1'b0;
    end

    always @(d[i]) begin
      earlier[i] = latest[i];
      latest[i]  = d[i];
      changed[i] = $realtime;
    end

    always @(posedge clk or negedge rst_n)
      if (!rst_n)
        meta[i] <= 1'b0;
      else if ($realtime - changed[i] < WINDOW && $urandom % 2)
        meta[i] <= earlier[i];
      else
        meta[i] <= d[i];
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= '0;
    else
      q <= meta;

endmodule
