// ----------------------------------------------------------------------------
// swathclock_counter.sv    Gray counter on fb, windowed reads
// ----------------------------------------------------------------------------

module swathclock_counter
  import swathclock_pkg::*;
(
  input  logic                  clk_logic,
  input  logic                  rst_n,
  input  logic                  fb,
  input  logic                  start,
  input  logic [1:0]            window,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count,
  output logic [COUNT_BITS-1:0] half
);

  // ----------------------------------------------------------------------------
  // fb domain
  // ----------------------------------------------------------------------------

  // The counter leaves reset on fb's own edges. It only ever yields
  // differences, so its start value is of no consequence.
  logic [1:0]            fb_release;
  logic [COUNT_BITS-1:0] binary;
  logic [COUNT_BITS-1:0] binary_next;
  logic [COUNT_BITS-1:0] gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fb_release <= 2'b00;
    else        fb_release <= {fb_release[0], 1'b1};
  end

  always_ff @(posedge fb or negedge fb_release[1]) begin
    if (!fb_release[1]) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ----------------------------------------------------------------------------
  // Read through two flops
  // ----------------------------------------------------------------------------

  // Exactly one bit of gray moves per fb edge, so a sample taken as it moves
  // is either the old or the new value and a read slips by one LSB at most.
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_read;
  logic [COUNT_BITS-1:0] reading;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_read <= '0;
    end else begin
      gray_meta <= gray;
      gray_read <= gray_meta;
    end
  end

  always_comb begin
    reading[COUNT_BITS-1] = gray_read[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      reading[i] = reading[i+1] ^ gray_read[i];
  end

  // ----------------------------------------------------------------------------
  // Window
  // ----------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] mark;
  logic [10:0]           left;
  logic [10:0]           middle;
  logic                  active;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      mark   <= '0;
      left   <= '0;
      middle <= '0;
      active <= 1'b0;
      done   <= 1'b0;
      count  <= '0;
      half   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        mark   <= reading;
        active <= 1'b1;
        case (window)
          2'd0: begin
            left   <= 11'(COARSE_WINDOW - 1);
            middle <= 11'(COARSE_WINDOW / 2);
          end
          2'd1: begin
            left   <= 11'(FINE_WINDOW - 1);
            middle <= 11'(FINE_WINDOW / 2);
          end
          2'd2: begin
            left   <= 11'(GAIN_WINDOW - 1);
            middle <= 11'(GAIN_WINDOW / 2);
          end
          default: begin
            left   <= 11'(TRIM_WINDOW - 1);
            middle <= 11'(TRIM_WINDOW / 2);
          end
        endcase
      end else if (active) begin
        if (left == middle) half <= reading - mark;
        if (left == '0) begin
          count  <= reading - mark;
          done   <= 1'b1;
          active <= 1'b0;
        end else begin
          left <= left - 1'b1;
        end
      end
    end
  end

endmodule
