module bunsync_seq #(
  parameter int BIAS_CYCLES   = 16,
  parameter int PRESET_CYCLES = 10,
  parameter int QUIET_CYCLES  = 2,
  parameter int ALIGN_CYCLES  = 8,
  parameter int WINDOW        = 32,
  parameter int LOCK_WINDOW   = 16,
  parameter int STALL_WINDOWS = 5,
  parameter int LIMIT_WINDOWS = 12,
  parameter int COUNT_WIDTH   = 9
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [1:0]             mode,
  input  logic                   override,
  input  logic [2:0]             override_band,
  input  logic                   restart,
  input  logic                   ref_lost,
  input  logic                   persist,
  input  logic                   locked,
  output logic                   edge_request,
  output logic                   close_request,
  input  logic                   count_valid,
  input  logic [COUNT_WIDTH-1:0] count,
  input  logic                   window_valid,
  input  logic [COUNT_WIDTH-1:0] window_count,
  output logic                   pd,
  output logic                   preset,
  output logic                   cp_en,
  output logic [2:0]             band,
  output logic [1:0]             div_sel,
  output logic                   searching,
  output logic                   cal_fail
);

  typedef enum logic [2:0] {
    OFF, BIAS, PRESET, COUNT, WAIT, ALIGN, RUN
  } state_t;

  localparam logic [COUNT_WIDTH-1:0] TARGET      = COUNT_WIDTH'(WINDOW);
  localparam logic [COUNT_WIDTH-1:0] LOCK_TARGET = COUNT_WIDTH'(LOCK_WINDOW);
  localparam int STALL_WIDTH = $clog2(STALL_WINDOWS + 1);
  localparam int LIMIT_WIDTH = $clog2(LIMIT_WINDOWS + 1);

  state_t     state;
  logic [5:0] timer;
  logic       search;
  logic       from_search;
  logic       applied_override;
  logic [2:0] applied_band;
  logic [3:0] known;
  logic [2:0] memory [4];

  // search bounds
  // lower and upper form the half-open range of bands not yet ruled out. Bands below lower
  // count under the target and upper counts over it (8 when no band has).
  logic [3:0]             lower;
  logic [3:0]             upper;
  logic [COUNT_WIDTH-1:0] below;
  logic [COUNT_WIDTH-1:0] above;

  // plan for the requested mode
  wire       remembered = known[mode] && !restart;
  wire [2:0] plan_band  = override ? override_band : remembered ? memory[mode] : 3'd4;
  wire       plan_search = !override && !remembered;

  wire change = restart || mode != div_sel || override != applied_override
                || (override && override_band != applied_band);

  // search step
  logic [3:0]             next_lower;
  logic [3:0]             next_upper;
  logic [COUNT_WIDTH-1:0] next_below;
  logic [COUNT_WIDTH-1:0] next_above;
  logic                   found;
  logic [2:0]             chosen;

  always_comb begin
    next_lower = lower;
    next_upper = upper;
    next_below = below;
    next_above = above;
    found      = 1'b0;
    chosen     = band;

    if (count == TARGET) begin
      found = 1'b1;
    end else if (count < TARGET) begin
      next_lower = {1'b0, band} + 4'd1;
      next_below = count;
    end else begin
      next_upper = {1'b0, band};
      next_above = count;
    end

    if (!found && next_lower == next_upper) begin
      found = 1'b1;
      if (next_lower == 4'd0)
        chosen = 3'd0;
      else if (next_upper == 4'd8)
        chosen = 3'd7;
      else if (TARGET - next_below < next_above - TARGET)
        chosen = 3'(next_lower - 4'd1);
      else
        chosen = 3'(next_upper);
    end
  end

  wire [2:0] midpoint = 3'((next_lower + next_upper) >> 1);

  // calibration failure
  // Only an error that persists before the first lock after a search at an end band can be a
  // reference outside every band. Once the loop has locked, from_search is cleared and a
  // later runaway searches again like any other persistent error.
  wire end_band = from_search && (band == 3'd0 || band == 3'd7);

  // pull-in progress at an end band
  // best is the smallest count error of the lock windows since release. A window with an error
  // that is not below it adds to stall, and a new smallest error clears stall. Exact windows
  // add nothing, so phase acquisition after the pull-in does not count against it.
  logic [COUNT_WIDTH-1:0] best;
  logic [STALL_WIDTH-1:0] stall;
  logic [LIMIT_WIDTH-1:0] windows;

  wire [COUNT_WIDTH-1:0] window_error = window_count > LOCK_TARGET ? window_count - LOCK_TARGET
                                                                    : LOCK_TARGET - window_count;
  wire stall_full  = stall == STALL_WIDTH'(STALL_WINDOWS);
  wire limit_full  = windows == LIMIT_WIDTH'(LIMIT_WINDOWS);
  wire end_band_failed = end_band && (stall_full || limit_full);

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= OFF;
      timer            <= '0;
      search           <= 1'b0;
      from_search      <= 1'b0;
      applied_override <= 1'b0;
      applied_band     <= 3'd0;
      known            <= '0;
      for (int i = 0; i < 4; i++)
        memory[i] <= 3'd4;
      lower            <= '0;
      upper            <= 4'd8;
      below            <= '0;
      above            <= '0;
      best             <= '1;
      stall            <= '0;
      windows          <= '0;
      edge_request     <= 1'b0;
      close_request    <= 1'b0;
      pd               <= 1'b1;
      preset           <= 1'b0;
      cp_en            <= 1'b0;
      band             <= 3'd4;
      div_sel          <= 2'd0;
      cal_fail         <= 1'b0;
    end else begin
      edge_request  <= 1'b0;
      close_request <= 1'b0;

      if (!enable) begin
        state    <= OFF;
        pd       <= 1'b1;
        preset   <= 1'b0;
        cp_en    <= 1'b0;
        known    <= '0;
        cal_fail <= 1'b0;
        div_sel  <= mode;
      end else if (state == OFF) begin
        state   <= BIAS;
        timer   <= '0;
        pd      <= 1'b0;
        div_sel <= mode;
      end else if (change && state != BIAS) begin
        // new N, override or restart
        state            <= PRESET;
        timer            <= '0;
        div_sel          <= mode;
        applied_override <= override;
        applied_band     <= override_band;
        band             <= plan_band;
        search           <= plan_search;
        from_search      <= 1'b0;
        preset           <= 1'b1;
        cp_en            <= 1'b0;
        cal_fail         <= 1'b0;
        if (restart)
          known <= '0;
      end else begin
        case (state)
          BIAS: begin
            div_sel <= mode;
            if (restart)
              known <= '0;
            if (timer == 6'(BIAS_CYCLES - 1)) begin
              state            <= PRESET;
              timer            <= '0;
              applied_override <= override;
              applied_band     <= override_band;
              band             <= override ? override_band : 3'd4;
              search           <= !override;
              from_search      <= 1'b0;
              preset           <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // A known band needs the pumps off only until the divider's count in progress has
          // ended. divn finishes it at the old N with the ring already in the new band, so that
          // period can be short and would trip refmon.
          PRESET: begin
            if (timer != (search ? 6'(PRESET_CYCLES - 1) : 6'(QUIET_CYCLES - 1))) begin
              timer <= timer + 1'b1;
            end else if (!ref_lost) begin
              timer <= '0;
              if (search) begin
                state        <= COUNT;
                lower        <= '0;
                upper        <= 4'd8;
                edge_request <= 1'b1;
              end else begin
                state <= ALIGN;
                cp_en <= 1'b1;
              end
            end
          end

          COUNT: begin
            timer <= timer + 1'b1;
            if (timer == 6'(WINDOW - 1)) begin
              state         <= WAIT;
              edge_request  <= 1'b1;
              close_request <= 1'b1;
            end
          end

          // the next window opens half a reference cycle after the band changes
          WAIT: begin
            if (count_valid) begin
              lower <= next_lower;
              upper <= next_upper;
              below <= next_below;
              above <= next_above;
              timer <= '0;
              if (found) begin
                state           <= ALIGN;
                band            <= chosen;
                memory[div_sel] <= chosen;
                known[div_sel]  <= 1'b1;
                from_search     <= 1'b1;
                search          <= 1'b0;
                cp_en           <= 1'b1;
              end else begin
                state        <= COUNT;
                band         <= midpoint;
                edge_request <= 1'b1;
              end
            end
          end

          // phase acquisition
          // The pumps run with vctrl still held, so that only the proportional path acts and
          // the loop is released with its phase error already taken out.
          ALIGN: begin
            timer <= timer + 1'b1;
            if (ref_lost) begin
              state <= PRESET;
              timer <= '0;
              cp_en <= 1'b0;
            end else if (timer == 6'(ALIGN_CYCLES - 1)) begin
              state   <= RUN;
              timer   <= '0;
              preset  <= 1'b0;
              best    <= '1;
              stall   <= '0;
              windows <= '0;
            end
          end

          RUN: begin
            if (locked)
              from_search <= 1'b0;

            if (window_valid) begin
              if (window_error < best) begin
                best  <= window_error;
                stall <= '0;
              end else if (window_error != '0 && !stall_full) begin
                stall <= stall + 1'b1;
              end
              if (!limit_full)
                windows <= windows + 1'b1;
            end

            if (ref_lost) begin
              // holdover at the held band
              state  <= PRESET;
              timer  <= '0;
              search <= 1'b0;
              preset <= 1'b1;
              cp_en  <= 1'b0;
            end else if (persist && !cal_fail && !applied_override) begin
              // an end band keeps pulling in while its count error still shrinks
              if (end_band) begin
                if (end_band_failed)
                  cal_fail <= 1'b1;
              end else begin
                state       <= PRESET;
                timer       <= '0;
                band        <= 3'd4;
                search      <= 1'b1;
                from_search <= 1'b0;
                preset      <= 1'b1;
                cp_en       <= 1'b0;
              end
            end
          end

          default: state <= OFF;
        endcase
      end
    end

  assign searching = search && (state == PRESET || state == COUNT || state == WAIT);

endmodule
