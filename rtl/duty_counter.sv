// ----------------------------------------------------------------------------
// duty_counter.sv   duty counter of the two bridge halves
// ----------------------------------------------------------------------------

module duty_counter (
  input  logic clk,
  input  logic rst_n,
  input  logic test_en,
  input  logic samp_a,
  input  logic samp_b,
  output logic sdo,
  output logic sdo_valid
);

  localparam int unsigned WINDOW = 2049;
  localparam int unsigned WIDTH  = 12;
  localparam int unsigned FRAME  = 2 * WIDTH;

  typedef enum logic [1:0] {IDLE, COUNT, SHIFT, DONE} state_t;

  // Synchronisers
  // test_en is a pin from the tester, so it is synchronised like the samplers.
  logic [1:0] sync_a, sync_b, sync_en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_a  <= '0;
      sync_b  <= '0;
      sync_en <= '0;
    end else begin
      sync_a  <= {sync_a[0], samp_a};
      sync_b  <= {sync_b[0], samp_b};
      sync_en <= {sync_en[0], test_en};
    end
  end

  logic samp_a_s, samp_b_s, enable;
  assign samp_a_s = sync_a[1];
  assign samp_b_s = sync_b[1];
  assign enable   = sync_en[1];

  // Window and counts
  // The sampler inverts, so a low sample is a clock with the bridge node high.
  state_t             state;
  logic [WIDTH-1:0]   window;
  logic [WIDTH-1:0]   count_a, count_b;
  logic [WIDTH-1:0]   next_a, next_b;
  logic [FRAME-1:0]   frame;
  logic [4:0]         bit_index;

  assign next_a = count_a + {{(WIDTH-1){1'b0}}, ~samp_a_s};
  assign next_b = count_b + {{(WIDTH-1){1'b0}}, ~samp_b_s};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      window    <= '0;
      count_a   <= '0;
      count_b   <= '0;
      frame     <= '0;
      bit_index <= '0;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
    end else if (!enable) begin
      // IDLE clears the window and counts on the way to COUNT
      state     <= IDLE;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state   <= COUNT;
          window  <= '0;
          count_a <= '0;
          count_b <= '0;
        end

        COUNT: begin
          count_a <= next_a;
          count_b <= next_b;
          window  <= window + 1'b1;
          if (window == WIDTH'(WINDOW - 1)) begin
            frame     <= {next_a, next_b};
            bit_index <= '0;
            state     <= SHIFT;
          end
        end

        // Serial frame, count A then count B, MSB first
        SHIFT: begin
          sdo       <= frame[FRAME-1];
          sdo_valid <= 1'b1;
          frame     <= {frame[FRAME-2:0], 1'b0};
          bit_index <= bit_index + 1'b1;
          if (bit_index == 5'(FRAME - 1))
            state <= DONE;
        end

        // One frame for each assertion of test_en
        DONE: begin
          sdo       <= 1'b0;
          sdo_valid <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
