// ----------------------------------------------------------------------------
// duty_counter_model.sv   reference model of the duty counter
// ----------------------------------------------------------------------------

module duty_counter_model (
  input  logic clk,
  input  logic rst_n,
  input  logic test_en,
  input  logic samp_a,
  input  logic samp_b,
  output logic sdo,
  output logic sdo_valid
);

  localparam int WINDOW  = 2049;
  localparam int WIDTH   = 12;
  localparam int FRAME   = 2 * WIDTH;
  localparam int LATENCY = 2;
  localparam int DEPTH   = 4096;

  // Inputs taken at each rising edge since reset, as {test_en, samp_a, samp_b}
  logic [2:0] taken [0:DEPTH-1];
  int         edges;
  int         enabled;
  integer     code_a, code_b;
  logic [FRAME-1:0] word;
  int         position;
  logic [2:0] now, past;

  // The counter acts on what it took LATENCY edges earlier; before that it
  // holds the synchronisers' reset value, which reads as a low sample.
  function automatic logic [2:0] seen(input int edge_index);
    if (edge_index < LATENCY)
      return 3'b000;
    return taken[(edge_index - LATENCY) % DEPTH];
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges     = 0;
      enabled   = 0;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
    end else begin
      taken[edges % DEPTH] = {test_en, samp_a, samp_b};
      now     = seen(edges);
      enabled = now[2] ? enabled + 1 : 0;

      // Window closes: count the low samples of its edges afresh
      if (enabled == WINDOW + 1) begin
        code_a = 0;
        code_b = 0;
        for (int back = 0; back < WINDOW; back++) begin
          past   = seen(edges - back);
          code_a = code_a + !past[1];
          code_b = code_b + !past[0];
        end
        word = {code_a[WIDTH-1:0], code_b[WIDTH-1:0]};
      end

      // Frame bits follow the window, MSB first
      position = enabled - (WINDOW + 2);
      if (position >= 0 && position < FRAME) begin
        sdo       <= word[FRAME - 1 - position];
        sdo_valid <= 1'b1;
      end else begin
        sdo       <= 1'b0;
        sdo_valid <= 1'b0;
      end

      edges = edges + 1;
    end
  end

endmodule
