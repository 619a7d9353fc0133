`timescale 1ns/1ps
// Gain code of the PGA, set by hand or by the AGC's window decision.
module pga_agc_logic #(
  parameter int W = 64,              // window, CLR cycle included
  parameter int B = 32,              // blanking after a code change
  parameter int COARSE_CYCLES = 4    // counted cycles at a window's start that take the coarse step
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       agc_en,
  input  logic [4:0] man,
  input  logic       hi,
  input  logic       lo,
  output logic       clr,
  output logic [4:0] code
);

  localparam logic [4:0] CODE_RESET = 5'd31;
  localparam logic [4:0] CODE_MAX = 5'd31;
  localparam logic [4:0] COARSE_STEP = 5'd4;

  // HI and LO reach the decision as they were before the clear for four cycles
  // (the CLR cycle, one for the clear to reach the detector's flags and two in
  // the synchroniser), so a window counts hits from its fifth cycle on.
  localparam int FIRST_COUNTED = 4;
  localparam int COUNT_BITS = $clog2((W > B ? W : B) + 1);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  logic [1:0] hi_pipe, lo_pipe, enable_pipe;
  logic [4:0] man_first, man_sync;
  logic       hi_sync, lo_sync, enable;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hi_pipe     <= 2'b00;
      lo_pipe     <= 2'b00;
      enable_pipe <= 2'b00;
      man_first   <= CODE_RESET;
      man_sync    <= CODE_RESET;
    end else begin
      hi_pipe     <= {hi_pipe[0], hi};
      lo_pipe     <= {lo_pipe[0], lo};
      enable_pipe <= {enable_pipe[0], agc_en};
      man_first   <= man;
      man_sync    <= man_first;
    end

  assign hi_sync = hi_pipe[1];
  assign lo_sync = lo_pipe[1];
  assign enable = enable_pipe[1];

  // WINDOW DECISION
  typedef enum logic {BLANKING, WINDOW} phase_t;

  phase_t                phase;
  logic [COUNT_BITS-1:0] count;
  logic                  hi_seen, lo_seen;
  logic                  counted, hi_hit, lo_hit, lower, raise, coarse, window_end;
  logic [4:0]            code_down, code_up;

  assign counted = phase == WINDOW && count >= FIRST_COUNTED;
  assign hi_hit = counted && hi_sync;
  assign lo_hit = counted && lo_sync;
  assign window_end = count == W - 1;
  assign coarse = count < FIRST_COUNTED + COARSE_CYCLES;

  // HI acts at once, and at code 0 the window runs on
  assign lower = hi_hit && code != 5'd0;
  assign raise = window_end && !(hi_seen || hi_hit) && !(lo_seen || lo_hit) && code != CODE_MAX;

  always_comb begin
    if (coarse) code_down = code > COARSE_STEP ? code - COARSE_STEP : 5'd0;
    else code_down = code != 5'd0 ? code - 5'd1 : 5'd0;
    code_up = code != CODE_MAX ? code + 5'd1 : CODE_MAX;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code    <= CODE_RESET;
      clr     <= 1'b0;
      phase   <= BLANKING;
      count   <= '0;
      hi_seen <= 1'b0;
      lo_seen <= 1'b0;
    end else if (!enable) begin
      code    <= man_sync;
      clr     <= 1'b0;
      phase   <= BLANKING;
      count   <= '0;
      hi_seen <= 1'b0;
      lo_seen <= 1'b0;
    end else if (phase == BLANKING) begin
      if (count == B - 1) begin
        phase <= WINDOW;
        count <= '0;
        clr   <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end else begin
      clr <= 1'b0;

      if (lower || raise) begin
        code  <= lower ? code_down : code_up;
        phase <= BLANKING;
        count <= '0;
      end else if (window_end) begin
        count <= '0;
        clr   <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end

      // hits of this window
      if (lower || window_end) begin
        hi_seen <= 1'b0;
        lo_seen <= 1'b0;
      end else begin
        hi_seen <= hi_seen | hi_hit;
        lo_seen <= lo_seen | lo_hit;
      end
    end

endmodule
