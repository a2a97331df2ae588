`timescale 1ns/1ps

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        shift_en,
  input  logic        ramp_clk,
  output logic        sample,
  output logic        track,
  output logic        drive,
  output logic [12:0] level,
  output logic        cmpclk,
  output logic        ramp_rst,
  output logic [9:0]  dout,
  output logic        valid
);

  logic [3:0]  cycle;
  logic        shift;
  logic        shift_level;
  logic        offset_level;
  logic        held;
  logic        reset_seen;
  logic        window;
  logic        primed;
  logic [3:0]  bit_index;
  logic [10:0] shifted_sum;
  logic [9:0]  restored;
  logic [9:0]  decided;
  logic        ramp_clk_meta;
  logic        ramp_clk_sync;
  logic        ramp_set;

  // drive, sample and the binary levels change on both clock edges. Each is
  // held as the xor of a rising-edge and a falling-edge register, so only one
  // input of the xor moves at a time and the output cannot glitch.
  logic [11:0] rise_part;
  logic [11:0] fall_part;
  logic [11:0] state;
  logic [9:0]  binary;

  assign state  = rise_part ^ fall_part;
  assign drive  = state[11];
  assign sample = state[10];
  assign binary = state[9:0];

  assign level = {shift_level, offset_level, 1'b0, binary};

  // restore value
  // The floor of 10 makes both runs restore one state at the ramp's rest
  // level, where the shifted run's code clamps at 0. After a sample taken in
  // the ramp's reset the binary and offset units go to ground instead, so the
  // first track after a release starts from the rest level.
  assign shifted_sum = {1'b0, binary} + (shift ? 11'd10 : 11'd0);
  assign restored    = held                  ? 10'd0    :
                       shifted_sum[10]       ? 10'd1023 :
                       shifted_sum[9:0] < 10 ? 10'd10   : shifted_sum[9:0];

  // bit decision
  assign bit_index = 4'd15 - cycle;

  always_comb begin
    decided = binary;
    for (int i = 0; i < 10; i++) begin
      if (bit_index == 4'(i)) decided[i] = ~cmp;
      if (bit_index == 4'(i + 1)) decided[i] = 1'b1;
    end
  end

  // rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 4'd15;
      rise_part   <= 12'h800;
      shift_level <= 1'b0;
      offset_level <= 1'b1;
      held        <= 1'b0;
      reset_seen  <= 1'b0;
      primed      <= 1'b0;
      dout        <= 10'd0;
      valid       <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      valid <= 1'b0;

      case (cycle)
        4'd15: begin
          rise_part   <= {drive, sample, restored} ^ fall_part;
          shift_level <= 1'b0;
          offset_level <= !held;
          dout        <= binary;
          valid       <= primed;
        end
        4'd3: begin
          rise_part  <= {drive, 1'b0, binary} ^ fall_part;
          reset_seen <= ramp_rst;
        end
        4'd4: begin
          rise_part   <= {1'b1, sample, 10'b10_0000_0000} ^ fall_part;
          held        <= reset_seen;
          shift_level <= shift;
          offset_level <= 1'b1;
          primed      <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fall_part <= 12'h000;
      track     <= 1'b0;
      shift     <= 1'b0;
      window    <= 1'b0;
    end else begin
      if (cycle == 4'd0) begin
        fall_part <= {1'b0, 1'b1, binary} ^ rise_part;
        track     <= 1'b1;
        shift     <= shift_en;
      end

      if (cycle == 4'd4) track <= 1'b0;

      if (window) fall_part <= {drive, sample, decided} ^ rise_part;

      if (cycle == 4'd5) window <= 1'b1;
      if (cycle == 4'd15) window <= 1'b0;
    end
  end

  // comparator clock, enabled while clk is low
  assign cmpclk = clk & window;

  // ramp reset
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramp_clk_meta <= 1'b0;
      ramp_clk_sync <= 1'b0;
    end else begin
      ramp_clk_meta <= ramp_clk;
      ramp_clk_sync <= ramp_clk_meta;
    end
  end

  // Asynchronous crossing: ramp_clk low clears ramp_rst at once through the
  // gate below, which puts the ramp's restart on the free phase of ramp_clk
  // rather than on a clock edge. The set at c4 falling waits for the
  // synchronised ramp_clk, and the flop is cleared from that same copy, so
  // no input of the flop moves near ramp_clk's edges. The flop is reset by
  // rst_n alone, so it is known from the reset on whatever ramp_clk does.
  // reset_seen samples ramp_rst itself at the sampling instant, the second
  // use of the crossing, and held resolves it one cycle later, ten cycles
  // before the restore. A release inside the first flop's aperture leaves the
  // ramp within microvolts of its rest, so either value restores correctly.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) ramp_set <= 1'b0;
    else if (!ramp_clk_sync) ramp_set <= 1'b0;
    else if (cycle == 4'd4) ramp_set <= 1'b1;
  end

  assign ramp_rst = ramp_set & ramp_clk;

endmodule
