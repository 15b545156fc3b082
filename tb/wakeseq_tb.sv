// ============================================================================
// wakeseq_tb.sv : self-checking testbench for wakeseq, RTL or gates
// ============================================================================

`timescale 1ns/100fs

module wakeseq_tb;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  localparam real PERIOD      = 62.5;
  localparam real HALF_PERIOD = 31.25;
  localparam real PROBE       = 0.0005;
  localparam real TIME_LIMIT  = 20_000_000.0;

  localparam int EDGE_EN_CORE = 2;
  localparam int EDGE_CAP_ON  = 10;
  localparam int EDGE_READY   = 26;
  localparam int EDGE_CAP     = 40;
  localparam int MESSAGE_MAX  = 20;

  // --------------------------------------------------------------------------
  // Design under test
  // --------------------------------------------------------------------------
  logic clk;
  logic en;
  logic clk_running;
  wire  en_core;
  wire  cap_on;
  wire  out_on;
  wire  ready;

  wakeseq dut (
    .clk     (clk),
    .en      (en),
    .en_core (en_core),
    .cap_on  (cap_on),
    .out_on  (out_on),
    .ready   (ready)
  );

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------
  // Edges stay on a fixed 31.25 ns grid, and a stopped clock holds its level.
  initial begin
    clk_running = 1'b0;
    clk         = 1'b1;
    forever begin
      #(HALF_PERIOD);
      if (clk_running)
        clk = ~clk;
    end
  end

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // EN and CLK rising in the same time step are generated on purpose. Their
  // zero-delay order is arbitrary, so the model then accepts either count.
  // EN rising while CLK is high passes the rest of that CLK pulse through
  // the clock gate, and the first synchroniser flop may or may not take it
  // as its reset lets go, so the model accepts either count then as well.
  int      model_edges   = 0;
  bit      model_either  = 1'b0;
  realtime en_rise_time  = -1.0;
  realtime en_fall_time  = -1.0;
  realtime clk_rise_time = -1.0;

  always @(posedge clk) begin
    clk_rise_time = $realtime;
    if (en === 1'b1) begin
      if (en_rise_time == $realtime)
        model_either = 1'b1;
      else if (model_edges < EDGE_CAP)
        model_edges = model_edges + 1;
    end
  end

  always @(en) begin
    model_edges  = 0;
    model_either = 1'b0;
    if (en === 1'b1) begin
      en_rise_time = $realtime;
      if (clk_rise_time == $realtime || clk === 1'b1)
        model_either = 1'b1;
    end else begin
      en_fall_time = $realtime;
    end
  end

  function automatic logic [3:0] expected(int edges);
    return {edges >= EDGE_EN_CORE, edges >= EDGE_CAP_ON,
            edges >= EDGE_READY,   edges >= EDGE_READY};
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Stimulus moves on a 1 ps grid and checks run 0.5 ps after an event, so a
  // check never shares a time step with the design.
  int failures        = 0;
  int checks          = 0;
  int powerdown_edges = 0;
  int ready_edges     = 0;
  int ready_rises     = 0;
  int cap_on_rises    = 0;
  bit seen_low        = 1'b0;

  task automatic fail(string message);
    failures = failures + 1;
    if (failures <= MESSAGE_MAX)
      $display("FAIL %0.4f ns: %s", $realtime, message);
  endtask

  task automatic check(string where);
    logic [3:0] got;
    logic [3:0] want;
    logic [3:0] alternative;

    got         = {en_core, cap_on, out_on, ready};
    want        = expected(model_edges);
    alternative = model_either ? expected(model_edges + 1) : want;
    if (!seen_low)
      return;
    checks = checks + 1;
    if ($isunknown(got))
      fail($sformatf("unknown output %b after %s", got, where));
    else if (got !== want && got !== alternative)
      fail($sformatf("outputs %b, expected %b after %s (edges %0d)",
                     got, want, where, model_edges));
  endtask

  always @(en)
    if (en === 1'b0)
      seen_low = 1'b1;

  always @(clk)
    #(PROBE) check("clock edge");

  always @(en)
    #(PROBE) check("EN change");

  // Regular checks also cover a stopped clock; 15.625 ns + 0.5 ps stays off the grid.
  initial begin
    #(PROBE);
    forever begin
      check("periodic");
      #(PERIOD / 4.0);
    end
  end

  // Gated clock in power-down and after READY
  // The gate's AND is the first gate that CLK meets, so its output must not
  // move at all while EN is low, other than falling with EN.
  always @(dut.gated_clk)
    if (en === 1'b0 && $realtime != en_fall_time) begin
      powerdown_edges = powerdown_edges + 1;
      fail("gated clock moves while EN is low");
    end

  always @(posedge dut.gated_clk)
    if (ready === 1'b1) begin
      ready_edges = ready_edges + 1;
      fail("gated clock edge while READY is high");
    end

  always @(posedge ready)
    ready_rises = ready_rises + 1;

  always @(posedge cap_on)
    cap_on_rises = cap_on_rises + 1;

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  int seed = 20240611;

  function automatic int random_range(int low, int high);
    int value;
    value = $random(seed);
    if (value < 0)
      value = -value;
    return low + (value % (high - low + 1));
  endfunction

  // A negative offset lands before the rising edge after the next one.
  task automatic at_rise_offset(real offset);
    @(posedge clk);
    if (offset > 0.0)
      #(offset);
    else if (offset < 0.0)
      #(PERIOD + offset);
  endtask

  task automatic wake_cycle(real rise_offset, int hold, real fall_offset, int low_cycles);
    at_rise_offset(rise_offset);
    en = 1'b1;
    repeat (hold) @(posedge clk);
    at_rise_offset(fall_offset);
    en = 1'b0;
    repeat (low_cycles) @(posedge clk);
  endtask

  task automatic short_pulse(real start_offset, real width);
    at_rise_offset(start_offset);
    en = 1'b1;
    #(width);
    en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // Stops the clock right after an edge of the given level.
  task automatic stop_clock(logic level);
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clk_running = 1'b0;
  endtask

  task automatic powerdown_pulses_stopped();
    #(100.0);
    en = 1'b1;
    #(0.001);
    en = 1'b0;
    #(40.0);
    en = 1'b1;
    #(70.0);
    en = 1'b0;
    #(200.0);
    en = 1'b1;
    #(1000.0);
    en = 1'b0;
    #(100.0);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  real offsets [] = '{0.0, 0.001, -0.001, 0.002, -0.002, 0.01, -0.01,
                      0.1, -0.1, 0.5, -0.5, 0.999, -0.999, 1.0, -1.0,
                      31.25, 31.249, 31.251, 30.25, 32.25, 15.0, 47.0};
  int  holds   [] = '{0, 1, 2, 3, 8, 9, 10, 11, 24, 25, 26, 27, 30};
  real widths  [] = '{0.001, 0.01, 0.5, 1.0, 10.0, 31.249, 31.25, 31.251,
                      61.0, 62.4, 62.499};

  initial begin
    // Power-on: flops and gate latch at x, CLK stopped high, then EN low.
    // The nonblocking write lets every flop process wait on EN before it falls.
    en <= 1'b0;
    #(200.0);
    clk_running = 1'b1;
    repeat (10) @(posedge clk);

    // Swept EN rise and fall phases around both clock edges
    foreach (offsets[rise])
      foreach (holds[hold])
        wake_cycle(offsets[rise], holds[hold],
                   offsets[(rise + 3 * hold + 1) % offsets.size()],
                   1 + (hold % 3));

    // EN pulses shorter than a period
    foreach (widths[width])
      foreach (offsets[start]) begin
        short_pulse(offsets[start], widths[width]);
        short_pulse(-widths[width] / 2.0, widths[width]);
      end

    // CLK stopped in power-down, both levels
    stop_clock(1'b1);
    powerdown_pulses_stopped();
    clk_running = 1'b1;
    repeat (4) @(posedge clk);
    stop_clock(1'b0);
    powerdown_pulses_stopped();
    clk_running = 1'b1;
    repeat (4) @(posedge clk);

    // EN rises while CLK is stopped, then CLK resumes
    stop_clock(1'b1);
    #(500.0);
    en = 1'b1;
    #(300.0);
    clk_running = 1'b1;
    repeat (30) @(posedge clk);
    stop_clock(1'b0);
    en = 1'b0;
    #(500.0);
    en = 1'b1;
    #(300.0);
    clk_running = 1'b1;
    repeat (30) @(posedge clk);

    // EN drops and returns while CLK is stopped high with the gate open
    stop_clock(1'b1);
    #(100.0);
    en = 1'b0;
    #(100.0);
    en = 1'b1;
    #(100.0);
    clk_running = 1'b1;
    repeat (30) @(posedge clk);

    // EN drops mid-count with CLK stopped low, long power-down with CLK running
    at_rise_offset(5.0);
    en = 1'b0;
    repeat (3) @(posedge clk);
    en = 1'b1;
    repeat (12) @(posedge clk);
    stop_clock(1'b0);
    #(50.0);
    en = 1'b0;
    #(50.0);
    clk_running = 1'b1;
    repeat (60) @(posedge clk);

    // Random EN toggles with occasional clock stops
    for (int step = 0; step < 600; step++) begin
      case (random_range(0, 2))
        0:       #(random_range(1, 2000) / 1000.0);
        1:       #(random_range(1, 125_000) / 1000.0);
        default: #(random_range(1, 2_200_000) / 1000.0);
      endcase
      en = ~en;
      if (step % 50 == 49) begin
        stop_clock(random_range(0, 1));
        #(random_range(1, 3_000_000) / 1000.0);
        en = ~en;
        #(random_range(1, 500_000) / 1000.0);
        clk_running = 1'b1;
      end
    end
    en = 1'b0;
    repeat (10) @(posedge clk);

    // Final wake-up to ready
    wake_cycle(7.0, 30, 7.0, 5);

    if (ready_rises == 0 || cap_on_rises == 0)
      fail("stimulus never reached cap_on or ready");
    $display("checks = %0d", checks);
    $display("ready_rises = %0d", ready_rises);
    $display("powerdown_edges = %0d", powerdown_edges);
    $display("ready_edges = %0d", ready_edges);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    fail("simulation time limit");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
