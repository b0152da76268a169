// ----------------------------------------------------------------------------
// duty_counter_reset_tb.sv   unknown outputs of the duty counter after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module duty_counter_reset_tb;

  localparam real TCLK    = 17.352;
  localparam int  WINDOW  = 2049;
  localparam int  FRAME   = 24;
  localparam int  STRETCH = WINDOW + FRAME + 64;

  logic clk, rst_n, test_en, samp_a, samp_b;
  logic sdo, sdo_valid;

  duty_counter dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .samp_a    (samp_a),
    .samp_b    (samp_b),
    .sdo       (sdo),
    .sdo_valid (sdo_valid)
  );

  // Clock unknown at first, then running
  initial begin
    clk = 1'bx;
    #(3 * TCLK);
    clk = 1'b0;
    forever #(TCLK / 2) clk = ~clk;
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  int   seed = 5;
  int   checked, unknowns, valid_clocks;
  logic checking = 1'b0;

  // Icarus 13 gives $isunknown of a concatenation as 1, so X and Z are
  // found through the reduction instead.
  task automatic check(input string where);
    checked++;
    if ((^{sdo, sdo_valid}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 20)
        $display("unknown output (%s) at %0.3f ns: sdo %b, sdo_valid %b", where, $realtime, sdo, sdo_valid);
    end
  endtask

  always @(negedge clk)
    if (checking) begin
      check("clock");
      if (sdo_valid === 1'b1)
        valid_clocks++;
    end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic stretch(input logic en, input int count);
    repeat (count) begin
      @(posedge clk);
      #(TCLK / 4);
      test_en = en;
      samp_a  = $random(seed);
      samp_b  = $random(seed);
    end
  endtask

  task automatic unknown_inputs(input int count);
    repeat (count) begin
      @(posedge clk);
      #(TCLK / 4);
      {test_en, samp_a, samp_b} = 3'bxxx;
    end
  endtask

  task automatic assert_reset;
    @(posedge clk);
    #(TCLK / 3);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("reset");
  endtask

  // Inputs known from here on, reset released inside the clock
  task automatic release_reset;
    @(posedge clk);
    #(TCLK / 4);
    test_en = $random(seed);
    samp_a  = $random(seed);
    samp_b  = $random(seed);
    #(TCLK / 8);
    rst_n = 1'b1;
  endtask

  task automatic both_stretches;
    stretch(1'b0, STRETCH);
    stretch(1'b1, STRETCH);
  endtask

  initial begin
    {test_en, samp_a, samp_b} = 3'bxxx;

    // Reset before any clock, every input unknown
    #1;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("reset before clock");
    unknown_inputs(6);
    release_reset();
    both_stretches();

    // Reset inside a frame, random inputs meanwhile
    stretch(1'b0, 3);
    stretch(1'b1, WINDOW + 10);
    assert_reset();
    stretch(1'b1, 2);
    stretch(1'b0, 2);
    release_reset();
    both_stretches();

    // Reset inside a window, unknown inputs meanwhile
    stretch(1'b0, 3);
    stretch(1'b1, 900);
    assert_reset();
    unknown_inputs(4);
    release_reset();
    both_stretches();

    $display("reset test: %0d checks, %0d clocks with sdo_valid high", checked, valid_clocks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
