`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD = 62.5;
  localparam int SEED = 7;

  // The inputs hold their levels from before time zero, with no event at time
  // zero, as under d_cosim. Only rst_n falls at time zero.
  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        shift_en = 1'b0;
  logic        ramp_clk = 1'b0;
  logic        sample;
  logic        track;
  logic        drive;
  logic [12:0] level;
  logic        cmpclk;
  logic        ramp_rst;
  logic [9:0]  dout;
  logic        valid;

  int unknowns = 0;
  int checks = 0;
  bit watching = 1'b0;
  int seed = SEED;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // a look with any output bit at x or z counts once
  task automatic look(input string when);
    logic [27:0] outputs;
    outputs = {sample, track, drive, level, cmpclk, ramp_rst, dout, valid};
    checks++;
    for (int i = 0; i < 28; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20)
          $display("unknown output at %0.3f ns (%s): sample=%b track=%b drive=%b level=%b cmpclk=%b ramp_rst=%b dout=%b valid=%b",
                   $realtime, when, sample, track, drive, level, cmpclk, ramp_rst, dout, valid);
        break;
      end
    end
  endtask

  always @(clk) if (watching) begin
    #1;
    look(clk ? "after rising edge" : "after falling edge");
  end

  // comparator and bench inputs move away from the clock edges
  always @(posedge clk) begin
    #7;
    cmp = $urandom(seed) % 2;
    seed = seed + 1;
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    // asserted from time zero, before the first clock edge
    rst_n = 1'b0;
    watching = 1'b1;
    #1 look("time zero");
    wait_cycles(3);
    #40 rst_n = 1'b1;

    // a frame with the ramp reset under way
    wait_cycles(5);
    #20 ramp_clk = 1'b1;
    shift_en = 1'b1;
    wait_cycles(40);

    // asserted in c9, in the middle of a conversion, with ramp_rst high
    wait_cycles(13);
    #10 rst_n = 1'b0;
    #1 look("reset asserted");
    #20 ramp_clk = 1'b0;
    wait_cycles(2);
    #40 rst_n = 1'b1;
    #1 look("reset released");
    #30 ramp_clk = 1'b1;
    wait_cycles(40);

    // asserted just after a rising edge and released just before one
    #3 rst_n = 1'b0;
    #1 look("reset asserted");
    ramp_clk = 1'b0;
    shift_en = 1'b0;
    wait_cycles(1);
    #25 rst_n = 1'b1;
    wait_cycles(40);

    watching = 1'b0;
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
