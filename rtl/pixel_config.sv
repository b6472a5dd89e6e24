`timescale 1ns / 1ps

// One pixel with its column's sequencer, as the testbenches and the function bench drive it
module pixel_config (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [4:0] data,
    output logic [3:0] gain,
    output logic       settle_lna,
    output logic       settle_vga
);

  localparam logic [1:0] CODE = 2'd0;

  logic lna_done, vga_done;

  column_sequencer column (
      .clk, .rst_n, .wr, .addr, .data, .lna_done, .vga_done
  );

  pixel_register pixel (
      .clk, .rst_n, .load(wr && addr == CODE), .data, .lna_done, .vga_done, .gain, .settle_lna, .settle_vga
  );

endmodule
