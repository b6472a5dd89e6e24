`timescale 1ns / 1ps

// Reset test of pixel_config: counts unknown output bits while rst_n is low and just after release
module pixel_config_reset;

  localparam int PERIOD = 2000;
  localparam int RESET_STEPS = 2000;
  localparam int RELEASE_CYCLES = 600;

  logic       clk;
  logic       rst_n;
  logic       wr;
  logic [1:0] addr;
  logic [4:0] data;
  logic [3:0] gain;
  logic       settle_lna;
  logic       settle_vga;

  int unknown_outputs = 0;
  int samples = 0;
  int seed = 424242;

  pixel_config dut (.*);

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample();
    logic [5:0] outputs;
    #1;
    outputs = {gain, settle_lna, settle_vga};
    samples++;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  // Reset held, every input 0, 1 or X, changing at random times
  task automatic scramble(input int steps);
    repeat (steps) begin
      #($unsigned($random(seed)) % 500 + 2);
      clk = random_level();
      wr  = random_level();
      for (int i = 0; i < 2; i++) addr[i] = random_level();
      for (int i = 0; i < 5; i++) data[i] = random_level();
      sample();
    end
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      sample();
      #(PERIOD / 2 - 1) clk = 1'b0;
    end
  endtask

  task automatic write(input logic [1:0] where, input logic [4:0] value);
    wr   = 1'b1;
    addr = where;
    data = value;
    clock(1);
    wr   = 1'b0;
    addr = 2'bx;
    data = 5'bx;
  endtask

  initial begin
    // From an unknown start, outputs must be known 1 ns after rst_n falls
    clk   = 1'bx;
    rst_n = 1'bx;
    wr    = 1'bx;
    addr  = 2'bx;
    data  = 5'bx;
    #100;
    rst_n = 1'b0;
    sample();
    scramble(RESET_STEPS);

    // A clean release must not bring out anything the reset left unknown, while waiting for the first
    // request, through the holds written by address, or through a count after a request
    clk  = 1'b0;
    wr   = 1'b0;
    addr = 2'bx;
    data = 5'bx;
    #(PERIOD);
    rst_n = 1'b1;
    clock(RELEASE_CYCLES);
    write(2'd1, 5'd6);
    write(2'd2, 5'd7);
    write(2'd3, 5'd5);
    write(2'd0, 5'b10101);
    clock(RELEASE_CYCLES);
    write(2'd0, 5'b00110);
    clock(RELEASE_CYCLES);

    // Reset again between clock edges, in the middle of the sequence
    #(PERIOD / 4);
    rst_n = 1'b0;
    sample();
    scramble(RESET_STEPS);

    $display("took %0d samples of the outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
