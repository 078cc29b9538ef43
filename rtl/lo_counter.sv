// Counts fb4 edges over a window that the control clock opens and closes.
module lo_counter (
  input  logic       fb4,
  input  logic       rst_n,    // control reset or handshake time-out, asserted without a clock
  input  logic       run,      // from the control clock domain
  output logic       busy,     // to the control clock domain
  output logic [9:0] count     // stable while busy is low
);

  logic reset_meta, reset_n_sync;
  logic run_meta, run_sync;

  // RESET RELEASE
  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) {reset_n_sync, reset_meta} <= 2'b00;
    else        {reset_n_sync, reset_meta} <= {reset_meta, 1'b1};

  // WINDOW
  // The start and stop cross through the same two flops, so their delays cancel and a window of W
  // control cycles counts W edges on target. The start edge counts as the first.
  always_ff @(posedge fb4 or negedge reset_n_sync)
    if (!reset_n_sync) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
      busy     <= 1'b0;
      count    <= '0;
    end else begin
      run_meta <= run;
      run_sync <= run_meta;
      if (run_sync && !busy) begin
        busy  <= 1'b1;
        count <= 10'd1;
      end else if (busy && !run_sync) begin
        busy <= 1'b0;
      end else if (busy && count != '1) begin
        count <= count + 10'd1;
      end
    end

endmodule
