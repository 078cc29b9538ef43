// Reset test of lo_ctrl that counts the output and register bits ever unknown during and after reset.
`timescale 1ns / 1ps

module reset_test;

  localparam real ClockHalf    = 5.714;    // 87.5 MHz
  localparam real FeedbackHalf = 5.702;    // fb4 slightly fast, as after a coarse band
  localparam int  Outputs      = 20;

  logic       clk = 1'b0, fb4 = 1'b0;
  logic       rst_n;
  logic       ref_ok = 1'b1, fb_ok = 1'b1;
  logic       amp_hi = 1'b0, far = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;
  logic       spi_sclk = 1'b0, spi_csb = 1'b1, spi_mosi = 1'b0;
  logic       clock_on = 1'b0, feedback_on = 1'b0;

  logic       spi_miso;
  logic [2:0] band;
  logic [4:0] trim;
  logic [3:0] p;
  logic [1:0] cp_code;
  logic       hold, cp_en, far_clr, bias_en, lock;

  lo_ctrl dut (.*);

  wire [Outputs-1:0] outputs = {spi_miso, band, trim, p, cp_code, hold, cp_en, far_clr, bias_en, lock};

  // CLOCKS
  always #(ClockHalf) if (clock_on) clk = !clk;
  always #(FeedbackHalf) if (feedback_on) fb4 = !fb4;

  // LOOP STAND-IN
  // The analog flags move on their own, so every branch of the sequencer sees defined inputs.
  int unsigned seed = 7;
  always #(37.3) begin
    amp_hi = $urandom(seed) % 3 == 0;
    far    = $urandom(seed) % 4 == 0;
    vc_lo  = $urandom(seed) % 9 == 0;
    vc_hi  = $urandom(seed) % 9 == 0;
  end

  function automatic string name(input int bit_index);
    case (bit_index)
      19:      return "spi_miso";
      18:      return "band[2]";
      17:      return "band[1]";
      16:      return "band[0]";
      15:      return "trim[4]";
      14:      return "trim[3]";
      13:      return "trim[2]";
      12:      return "trim[1]";
      11:      return "trim[0]";
      10:      return "p[3]";
      9:       return "p[2]";
      8:       return "p[1]";
      7:       return "p[0]";
      6:       return "cp_code[1]";
      5:       return "cp_code[0]";
      4:       return "hold";
      3:       return "cp_en";
      2:       return "far_clr";
      1:       return "bias_en";
      default: return "lock";
    endcase
  endfunction

  // SAMPLING
  logic [Outputs-1:0] unknown = '0;
  int samples = 0;

  initial begin
    #1;
    forever begin
      if ($isunknown(outputs))
        for (int i = 0; i < Outputs; i++)
          if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      samples++;
      #0.5;
    end
  end

  // SPI FRAME
  logic [15:0] received;

  task automatic frame(input logic [15:0] word, input int bits);
    spi_csb = 1'b0;
    #60;
    for (int i = 15; i > 15 - bits; i--) begin
      spi_mosi = word[i];
      #50 spi_sclk = 1'b1;
      received[i] = spi_miso;
      #50 spi_sclk = 1'b0;
    end
    #60 spi_csb = 1'b1;
    #100;
  endtask

  // REGISTER READ
  int unknown_bits = 0;

  task automatic read_register(input logic [2:0] address);
    frame({1'b1, address, 12'h000}, 16);
    for (int i = 11; i >= 0; i--)
      if (received[i] === 1'bx || received[i] === 1'bz) begin
        $display("unknown: register %0d bit %0d", address, i);
        unknown_bits++;
      end
  endtask

  // SEQUENCE
  initial begin
    #0.1 rst_n = 1'b0;

    // reset with the clock stopped, then running
    #300 clock_on = 1'b1;
    #300 feedback_on = 1'b1;
    #400 rst_n = 1'b1;

    // every register straight after the release
    // Calibration overwrites TRIM after 3 us and BAND after 4.8 us, so those two are read first.
    #200;
    read_register(3'd2);
    read_register(3'd1);
    read_register(3'd0);
    read_register(3'd3);
    read_register(3'd5);
    read_register(3'd4);

    // calibration running, then a read, a write and a frame cut short
    #2000;
    frame(16'h8000 | 16'h4000, 16);
    frame(16'h2005, 16);
    frame(16'h100a, 9);

    // reference gap: clock stopped and ref_ok low
    clock_on = 1'b0;
    #20 ref_ok = 1'b0;
    #500 ref_ok = 1'b1;
    clock_on = 1'b1;
    #3000;

    // ref_ok low with the clock running
    ref_ok = 1'b0;
    #400 ref_ok = 1'b1;

    // feedback stopped inside a count window
    #2000 feedback_on = 1'b0;
    fb_ok = 1'b0;
    #3000 feedback_on = 1'b1;
    fb_ok = 1'b1;

    // reset applied and released with the clock stopped
    #2000 clock_on = 1'b0;
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    #400 clock_on = 1'b1;

    // full calibration run and a restart through CTRL
    #20000;
    frame(16'h000f, 16);
    #10000;

    $display("samples = %0d", samples);
    for (int i = 0; i < Outputs; i++)
      if (unknown[i]) $display("unknown: %s", name(i));
    $display("reset_unknown_outputs = %0d", $countones(unknown) + unknown_bits);
    $finish;
  end

endmodule
