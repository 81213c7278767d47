// ------------------------------------------------------------------
// ook_seq.sv: drain-supply ramp sequencer for on-off keying
// ------------------------------------------------------------------
`timescale 1ns/1ps

module ook_seq (
  input  logic        CLK,
  input  logic        PD,
  input  logic        DATA,
  input  logic [1:0]  RAMP,
  output logic [15:0] SEG,
  output logic        PDG,
  output logic        BLEED
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    HOLD   = 3'd1,
    KEY    = 3'd2,
    RUN    = 3'd3,
    SETTLE = 3'd4
  } state_t;

  state_t      state, state_next;
  logic [2:0]  timer, timer_next;
  logic        pdg_next, bleed_next;
  logic        step;

  // ---- reset synchroniser
  // PD clears it at once, and the release takes two clocks. Its clock runs only until the release,
  // because it then holds still.
  logic [1:0]  reset_sync;
  logic        reset_n, reset_clock;

  sky130_fd_sc_hd__dlclkp_1 reset_gate (.CLK(CLK), .GATE(!reset_n), .GCLK(reset_clock));

  always_ff @(posedge reset_clock or posedge PD)
    if (PD) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};

  // PD (the receiver's PD_INT, from VDDL) also holds reset_n low through a gate of its own: while VDDS
  // rises, a flop's output shows its power-up state until its clear takes hold, and so does any gate
  // whose pull-up is turned off from VDDS. A high PD turns this gate's pull-up off and its pull-down on.
  sky130_fd_sc_hd__nor2b_1 reset_hold (.A(PD), .B_N(reset_sync[1]), .Y(reset_n));

  // ---- data synchroniser
  logic [1:0]  data_sync;
  logic        data_now;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) data_sync <= 2'b00;
    else          data_sync <= {data_sync[0], DATA};

  assign data_now = data_sync[1];

  // ---- step timer
  // The timer saturates at 7 rather than wrapping, so the on and hold-off states come to rest and
  // their clock can stop. A step is due once the code has been held 2^RAMP clocks.
  logic [2:0]  period_last;
  logic        tick, timer_full, code_full, code_low;

  assign period_last = (3'd1 << RAMP) - 3'd1;
  assign tick        = timer >= period_last;
  assign timer_full  = timer == 3'd7;
  assign code_full   = SEG[15];
  assign code_low    = !SEG[1];

  // ---- next state
  always_comb begin
    state_next = state;
    timer_next = timer_full ? timer : timer + 3'd1;
    step       = 1'b0;

    case (state)
      OFF: begin
        state_next = HOLD;
        timer_next = 3'd0;
      end

      HOLD:
        if (timer_full && data_now) begin
          state_next = KEY;
          timer_next = 3'd0;
        end

      KEY: begin
        timer_next = 3'd0;
        if (data_now) begin
          state_next = RUN;
          step       = 1'b1;
        end else
          state_next = SETTLE;
      end

      RUN:
        if (tick && !(data_now && code_full)) begin
          step       = 1'b1;
          timer_next = 3'd0;
          if (!data_now && code_low)
            state_next = SETTLE;
        end

      SETTLE:
        if (tick && data_now) begin
          state_next = RUN;
          step       = 1'b1;
          timer_next = 3'd0;
        end else if (timer_full) begin
          state_next = HOLD;
          timer_next = 3'd0;
        end

      default: begin
        state_next = OFF;
        timer_next = 3'd0;
      end
    endcase
  end

  assign pdg_next   = state_next == OFF || state_next == HOLD;
  assign bleed_next = state_next == HOLD;

  // ---- clock gates
  // Enables are low in reset, so the gated registers see no clock in power-down and none at the
  // clock edge that releases their reset.
  logic control_enable, segment_enable;
  logic control_clock, segment_clock;

  assign control_enable = reset_n && {state_next, timer_next, pdg_next, bleed_next} != {state, timer, PDG, BLEED};
  assign segment_enable = reset_n && step;

  sky130_fd_sc_hd__dlclkp_1 control_gate (.CLK(CLK), .GATE(control_enable), .GCLK(control_clock));
  sky130_fd_sc_hd__dlclkp_1 segment_gate (.CLK(CLK), .GATE(segment_enable), .GCLK(segment_clock));

  // ---- control registers
  always_ff @(posedge control_clock or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      timer <= 3'd0;
      PDG   <= 1'b1;
      BLEED <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      PDG   <= pdg_next;
      BLEED <= bleed_next;
    end

  // ---- segments
  // thermometer shift register, at most one step a clock
  always_ff @(posedge segment_clock or negedge reset_n)
    if (!reset_n)      SEG <= 16'h0000;
    else if (data_now) SEG <= {SEG[14:0], 1'b1};
    else               SEG <= {1'b0, SEG[15:1]};

endmodule
