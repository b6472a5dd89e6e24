`timescale 1ns / 1ps

// Settle sequencer shared by a column of pixels. It keeps the three hold lengths (each 2^N clock cycles)
// and one counter, and tells the pixels when a hold ends: lna_done after the LNA hold that follows a settle
// request, vga_done after the rebuild hold that follows it or the write hold that follows a code write.
// A request or write to any pixel restarts the count, so a pixel already settling only ever holds longer.
module column_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [4:0] data,
    output logic       lna_done,
    output logic       vga_done
);

  localparam logic [1:0] CODE = 2'd0;
  localparam logic [1:0] LNA_HOLD = 2'd1;
  localparam logic [1:0] REBUILD_HOLD = 2'd2;
  localparam logic [1:0] WRITE_HOLD = 2'd3;

  logic [4:0]  lna_hold, rebuild_hold, write_hold;
  logic        waiting, lna_phase, vga_phase;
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

  // The pixels take these on the same edge as the sequencer's own state
  assign lna_done = !request && !waiting && lna_phase && hold_done;
  assign vga_done = !request && !waiting && !lna_phase && !code_write && vga_phase && hold_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lna_hold     <= 5'd9;
      rebuild_hold <= 5'd16;
      write_hold   <= 5'd9;
      waiting      <= 1'b1;
      lna_phase    <= 1'b1;
      vga_phase    <= 1'b1;
      exponent     <= '0;
      count        <= '0;
    end else begin
      if (wr) begin
        case (addr)
          LNA_HOLD:     lna_hold <= data;
          REBUILD_HOLD: rebuild_hold <= data;
          WRITE_HOLD:   write_hold <= data;
          default:      ;
        endcase
      end

      // A write during the LNA's hold is covered by the VGA's count after it, which is at least the write hold
      if (request) begin
        waiting   <= 1'b0;
        lna_phase <= 1'b1;
        vga_phase <= 1'b1;
        exponent  <= lna_hold;
        count     <= '0;
      end else if (waiting) begin
        count <= '0;
      end else if (lna_phase) begin
        if (hold_done) begin
          lna_phase <= 1'b0;
          exponent  <= vga_exponent;
          count     <= '0;
        end else begin
          count <= count_next;
        end
      end else if (code_write) begin
        vga_phase <= 1'b1;
        exponent  <= vga_phase ? longer(exponent, write_hold) : write_hold;
        count     <= '0;
      end else if (vga_phase) begin
        if (hold_done) begin
          vga_phase <= 1'b0;
          count     <= '0;
        end else begin
          count <= count_next;
        end
      end
    end
  end

endmodule
