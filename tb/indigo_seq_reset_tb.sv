`timescale 1ns / 1ps

module indigo_seq_reset_tb;

  logic clk = 1'b0;
  logic pd = 1'bx;
  logic bias_ok = 1'bx;
  logic avdd_ok = 1'bx;
  logic over = 1'bx;
  logic [6:0] outputs;
  int unknowns = 0;
  int checks = 0;

  indigo_seq dut (
      .clk(clk),
      .pd(pd),
      .bias_ok(bias_ok),
      .avdd_ok(avdd_ok),
      .over(over),
      .bias_en(outputs[0]),
      .loop_closed(outputs[1]),
      .rst(outputs[2]),
      .park(outputs[3]),
      .az(outputs[4]),
      .sh(outputs[5]),
      .valid(outputs[6])
  );

  always #156.25 clk = ~clk;

  task automatic check(input string when);
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %b %s", outputs, when);
    end
  endtask

  initial begin
    // registers start unknown, PD alone must clear them
    #500;
    pd = 1'b1;
    #1;
    check("just after PD");
    repeat (4) @(posedge clk);
    check("with PD held");

    // bias_ok and avdd_ok unknown while PD is held must not leak out
    bias_ok = 1'b0;
    avdd_ok = 1'b0;
    over = 1'b0;
    @(posedge clk);
    pd = 1'b0;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(posedge clk);
      #1;
      if (cycle == 50) bias_ok = 1'b1;
      if (cycle == 60) avdd_ok = 1'b1;
      check($sformatf("at cycle %0d after release", cycle));
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
