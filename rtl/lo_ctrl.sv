// Start-up sequencer, calibrations, lock detector and registers of the LO synthesizer.
module lo_ctrl (
  input  logic       clk,        // reference / 4, 87.5 MHz
  input  logic       rst_n,      // also holds div4, so clk only starts after the release
  input  logic       ref_ok,
  input  logic       fb_ok,
  input  logic       fb4,
  input  logic       amp_hi,
  input  logic       far,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       spi_sclk,
  input  logic       spi_csb,
  input  logic       spi_mosi,
  output logic       spi_miso,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic [3:0] p,
  output logic [1:0] cp_code,
  output logic       hold,
  output logic       cp_en,
  output logic       far_clr,
  output logic       bias_en,
  output logic       lock
);

  // TIMING IN CONTROL CLOCKS
  localparam int StartCycles   = 263;   // 3.0 us, bias start-up measured at 1.4 to 2.4 us
  localparam int TrimCycles    = 32;
  localparam int ShortWindow   = 128;
  localparam int LongWindow    = 256;
  localparam int AckLimit      = 16;
  localparam int FlushCycles   = 4;
  localparam int AcquireCycles = 64;    // 0.73 us, then the lock check waits for the loop to settle
  localparam int LockCycles    = 128;
  localparam int CheckLimit    = 512;
  localparam int RailCycles    = 128;
  localparam int WatchCycles   = 128;
  localparam int TrackCycles   = 32;

  // CODES
  localparam logic [2:0] StartBand     = 3'd4;
  localparam logic [4:0] DefaultTrim   = 5'd16;
  localparam logic [1:0] DefaultPump   = 2'd1;    // 120 uA, from the loop model
  localparam int         EndBandLimit  = 4;       // counts over a long window, 170 MHz at N = 31

  typedef enum logic [3:0] {
    StateStart   = 4'd1,
    StateTrim    = 4'd2,
    StateSearch  = 4'd3,
    StateRefine  = 4'd4,
    StateAcquire = 4'd5,
    StateCheck   = 4'd6,
    StateLock    = 4'd7,
    StateFail    = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    ReasonBand     = 2'd0,    // end band still misses the target
    ReasonFeedback = 2'd1,    // no fb4 edge within a window
    ReasonTrim     = 2'd2,    // highest trim code leaves amp_hi low
    ReasonAcquire  = 2'd3     // vctrl held at a window edge
  } reason_t;

  typedef enum logic [1:0] {
    MeasureIdle,
    MeasureRun,
    MeasureStop,
    MeasureFlush
  } measure_t;

  // REGISTERS
  logic        n_sel, cal_en, auto_relock;
  logic [2:0]  band_reg;
  logic [4:0]  trim_reg;
  logic [1:0]  pump_reg;
  logic        lock_reg, lost, cal_done, cal_fail;
  reason_t     reason;
  logic [7:0]  error_reg;

  // SEQUENCER
  state_t      state;
  logic [9:0]  timer;
  logic [1:0]  step;
  logic [4:0]  trim_code;
  logic [4:0]  trim_bit;
  logic [2:0]  search_code;
  logic [2:0]  best_band;
  logic signed [10:0] best_error;
  logic        measuring;
  logic        relocking;
  logic        retried;
  logic        patient;        // lock check with no time-out, after a loss without auto_relock
  logic        hold_reg, pump_on;
  logic [7:0]  clean;
  logic [7:0]  rail;
  logic [6:0]  far_count;
  logic [7:0]  high_count, low_count;
  logic [4:0]  track;

  // MEASUREMENT
  measure_t    measure_state;
  logic        measure_go, measure_long;
  logic        measure_done, measure_valid;
  logic signed [10:0] measure_error;
  logic [8:0]  measure_timer;
  logic        acknowledged, window_ok, report;
  logic        run, flush, busy, busy_seen;
  logic [9:0]  count;

  // INPUTS
  logic        amp_high, vc_low, vc_high, feedback_ok, reference_ok;
  logic        far_phase, far_meta, far_sample, valid_meta, far_valid;
  logic        gap_held, gap_seen;
  logic        force_safe;

  // SPI
  logic [2:0]  spi_address;
  logic [11:0] spi_read, spi_data;
  logic        spi_write;

  lo_sync #(.Width(5), .ResetValue(5'b00000)) input_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({amp_hi, vc_lo, vc_hi, fb_ok, ref_ok}),
    .q     ({amp_high, vc_low, vc_high, feedback_ok, reference_ok})
  );

  lo_spi spi (
    .clk        (clk),
    .rst_n      (rst_n),
    .spi_sclk   (spi_sclk),
    .spi_csb    (spi_csb),
    .spi_mosi   (spi_mosi),
    .spi_miso   (spi_miso),
    .address    (spi_address),
    .read_data  (spi_read),
    .write      (spi_write),
    .write_data (spi_data)
  );

  lo_counter counter (
    .fb4   (fb4),
    .rst_n (rst_n && !flush),
    .run   (run),
    .busy  (busy),
    .count (count)
  );

  lo_sync busy_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (busy),
    .q     (busy_seen)
  );

  // REFERENCE GAP
  // ref_ok low sets gap_held without a clock, and the outputs are forced from it at once. The
  // sequencer sees the gap through a synchroniser when the clock returns, and then releases it.
  wire gap_set_n = rst_n && ref_ok;

  always_ff @(posedge clk or negedge gap_set_n)
    if (!gap_set_n)    gap_held <= 1'b1;
    else if (gap_seen) gap_held <= 1'b0;

  lo_sync #(.ResetValue(1'b1)) gap_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gap_held),
    .q     (gap_seen)
  );

  assign force_safe = !ref_ok || gap_held || gap_seen;

  // FAR SAMPLING
  // far_clr pulses for one clock right after each sample and is low for the clock before the next,
  // so a phase error that persists sets far again before it is sampled.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      far_phase  <= 1'b0;
      far_clr    <= 1'b0;
      far_meta   <= 1'b0;
      valid_meta <= 1'b0;
      far_sample <= 1'b0;
      far_valid  <= 1'b0;
    end else begin
      far_phase  <= !far_phase;
      far_clr    <= !far_phase;
      far_meta   <= far;
      valid_meta <= !far_phase;
      far_sample <= far_meta;
      far_valid  <= valid_meta;
    end

  wire far_set = far_valid && far_sample;

  // REGISTER WRITES
  wire write_ctrl   = spi_write && spi_address == 3'd0;
  wire write_band   = spi_write && spi_address == 3'd1 && !cal_en;
  wire write_trim   = spi_write && spi_address == 3'd2 && !cal_en;
  wire write_pump   = spi_write && spi_address == 3'd3;
  wire start_write  = write_ctrl && spi_data[0];
  wire ratio_change = write_ctrl && spi_data[3] != n_sel;
  wire cal_next     = write_ctrl ? spi_data[2] : cal_en;     // as written with the same frame

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {n_sel, cal_en, auto_relock} <= 3'b111;
      pump_reg <= DefaultPump;
    end else begin
      if (write_ctrl) {n_sel, cal_en, auto_relock} <= spi_data[3:1];
      if (write_pump) pump_reg <= spi_data[1:0];
    end

  // REGISTER READS
  always_comb
    case (spi_address)
      3'd0:    spi_read = {8'd0, n_sel, cal_en, auto_relock, 1'b0};
      3'd1:    spi_read = {9'd0, band_reg};
      3'd2:    spi_read = {7'd0, trim_reg};
      3'd3:    spi_read = {10'd0, pump_reg};
      3'd4:    spi_read = {state, reason, feedback_ok, reference_ok, cal_fail, cal_done, lost, lock};
      3'd5:    spi_read = {4'd0, error_reg};
      default: spi_read = '0;
    endcase

  // BAND COUNT
  // Every handshake step has a time-out, after which the feedback side is reset and the window
  // reports no result.
  wire abort = gap_seen || start_write || ratio_change;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measure_state <= MeasureIdle;
      measure_timer <= '0;
      measure_done  <= 1'b0;
      measure_valid <= 1'b0;
      measure_error <= '0;
      acknowledged  <= 1'b0;
      window_ok     <= 1'b0;
      report        <= 1'b0;
      run           <= 1'b0;
      flush         <= 1'b0;
    end else begin
      measure_done  <= 1'b0;
      measure_timer <= measure_timer + 9'd1;
      case (measure_state)
        MeasureIdle: begin
          flush <= 1'b0;
          if (measure_go && !abort) begin
            run           <= 1'b1;
            acknowledged  <= 1'b0;
            window_ok     <= 1'b1;
            measure_timer <= '0;
            measure_state <= MeasureRun;
          end
        end
        MeasureRun: begin
          if (busy_seen) acknowledged <= 1'b1;
          if (!feedback_ok) window_ok <= 1'b0;
          if (!acknowledged && !busy_seen && measure_timer == AckLimit - 1) begin
            report        <= 1'b1;
            measure_timer <= '0;
            measure_state <= MeasureFlush;
          end else if (measure_timer == (measure_long ? LongWindow : ShortWindow) - 1) begin
            run           <= 1'b0;
            measure_timer <= '0;
            measure_state <= MeasureStop;
          end
        end
        MeasureStop: begin
          if (!busy_seen) begin
            measure_done  <= 1'b1;
            measure_valid <= window_ok;
            measure_error <= $signed({1'b0, count}) - (measure_long ? LongWindow : ShortWindow);
            measure_state <= MeasureIdle;
          end else if (measure_timer == AckLimit - 1) begin
            report        <= 1'b1;
            measure_timer <= '0;
            measure_state <= MeasureFlush;
          end
        end
        default: begin
          run   <= 1'b0;
          flush <= 1'b1;
          if (measure_timer == FlushCycles - 1) begin
            flush         <= 1'b0;
            measure_done  <= report;
            measure_valid <= 1'b0;
            measure_state <= MeasureIdle;
          end
        end
      endcase
      if (abort && measure_state != MeasureIdle) begin
        run           <= 1'b0;
        report        <= 1'b0;
        measure_done  <= 1'b0;
        measure_timer <= '0;
        measure_state <= MeasureFlush;
      end
    end

  // SEQUENCER
  function automatic logic [7:0] saturate(input logic signed [10:0] value);
    if (value > 127)       return 8'h7f;
    else if (value < -128) return 8'h80;
    else                   return value[7:0];
  endfunction

  function automatic logic [10:0] magnitude(input logic signed [10:0] value);
    return value < 0 ? -value : value;
  endfunction

  // A positive error means the oscillator runs fast. The frequency falls as the band code rises, so
  // the search keeps a band bit set on a positive error.
  wire too_fast = measure_error > 0;

  wire closed = state == StateAcquire || state == StateCheck || state == StateLock;
  wire rail_high = high_count > WatchCycles / 2;
  wire rail_low  = low_count > WatchCycles / 2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= StateStart;
      timer       <= '0;
      step        <= '0;
      trim_code   <= '0;
      trim_bit    <= 5'd16;
      search_code <= '0;
      best_band   <= StartBand;
      best_error  <= '0;
      measuring   <= 1'b0;
      measure_go  <= 1'b0;
      measure_long <= 1'b0;
      relocking   <= 1'b0;
      retried     <= 1'b0;
      patient     <= 1'b0;
      band_reg    <= StartBand;
      trim_reg    <= DefaultTrim;
      hold_reg    <= 1'b1;
      pump_on     <= 1'b0;
      bias_en     <= 1'b0;
      lock_reg    <= 1'b0;
      lost        <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      reason      <= ReasonBand;
      error_reg   <= '0;
      clean       <= '0;
      rail        <= '0;
      far_count   <= '0;
      high_count  <= '0;
      low_count   <= '0;
      track       <= '0;
    end else begin
      bias_en    <= 1'b1;
      hold_reg   <= !closed;
      pump_on    <= closed;
      measure_go <= 1'b0;
      timer      <= timer + 10'd1;

      case (state)

        // START-UP WAIT
        StateStart: begin
          if (timer == StartCycles - 1) begin
            timer <= '0;
            if (cal_en) begin
              state     <= StateTrim;
              trim_bit  <= 5'd16;
              trim_code <= '0;
              trim_reg  <= 5'd16;
            end else begin
              state <= StateAcquire;
            end
          end
        end

        // AMPLITUDE TRIM
        // A trial code stays if amp_hi is low after it, so the search ends on the highest such code.
        StateTrim: begin
          if (timer == TrimCycles - 1) begin
            timer <= '0;
            if (trim_bit == 5'd1) begin
              trim_reg <= amp_high ? trim_code : trim_reg;
              if (!amp_high && trim_reg == 5'd31) begin
                state    <= StateFail;
                cal_fail <= 1'b1;
                reason   <= ReasonTrim;
              end else begin
                state       <= StateSearch;
                step        <= '0;
                search_code <= '0;
                band_reg    <= StartBand;
                measuring   <= 1'b0;
              end
            end else begin
              trim_code <= amp_high ? trim_code : trim_reg;
              trim_reg  <= (amp_high ? trim_code : trim_reg) | trim_bit >> 1;
              trim_bit  <= trim_bit >> 1;
            end
          end
        end

        // BAND SEARCH
        StateSearch: begin
          if (!measuring && measure_state == MeasureIdle) begin
            measuring    <= 1'b1;
            measure_go   <= 1'b1;
            measure_long <= step >= 2'd2;
          end else if (measure_done) begin
            measuring <= 1'b0;
            if (!measure_valid) begin
              state    <= StateFail;
              cal_fail <= 1'b1;
              reason   <= ReasonFeedback;
            end else if (step != 2'd3) begin
              if (step != 2'd2) begin
                search_code <= too_fast ? band_reg : search_code;
                band_reg    <= (too_fast ? band_reg : search_code) | (3'd2 >> step);
                step        <= step + 2'd1;
              end else begin
                best_band  <= band_reg;
                best_error <= measure_error;
                if (too_fast && band_reg == 3'd7) begin
                  state     <= StateRefine;
                  step      <= '0;
                  timer     <= '0;
                  retried   <= 1'b0;
                  relocking <= 1'b0;
                end else begin
                  band_reg <= too_fast ? band_reg + 3'd1 : band_reg - 3'd1;
                  step     <= 2'd3;
                end
              end
            end else begin
              if (magnitude(measure_error) < magnitude(best_error)) begin
                best_band  <= band_reg;
                best_error <= measure_error;
              end else begin
                band_reg <= best_band;
              end
              state     <= StateRefine;
              step      <= '0;
              timer     <= '0;
              retried   <= 1'b0;
              relocking <= 1'b0;
            end
          end
        end

        // END-BAND CHECK AND TRIM REFINEMENT
        // A search enters at step 0 and a relock on a new band at step 1. The trim then walks one code
        // at a time to the highest code with amp_hi low, because that code moves by more than one
        // between band 4, where it was searched, and an end band.
        StateRefine: begin
          if (step == 2'd0) begin
            error_reg <= saturate(best_error);
            step      <= 2'd1;
            timer     <= '0;
            if ((best_band == 3'd0 && best_error < -EndBandLimit) ||
                (best_band == 3'd7 && best_error > EndBandLimit)) begin
              state    <= StateFail;
              cal_fail <= 1'b1;
              reason   <= ReasonBand;
            end
          end else if (timer == TrimCycles - 1) begin
            timer <= '0;
            if (amp_high && step != 2'd3 && trim_reg != 5'd0) begin
              trim_reg <= trim_reg - 5'd1;
              step     <= 2'd2;
            end else if (!amp_high && step != 2'd2 && trim_reg != 5'd31) begin
              trim_reg <= trim_reg + 5'd1;
              step     <= 2'd3;
            end else begin
              if (amp_high && step == 2'd3) trim_reg <= trim_reg - 5'd1;
              state    <= StateAcquire;
              cal_done <= 1'b1;
            end
          end
        end

        // ACQUISITION
        StateAcquire: begin
          if (timer == AcquireCycles - 1) begin
            state   <= StateCheck;
            timer   <= '0;
            clean   <= '0;
            rail    <= '0;
            patient <= 1'b0;
          end
        end

        // LOCK CHECK
        StateCheck: begin
          clean <= clean + 8'd1;
          if (far_set || vc_low || vc_high || !feedback_ok) clean <= '0;
          rail <= (vc_low || vc_high) ? rail + 8'd1 : '0;
          if (clean == LockCycles - 1 && !(far_set || vc_low || vc_high || !feedback_ok)) begin
            state      <= StateLock;
            lock_reg   <= 1'b1;
            relocking  <= 1'b0;
            timer      <= '0;
            far_count  <= '0;
            high_count <= '0;
            low_count  <= '0;
            track      <= '0;
          end else if (!patient && (rail == RailCycles - 1 || timer == CheckLimit - 1)) begin
            timer <= '0;
            if (relocking) begin
              relocking   <= 1'b0;
              state       <= StateSearch;
              step        <= '0;
              search_code <= '0;
              band_reg    <= StartBand;
              measuring   <= 1'b0;
            end else if (cal_en && auto_relock && !retried && vc_high && band_reg != 3'd0) begin
              retried  <= 1'b1;
              band_reg <= band_reg - 3'd1;
              state    <= StateRefine;
              step     <= 2'd1;
            end else if (cal_en && auto_relock && !retried && vc_low && band_reg != 3'd7) begin
              retried  <= 1'b1;
              band_reg <= band_reg + 3'd1;
              state    <= StateRefine;
              step     <= 2'd1;
            end else begin
              state    <= StateFail;
              cal_fail <= 1'b1;
              reason   <= ReasonAcquire;
            end
          end
        end

        // LOCKED
        StateLock: begin
          if (timer == WatchCycles - 1) begin
            timer      <= '0;
            far_count  <= '0;
            high_count <= '0;
            low_count  <= '0;
          end else begin
            if (far_set) far_count <= far_count + 7'd1;
            if (vc_high) high_count <= high_count + 8'd1;
            if (vc_low)  low_count  <= low_count + 8'd1;
          end

          // Tracking only lowers the trim, because a cooled core sees a higher base-collector swing.
          track <= track + 5'd1;
          if (track == TrackCycles - 1 && amp_high && trim_reg != 5'd0) trim_reg <= trim_reg - 5'd1;

          if (!feedback_ok || (timer == WatchCycles - 1 &&
              (far_count > WatchCycles / 4 || rail_high || rail_low))) begin
            lock_reg <= 1'b0;
            lost     <= 1'b1;
            timer    <= '0;
            clean    <= '0;
            rail     <= '0;
            if (!auto_relock || !cal_en) begin
              state   <= StateCheck;
              patient <= 1'b1;
            end else if (feedback_ok && rail_high && band_reg != 3'd0) begin
              band_reg  <= band_reg - 3'd1;
              relocking <= 1'b1;
              state     <= StateRefine;
              step      <= 2'd1;
            end else if (feedback_ok && rail_low && band_reg != 3'd7) begin
              band_reg  <= band_reg + 3'd1;
              relocking <= 1'b1;
              state     <= StateRefine;
              step      <= 2'd1;
            end else begin
              state       <= StateSearch;
              step        <= '0;
              search_code <= '0;
              band_reg    <= StartBand;
              measuring   <= 1'b0;
              retried     <= 1'b0;
            end
          end
        end

        default: begin
          state <= StateFail;
        end

      endcase

      // MANUAL CODES
      if (write_band) band_reg <= spi_data[2:0];
      if (write_trim) trim_reg <= spi_data[4:0];

      // NEW RATIO
      // 10.50 and 10.85 GHz lie about two bands apart, so the search runs again.
      if (ratio_change && cal_next && state != StateStart && state != StateTrim) begin
        state       <= StateSearch;
        timer       <= '0;
        step        <= '0;
        search_code <= '0;
        band_reg    <= StartBand;
        measuring   <= 1'b0;
        retried     <= 1'b0;
        relocking   <= 1'b0;
        lock_reg    <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
      end else if (ratio_change && !cal_next && state != StateStart) begin
        state    <= StateAcquire;
        timer    <= '0;
        lock_reg <= 1'b0;
        cal_fail <= 1'b0;
      end

      // RESTART
      if (start_write) begin
        state     <= StateStart;
        timer     <= '0;
        measuring <= 1'b0;
        band_reg  <= cal_next ? StartBand : band_reg;
        trim_reg  <= cal_next ? DefaultTrim : trim_reg;
        lock_reg  <= 1'b0;
        lost      <= 1'b0;
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        relocking <= 1'b0;
        retried   <= 1'b0;
      end

      // REFERENCE GAP
      // Only the lock check sets lock again, and a gap during calibration starts it over.
      if (gap_seen) begin
        lock_reg  <= 1'b0;
        timer     <= '0;
        measuring <= 1'b0;
        relocking <= 1'b0;
        if (lock_reg) lost <= 1'b1;
        if (cal_done || (!cal_en && state != StateStart)) begin
          state <= StateAcquire;
        end else if (state != StateFail) begin
          state    <= StateStart;
          band_reg <= cal_en ? StartBand : band_reg;
          trim_reg <= cal_en ? DefaultTrim : trim_reg;
        end
      end
    end

  // OUTPUTS
  assign band    = band_reg;
  assign trim    = trim_reg;
  assign p       = n_sel ? 4'b1111 : 4'b1110;
  assign cp_code = pump_reg;
  assign hold    = hold_reg || force_safe;
  assign cp_en   = pump_on && !force_safe;
  assign lock    = lock_reg && !force_safe;

endmodule
