// Four-wire SPI slave in mode 0, oversampled by the control clock.
module lo_spi (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        spi_sclk,
  input  logic        spi_csb,
  input  logic        spi_mosi,
  output logic        spi_miso,
  output logic [2:0]  address,      // latched after the fourth bit
  input  logic [11:0] read_data,    // register at address
  output logic        write,        // one clock, after a whole write frame
  output logic [11:0] write_data
);

  logic        sclk_sync, csb_sync, mosi_sync;
  logic        sclk_last;
  logic [15:0] frame;
  logic [4:0]  bits;               // rising edges in this frame, held at 31
  logic        read;
  logic        load;
  logic [11:0] shift_out;

  lo_sync #(.Width(3), .ResetValue(3'b010)) pin_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({spi_sclk, spi_csb, spi_mosi}),
    .q     ({sclk_sync, csb_sync, mosi_sync})
  );

  wire sclk_rise = sclk_sync && !sclk_last;
  wire sclk_fall = !sclk_sync && sclk_last;

  // FRAME INPUT
  // A frame is 16 bits, most significant first: bit 15 is set for a read, bits 14 to 12 hold the
  // address and bits 11 to 0 the data. A read returns the register in the data bits of the same frame.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sclk_last <= 1'b0;
      frame     <= '0;
      bits      <= '0;
      address   <= '0;
      read      <= 1'b0;
      load      <= 1'b0;
    end else begin
      sclk_last <= sclk_sync;
      load      <= 1'b0;
      if (csb_sync) begin
        frame <= '0;
        bits  <= '0;
        read  <= 1'b0;
      end else if (sclk_rise) begin
        frame <= {frame[14:0], mosi_sync};
        if (bits != 5'd31) bits <= bits + 5'd1;
        if (bits == 5'd3) begin
          read    <= frame[2];
          address <= {frame[1:0], mosi_sync};
          load    <= frame[2];
        end
      end
    end

  // WRITE AT THE END OF A WHOLE FRAME
  // A frame cut short or run long by the chip select writes nothing.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write      <= 1'b0;
      write_data <= '0;
    end else begin
      write <= 1'b0;
      if (csb_sync && bits == 5'd16 && !read) begin
        write      <= 1'b1;
        write_data <= frame[11:0];
      end
    end

  // READ OUTPUT
  // Data leaves on the falling edges from the fourth on, so the master samples bit 11 at the fifth rise.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift_out <= '0;
      spi_miso  <= 1'b0;
    end else if (csb_sync) begin
      shift_out <= '0;
      spi_miso  <= 1'b0;
    end else if (load) begin
      shift_out <= read_data;
    end else if (sclk_fall && bits >= 5'd4 && bits <= 5'd15) begin
      spi_miso  <= shift_out[11];
      shift_out <= {shift_out[10:0], 1'b0};
    end

endmodule
