`timescale 1ns / 1ps

// Gain register and settle sequencer of one pixel. Reset loads code 1111 and holds both settle lines
// high until the first settle request, so the controller writes the three hold lengths first, each 2^N
// clock cycles. A request holds settle_lna for the LNA hold and then settle_vga for the rebuild hold.
// A code write raises settle_vga and restarts its count with the longer of the write hold and the one running.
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
  localparam logic [1:0] LNA_HOLD = 2'd1;
  localparam logic [1:0] REBUILD_HOLD = 2'd2;
  localparam logic [1:0] WRITE_HOLD = 2'd3;

  logic [4:0]  lna_hold, rebuild_hold, write_hold;
  logic        waiting;
  logic [4:0]  exponent;
  logic [31:0] count, count_next;
  logic        code_write, request, hold_done;
  logic [4:0]  vga_exponent;

  function automatic logic [4:0] longer(input logic [4:0] a, input logic [4:0] b);
    return (a > b) ? a : b;
  endfunction

  // A hold of 2^exponent cycles ends on the edge that brings that bit of the count up
  assign code_write   = wr && addr == CODE;
  assign request      = code_write && data[4];
  assign count_next   = count + 1'b1;
  assign hold_done    = count_next[exponent];
  assign vga_exponent = longer(rebuild_hold, write_hold);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain         <= 4'b1111;
      lna_hold     <= 5'd9;
      rebuild_hold <= 5'd16;
      write_hold   <= 5'd9;
      waiting      <= 1'b1;
      settle_lna   <= 1'b1;
      settle_vga   <= 1'b1;
      exponent     <= '0;
      count        <= '0;
    end else begin
      if (wr) begin
        case (addr)
          CODE:         gain <= data[3:0];
          LNA_HOLD:     lna_hold <= data;
          REBUILD_HOLD: rebuild_hold <= data;
          WRITE_HOLD:   write_hold <= data;
        endcase
      end

      // A write during the LNA's hold is covered by the VGA's count after it, which is at least the write hold
      if (request) begin
        waiting    <= 1'b0;
        settle_lna <= 1'b1;
        settle_vga <= 1'b1;
        exponent   <= lna_hold;
        count      <= '0;
      end else if (waiting) begin
        count <= '0;
      end else if (settle_lna) begin
        if (hold_done) begin
          settle_lna <= 1'b0;
          exponent   <= vga_exponent;
          count      <= '0;
        end else begin
          count <= count_next;
        end
      end else if (code_write) begin
        settle_vga <= 1'b1;
        exponent   <= settle_vga ? longer(exponent, write_hold) : write_hold;
        count      <= '0;
      end else if (settle_vga) begin
        if (hold_done) begin
          settle_vga <= 1'b0;
          count      <= '0;
        end else begin
          count <= count_next;
        end
      end
    end
  end

endmodule
