`timescale 1ns / 1ps

module cvc_sequencer_tb;

  // CONTROL BITS
  localparam int EXC_L = 0, EXC_H = 1, RST = 2, SEL = 3, PARK = 6, CLAMP = 9;
  localparam logic [9:0] SAFE = (10'd1 << EXC_L) | (10'd1 << RST) | (10'd7 << PARK);

  // SCHEDULE IN CLOCKS
  localparam int FAST_STEP = 50, SLOW_STEP = 200;
  localparam int FAST_STROBE = 32, SLOW_STROBE = 133;
  localparam int FAST_CLAMP_LAST = 48, SLOW_CLAMP_LAST = 193;
  localparam int RESET_CLOSE = 3, RESET_LAST = 20, UNPARK = 21, SELECT = 22;
  localparam int START_EDGE = 3;  // two-stage release synchroniser
  localparam int SAFE_EDGE = 2;  // rising edges from reset entry to the safe set
  localparam int SAFE_DELAY = 100;  // ns, shortest time from reset entry to the safe set
  localparam int KNOWN_EDGE = 2;  // first rising edge with every output known after power-up
  localparam int SLOW_SETTLE = 4;  // clocks the slow pin is held before a round starts
  localparam int MAX_EDGES = 40000;
  localparam int REPORTED = 25;

  // CLOCK AND PINS
  logic clk = 1'b0;
  logic rst_n;
  logic slow = 1'b0;
  logic [9:0] ctl;
  logic sample;
  logic [1:0] phase;

  always #50 clk = ~clk;

  cvc_sequencer dut (
      .clk   (clk),
      .rst_n (rst_n),
      .slow  (slow),
      .ctl   (ctl),
      .sample(sample),
      .phase (phase)
  );

  // SHORT POWER-UP RESET
  // A second sequencer has rst_n released before the first clock edge and is checked for unknown outputs only,
  // from the second rising edge on, as the first sequencer is.
  logic short_rst_n;
  logic [12:0] short_outputs;

  cvc_sequencer short_reset (
      .clk   (clk),
      .rst_n (short_rst_n),
      .slow  (slow),
      .ctl   (short_outputs[9:0]),
      .sample(short_outputs[10]),
      .phase (short_outputs[12:11])
  );

  initial begin
    short_rst_n = 1'b0;
    #25 short_rst_n = 1'b1;
  end

  // FAILURE COUNT
  int failures = 0;
  int unknown_outputs = 0;  // from the second rising edge on
  int unknown_at_power_up, unknown_at_first_edge;
  int edges = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL edge %0d: %s", edges, message);
    else if (failures == REPORTED + 1) $display("FAIL further failures are counted only");
  endtask

  function automatic string show(input logic [12:0] vector);
    return $sformatf("phase %0d sample %b clamp %b park %b sel %b rst %b exc_h %b exc_l %b", vector[12:11], vector[10],
                     vector[CLAMP], vector[PARK+:3], vector[SEL+:3], vector[RST], vector[EXC_H], vector[EXC_L]);
  endfunction

  // REFERENCE MODEL
  // The model keeps the position in the reading (period, step and clock) and derives every output from it and
  // from its own previous outputs. It advances on each rising edge and is compared at the falling edge.
  logic running = 1'b0;
  int release_edges = 0;
  int entry_edges = 0;
  int round = 0, period = 0, step = 0, clock = 0;
  logic slow_mode = 1'b0;
  int slow_change_edge = -1000;
  logic [12:0] expected = '0, expected_before = '0;
  event model_updated;

  function automatic logic [12:0] decode(input int period, input int step, input int clock, input logic slow_mode,
                                         input logic [2:0] selected_before);
    logic [9:0] switches = '0;
    logic [2:0] selected = '0, unparked = '0;
    int strobe = slow_mode ? SLOW_STROBE : FAST_STROBE;
    int clamp_last = slow_mode ? SLOW_CLAMP_LAST : FAST_CLAMP_LAST;
    logic step_r = step == 0;
    logic high = step == 1 || step == 3;

    // excitation pair
    if (clock >= 1) begin
      switches[EXC_H] = high;
      switches[EXC_L] = !high;
    end

    switches[RST] = step_r && clock >= RESET_CLOSE && clock <= RESET_LAST;

    // selects and parks
    // A park stays open for one clock after its select opens, and opens one clock before its select closes.
    selected[period] = !(step_r && clock < SELECT);
    unparked[period] = !(step_r && clock < UNPARK);
    switches[SEL+:3] = selected;
    switches[PARK+:3] = ~(selected | unparked | selected_before);

    switches[CLAMP] = clock > strobe && clock <= clamp_last;
    return {2'(period), clock == strobe, switches};
  endfunction

  task automatic model_advance();
    int step_length = slow_mode ? SLOW_STEP : FAST_STEP;
    clock++;
    if (clock == step_length) begin
      clock = 0;
      step++;
      if (step == 4) begin
        step = 0;
        period++;
        if (period == 3) begin
          period = 0;
          round++;
          model_take_slow();
        end
      end
    end
  endtask

  task automatic model_take_slow();
    if (edges - slow_change_edge < SLOW_SETTLE) fail("slow pin changed too close to a round start to predict the mode");
    slow_mode = slow;
  endtask

  always @(posedge clk) begin
    edges++;
    expected_before = expected;
    if (entry_edges < SAFE_EDGE) entry_edges++;
    if (!rst_n) begin
      running = 1'b0;
      release_edges = 0;
      expected = {2'd0, 1'b0, entry_edges < SAFE_EDGE ? 10'd0 : SAFE};
    end else if (!running) begin
      release_edges++;
      expected = {2'd0, 1'b0, entry_edges < SAFE_EDGE ? 10'd0 : SAFE};
      if (release_edges == START_EDGE) begin
        running = 1'b1;
        round++;
        period = 0;
        step = 0;
        clock = 0;
        model_take_slow();
      end
    end else model_advance();
    if (running) expected = decode(period, step, clock, slow_mode, expected_before[SEL+:3]);
    -> model_updated;
    if (edges > MAX_EDGES) begin
      $display("FAIL watchdog: the stimulus did not end within %0d clocks", MAX_EDGES);
      $finish;
    end
  end

  // RESET ENTRY
  // The stimulus sets reset_fall before it drives rst_n low, so the output monitor below can tell an
  // asynchronous reset entry from a change between clock edges.
  time reset_fall = 0;
  int entries = 0;
  logic reset_seen = 1'b0;

  always @(negedge rst_n) begin
    running = 1'b0;
    release_edges = 0;
    entry_edges = 0;
    expected = '0;
    reset_seen = 1'b1;
    entries++;
    #0.001;
    if (edges >= KNOWN_EDGE) begin
      unknown_outputs += count_unknown({phase, sample, ctl});
      if ({phase, sample, ctl} !== 13'd0) fail($sformatf("reset entry left %s, every switch must open at once", show({phase, sample, ctl})));
    end
  end

  always @(ctl or sample or phase)
    if ($time != reset_fall && $time % 100 != 50) fail($sformatf("outputs changed at %0t ns, between clock edges", $time));

  // safe set delay
  // A safe-set switch that closes sooner than one clock after entry can overlap the opening of its partner.
  logic [9:0] safe_before = '0;

  always @(ctl) begin
    if (|(ctl & SAFE & ~safe_before) === 1'b1 && $time - reset_fall < SAFE_DELAY)
      fail($sformatf("safe set closed %0d ns after reset entry, %0d ns is the least", $time - reset_fall, SAFE_DELAY));
    safe_before = ctl & SAFE;
  end

  // COMPARISON AND RULES
  // Every rule below reads the observed outputs alone, apart from the last check against the model.
  function automatic int count_unknown(input logic [12:0] vector);
    int count = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++) if ($isunknown(vector[bit_index])) count++;
    return count;
  endfunction

  logic [12:0] observed, observed_before = '0;
  logic running_before = 1'b0;
  logic in_step = 1'b0;
  int strobes = 0;
  int compared = 0;

  task automatic check_pair(input string name, input logic a_before, input logic b_before, input logic a, input logic b);
    if (a && b) fail($sformatf("%s closed together", name));
    else if ((a_before && b) || (b_before && a)) fail($sformatf("%s handed over in one clock", name));
  endtask

  always @(negedge clk) begin
    logic [9:0] now, previous;
    logic step_start, exc_before, running_now;
    observed = {phase, sample, ctl};
    running_now = rst_n && !reset_seen;
    now = observed[9:0];
    previous = observed_before[9:0];

    if (edges == 1) unknown_at_first_edge = count_unknown(observed) + count_unknown(short_outputs);
    if (edges >= KNOWN_EDGE) unknown_outputs += count_unknown(observed) + count_unknown(short_outputs);

    // break-before-make
    check_pair("exc_l and exc_h", previous[EXC_L], previous[EXC_H], now[EXC_L], now[EXC_H]);
    for (int input_index = 0; input_index < 3; input_index++)
      check_pair($sformatf("sel%0d and park%0d", input_index + 1, input_index + 1), previous[SEL+input_index],
                 previous[PARK+input_index], now[SEL+input_index], now[PARK+input_index]);
    check_pair("rst and a select", previous[RST], |previous[SEL+:3], now[RST], |now[SEL+:3]);

    // steps, strobe and clamp
    exc_before = previous[EXC_L] || previous[EXC_H];
    step_start = running_now && running_before && exc_before && !now[EXC_L] && !now[EXC_H];
    if (step_start) begin
      if (in_step && strobes != 1) fail($sformatf("%0d strobes in the step that ended", strobes));
      if (previous[CLAMP] || now[CLAMP]) fail("clamp closed in the clock before an excitation edge");
      in_step = 1'b1;
      strobes = 0;
    end
    if (!running_now) in_step = 1'b0;
    if (sample === 1'b1) begin
      strobes++;
      if (observed_before[10] === 1'b1) fail("strobe longer than one clock");
    end
    if (!rst_n && sample !== 1'b0) fail("strobe in reset");

    // phase
    if (phase === 2'd3) fail("phase code 3");
    for (int input_index = 0; input_index < 3; input_index++)
      if (now[SEL+input_index] && phase !== 2'(input_index)) fail($sformatf("sel%0d closed in phase %0d", input_index + 1, phase));
    if (running_now && running_before && phase !== observed_before[12:11] && !step_start) fail("phase changed within a step");

    // reference model
    if (edges >= KNOWN_EDGE) begin
      compared++;
      if (observed !== expected)
        fail($sformatf("round %0d period %0d step %0d clock %0d: %s, model %s", round, period, step, clock, show(observed),
                       show(expected)));
    end

    observed_before = observed;
    running_before = running_now;
    reset_seen = 1'b0;
  end

  // STIMULUS
  task automatic wait_for(input int wanted_period, input int wanted_step, input int wanted_clock);
    do @(model_updated); while (!(running && period == wanted_period && step == wanted_step && clock == wanted_clock));
    #25;
  endtask

  task automatic wait_rounds(input int count);
    int last = round + count;
    while (round < last) @(model_updated);
    #25;
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #25;
  endtask

  task automatic set_slow(input logic value);
    slow = value;
    slow_change_edge = edges;
  endtask

  task automatic assert_reset();
    reset_fall = $time;
    rst_n = 1'b0;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up with rst_n low from time 0, held for three rising edges
    // The host must hold rst_n low for at least three rising edges at power-up. The safe set is unknown until the
    // second edge, so unknown outputs are counted from there on.
    rst_n = 1'b0;
    #25 unknown_at_power_up = count_unknown({phase, sample, ctl}) + count_unknown(short_outputs);
    wait_edges(3);
    release_reset();

    // fast rounds
    wait_rounds(2);

    // slow pin changed mid-round, both ways
    wait_for(1, 2, 10);
    set_slow(1'b1);
    wait_rounds(1);
    wait_for(2, 1, 70);
    set_slow(1'b0);
    wait_for(0, 0, 5);

    // pulses on the slow pin within a round are taken only as the level at the round start
    wait_for(0, 3, 5);
    set_slow(1'b1);
    wait_for(1, 1, 5);
    set_slow(1'b0);
    wait_rounds(1);

    // reset in an H step with exc_h closed
    wait_for(0, 1, 20);
    assert_reset();
    wait_edges(5);
    release_reset();
    wait_rounds(1);

    // reset in step R with rst closed, released into slow mode
    wait_for(1, 0, 10);
    assert_reset();
    wait_edges(1);
    set_slow(1'b1);
    wait_edges(6);
    release_reset();
    wait_rounds(1);

    // reset with sel3 closed and the clamp closed, slow mode
    wait_for(2, 2, 150);
    assert_reset();
    wait_edges(3);
    set_slow(1'b0);
    wait_edges(5);
    release_reset();
    wait_rounds(1);

    // reset shorter than a clock, just after sel2 closes
    wait_for(1, 0, 22);
    assert_reset();
    #10 release_reset();
    wait_rounds(2);

    // reset 1 ns before a rising edge, in an H step with exc_h closed
    wait_for(2, 3, 30);
    #74 assert_reset();
    wait_edges(4);
    release_reset();
    wait_rounds(1);

    $display("power-up: %0d output bits unknown before the first clock edge and %0d after it, both sequencers",
             unknown_at_power_up, unknown_at_first_edge);
    $display("unknown outputs are counted from the second rising edge on");
    $display("%0d clocks, %0d compared, %0d reset entries, %0d rounds", edges, compared, entries, round);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench complete");
    $finish;
  end

endmodule
