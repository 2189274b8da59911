`timescale 1ns / 1ps

// Sequencer timing in clock periods. The RTL takes its parameter defaults from
// here, and the testbench, the measurement code and the model read this file.
package indigo_seq_timing;

  // wake-up, counted from the release of PD
  localparam int BiasTick = 2;
  localparam int LoopTick = 16;
  localparam int SettleTicks = 64;
  localparam int WarmFrames = 2;

  // conversion frame
  localparam int FrameTicks = 32;
  localparam int ParkTick = 1;
  localparam int ResetTick = 2;
  localparam int ResetOpenTick = 8;
  localparam int UnparkTick = 9;
  localparam int SampleTick = 16;
  localparam int TrackTick = 26;

endpackage
