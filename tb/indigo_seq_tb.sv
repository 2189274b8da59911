`timescale 1ns / 1ps

module indigo_seq_tb;

  import indigo_seq_timing::*;

  localparam real Period = 312.5;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic bias_ok = 1'b0;
  logic avdd_ok = 1'b0;
  logic over = 1'b0;
  logic bias_en, loop_closed, rst, park, az, sh, valid;
  real  high_fraction = 0.5;
  bit   clock_running = 1'b1;

  int   failures = 0;
  int   cycle = 0;

  indigo_seq dut (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .avdd_ok(avdd_ok),
      .over(over),
      .bias_en(bias_en),
      .loop_closed(loop_closed),
      .rst(rst),
      .park(park),
      .az(az),
      .sh(sh),
      .valid(valid)
  );

  // clock with an adjustable duty cycle
  always begin
    if (clock_running) begin
      clk = 1'b1;
      #(Period * high_fraction);
      clk = 1'b0;
      #(Period * (1.0 - high_fraction));
    end else begin
      #(Period);
    end
  end

  always @(posedge clk) cycle <= cycle + 1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // invariants checked on every change
  always @(sh or rst or valid or park or az or loop_closed) begin
    #0;
    if (sh && rst) fail("SH and RST closed together");
    if (valid && sh) fail("VALID high while SH tracks");
    if (rst && !park) fail("RST closed with Cin on the integrator output");
    if (rst && !az) fail("RST closed with AZ open");
    if ((rst || az || park || sh || valid) && !loop_closed) fail("a phase is active with the loop open");
    if (loop_closed && !bias_en) fail("LOOP without BIAS_EN");
  end

  // window length in clock periods, from the fall of AZ (S1) to the fall of SH (S2)
  int s1_cycle = -1;
  int windows = 0;
  bit window_check = 1'b1;
  always @(negedge az) if (loop_closed) s1_cycle = cycle;
  always @(negedge sh) begin
    if (s1_cycle >= 0 && window_check) begin
      windows++;
      if (cycle - s1_cycle != FrameTicks - SampleTick) fail($sformatf("window of %0d periods", cycle - s1_cycle));
    end
  end

  // Stimulus changes a quarter period after the edge, so that no input moves on the
  // edge that samples it; the gate netlist and the RTL then see the same cycle.
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #(Period / 4);
  endtask

  task automatic restart(input real duty);
    pd = 1'b1;
    bias_ok = 1'b0;
    avdd_ok = 1'b0;
    over = 1'b0;
    high_fraction = duty;
    s1_cycle = -1;
    wait_cycles(4);
    if ({bias_en, loop_closed, rst, park, az, sh, valid} !== 7'b0) fail("outputs not cleared by PD");
  endtask

  localparam int BiasEn = 0, Loop = 1, Valid = 6;
  logic [6:0] outputs;
  assign outputs = {valid, sh, az, park, rst, loop_closed, bias_en};

  // cycles until an output rises, or -1
  task automatic rise_after(input int index, input int limit, output int cycles);
    int start;
    start = cycle;
    cycles = -1;
    while (cycle - start < limit) begin
      @(posedge clk);
      #1;
      if (outputs[index]) begin
        cycles = cycle - start;
        return;
      end
    end
  endtask

  int loop_cycles, valid_cycles, bias_cycles, first_windows;

  // first rise of each output in periods from the release of PD, printed for the datasheet
  int release_cycle = -1;
  int first_rise[7] = '{-1, -1, -1, -1, -1, -1, -1};
  int first_rst_fall = -1;
  int first_sh_fall = -1;
  always @(posedge clk) begin
    #1;
    if (release_cycle >= 0) begin
      for (int index = 0; index < 7; index++)
        if (outputs[index] && first_rise[index] < 0) first_rise[index] = cycle - release_cycle;
      if (first_rise[2] >= 0 && !rst && first_rst_fall < 0) first_rst_fall = cycle - release_cycle;
      if (first_rise[5] >= 0 && !sh && first_sh_fall < 0) first_sh_fall = cycle - release_cycle;
    end
  end

  // Outputs expected k periods after LOOP rose, from the timing package:
  // the settling ticks in reset, then frames whose first two ticks keep the reset.
  function automatic logic [6:0] expected(input int k);
    int frame, tick;
    logic head;
    if (k < SettleTicks) return 7'b0011111;
    frame = (k - SettleTicks) / FrameTicks;
    tick = (k - SettleTicks) % FrameTicks;
    head = frame == 0 && tick < ResetTick;
    return {frame >= WarmFrames && tick < TrackTick,
            tick >= TrackTick,
            head || (tick >= ParkTick && tick < SampleTick),
            head || (tick >= ParkTick && tick < UnparkTick),
            head || (tick >= ResetTick && tick < ResetOpenTick),
            2'b11};
  endfunction

  // compares every output with the expected sequence on each of count periods
  task automatic follow_sequence(input int count, input string name);
    int mismatches;
    mismatches = 0;
    for (int k = 0; k < count; k++) begin
      if (outputs !== expected(k)) begin
        if (mismatches < 4) fail($sformatf("%s: period %0d after LOOP, outputs %b, expected %b", name, k, outputs, expected(k)));
        mismatches++;
      end
      @(posedge clk);
      #1;
    end
  endtask

  // the outputs while the sequence waits for the supplies: only BIAS_EN is high
  task automatic hold_waiting(input int count, input string name);
    for (int k = 0; k < count; k++) begin
      @(posedge clk);
      #1;
      if (outputs !== 7'b0000001) begin
        fail($sformatf("%s: outputs %b while waiting, 0000001 expected", name, outputs));
        return;
      end
    end
  endtask

  // the flag rises: the loop closes two to four periods later, then the whole sequence follows
  task automatic raise_flag(input bit which, input string name);
    int cycles;
    if (which) avdd_ok = 1'b1;
    else bias_ok = 1'b1;
    rise_after(Loop, 10, cycles);
    if (cycles < 2 || cycles > 4) fail($sformatf("%s: LOOP %0d periods after the flag", name, cycles));
    #1;
    follow_sequence(SettleTicks + (WarmFrames + 2) * FrameTicks, name);
  endtask

  // a supply flag that falls while converting: within three periods the loop and every
  // switch open and VALID clears with BIAS_EN held, then the wake-up runs again
  task automatic lose_flag(input bit which, input string name);
    wait_cycles(37);
    if (which) avdd_ok = 1'b0;
    else bias_ok = 1'b0;
    for (int k = 0; k < 3; k++) begin
      @(posedge clk);
      #1;
      if (!bias_en) fail($sformatf("%s: BIAS_EN fell", name));
    end
    if (outputs !== 7'b0000001) fail($sformatf("%s: outputs %b three periods after the loss", name, outputs));
    hold_waiting(40, name);
    #(Period / 4);
    raise_flag(which, name);
  endtask

  // one supply flag held low past LoopTick: BIAS_EN rises on time, the count waits,
  // and the loop closes within a few periods of the flag
  task automatic late_flag(input bit which, input string name);
    restart(0.5);
    if (which) bias_ok = 1'b1;
    else avdd_ok = 1'b1;
    wait_cycles(1);
    pd = 1'b0;
    wait_cycles(LoopTick + 4);
    hold_waiting(80, name);
    raise_flag(which, name);
  endtask

  initial begin
    // normal wake-up, supplies ready early, 50% duty
    restart(0.5);
    fork
      begin
        #(3000);
        bias_ok = 1'b1;
        avdd_ok = 1'b1;
      end
    join_none
    wait_cycles(1);
    pd = 1'b0;
    release_cycle = cycle;
    rise_after(BiasEn, 40, bias_cycles);
    if (bias_cycles < BiasTick || bias_cycles > BiasTick + 4) fail($sformatf("BIAS_EN after %0d periods", bias_cycles));
    rise_after(Loop, 40, loop_cycles);
    if (loop_cycles < 0) fail("LOOP never closed");
    #1;
    first_windows = windows;
    follow_sequence(SettleTicks + (WarmFrames + 2) * FrameTicks, "normal wake-up");
    if (windows - first_windows != WarmFrames + 2) fail($sformatf("%0d CDS pairs in the checked frames", windows - first_windows));
    release_cycle = -1;
    $display("wake_bias_en_tick = %0d", first_rise[0]);
    $display("wake_loop_tick = %0d", first_rise[1]);
    $display("wake_rst_tick = %0d", first_rise[2]);
    $display("wake_rst_open_tick = %0d", first_rst_fall);
    $display("wake_first_s2_tick = %0d", first_sh_fall);
    $display("wake_valid_tick = %0d", first_rise[6]);
    wait_cycles(100);

    // skewed duty cycle keeps the window at FrameTicks - SampleTick periods
    restart(0.3);
    bias_ok = 1'b1;
    avdd_ok = 1'b1;
    wait_cycles(1);
    pd = 1'b0;
    first_windows = windows;
    wait_cycles(300);
    if (windows < first_windows + 4) fail("no conversions at 30% duty");

    // each flag late, then lost while converting
    late_flag(1'b0, "late BIAS_OK");
    lose_flag(1'b0, "BIAS_OK lost");
    late_flag(1'b1, "late AVDD_OK");
    lose_flag(1'b1, "AVDD_OK lost");

    // neither flag: BIAS_EN alone, for a long wait
    restart(0.5);
    wait_cycles(1);
    pd = 1'b0;
    wait_cycles(LoopTick + 4);
    hold_waiting(600, "no BIAS_OK or AVDD_OK");

    // clock stopped in each phase of a frame holds every output
    restart(0.5);
    bias_ok = 1'b1;
    avdd_ok = 1'b1;
    wait_cycles(1);
    pd = 1'b0;
    rise_after(Valid, 300, valid_cycles);
    for (int phase = 0; phase < 32; phase += 4) begin
      logic [6:0] held;
      wait_cycles(4);
      #10;
      held = {bias_en, loop_closed, rst, park, az, sh, valid};
      clock_running = 1'b0;
      #(20 * Period);
      if ({bias_en, loop_closed, rst, park, az, sh, valid} !== held) fail("outputs moved with the clock stopped");
      clock_running = 1'b1;
    end

    // over-range inside a window returns the readout to reset until RST's next opening tick
    restart(0.5);
    bias_ok = 1'b1;
    avdd_ok = 1'b1;
    wait_cycles(1);
    pd = 1'b0;
    rise_after(Valid, 300, valid_cycles);
    wait_cycles(20);
    over = 1'b1;
    wait_cycles(3);
    over = 1'b0;
    wait_cycles(3);
    #1;
    if (!(rst && park && az) || sh || valid) fail("over-range did not return the readout to reset");
    rise_after(Valid, 200, valid_cycles);
    $display("over_valid_cycles = %0d", valid_cycles);
    if (valid_cycles < 68 || valid_cycles > 72) fail($sformatf("VALID %0d periods after an over-range, about 70 expected", valid_cycles));

    // over-range held for five frames keeps RST closed and VALID low throughout
    wait_cycles(10);
    over = 1'b1;
    wait_cycles(5);
    for (int held = 0; held < 160; held++) begin
      @(posedge clk);
      #1;
      if (!rst || valid || sh) fail("RST opened or VALID rose during a held over-range");
    end
    over = 1'b0;
    rise_after(Valid, 200, valid_cycles);
    if (valid_cycles < 0) fail("no VALID after a held over-range ended");

    // over-range while SH tracks: SH holds before AZ and RST move
    wait_cycles(26);
    window_check = 1'b0;
    over = 1'b1;
    wait_cycles(2);
    over = 1'b0;
    wait_cycles(2);
    #1;
    if (sh) fail("SH still tracking after an over-range");
    wait_cycles(40);
    window_check = 1'b1;

    // over-range before the loop closes is ignored
    restart(0.5);
    bias_ok = 1'b1;
    avdd_ok = 1'b1;
    over = 1'b1;
    wait_cycles(1);
    pd = 1'b0;
    wait_cycles(40);
    if (rst !== 1'b1 || valid) fail("over-range before the first frame changed the wake-up");
    over = 1'b0;
    rise_after(Valid, 200, valid_cycles);
    if (valid_cycles < 0) fail("no VALID after an over-range during wake-up");

    // PD clears at once, without a clock
    clock_running = 1'b0;
    #(Period);
    pd = 1'b1;
    #1;
    if ({bias_en, loop_closed, rst, park, az, sh, valid} !== 7'b0) fail("PD did not clear the outputs without a clock");
    clock_running = 1'b1;

    $display("windows = %0d", windows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
