// ----------------------------------------------------------------------------
// duty_counter_tb.sv   self-checking bench of the duty counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module duty_counter_tb;

  localparam real TCLK   = 17.352;
  localparam int  WINDOW = 2049;
  localparam int  WIDTH  = 12;
  localparam int  FRAME  = 2 * WIDTH;
  localparam int  TICKS  = 120000;
  localparam int  FRAMES = 64;

  // Sample sources
  localparam int STEADY = 0;
  localparam int PWM    = 1;
  localparam int NOISE  = 2;
  localparam int GLITCH = 3;

  logic clk     = 1'b0;
  logic rst_n   = 1'b1;
  logic test_en = 1'b0;
  logic samp_a  = 1'b1;
  logic samp_b  = 1'b1;
  logic sdo, sdo_valid;
  logic model_sdo, model_valid;

  duty_counter dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .samp_a    (samp_a),
    .samp_b    (samp_b),
    .sdo       (sdo),
    .sdo_valid (sdo_valid)
  );

  duty_counter_model model (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .samp_a    (samp_a),
    .samp_b    (samp_b),
    .sdo       (model_sdo),
    .sdo_valid (model_valid)
  );

  always #(TCLK / 2) clk = ~clk;

  // ==========================================================================
  // Clock-by-clock comparison
  // ==========================================================================

  logic running = 1'b0;
  int   compared, clock_failures;

  // Icarus 13 gives $isunknown of a concatenation as 1, so X and Z are
  // found through the reduction instead.
  function automatic logic unknown(input logic [FRAME-1:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic compare(input string where);
    compared++;
    if (unknown({sdo, sdo_valid, model_sdo, model_valid})
        || sdo !== model_sdo || sdo_valid !== model_valid) begin
      clock_failures++;
      if (clock_failures <= 20)
        $display("mismatch (%s) at %0.3f ns: sdo %b, model %b; sdo_valid %b, model %b",
                 where, $realtime, sdo, model_sdo, sdo_valid, model_valid);
    end
  endtask

  always @(negedge clk)
    if (running)
      compare("clock");

  // ==========================================================================
  // Frames read from sdo
  // ==========================================================================

  logic [FRAME-1:0] shifted;
  logic [WIDTH-1:0] read_a [0:FRAMES-1];
  logic [WIDTH-1:0] read_b [0:FRAMES-1];
  int               bits, frames_read;

  // A frame cut short by test_en or reset is dropped here; the clock
  // comparison judges it.
  always @(negedge clk) begin
    if (sdo_valid === 1'b1) begin
      shifted = {shifted[FRAME-2:0], sdo};
      bits++;
    end else begin
      if (bits == FRAME && frames_read < FRAMES) begin
        read_a[frames_read] = shifted[FRAME-1:WIDTH];
        read_b[frames_read] = shifted[WIDTH-1:0];
        frames_read++;
      end
      bits = 0;
    end
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  int         seed = 1;
  int         source, duty_a, duty_b, offset_a, offset_b;
  logic       level_a, level_b;
  logic       on_edge;
  logic       in_reset;
  logic [2:0] applied [0:TICKS-1];
  int         ticks, enabled, window_start, timeouts;
  int         expected_a [0:FRAMES-1];
  int         expected_b [0:FRAMES-1];
  int         frames_expected;

  function automatic int pick(input int span);
    return $unsigned($random(seed)) % span;
  endfunction

  // Samples for one clock; low means the bridge node is high
  function automatic logic [1:0] samples(input int tick_index);
    logic a, b;
    case (source)
      // 16 switching periods fill the window, and 16 and 2049 are coprime,
      // so a duty of D clocks in 2049 gives code D at any offset.
      PWM: begin
        a = ((16 * tick_index + offset_a) % WINDOW) >= duty_a;
        b = ((16 * tick_index + offset_b) % WINDOW) >= duty_b;
      end
      NOISE: {a, b} = pick(4);
      GLITCH: begin
        a = (pick(32) == 0) ? !level_a : level_a;
        b = (pick(32) == 0) ? !level_b : level_b;
      end
      default: {a, b} = {level_a, level_b};
    endcase
    return {a, b};
  endfunction

  // Expected codes: low samples taken on the WINDOW edges after test_en
  task automatic expect_frame;
    int a, b;
    a = 0;
    b = 0;
    for (int t = window_start + 1; t <= window_start + WINDOW; t++) begin
      a += !applied[t][1];
      b += !applied[t][0];
    end
    if (frames_expected < FRAMES) begin
      expected_a[frames_expected] = a;
      expected_b[frames_expected] = b;
    end
    frames_expected++;
  endtask

  task automatic record(input logic en, input logic [1:0] ab);
    if (ticks >= TICKS) begin
      timeouts++;
      finish_bench();
    end
    applied[ticks] = {en, ab};
    enabled = (en && !in_reset) ? enabled + 1 : 0;
    if (enabled == 1)
      window_start = ticks;
    if (enabled == WINDOW + FRAME + 1)
      expect_frame();
    ticks++;
  endtask

  // One clock of stimulus, from just after a rising edge to the next.
  // Changes on the edge are nonblocking, so that edge takes the old value
  // as a flop would behind a real clock-to-output delay.
  task automatic tick(input logic en);
    logic [1:0] ab;
    int         place;
    ab    = samples(ticks);
    place = on_edge ? 0 : pick(8);
    if (place == 0) begin
      test_en <= en;
      samp_a  <= ab[1];
      samp_b  <= ab[0];
    end else begin
      #(place * TCLK / 8);
      if (source == GLITCH && pick(8) == 0) begin
        samp_a = !ab[1];
        samp_b = !ab[0];
        #(TCLK / 32);
      end
      test_en = en;
      samp_a  = ab[1];
      samp_b  = ab[0];
    end
    @(posedge clk);
    record(en, ab);
  endtask

  task automatic run(input logic en, input int count);
    repeat (count) tick(en);
  endtask

  // Reset from inside a clock for hold edges, released inside the next.
  // The task is static because Icarus 12's vvp aborts on join_none inside
  // an automatic task.
  task reset_pulse(input logic en, input int hold);
    fork
      begin
        #(0.3 * TCLK);
        rst_n = 1'b0;
        #1;
        running = 1'b1;
        compare("reset");
        if (sdo !== 1'b0 || sdo_valid !== 1'b0) begin
          clock_failures++;
          $display("outputs not cleared by reset at %0.3f ns", $realtime);
        end
      end
    join_none
    in_reset = 1'b1;
    run(en, hold);
    in_reset = 1'b0;
    fork
      #(0.3 * TCLK) rst_n = 1'b1;
    join_none
  endtask

  // Full frame: test_en low, then high past the frame's end, then low
  task automatic measure(input int high);
    run(1'b0, 4 + pick(8));
    run(1'b1, WINDOW + FRAME + high);
    run(1'b0, 6);
  endtask

  // Known codes of the last frame read
  int known_failures;

  task automatic known(input int a, input int b);
    int last;
    last = frames_read - 1;
    if (last < 0 || last >= FRAMES || unknown({read_a[last], read_b[last]})
        || read_a[last] != a || read_b[last] != b) begin
      known_failures++;
      $display("frame %0d: known codes %0d %0d not read", last, a, b);
    end
  endtask

  task automatic steady(input logic a, input logic b);
    source  = STEADY;
    level_a = a;
    level_b = b;
    measure(8);
    known(a ? 0 : WINDOW, b ? 0 : WINDOW);
  endtask

  task automatic pwm(input int a, input int b);
    source   = PWM;
    duty_a   = a;
    duty_b   = b;
    offset_a = pick(WINDOW);
    offset_b = pick(WINDOW);
    measure(8);
    known(a, b);
  endtask

  // ==========================================================================
  // Results
  // ==========================================================================

  task automatic finish_bench;
    int frame_failures, total;
    total = (frames_read > frames_expected) ? frames_read : frames_expected;
    frame_failures = 0;
    for (int k = 0; k < total; k++) begin
      if (k >= frames_read || k >= frames_expected || k >= FRAMES
          || unknown({read_a[k], read_b[k]})
          || read_a[k] != expected_a[k] || read_b[k] != expected_b[k]) begin
        frame_failures++;
        if (k < FRAMES)
          $display("frame %0d: read %0d %0d, expected %0d %0d", k,
                   read_a[k], read_b[k], expected_a[k], expected_b[k]);
      end
    end
    $display("clock comparisons: %0d, failed %0d", compared, clock_failures);
    $display("frames: %0d expected, %0d read, failed %0d, %0d without their known codes",
             frames_expected, frames_read, frame_failures, known_failures);
    $display("time-outs: %0d", timeouts);
    $display("failures counts failed clock comparisons, failed frames and time-outs");
    $display("failures = %0d", clock_failures + frame_failures + known_failures + timeouts);
    $finish;
  endtask

  // Clock limit, in case the stimulus stalls
  initial begin
    #((TICKS + 100) * TCLK);
    timeouts++;
    finish_bench();
  end

  // ==========================================================================
  // Scenarios
  // ==========================================================================

  initial begin
    on_edge = 1'b0;
    source  = STEADY;
    level_a = 1'b1;
    level_b = 1'b1;
    @(posedge clk);
    reset_pulse(1'b0, 4);
    run(1'b0, 30);

    // 0% and 100% duty, and each half alone
    steady(1'b1, 1'b1);
    steady(1'b0, 1'b0);
    steady(1'b0, 1'b1);
    steady(1'b1, 1'b0);

    // Random duty streams, then with every change on a clock edge
    repeat (5) pwm(pick(WINDOW + 1), pick(WINDOW + 1));
    pwm(1, WINDOW - 1);
    on_edge = 1'b1;
    pwm(pick(WINDOW + 1), pick(WINDOW + 1));
    source = NOISE;
    measure(8);
    on_edge = 1'b0;
    measure(8);

    // One-clock glitches and shorter pulses on steady levels
    source  = GLITCH;
    level_a = 1'b1;
    level_b = 1'b0;
    measure(8);
    level_a = 1'b0;
    level_b = 1'b1;
    measure(8);

    // test_en held past the frame: no second frame
    source = NOISE;
    measure(600);

    // test_en dropped inside the window, for one clock and for several
    run(1'b0, 5);
    run(1'b1, 200 + pick(1800));
    run(1'b0, 1);
    measure(8);
    run(1'b1, 1000 + pick(1000));
    run(1'b0, 5);
    measure(8);

    // test_en dropped inside the frame, for one clock and for several
    run(1'b1, WINDOW + 12);
    run(1'b0, 1);
    measure(8);
    run(1'b1, WINDOW + 20);
    run(1'b0, 4);
    measure(8);

    // Reset inside a frame, with test_en held high and with it low
    source = PWM;
    run(1'b0, 3);
    run(1'b1, WINDOW + 14);
    reset_pulse(1'b1, 3);
    run(1'b1, WINDOW + FRAME + 8);
    run(1'b0, 3);
    run(1'b1, WINDOW + 18);
    reset_pulse(1'b0, 2);
    measure(8);

    // Reset inside a window
    run(1'b1, 700);
    reset_pulse(1'b1, 5);
    run(1'b1, WINDOW + FRAME + 8);
    run(1'b0, 10);

    finish_bench();
  end

endmodule
