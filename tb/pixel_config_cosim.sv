`timescale 1ns / 1ps

// Top level of pixel_config for ngspice's d_cosim.
// ngspice's Icarus shim sets every input to 0 before the first process runs, so a deck that starts with
// rst_n low gives the flops no falling edge and they would stay unknown until the first clock. We hold
// the core's reset high for the first picosecond to give it that edge.
module pixel_config_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [4:0] data,
    output logic [3:0] gain,
    output logic       settle_lna,
    output logic       settle_vga
);

  logic power_on = 1'b1;
  initial #1ps power_on = 1'b0;

  pixel_config core (
      .clk,
      .rst_n(rst_n | power_on),
      .wr,
      .addr,
      .data,
      .gain,
      .settle_lna,
      .settle_vga
  );

endmodule
