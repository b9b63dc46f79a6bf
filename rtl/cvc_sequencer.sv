// Step sequencer for the capacitance-to-voltage channel: excitation, reset, input select, ADC strobe and CDS clamp.
`timescale 1ns / 1ps

module cvc_sequencer (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous assert, synchronous release
    input  logic       slow,    // 200-clock steps when high, 50 when low; taken once a round
    output logic [9:0] ctl,     // clamp park3 park2 park1 sel3 sel2 sel1 rst exc_h exc_l
    output logic       sample,  // ADC strobe, one clock at the end of every step
    output logic [1:0] phase    // 0 C_ref1, 1 C_ref2, 2 sensor
);

  // CONTROL BITS
  localparam int EXC_L = 0, EXC_H = 1, RST = 2, SEL = 3, PARK = 6, CLAMP = 9;
  localparam logic [9:0] SAFE = (10'd1 << EXC_L) | (10'd1 << RST) | (10'd7 << PARK);

  // STEP TIMING IN CLOCKS
  localparam logic [7:0] FAST_LAST = 8'd49, SLOW_LAST = 8'd199;
  localparam logic [7:0] FAST_SAMPLE = 8'd32, SLOW_SAMPLE = 8'd133;
  localparam logic [7:0] FAST_CLAMP_END = 8'd48, SLOW_CLAMP_END = 8'd193;
  localparam logic [7:0] RESET_ON = 8'd3, RESET_OFF = 8'd20, PARK_OPEN = 8'd21, SELECT_CLOSE = 8'd22;
  localparam logic [1:0] STEP_R = 2'd0;

  // SYNCHRONISERS
  logic [1:0] release_sync, slow_sync;
  logic running, slow_taken;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  // Cleared in reset, because count is loaded from slow_taken after release, and a power-up reset released
  // before the first clock edge would otherwise leave count unknown.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slow_sync <= 2'b00;
    else slow_sync <= {slow_sync[0], slow};

  assign running = release_sync[1];
  assign slow_taken = slow_sync[1];

  // STEP COUNTERS
  logic [7:0] count, next_count;
  logic [1:0] step, next_step, period, next_period;
  logic slow_mode, next_slow_mode;
  logic step_end;

  always_comb begin
    step_end = count == (slow_mode ? SLOW_LAST : FAST_LAST);
    next_count = step_end ? 8'd0 : count + 8'd1;
    next_step = step_end ? step + 2'd1 : step;
    next_period = period;
    next_slow_mode = slow_mode;
    if (step_end && step == 2'd3) begin
      next_period = period == 2'd2 ? 2'd0 : period + 2'd1;
      if (period == 2'd2) next_slow_mode = slow_taken;
    end
  end

  // Held on the last clock of a round, so that release starts a new round with the slow pin taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= FAST_LAST;
      step <= 2'd3;
      period <= 2'd2;
      slow_mode <= 1'b0;
    end else if (!running) begin
      count <= slow_taken ? SLOW_LAST : FAST_LAST;
      step <= 2'd3;
      period <= 2'd2;
      slow_mode <= slow_taken;
    end else begin
      count <= next_count;
      step <= next_step;
      period <= next_period;
      slow_mode <= next_slow_mode;
    end

  // DECODE OF THE COMING CLOCK
  logic [9:0] next_ctl;
  logic next_sample;
  logic next_high;

  assign next_high = next_step[0];  // steps 1 and 3 are at V_H

  always_comb begin
    next_ctl = '0;

    // Excitation pairs open on clock 0 and the new side closes on clock 1.
    if (next_count != 8'd0) begin
      if (next_high) next_ctl[EXC_H] = 1'b1;
      else next_ctl[EXC_L] = 1'b1;
    end

    next_ctl[RST] = next_step == STEP_R && next_count >= RESET_ON && next_count <= RESET_OFF;

    // A park stays open for the clock after its own select opens. No select is closed in the safe set, so every
    // park stays closed when the sequence starts.
    for (int input_index = 0; input_index < 3; input_index++) begin
      logic current, outgoing;
      current = next_period == 2'(input_index);
      outgoing = ctl[SEL+input_index];
      next_ctl[SEL+input_index] = current && !(next_step == STEP_R && next_count < SELECT_CLOSE);
      next_ctl[PARK+input_index] = !(current && !(next_step == STEP_R && next_count < PARK_OPEN)) && !outgoing;
    end

    if (next_slow_mode) begin
      next_sample = next_count == SLOW_SAMPLE;
      next_ctl[CLAMP] = next_count > SLOW_SAMPLE && next_count <= SLOW_CLAMP_END;
    end else begin
      next_sample = next_count == FAST_SAMPLE;
      next_ctl[CLAMP] = next_count > FAST_SAMPLE && next_count <= FAST_CLAMP_END;
    end
  end

  // OUTPUT REGISTERS
  // Every switch opens at once on reset entry, and the safe set closes on the second clock edge after entry and
  // stays closed until the sequence starts again. One edge is not enough, because it can come 1 ns after entry and
  // the drivers take 10 to 20 ns to open a switch. ctl_q stays open while the synchroniser runs, so that a reset
  // shorter than a clock does not close the safe set on the first edge.
  logic [9:0] ctl_q;
  logic stopped_q, safe_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctl_q <= '0;
      sample <= 1'b0;
      phase <= 2'd0;
    end else if (!running) begin
      ctl_q <= '0;
      sample <= 1'b0;
      phase <= 2'd0;
    end else begin
      ctl_q <= next_ctl;
      sample <= next_sample;
      phase <= next_period;
    end

  // Neither flop has a reset, because both must load during reset. The safe set is unknown from power-up to the
  // second clock edge. safe_q also takes !running directly, so that the safe set opens on the first edge of running
  // and not one clock later.
  always_ff @(posedge clk) begin
    stopped_q <= !running;
    safe_q <= !running && stopped_q;
  end

  assign ctl = ctl_q | (safe_q ? SAFE : '0);

endmodule
