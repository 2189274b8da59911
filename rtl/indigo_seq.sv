`timescale 1ns / 1ps

module indigo_seq #(
    parameter int BiasTick = indigo_seq_timing::BiasTick,
    parameter int LoopTick = indigo_seq_timing::LoopTick,
    parameter int SettleTicks = indigo_seq_timing::SettleTicks,
    parameter int FrameTicks = indigo_seq_timing::FrameTicks,
    parameter int ParkTick = indigo_seq_timing::ParkTick,
    parameter int ResetTick = indigo_seq_timing::ResetTick,
    parameter int ResetOpenTick = indigo_seq_timing::ResetOpenTick,
    parameter int UnparkTick = indigo_seq_timing::UnparkTick,
    parameter int SampleTick = indigo_seq_timing::SampleTick,
    parameter int TrackTick = indigo_seq_timing::TrackTick,
    parameter int WarmFrames = indigo_seq_timing::WarmFrames
) (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    input  logic avdd_ok,
    input  logic over,
    output logic bias_en,
    output logic loop_closed,
    output logic rst,
    output logic park,
    output logic az,
    output logic sh,
    output logic valid
);

  localparam int WakeWidth = $clog2(LoopTick + 1);
  localparam int SettleWidth = $clog2(SettleTicks + 1);
  localparam int TickWidth = $clog2(FrameTicks);
  localparam int FrameWidth = $clog2(WarmFrames + 1);

  // pd release, bias_ok, avdd_ok and over synchronisers
  logic [1:0] release_sync;
  logic [1:0] bias_ok_sync;
  logic [1:0] avdd_ok_sync;
  logic [1:0] over_sync;
  logic       enabled;
  logic       supplies_ready;
  logic       over_seen;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= 2'b00;
      bias_ok_sync <= 2'b00;
      avdd_ok_sync <= 2'b00;
      over_sync    <= 2'b00;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      bias_ok_sync <= {bias_ok_sync[0], bias_ok};
      avdd_ok_sync <= {avdd_ok_sync[0], avdd_ok};
      over_sync    <= {over_sync[0], over};
    end
  end

  assign enabled        = release_sync[1];
  assign supplies_ready = bias_ok_sync[1] && avdd_ok_sync[1];
  assign over_seen      = over_sync[1];

  // wake-up and frame counters
  logic [ WakeWidth-1:0] wake_count;
  logic                  running;
  logic [SettleWidth-1:0] settle_count;
  logic                  converting;
  logic [ TickWidth-1:0] tick;
  logic [FrameWidth-1:0] frames;
  logic                  supply_lost;
  logic                  overflow;
  logic                  overflow_reset;

  // A loss of bias_ok or avdd_ok once the loop is closed opens it again and
  // returns to the wait at LoopTick, with the bias left on.
  assign supply_lost = running && !supplies_ready;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      wake_count   <= '0;
      running      <= 1'b0;
      settle_count <= '0;
      converting   <= 1'b0;
      tick         <= '0;
      frames       <= '0;
      overflow     <= 1'b0;
      overflow_reset <= 1'b0;
    end else if (!enabled || supply_lost) begin
      // a lost supply flag keeps the count at LoopTick, so BIAS_EN stays high
      if (!enabled) wake_count <= '0;
      running      <= 1'b0;
      settle_count <= '0;
      converting   <= 1'b0;
      tick         <= '0;
      frames       <= '0;
      overflow     <= 1'b0;
      overflow_reset <= 1'b0;
    end else if (!running) begin
      // the count stops at LoopTick until bias_ok and avdd_ok are both high
      if (wake_count < WakeWidth'(LoopTick)) begin
        wake_count <= wake_count + 1'b1;
      end else if (supplies_ready) begin
        running <= 1'b1;
      end
    end else if (!converting) begin
      if (settle_count == SettleWidth'(SettleTicks - 1)) begin
        converting <= 1'b1;
      end else begin
        settle_count <= settle_count + 1'b1;
      end
    end else begin
      tick <= tick + 1'b1;

      // An over-range returns the readout to its reset state until the next
      // ResetOpenTick after it has gone, and the warm-up count starts again.
      if (over_seen) begin
        overflow <= 1'b1;
      end else if (tick == TickWidth'(ResetOpenTick - 1)) begin
        overflow <= 1'b0;
      end
      overflow_reset <= overflow && !(tick == TickWidth'(ResetOpenTick - 1) && !over_seen);

      if (overflow) begin
        frames <= '0;
      end else if (tick == TickWidth'(FrameTicks - 1) && frames < FrameWidth'(WarmFrames)) begin
        frames <= frames + 1'b1;
      end
    end
  end

  // phase decode
  logic next_bias_en;
  logic next_loop;
  logic next_rst;
  logic next_park;
  logic next_az;
  logic next_sh;
  logic next_valid;
  logic first_frame_head;

  // the first frame inherits the reset state, so its ticks before ResetOpenTick keep RST closed
  assign first_frame_head = converting && frames == '0 && tick < TickWidth'(ResetTick);

  always_comb begin
    next_bias_en = running || (wake_count >= WakeWidth'(BiasTick));
    next_loop    = running;
    next_rst     = 1'b0;
    next_park    = 1'b0;
    next_az      = 1'b0;
    next_sh      = 1'b0;
    next_valid   = 1'b0;
    if (running && !converting) begin
      next_rst  = 1'b1;
      next_park = 1'b1;
      next_az   = 1'b1;
    end else if (converting) begin
      next_rst   = first_frame_head ||
                   (tick >= TickWidth'(ResetTick) && tick < TickWidth'(ResetOpenTick));
      next_park  = first_frame_head ||
                   (tick >= TickWidth'(ParkTick) && tick < TickWidth'(UnparkTick));
      next_az    = first_frame_head ||
                   (tick >= TickWidth'(ParkTick) && tick < TickWidth'(SampleTick));
      next_sh    = tick >= TickWidth'(TrackTick);
      next_valid = frames == FrameWidth'(WarmFrames) && tick < TickWidth'(TrackTick);

      // over-range: SH holds and Cin parks at once, RST closes a tick later
      if (overflow) begin
        next_park  = 1'b1;
        next_az    = 1'b1;
        next_sh    = 1'b0;
        next_valid = 1'b0;
      end
      if (overflow_reset) begin
        next_rst = 1'b1;
      end
    end
    if (supply_lost) begin
      next_bias_en = 1'b1;
      next_loop    = 1'b0;
      next_rst     = 1'b0;
      next_park    = 1'b0;
      next_az      = 1'b0;
      next_sh      = 1'b0;
      next_valid   = 1'b0;
    end
  end

  // registered outputs
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_en     <= 1'b0;
      loop_closed <= 1'b0;
      rst         <= 1'b0;
      park        <= 1'b0;
      az          <= 1'b0;
      sh          <= 1'b0;
      valid       <= 1'b0;
    end else begin
      bias_en     <= next_bias_en;
      loop_closed <= next_loop;
      rst         <= next_rst;
      park        <= next_park;
      az          <= next_az;
      sh          <= next_sh;
      valid       <= next_valid;
    end
  end

endmodule
