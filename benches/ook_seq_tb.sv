// ------------------------------------------------------------------
// ook_seq_tb.sv: ook_seq against its reference model
// ------------------------------------------------------------------
`timescale 1ns/1ps

module ook_seq_tb;

  // 64 MHz; the half periods differ by 1 ps because 7.8125 ns is off the time grid
  localparam real HIGH_NS    = 7.812;
  localparam real LOW_NS     = 7.813;
  localparam int  PHASES     = 16;
  localparam int  MAX_CLOCKS = 2_000_000;

  logic        CLK = 1'b0;
  logic        PD;
  logic        DATA;
  logic [1:0]  RAMP;
  logic [15:0] SEG;
  logic        PDG;
  logic        BLEED;

  ook_seq dut (.CLK(CLK), .PD(PD), .DATA(DATA), .RAMP(RAMP), .SEG(SEG), .PDG(PDG), .BLEED(BLEED));

  int seed           = 7;
  int clocks         = 0;
  int checks         = 0;
  int failures       = 0;
  int reset_unknowns = 0;
  bit clock_on       = 1'b0;

  // clock
  initial forever begin
    wait (clock_on);
    CLK = 1'b1;
    #(HIGH_NS);
    CLK = 1'b0;
    #(LOW_NS);
  end

  realtime last_rise = 0.0;

  always @(posedge CLK) begin
    clocks++;
    last_rise = $realtime;
    if (clocks > MAX_CLOCKS) begin
      $display("ERROR: bench ran past %0d clocks", MAX_CLOCKS);
      $fatal(1);
    end
  end

  // ---- reference model
  // phases as the architecture names them; code is the number of segments on
  // every count is clocks the present value has lasted (the hardware's timer)

  localparam int P_DOWN = 0, P_HOLD_OFF = 1, P_KEY = 2, P_RAMP = 3, P_SETTLE = 4;

  int  phase      = P_DOWN;
  int  code       = 0;
  int  held       = 0;
  int  last_step  = 0;         // +1, -1, 0 before the first step
  int  free_edges = 0;         // edges seen with PD low since PD last rose
  bit  sample[0:1];            // the two newest DATA samples
  bit  sample_live[0:1];       // taken with the synchroniser out of reset

  // reversals seen: [RAMP][code], up then down, down then up
  bit  turned_down[0:3][0:16];
  bit  turned_up[0:3][0:16];
  bit  release_phase[0:PHASES-1];
  bit  assert_phase[0:PHASES-1];

  function automatic int steps_of(input int ramp);
    return 1 << ramp;
  endfunction

  task automatic note_step(input int direction, input int from_code);
    if (last_step == 1 && direction == -1) turned_down[RAMP][from_code] = 1'b1;
    if (last_step == -1 && direction == 1) turned_up[RAMP][from_code] = 1'b1;
    last_step = direction;
  endtask

  task automatic model_edge();
    bit d;
    d = sample_live[1] && sample[1];

    if (free_edges >= 2) begin
      case (phase)
        P_DOWN: begin
          phase = P_HOLD_OFF;
          held = 1;
        end

        P_HOLD_OFF:
          if (held >= 8 && d) begin
            phase = P_KEY;
            held = 1;
          end else if (held < 8) held++;

        P_KEY: begin
          held = 1;
          if (d) begin
            phase = P_RAMP;
            code = 1;
            last_step = 1;
          end else
            phase = P_SETTLE;
        end

        P_RAMP:
          if (held >= steps_of(RAMP) && !(d && code == 16)) begin
            note_step(d ? 1 : -1, code);
            code = d ? code + 1 : code - 1;
            held = 1;
            if (code == 0) phase = P_SETTLE;
          end else if (held < 8) held++;

        P_SETTLE:
          if (d && held >= steps_of(RAMP)) begin
            note_step(1, 0);
            phase = P_RAMP;
            code = 1;
            held = 1;
          end else if (held >= 8) begin
            phase = P_HOLD_OFF;
            held = 1;
            last_step = 0;
          end else held++;
      endcase
    end

    // synchroniser: it leaves reset one edge after the rest of the logic
    sample[1] = sample[0];
    sample_live[1] = sample_live[0];
    sample[0] = DATA;
    sample_live[0] = free_edges >= 2;
    if (!PD && free_edges < 1000) free_edges++;
  endtask

  task automatic model_power_down();
    sample_live[0] = 1'b0;
    sample_live[1] = 1'b0;
    phase = P_DOWN;
    code = 0;
    held = 0;
    last_step = 0;
    free_edges = 0;
  endtask

  always @(posedge CLK) model_edge();
  always @(posedge PD) model_power_down();

  function automatic logic [15:0] model_seg();
    return 16'((17'd1 << code) - 17'd1);
  endfunction

  function automatic logic model_pdg();
    return phase == P_DOWN || phase == P_HOLD_OFF;
  endfunction

  function automatic logic model_bleed();
    return phase == P_HOLD_OFF;
  endfunction

  // ---- checks
  int reported = 0;
  logic [15:0] seg_before = 16'h0000;
  logic        bleed_before = 1'b0;

  function automatic bit thermometer(input logic [15:0] seg);
    return (seg & (seg + 16'd1)) == 16'd0;
  endfunction

  function automatic int ones(input logic [15:0] seg);
    int n = 0;
    for (int i = 0; i < 16; i++) n += seg[i];
    return n;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("MISMATCH at %0t ns, clock %0d, RAMP %0d: %s (model phase %0d code %0d)",
               $realtime, clocks, RAMP, what, phase, code);
      reported++;
    end
  endtask

  task automatic compare(input string when, input bit clocked);
    checks++;
    if (SEG !== model_seg())
      fail($sformatf("%s SEG %h, model %h", when, SEG, model_seg()));
    if (PDG !== model_pdg())
      fail($sformatf("%s PDG %b, model %b", when, PDG, model_pdg()));
    if (BLEED !== model_bleed())
      fail($sformatf("%s BLEED %b, model %b", when, BLEED, model_bleed()));

    // the same rules again, without the model
    if (!thermometer(SEG))
      fail($sformatf("%s SEG %h is no thermometer code", when, SEG));
    if (BLEED && SEG != 16'h0000)
      fail($sformatf("%s BLEED with segments on", when));
    if (SEG[0] && !seg_before[0] && bleed_before)
      fail($sformatf("%s segment on with BLEED on one clock before", when));
    if (clocked && (ones(SEG) > ones(seg_before) + 1 || ones(seg_before) > ones(SEG) + 1))
      fail($sformatf("%s code jumped from %h to %h", when, seg_before, SEG));
    seg_before = SEG;
    bleed_before = BLEED;
  endtask

  bit checking = 1'b0;

  always @(negedge CLK) if (checking) compare("clock", 1'b1);

  always @(posedge PD) if (checking) begin
    #0.1;
    compare("PD", 1'b0);
  end

  // ---- stimulus
  function automatic real clock_ns();
    return HIGH_NS + LOW_NS;
  endfunction

  // a time into the clock period at one of its sixteenth parts, off the rising edge
  function automatic real phase_ns(input int part);
    return clock_ns() * part / PHASES + 0.1;
  endfunction

  function automatic int present_phase();
    return int'(($realtime - last_rise) / clock_ns() * PHASES) % PHASES;
  endfunction

  function automatic int random_below(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic after_edges(input int n);
    repeat (n) @(posedge CLK);
  endtask

  task automatic set_data_at(input bit value, input int part);
    @(posedge CLK);
    #(phase_ns(part));
    DATA = value;
  endtask

  task automatic power_down_at(input int part);
    @(posedge CLK);
    #(phase_ns(part));
    PD = 1'b1;
    assert_phase[part] = 1'b1;
  endtask

  task automatic release_at(input int part);
    @(posedge CLK);
    #(phase_ns(part));
    PD = 1'b0;
    release_phase[part] = 1'b1;
  endtask

  task automatic wait_phase(input int target, input int code_wanted);
    int n = 0;
    while (!(phase == target && code == code_wanted) && n < 4000) begin
      @(posedge CLK);
      #0.05;
      n++;
    end
    if (n >= 4000) begin
      $display("ERROR: model never reached phase %0d code %0d", target, code_wanted);
      $fatal(1);
    end
  endtask

  // restart from power-down with a new RAMP, DATA low
  task automatic restart(input int ramp, input int part);
    power_down_at((part + 5) % PHASES);
    DATA = 1'b0;
    after_edges(2);
    RAMP = 2'(ramp);
    release_at(part);
  endtask

  // reversal sweeps: every delay from a key-on or key-off to the opposite edge of DATA
  task automatic sweep_reversals(input int ramp);
    int span = 16 * steps_of(ramp) + 12;
    for (int delay = 0; delay <= span; delay++) begin
      // up, then down after delay clocks
      set_data_at(1'b1, random_below(PHASES));
      after_edges(delay);
      set_data_at(1'b0, random_below(PHASES));
      wait_phase(P_HOLD_OFF, 0);
      after_edges(9);

      // on, then down, then up after delay clocks
      set_data_at(1'b1, random_below(PHASES));
      wait_phase(P_RAMP, 16);
      after_edges(random_below(4));
      set_data_at(1'b0, random_below(PHASES));
      after_edges(delay);
      set_data_at(1'b1, random_below(PHASES));
      wait_phase(P_RAMP, 16);
      after_edges(2);
      set_data_at(1'b0, random_below(PHASES));
      wait_phase(P_HOLD_OFF, 0);
      after_edges(9);
    end
  endtask

  // random DATA: bits of random length, glitches, PD at random times, RAMP changed at times
  task automatic random_traffic(input int bits);
    for (int i = 0; i < bits; i++) begin
      int length = 1 + random_below(24 * steps_of(RAMP));
      @(posedge CLK);
      #(0.1 + (clock_ns() - 0.2) * random_below(1000) / 1000.0);
      case (random_below(16))
        0: begin
          // a glitch shorter than a clock
          DATA = !DATA;
          #(0.05 + (clock_ns() - 0.2) * random_below(1000) / 1000.0);
          DATA = !DATA;
        end
        1: begin
          PD = 1'b1;
          assert_phase[present_phase()] = 1'b1;
          after_edges(random_below(4));
          #(0.1 + (clock_ns() - 0.2) * random_below(1000) / 1000.0);
          PD = 1'b0;
          release_phase[present_phase()] = 1'b1;
        end
        2: RAMP = 2'(random_below(4));
        default: DATA = 1'($random(seed));
      endcase
      after_edges(length);
    end
  endtask

  // ---- reset test
  // every output known once PD has been asserted
  logic [17:0] unknown_bits = '0;

  task automatic look_for_unknowns();
    logic [17:0] outputs = {SEG, PDG, BLEED};
    for (int i = 0; i < 18; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits[i] = 1'b1;
  endtask

  task automatic reset_test();
    // inputs unknown from time zero, then PD alone with the clock stopped
    #5;
    PD = 1'b1;
    #5;
    look_for_unknowns();

    // clock running, DATA still unknown while PD is asserted
    clock_on = 1'b1;
    repeat (4) begin
      @(negedge CLK);
      look_for_unknowns();
    end

    // released with DATA low and then high: power-down, hold-off, key, ramp
    DATA = 1'b0;
    RAMP = 2'd0;
    #1;
    PD = 1'b0;
    repeat (12) begin
      @(negedge CLK);
      look_for_unknowns();
    end
    DATA = 1'b1;
    repeat (40) begin
      @(negedge CLK);
      look_for_unknowns();
    end

    for (int i = 0; i < 18; i++) reset_unknowns += unknown_bits[i];
  endtask

  // ---- run
  int missing = 0;

  initial begin
    reset_test();

    // from here on the model follows the DUT from power-down
    PD = 1'b1;
    #1;
    model_power_down();
    after_edges(2);
    checking = 1'b1;

    for (int ramp = 0; ramp < 4; ramp++) begin
      for (int part = 0; part < PHASES; part++) begin
        restart(ramp, part);
        set_data_at(1'b1, random_below(PHASES));
        wait_phase(P_RAMP, 16);
        after_edges(5);
        set_data_at(1'b0, random_below(PHASES));
        wait_phase(P_HOLD_OFF, 0);
      end
      restart(ramp, random_below(PHASES));
      after_edges(12);
      sweep_reversals(ramp);
    end

    restart(0, 0);
    random_traffic(4000);

    // coverage: a reversal missing at a code or a PD phase not met counts as a failure
    for (int ramp = 0; ramp < 4; ramp++)
      for (int k = 0; k <= 16; k++) begin
        if (k >= 1 && !turned_down[ramp][k]) begin
          $display("NOT COVERED: RAMP %0d, up then down at code %0d", ramp, k);
          missing++;
        end
        if (k <= 15 && !turned_up[ramp][k]) begin
          $display("NOT COVERED: RAMP %0d, down then up at code %0d", ramp, k);
          missing++;
        end
      end
    for (int part = 0; part < PHASES; part++) begin
      if (!release_phase[part]) begin
        $display("NOT COVERED: PD released in phase %0d", part);
        missing++;
      end
      if (!assert_phase[part]) begin
        $display("NOT COVERED: PD asserted in phase %0d", part);
        missing++;
      end
    end
    failures += missing;

    $display("clocks = %0d", clocks);
    $display("coverage_missing = %0d", missing);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("end of ook_seq_tb");
    $finish;
  end

endmodule
