`timescale 1ns / 1ps

// What one pixel keeps: its gain code and the state of its two settle switches. Reset loads code 1111
// and holds both switches closed until the pixel's first settle request. A code write with data[4] set
// is a request and closes both switches; one without closes the VGA's. The column's sequencer then says
// when each hold ends.
module pixel_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] data,
    input  logic       lna_done,
    input  logic       vga_done,
    output logic [3:0] gain,
    output logic       settle_lna,
    output logic       settle_vga
);

  logic waiting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain       <= 4'b1111;
      waiting    <= 1'b1;
      settle_lna <= 1'b1;
      settle_vga <= 1'b1;
    end else begin
      if (load) gain <= data[3:0];

      if (load && data[4]) begin
        waiting    <= 1'b0;
        settle_lna <= 1'b1;
        settle_vga <= 1'b1;
      end else if (load) begin
        settle_vga <= 1'b1;
        if (!waiting && lna_done) settle_lna <= 1'b0;
      end else if (!waiting) begin
        if (lna_done) settle_lna <= 1'b0;
        if (vga_done && !settle_lna) settle_vga <= 1'b0;
      end
    end
  end

endmodule
